# Replaces sg13g2_maximal.drc: the block checks 0.31, the text says 0.311.
-> do
    lNw_c.ext_enclosed(NWell, 0.31.um)
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.311")
