# Test case: the shipped configuration without load_pf
remove {load_pf}
