# Test case: the shipped configuration with no fingers on m5
sizing {m5 {fingers 0}}
