* Addition to a stand-in: unequal currents into the outputs, which set the difference and the common mode at rest
.param current_p=250.1n current_n=-249.9n
iop vcm outp {current_p}
ion vcm outn {current_n}
