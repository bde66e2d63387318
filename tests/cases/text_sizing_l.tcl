# Test case: the shipped configuration with a word for the l of m2
sizing {m2 {l one}}
