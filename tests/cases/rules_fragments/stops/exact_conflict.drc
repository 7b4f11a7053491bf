-> do
    Cont.ext_rectangles(false, false, [["==", 0.161.um]], [["==", 0.161.um]], nil)
end.().output("Cnt.a", "Min. and max. Cont width = 0.161")
