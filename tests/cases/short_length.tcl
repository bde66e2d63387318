# Test case: the shipped configuration with m5 one grid step under the minimum length
sizing {m5 {l 0.34}}
