Integrator OTA in the modulator's integrator: reset, then a common-mode kick
.param vcm_ratio=0.5 ibias_ua=0.5
.param sample_cap=2p feedback_cap=2p kick_v=0.05

* supplies
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}

* both plates of the sampling capacitors step together, so the kick is pure
* common mode
vkick drive vcm dc 0 pwl(0 0 40u 0 40.1u {kick_v})
csa drive inp {sample_cap}
csb drive inn {sample_cap}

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
tran 0.5u 150u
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
.endc
.end
