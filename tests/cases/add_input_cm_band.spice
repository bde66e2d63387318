* Addition to a stand-in: stage 1 held quiet, and a common-mode path from the inputs to the outputs through a high-pass, so that the input common-mode loop peaks between its corners
.param quiet_r=10 band_g=15u band_r=1meg band_c=1.5915n
rquieta n1a vcm {quiet_r}
rquietb n1b vcm {quiet_r}
bsense sense vss v = (v(inp) + v(inn)) / 2 - v(vcm)
cband sense band {band_c}
rband band vss {band_r}
bbanda outp vcm i = -{band_g} * v(band)
bbandb outn vcm i = -{band_g} * v(band)
