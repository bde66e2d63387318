# Test case: the shipped configuration with load_pf NaN, which Tcl takes for a double
load_pf NaN
