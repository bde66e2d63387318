# Test case: the shipped configuration with a negative length for the resistor rc
sizing {rc {l -35}}
