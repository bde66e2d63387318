Common-mode path that the integrator's capacitors close through the inputs
.param vcm_ratio=0.5 ibias_ua=0.5
.param sample_cap=2p feedback_cap=2p

* Start each operating point from the balanced state, with the tolerances
* that the control section tightens (doc/design.rst, Cost of the benches)
.nodeset v(outp)={vdd*vcm_ratio} v(outn)={vdd*vcm_ratio}
+ v(xdut.n1a)={vdd*vcm_ratio} v(xdut.n1b)={vdd*vcm_ratio}

* supplies
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}

* The integrator's capacitors, as in benches/integrator.sp, return half of the
* output common mode to the inputs. The inductors close DC as the reset
* switches do, and are open from 1 Hz up.
csa vcm returna {sample_cap}
csb vcm returnb {sample_cap}
cfa outp returnb {feedback_cap}
cfb outn returna {feedback_cap}
lfa outp returnb 1e12
lfb outn returna 1e12
cla outp 0 {cload}
clb outn 0 {cload}

* Middlebrook's injection at both inputs at once: equal voltage sources in
* series and equal currents into the inputs, so that only the common mode is
* opened and the differential loop stays closed
vinja inp returna dc 0 ac 0
einjb inn returnb inp returna 1
iinj 0 injected dc 0 ac 0
vsense injected inp 0
finjb 0 inn vsense 1

xdut vdd vss inp inn outp outn vcm ibias integrator_ota

.control
set num_threads=1
option reltol=1e-7 vntol=1e-10 abstol=1e-16

alter vinja acmag=1
ac dec 20 1 10meg
let tv = -v(returna) / v(inp)
alter vinja acmag=0
alter iinj acmag=1
ac dec 20 1 10meg

* Middlebrook's combination, written with the returned and the forward
* currents so that an input that draws no current gives t = tv
let returned = i(vinja)
let forward = 1 - returned
let t = (ac1.tv * returned - forward) / (ac1.tv * forward + returned + 2 * forward)

* The path is positive feedback at low frequencies, and its phase stays near
* -180 degrees up to its peak. The margin is how far the peak of the return
* ratio stays under 1, at any phase.
meas ac m_dc find vdb(t) at=1
meas ac m_peak max vdb(t)
let margin = -m_peak
echo "input_cm_margin_db = $&margin"
echo "input_cm_loop_dc_db = $&m_dc"
.endc
.end
