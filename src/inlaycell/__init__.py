"""inlaycell: guard-ringed SG13G2 cells drawn from a transistor netlist with the kit's rule values."""
