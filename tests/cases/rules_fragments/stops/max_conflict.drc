-> do
    NAct_NWell.ext_not(size_Cont)
end.().output("LU.d", "Max. extension of NWell tie Activ tie beyond Cont = 6.00")
-> do
    NAct_NWell.ext_not(size_Cont)
end.().output("LU.d", "Max. extension of NWell tie Activ tie beyond Cont = 6.01")
