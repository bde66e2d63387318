# The layout step
