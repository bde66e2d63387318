# The magic step
