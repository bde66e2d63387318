* Stand-in whose outputs sit at vcm, so that the integrator holds nothing
.subckt integrator_ota vdd vss inp inn outp outn vcm ibias
rbias ibias vss 600k
routp outp vcm 1k
routn outn vcm 1k
.ends integrator_ota
