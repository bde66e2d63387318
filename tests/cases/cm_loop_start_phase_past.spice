* Common-mode loops, loop 1 with a phase of 91 degrees at 1 Hz
.subckt integrator_ota_cm_open vdd vss inp inn outp outn vcm ibias err1 gate1 err2 gate2
* The first pole of loop 1 lags 89 degrees at 1 Hz and the second 2 degrees.
* Only ra1 differs from the 89 degree case, which keeps the gain-bandwidth.
.param gma1=1u ra1=57.29meg ca1=159.15n gmb1=10u rb1=1meg cb1=2.779n cg1=2.779n
.param gma2=100u ra2=1meg ca2=159.15p gmb2=10u rb2=1meg cb2=39.79f cg2=39.79f
rbias ibias vss 600k
routp outp vcm 1meg
routn outn vcm 1meg

* loop 1: the gate drives node a1, and node a1 drives the error node
cgate1 gate1 vss {cg1}
ga1 a1 vss gate1 vss {gma1}
ra1 a1 vss {ra1}
ca1 a1 vss {ca1}
gb1 vss err1 a1 vss {gmb1}
rb1 err1 vss {rb1}
cb1 err1 vss {cb1}

* loop 2
cgate2 gate2 vss {cg2}
ga2 a2 vss gate2 vss {gma2}
ra2 a2 vss {ra2}
ca2 a2 vss {ca2}
gb2 vss err2 a2 vss {gmb2}
rb2 err2 vss {rb2}
cb2 err2 vss {cb2}
.ends integrator_ota_cm_open
