-> do
    NWell.ext_width(0.62.um)
end.().output("NW.a", "Min. NWell width = 0.6x")
