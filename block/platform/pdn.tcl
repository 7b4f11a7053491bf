# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# RAILS AND RING
# The followpins are as wide as the cells' rails. They are fed from a ring outside the core, not from
# straps across it, because a strap's via stack on a rail shorts the Metal2 that trsd_1 runs beside its
# VSS rail (y = 0.105 to 0.305 um). Detailed routing and the kit's DRC pass that short, and only LVS finds it.
define_pdn_grid -name core -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 0.6
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
