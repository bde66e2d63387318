* Stand-in whose outputs each take a limited current into a capacitance and the load
.subckt integrator_ota vdd vss inp inn outp outn vcm ibias
.param gm=1m current=1u g=10n c=5p
ba vcm outp i = {current} * tanh({gm / current} * (v(inp) - v(inn)) / 2)
bb vcm outn i = {-current} * tanh({gm / current} * (v(inp) - v(inn)) / 2)
ra outp vcm {1 / g}
rb outn vcm {1 / g}
ca outp vcm {c}
cb outn vcm {c}
.ends integrator_ota
