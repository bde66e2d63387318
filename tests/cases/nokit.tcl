# Test case: the shipped configuration on the kit nokit, which is not installed
kit nokit
