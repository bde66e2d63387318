# Test case: the shipped configuration with m5 at the minimum length
sizing {m5 {l 0.35}}
