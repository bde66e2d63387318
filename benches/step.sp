Integrator OTA step response in unity-gain feedback
.param vcm_ratio=0.5 ibias_ua=0.5 step_v=0.1

* supplies; the reference current has its own source, as in the ac bench
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}

* Each input sits at vcm plus half of the step less half of the differential
* output, so the feedback factor is one and the input common mode stays at vcm.
vsp sp vcm dc 0 pulse(0 {step_v/2} 5u 1n 1n 1 1)
vsn sn vcm dc 0 pulse(0 {-step_v/2} 5u 1n 1n 1 1)
efp inp sp outp outn -0.5
efn inn sn outp outn 0.5

cla outp 0 {cload}
clb outn 0 {cload}

xdut vdd vss inp inn outp outn vcm ibias integrator_ota

.control
set num_threads=1

* fixed step of 10 ns, 4500 steps from the operating point
set step = 10n
set steps = 4500
let stop = $step * $steps
tran $step $&stop 0 $step

* slew between 20 % and 80 % of the rising edge, from the settled levels
* before the step and at the end
let d = v(outp) - v(outn)
meas tran m_initial avg d from=4u to=5u
meas tran m_final avg d from=40u to=45u
let low = m_initial + 0.2 * (m_final - m_initial)
let high = m_initial + 0.8 * (m_final - m_initial)
meas tran m_low when d=$&low rise=1 td=5u
meas tran m_high when d=$&high rise=1 td=5u
let x = (high - low) / (m_high - m_low) / 1e6
set slew = "$&x"
let x = (m_high - m_low) * 1e6
set rise = "$&x"
set initial = "$&m_initial"
set final = "$&m_final"

echo "slew_v_us = $slew"
echo "rise_20_80_us = $rise"
echo "step_initial_v = $initial"
echo "step_final_v = $final"
.endc
.end
