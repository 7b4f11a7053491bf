# Fragment of sg13g2_maximal.drc for tests/test_rules.py
-> do
    NWell_NW_a.dup
end.().output("NW.a", "Min. NWell width = 0.62")
-> do
    lNw_c.ext_enclosed(NWell, 0.31.um, consider_overlaps_as_errors: true)
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.31")
-> (;x) do
    x = Via1.ext_rectangles(false, false, [["==", 0.19.um]], [["==", 0.19.um]], nil)
    x.drc(if_any(enclosed(Metal1) < 0.01.um, enclosed(Metal1, projection) < 0.05.um))
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 = 0.05")
-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    GatPoly.ext_space(0.2.um)
end.().output("Gat.b", "Min. GatPoly space or notch = 0.20")
-> do
    Activ.ext_space(0.21.um)
end.().output("Act.b", "Min. Activ space or notch = 0.21")
-> do
    Activ.ext_with_area([["<", 0.122.um2]])
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
-> (;sizedA) do
    sizedA = size_Cont.dup
    NAct_NWell.ext_not(sizedA)
end.().output("LU.d", "Max. extension of NWell tie Activ tie beyond Cont = 6.00")
-> do
    Cont.ext_outside(Activ.ext_or(GatPoly))
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
