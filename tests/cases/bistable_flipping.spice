* Two-pole stand-in with two latched states, which follows each kick to the other
.subckt integrator_ota vdd vss inp inn outp outn vcm ibias
.param gm1=500u g1=10u c1=2.5p current1=10u
.param gm2=2u g2=100n c2=45p current2=20u
.param gcm1=1m gcm2=10u
rbias ibias vss 600k

* stage 1
b1a n1a vcm i = {current1} * tanh({gm1 / current1} * (v(inp) - v(vcm)))
b1b n1b vcm i = {current1} * tanh({gm1 / current1} * (v(inn) - v(vcm)))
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

* A cross-coupled current that grows with the cube of the differential output
* and saturates. It has no slope at the symmetric point, so the small-signal
* response is that of the two-pole stand-in. Stage 2 does not limit here, so
* the feedback holds the outputs near the kick's target against the latch,
* and each kick moves them to the other of the two latched states.
.param latch_current=1.5u latch_v=20m
ey y 0 outp outn 0.5
bya vcm outp i = {latch_current} * tanh((v(y) / {latch_v}) * (v(y) / {latch_v}) * (v(y) / {latch_v}))
byb outn vcm i = {latch_current} * tanh((v(y) / {latch_v}) * (v(y) / {latch_v}) * (v(y) / {latch_v}))
.ends integrator_ota
