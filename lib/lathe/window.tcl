# The window step
