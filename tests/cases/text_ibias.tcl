# Test case: the shipped configuration with a word for ibias_ua
ibias_ua half
