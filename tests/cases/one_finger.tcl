# Test case: the shipped configuration with one finger on m5
sizing {m5 {fingers 1}}
