Common-mode loops of the integrator OTA, each opened at the gate of its MN
.param vcm_ratio=0.5 ibias_ua=0.5

* Start each operating point from balanced outputs, with the tolerances that
* the control section tightens (doc/design.rst, Cost of the benches)
.nodeset v(outp)={vdd*vcm_ratio} v(outn)={vdd*vcm_ratio}

* supplies and the differential operating point of the ac bench
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias {ibias_ua*1u}
vcm vcm 0 dc {vdd*vcm_ratio}
cfa vcm ip 1
cfb vcm in 1
lsa outp in 1e9
lsb outn ip 1e9
ria ip vcm 1meg
rib in vcm 1meg
cla outp 0 {cload}
clb outn 0 {cload}

* Middlebrook's injection at each break: a voltage source in series from the
* error node to the gate, and a current source into the gate. Both loops stay
* closed at DC, and only the sources of the loop under test are switched on.
vi1 gate1 err1 dc 0 ac 0
ii1 0 gate1 dc 0 ac 0
vi2 gate2 err2 dc 0 ac 0
ii2 0 gate2 dc 0 ac 0

xdut vdd vss ip in outp outn vcm ibias err1 gate1 err2 gate2 integrator_ota_cm_open

.control
set num_threads=1
option reltol=1e-7 vntol=1e-10 abstol=1e-16

* each loop by voltage and then current injection; a loop with no crossing,
* or of the wrong sign at 1 Hz, has no margin
alter vi1 acmag=1
ac dec 20 1 100meg
let tv = -v(err1) / v(gate1)
alter vi1 acmag=0
alter ii1 acmag=1
ac dec 20 1 100meg
alter ii1 acmag=0
let ti = i(vi1) / (1 - i(vi1))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let phase = 180 / pi * cph(t)
meas ac m_dc find vdb(t) at=1
meas ac m_start find phase at=1
set loop1_dc = "$&m_dc"
set loop1_ugf = 0
set loop1_pm = 0
let db = vdb(t)
if db[0] > 0 & vecmin(db) < 0
  meas ac m_ugf when vdb(t)=0
  meas ac m_phase find phase when vdb(t)=0
  let x = m_ugf / 1e3
  set loop1_ugf = "$&x"
  let x = 180 + m_phase
  set loop1_pm = "$&x"
end
if abs(m_start) > 90
  echo "loop 1 has phase $&m_start degrees at 1 Hz, so it has no margin"
  set loop1_pm = 0
end

alter vi2 acmag=1
ac dec 20 1 100meg
let tv = -v(err2) / v(gate2)
alter vi2 acmag=0
alter ii2 acmag=1
ac dec 20 1 100meg
alter ii2 acmag=0
let ti = i(vi2) / (1 - i(vi2))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let phase = 180 / pi * cph(t)
meas ac m_dc find vdb(t) at=1
meas ac m_start find phase at=1
set loop2_dc = "$&m_dc"
set loop2_ugf = 0
set loop2_pm = 0
let db = vdb(t)
if db[0] > 0 & vecmin(db) < 0
  meas ac m_ugf when vdb(t)=0
  meas ac m_phase find phase when vdb(t)=0
  let x = m_ugf / 1e3
  set loop2_ugf = "$&x"
  let x = 180 + m_phase
  set loop2_pm = "$&x"
end
if abs(m_start) > 90
  echo "loop 2 has phase $&m_start degrees at 1 Hz, so it has no margin"
  set loop2_pm = 0
end

let x = min($loop1_pm, $loop2_pm)
set pm = "$&x"
echo "cm_loop_pm_deg = $pm"
echo "loop1_pm_deg = $loop1_pm"
echo "loop2_pm_deg = $loop2_pm"
echo "loop1_ugf_khz = $loop1_ugf"
echo "loop2_ugf_khz = $loop2_ugf"
echo "loop1_dc_db = $loop1_dc"
echo "loop2_dc_db = $loop2_dc"
.endc
.end
