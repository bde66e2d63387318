# Test case: the shipped configuration with a fractional unit count on cc
sizing {cc {units 1.5}}
