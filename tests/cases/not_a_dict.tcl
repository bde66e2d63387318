# Test case: a configuration whose last key has no value, so it is not a Tcl dict
name modulator_integrator
kit sky130A
load_pf
