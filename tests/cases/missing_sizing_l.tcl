# Test case: the shipped configuration with no l for m5
remove {{sizing m5 l}}
