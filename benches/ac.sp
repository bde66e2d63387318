Integrator OTA open-loop response with a DC servo, latch transients and noise
.param vcm_ratio=0.5 ibias_ua=0.5
* each output's DC distance from vcm; the swing rows set it to the ends of
* the integrator's output swing
.param output_offset=0

* Keep the operating point of each ac sweep, and start its search from the
* balanced state. It then takes about 20 iterations in place of the 260 of
* gmin stepping. The control section tightens the tolerances for it, so that
* it ends where gmin stepping did (doc/design.rst, Cost of the benches).
.option keepopinfo
.nodeset v(outp)={vdd*vcm_ratio+output_offset} v(outn)={vdd*vcm_ratio-output_offset}
+ v(xdut.n1a)={vdd*vcm_ratio} v(xdut.n1b)={vdd*vcm_ratio}

* supplies; the reference current has its own source so that both are counted
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vref vref 0 dc {vdd} pwl(0 0 10u {vdd})
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio} pwl(0 0 10u {vdd*vcm_ratio})

* differential and common-mode drive
vd vd 0 dc 0 ac 1
vc vc 0 dc 0 ac 0
edp sp vcm vd 0 0.5
edn sn vcm vd 0 -0.5
ecp dp sp vc 0 1
ecn dn sn vc 0 1

* DC servo: each output to the opposite input through a large inductor, with
* the drive fed through a large capacitor. The transients short the inductors
* and open the capacitors, which leaves resistive feedback of gain -1. The kick
* sources sit in the feedback paths, and the dividers halve them, so that
* +-0.1 V on each gives a kick of +-100 mV of differential input, first of
* one sign at 100 us and then of the other at 200 us. Their DC values hold
* outp and outn at vcm + output_offset and vcm - output_offset through the
* servo.
cfa dp ip 1
cfb dn in 1
lsa ka kb 1e9
lsb kc kd 1e9
rfa kb in 1meg
rfb kd ip 1meg
ria ip vcm 1meg
rib in vcm 1meg
vka outp ka dc {output_offset} pwl(0 0 100u 0 101u -0.1 121u -0.1 122u 0
+ 200u 0 201u 0.1 221u 0.1 222u 0)
vkb outn kc dc {-output_offset} pwl(0 0 100u 0 101u 0.1 121u 0.1 122u 0
+ 200u 0 201u -0.1 221u -0.1 222u 0)

* input currents are read through these
vsa ip inp 0
vsb in inn 0

* the simulation temperature, for the headroom of the ibias pin
btemp celsius 0 v=temper
rtemp celsius 0 1meg

cla outp 0 {cload}
clb outn 0 {cload}

xdut vdd vss inp inn outp outn vcm ibias integrator_ota

.control
set num_threads=1

* tight tolerances for the operating points
option reltol=1e-7 vntol=1e-10 abstol=1e-16

* differential response, with its operating point kept in plot op1
ac dec 20 1 100meg
setplot op1
set vdd_v = "$&v(vdd)"
let x = -(i(vdd) + i(vref)) * 1e6
set idd = "$&x"
let x = max(abs(i(vsa)), abs(i(vsb))) * 1e9
set input_current = "$&x"
set ibias_pin = "$&v(ibias)"
let x = ((v(xdut.n1a) + v(xdut.n1b)) / 2 - v(vcm)) * 1e3
set cm1_error = "$&x"
let x = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
set cm2_error = "$&x"
let x = (v(outp) - v(outn)) / 2 * 1e3
set held_offset = "$&x"
let x = max(abs($cm1_error), abs($cm2_error))
set cm_error = "$&x"
let x = ($vdd_v - v(ibias) - 4 * boltz * (v(celsius) + 273.15) / echarge) * 1e3
set ibias_headroom = "$&x"

* differential gain, and each stage on its own through n1a and n1b
setplot ac1
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let stage1 = real((v(xdut.n1a) - v(xdut.n1b)) / (v(inp) - v(inn)))
let stage2 = real((v(outp) - v(outn)) / (v(xdut.n1a) - v(xdut.n1b)))
let phase = 180 / pi * cph(a)
meas ac m_gain find vdb(a) at=1
meas ac m_stage1 find stage1 at=1
meas ac m_stage2 find stage2 at=1
meas ac m_gain_1k find vm(a) at=1k
let input_conductance = real((i(vsa) - i(vsb)) / (v(inp) - v(inn))) * 1e9
meas ac m_input_conductance find input_conductance at=1
set gain = "$&m_gain"
set stage1 = "$&m_stage1"
set stage2 = "$&m_stage2"
set gain_1k = "$&m_gain_1k"
set input_conductance = "$&m_input_conductance"
set ugf = 0
set pm = 0
meas ac m_ugf when vdb(a)=0
meas ac m_phase find phase when vdb(a)=0
if length(m_ugf) > 0
  let x = m_ugf / 1e3
  set ugf = "$&x"
  let x = 180 + m_phase
  set pm = "$&x"
end

* common-mode input to differential output
alter vd acmag=0
alter vc acmag=1
ac lin 1 1k 1k
let x = mag((v(outp) - v(outn)) / ((v(inp) + v(inn)) / 2))
set cm_gain_1k = "$&x"

* input-referred differential noise
alter vd acmag=1
alter vc acmag=0
noise v(outp, outn) vd lin 1 1k 1k
let x = inoise_spectrum * 1e9
set noise = "$&x"

* Start-up, then a kick of each sign through resistive feedback, in one run
* with ngspice's default tolerances.
* Keep the maximum step at 1 us. With 4 us the supply ramp of one mismatch
* sample at sf, -30 C, 0.55 V ended in a false latch beyond the rails.
alter @lsa[inductance] = 1e-6
alter @lsb[inductance] = 1e-6
alter @cfa[capacitance] = 1e-18
alter @cfb[capacitance] = 1e-18
option reltol=1e-3 vntol=1e-6 abstol=1e-12
tran 0.5u 300u 0 1u
let d = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran m_start find d at=95u
meas tran m_cm_high max cm from=75u to=95u
meas tran m_cm_low min cm from=75u to=95u
let x = max(abs(m_cm_high), abs(m_cm_low)) * 1e3
set startup_cm_error = "$&x"
meas tran m_plus find d at=200u
meas tran m_minus find d at=300u
set start = "$&m_start"
set plus = "$&m_plus"
set minus = "$&m_minus"

* A stage latches when its own DC gain changes sign, when start-up rails the
* outputs, or when the outputs do not return after each kick. A stage that
* follows the kicks ends them on opposite sides, and one that stays where
* the first kick put it ends away from its start-up value.
set latched = 0
if $stage1 > 0
  echo "latched: stage 1 has DC gain $stage1, of the wrong sign"
  set latched = 1
end
if $stage2 > 0
  echo "latched: stage 2 has DC gain $stage2, of the wrong sign"
  set latched = 1
end
if abs($start) > 0.4 * $vdd_v
  echo "latched: start-up leaves the outputs $start V apart"
  set latched = 1
end
if abs($plus - $start) > 0.05 * $vdd_v | abs($minus - $start) > 0.05 * $vdd_v
  echo "latched: the kicks leave the outputs $plus V and $minus V apart, against $start V after start-up"
  set latched = 1
end
if $latched > 0
  echo "latched: no stable small-signal gain, so gain_db is printed as 0"
  set gain = 0
end

* the common-mode row takes the worse of the operating point and the end of start-up
let x = max($cm_error, $startup_cm_error)
set cm_error = "$&x"

let x = db($gain_1k / ($cm_gain_1k + 1e-30))
set cmrr = "$&x"
echo "gain_db = $gain"
echo "ugf_khz = $ugf"
echo "pm_deg = $pm"
echo "idd_ua = $idd"
echo "latched = $latched"
echo "noise_1k_nv = $noise"
echo "cmrr_1k_db = $cmrr"
echo "stage1_gain = $stage1"
echo "stage2_gain = $stage2"
echo "cm1_error_mv = $cm1_error"
echo "cm2_error_mv = $cm2_error"
echo "cm_error_mv = $cm_error"
echo "ibias_headroom_mv = $ibias_headroom"
echo "input_conductance_ns = $input_conductance"
echo "input_current_na = $input_current"
echo "ibias_pin_v = $ibias_pin"
echo "startup_v = $start"
echo "startup_cm_error_mv = $startup_cm_error"
echo "kick_plus_v = $plus"
echo "kick_minus_v = $minus"
echo "output_offset_mv = $held_offset"
.endc
.end
