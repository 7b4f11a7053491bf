-> do
    GatPoly.ext_space(0.2.um)
end.().output("Gat.b", "Min. GatPoly space or notch = 0.20")
-> do
    Activ.ext_space(0.21.um)
end.().output("Act.b", "Min. Activ space or notch = 0.21")
