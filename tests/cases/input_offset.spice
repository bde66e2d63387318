* Two-pole stand-in with an input offset that is on from offset_on to offset_off
.subckt integrator_ota vdd vss inp inn outp outn vcm ibias
.param gm1=500u g1=10u c1=2.5p current1=10u
.param gm2=2u g2=100n c2=45p current2=200n
.param gcm1=1m gcm2=10u bias_r=600k
.param offset_v=0 offset_on=-1 offset_off=1
rbias ibias vss {bias_r}

* Put half the offset in series with each input. With all of it at one input,
* half of it would be input common mode, which limits the tanh of stage 1.
bos_p inp_shifted inp v = {offset_v / 4} * (tanh((time - {offset_on}) / 1u) - tanh((time - {offset_off}) / 1u))
bos_n inn_shifted inn v = {-offset_v / 4} * (tanh((time - {offset_on}) / 1u) - tanh((time - {offset_off}) / 1u))

* stage 1
b1a n1a vcm i = {current1} * tanh({gm1 / current1} * (v(inp_shifted) - v(vcm)))
b1b n1b vcm i = {current1} * tanh({gm1 / current1} * (v(inn_shifted) - v(vcm)))
r1a n1a vcm {1 / g1}
r1b n1b vcm {1 / g1}
c1a n1a vcm {c1}
c1b n1b vcm {c1}

* stage 2
b2a outp vcm i = {current2} * tanh({gm2 / current2} * (v(n1a) - v(vcm)))
b2b outn vcm i = {current2} * tanh({gm2 / current2} * (v(n1b) - v(vcm)))
r2a outp vcm {1 / g2}
r2b outn vcm {1 / g2}
c2a outp vcm {c2}
c2b outn vcm {c2}

* common-mode loops, which put equal currents into both halves
bm1a n1a vcm i = {gcm1} * ((v(n1a) + v(n1b)) / 2 - v(vcm))
bm1b n1b vcm i = {gcm1} * ((v(n1a) + v(n1b)) / 2 - v(vcm))
bm2a outp vcm i = {gcm2} * ((v(outp) + v(outn)) / 2 - v(vcm))
bm2b outn vcm i = {gcm2} * ((v(outp) + v(outn)) / 2 - v(vcm))
.ends integrator_ota
