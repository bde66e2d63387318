* Addition to a stand-in: a conductance between the inputs, which leaks the held integrator output just past the limit
.param leak_g=171.5n
rleak inp inn {2 / leak_g}
