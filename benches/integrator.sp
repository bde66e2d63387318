Integrator OTA in the modulator's integrator: reset, a common-mode kick, then a held output
.param vcm_ratio=0.5 ibias_ua=0.5
.param sample_cap=2p feedback_cap=2p kick_v=0.05 hold_v=0.1
.csparam hold_v={hold_v}

* supplies
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}

* both plates of the sampling capacitors step together, so the kick is pure
* common mode
vkick drive vcm dc 0 pwl(0 0 40u 0 40.1u {kick_v} 160u {kick_v} 160.1u 0)
csa drivea inp {sample_cap}
csb driveb inn {sample_cap}

* A differential step of hold_v on the drives charges the integrator, which
* then holds. The kick is taken back at the same time, so that the inputs
* hold near vcm, where the ac bench reads their conductance.
vholda drivea drive dc 0 pwl(0 0 160u 0 160.1u {hold_v/2})
vholdb driveb drive dc 0 pwl(0 0 160u 0 160.1u {-hold_v/2})

* the integrating capacitors, each output to the opposite input
cfa outp inn {feedback_cap}
cfb outn inp {feedback_cap}

* reset switches across the integrating capacitors, open from 20 us on
vreset reset 0 pwl(0 1 20u 1 20.1u 0)
sra outp inn reset 0 reset_switch
srb outn inp reset 0 reset_switch
.model reset_switch sw(vt=0.5 vh=0.1 ron=10k roff=1e15)

cla outp 0 {cload}
clb outn 0 {cload}

xdut vdd vss inp inn outp outn vcm ibias integrator_ota

.control
set num_threads=1
tran 0.5u 250u
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let input_cm = (v(inp) + v(inn)) / 2 - v(vcm)
meas tran m_cm_high max cm from=130u to=150u
meas tran m_cm_low min cm from=130u to=150u
meas tran m_reset_cm find cm at=19u
meas tran m_input_cm find input_cm at=150u
let x = max(abs(m_cm_high), abs(m_cm_low)) * 1e3
set settled = "$&x"
let x = (m_cm_high - m_cm_low) * 1e3
set ripple = "$&x"
let x = m_reset_cm * 1e3
set reset_cm = "$&x"
let x = m_input_cm * 1e3
set input_cm = "$&x"
echo "integrator_cm_error_mv = $settled"
echo "integrator_cm_ripple_mv = $ripple"
echo "integrator_reset_cm_mv = $reset_cm"
echo "integrator_input_cm_mv = $input_cm"

* Leak of the held differential output over 50 us. The hold starts 40 us
* after the step, because at -30 C and 0.55 V the slow common-mode loops still
* move the differential output 20 us after it.
let d = v(outp) - v(outn)
meas tran m_held find d at=200u
meas tran m_held_end find d at=250u
meas tran m_hold_input_cm find input_cm at=200u
let x = m_held * 1e3
set held = "$&x"
let x = m_hold_input_cm * 1e3
set hold_input_cm = "$&x"
echo "integrator_held_mv = $held"
echo "integrator_hold_input_cm_mv = $hold_input_cm"

* an output that holds less than half of the step counts as the whole step lost
if abs(m_held) < 0.5 * hold_v
  echo "integrator: the output holds $held mV of a $&hold_v V step"
  set leak = 1000000
else
  let x = abs((m_held - m_held_end) / m_held) * 1e6
  set leak = "$&x"
end
echo "integrator_leak_ppm = $leak"
.endc
.end
