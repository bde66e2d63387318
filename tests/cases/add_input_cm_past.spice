* Addition to a stand-in: a common-mode path from the inputs to the outputs that leaves the integrator's input common-mode loop just past the limit
.param cm_path_g=9.25u
bcma outp vcm i = -{cm_path_g} * ((v(inp) + v(inn)) / 2 - v(vcm))
bcmb outn vcm i = -{cm_path_g} * ((v(inp) + v(inn)) / 2 - v(vcm))
