* Addition to a stand-in: a negative conductance between the inputs, under which the held integrator output grows
.param leak_g=-160n
gleak inp inn inp inn {leak_g / 2}
