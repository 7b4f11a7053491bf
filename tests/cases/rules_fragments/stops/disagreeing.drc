-> do
    lNw_c.ext_enclosed(NWell, 0.31.um)
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.311")
