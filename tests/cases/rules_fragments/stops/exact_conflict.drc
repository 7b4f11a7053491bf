# Replaces sg13g2_maximal.drc: Cnt.a = 0.161 here, 0.16 in feol/5_14_cont.drc.
-> do
    Cont.ext_rectangles(false, false, [["==", 0.161.um]], [["==", 0.161.um]], nil)
end.().output("Cnt.a", "Min. and max. Cont width = 0.161")
