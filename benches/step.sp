Integrator OTA step response in unity-gain feedback
.param vcm_ratio=0.5 ibias_ua=0.5 step_v=0.1
.csparam step_v={step_v}

* supplies, with the reference current from its own source as in the ac bench
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}

* Each input sits at vcm plus half of the step less half of the differential
* output, so the feedback factor is one and the input common mode stays at vcm.
vsp sp vcm dc 0 pulse(0 {step_v/2} 2u 1n 1n 1 1)
vsn sn vcm dc 0 pulse(0 {-step_v/2} 2u 1n 1n 1 1)
efp inp sp outp outn -0.5
efn inn sn outp outn 0.5

cla outp 0 {cload}
clb outn 0 {cload}

xdut vdd vss inp inn outp outn vcm ibias integrator_ota

.control
set num_threads=1

* 12 us from the operating point, with a maximum step of 50 ns, which keeps
* about ten points on the 20 to 80 % rise
tran 10n 12u 0 50n

* Slew between 20 % and 80 % of the applied step on its rising edge, from the
* level before the step. The levels do not use the settled output, so a
* common-mode disturbance late in the run does not move them.
let d = v(outp) - v(outn)
meas tran m_initial avg d from=1u to=2u
meas tran m_final avg d from=10u to=12u
let low = m_initial + 0.2 * step_v
let high = m_initial + 0.8 * step_v
meas tran m_low when d=$&low rise=1 td=2u
meas tran m_high when d=$&high rise=1 td=2u
let x = (high - low) / (m_high - m_low) / 1e6
set slew = "$&x"
let x = (m_high - m_low) * 1e6
set rise = "$&x"
set initial = "$&m_initial"
set final = "$&m_final"

* output common mode at the end, which shows a common-mode loop that has not settled
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran m_cm avg cm from=10u to=12u
let x = m_cm * 1e3
set cm_error = "$&x"

echo "slew_v_us = $slew"
echo "rise_20_80_us = $rise"
echo "step_initial_v = $initial"
echo "step_final_v = $final"
echo "step_cm_error_mv = $cm_error"
.endc
.end
