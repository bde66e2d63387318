# Test case: the shipped configuration with a fractional finger count on m7
sizing {m7 {fingers 6.5}}
