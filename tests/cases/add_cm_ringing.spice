* Addition to a stand-in: a second common-mode loop on the outputs through three lags, which rings after start-up
.param ring_g=1m ring_current=1u lag_r=1meg lag_c=1p
bsense lag0 vss v = (v(outp) + v(outn)) / 2 - v(vcm)
rlag1 lag0 lag1 {lag_r}
clag1 lag1 vss {lag_c}
rlag2 lag1 lag2 {lag_r}
clag2 lag2 vss {lag_c}
rlag3 lag2 lag3 {lag_r}
clag3 lag3 vss {lag_c}
bringa outp vcm i = {ring_current} * tanh({ring_g / ring_current} * v(lag3))
bringb outn vcm i = {ring_current} * tanh({ring_g / ring_current} * v(lag3))
