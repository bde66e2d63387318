* Addition to a stand-in: a conductance from each input to vcm, and a DC current out of each input, the larger at inn
.param input_g=2n input_current_a=0.1n input_current_b=0.3n
rina inp vcm {1 / input_g}
rinb inn vcm {1 / input_g}
iina inp vss {input_current_a}
iinb inn vss {input_current_b}
