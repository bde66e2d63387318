* Addition to a stand-in: a conductance between the inputs, which leaks the held integrator output just inside the limit
.param leak_g=154.5n
rleak inp inn {2 / leak_g}
