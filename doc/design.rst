Integrator OTA: design of the first cut
=======================================

The integrator OTA is the two-stage, pseudo-differential, bulk-driven amplifier of "A 0.4 V Bulk-Driven Amplifier for Low-Power Data Converter Applications" (Section 2.1 and Figure 1), moved to nfet_01v8_lvt and pfet_01v8_lvt of sky130A. It runs from 0.55 to 0.65 V between -30 and 70 C and drives 5 pF on each output. The configuration is configs/modulator_integrator.tcl, and its cell is integrator_ota. This document gives the circuit, the starting sizing with its hand calculation, the layout, the figures of the schematic and of the extracted layout, and the CI budget.

Circuit
-------

Each stage has two identical halves. Half a of stage 1 is M1a, a bulk-driven pfet with its body on inp, loaded by the nfet M3a, with the self-cascode M7a and M5a beside it. M5a and M7a share their gate with M1a, and the body of M5a sits on n1b, so the branch gives a negative conductance to differential signals. Stage 2 repeats the stage with M2, M4, M6 and M8, whose input bodies are n1a and n1b. Cc in series with Rc joins n1a to outp and n1b to outn, with the bottom plate of each MIM capacitor on the output side.

The bodies of M7 and M8 sit on vcm rather than on vdd. With the body on vdd, M7 has a threshold about 0.14 V higher than M5, and the self-cascode would need about fifty times the squares in M7 to keep it in triode. vcm carries no signal, so this is the bias on the wells that carry no signal that the plan names as a second lever.

The nfet loads, M3 and M4, and every nfet sink mirror ibias through the diode MB. No gate sits at a fixed voltage.

Each stage has its own common-mode loop, which drives that stage's pfet gate node, vbp1 or vbp2, over the whole supply.

- The first stage of the loop compares the current of two sense pfets, whose bodies are the stage's outputs, with that of two reference pfets, whose bodies are on vcm. The reference current sets the nfet diode MD, and its mirror MO pulls the sense node err down.
- err drives the gate of the nfet MN, which pulls the pfet gate node down against the diode-connected pfet MP.
- RM in series with CM takes err to vss. CM sits on the vss side, so that the parasitic capacitance of its bottom plate, which lies over the M4 rows in the layout, is shorted to vss and adds no pole with RM.

err is the loop's only high-impedance node, so the loop integrates there and holds the outputs at vcm with 24 to 53 dB of DC loop gain. MP keeps the pfet gate node at a low impedance. RM and CM put a zero near 60 kHz, below the crossover of 47 to 430 kHz, so the loop falls at close to one pole where it crosses. MP is short (L = 0.5 um) so that its gate adds little to the large gate capacitance of the main pfets. MN is wide because at -30 C it needs the most gate voltage, and err must stay about 70 mV below vdd there to keep the sense pfets out of triode. The pfets of the loops take their gate, vbc, from the diode-connected replica MRP, which carries a mirror of ibias through MRN. So their current density follows the main devices at every corner.

The loop has two gain stages because the pfet gate node must come within a few millivolts of either rail at the ends of the pfet gate window. With one stage, the output device fell into triode there and left up to 200 mV of common-mode error.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Meaning
   * - vdd
     - supply
     - 0.55 to 0.65 V
   * - vss
     - ground
     - also the substrate
   * - inp, inn
     - input
     - n-wells of the stage-1 input halves
   * - outp, outn
     - output
     - stage-2 outputs, 5 pF each in the integrator. The integrator's swing is 100 mV on each output either side of vcm.
   * - vcm
     - input
     - common-mode reference of both loops, vdd/2 in the benches. It also biases the wells of M7, M8 and the loop pfets, which draw forward-bias junction current from it.
   * - ibias
     - input
     - 0.5 uA into the pin from a source on the chip. The pin voltage stays at least 4 Vt below vdd at every corner, so that a pfet source has room to drive it.

Starting sizing
---------------

The sizes are a starting sizing, chosen from the window study with the calculation below. The table-driven solver replaces it in a later issue. Every transistor is drawn in fingers of W = 2 um with the junction geometry of Magic's generator, one instance for each finger.

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - Fingers
     - L (um)
     - Current at tt, 27 C, 0.6 V
   * - input, stage 1
     - M1a, M1b
     - 26 each
     - 2
     - 0.66 uA each
   * - self-cascode, stage 1
     - M5, M7
     - 6 each
     - 2
     - 74 nA each branch
   * - load, stage 1
     - M3a, M3b
     - 30 each
     - 4
     - 0.74 uA each
   * - input, stage 2
     - M2a, M2b
     - 56 each
     - 1
     - 2.82 uA each
   * - self-cascode, stage 2
     - M6, M8
     - 28 each
     - 1
     - 0.61 uA each branch
   * - load, stage 2
     - M4a, M4b
     - 140 each
     - 4
     - 3.44 uA each
   * - mirror input
     - MB
     - 20
     - 4
     - 0.5 uA
   * - Cc
     - cap_mim_m3_1
     - one 30 x 30 um unit each
     -
     - 1.8 pF
   * - Rc
     - res_xhigh_po
     - w = 0.35 um, l = 25 um each
     -
     - 184 kOhm

The devices of each common-mode loop are the same in both stages.

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - Size
   * - sense and reference pfets
     - MS, MR
     - 2 fingers each half, L = 4 um
   * - reference diode and its mirror
     - MD, MO
     - 4 fingers, L = 2 um
   * - gate-node driver
     - MN
     - 32 fingers, L = 1 um
   * - gate-node load
     - MP
     - 8 fingers, L = 0.5 um, diode-connected
   * - compensation
     - CM, RM
     - one 30 x 30 um MIM unit (1.8 pF), and res_xhigh_po of w = 0.35 um, l = 200 um (1.47 MOhm)

Hand calculation
~~~~~~~~~~~~~~~~

The figures below use one finger's small-signal parameters from an ngspice operating point at tt, 27 C and 0.6 V, multiplied by the finger count. The operating point is that of the first starting sizing, whose branch currents differ from this one's by at most 3 %.

The nfet loads carry 30/20 and 140/20 of the 0.5 uA reference, which is 0.75 and 3.5 uA. The pfets of stage 1 have 26 squares in M1 and 3 squares in the series pair M5 and M7, so their density is 0.74 uA / 29 = 25 nA per square. Stage 2 has 112 squares in M2 and 28 in M6 and M8, so its density is 3.44 uA / 140 = 25 nA per square. The window study gives 14.5 to 28.1 nA per square at L = 2 um and 17.9 to 31.2 nA per square at L = 1 um, so both densities lie inside. Stage 1 sits 10 % below its ceiling, and at sf, -30 C and 0.55 V its loop drives vbp1 to within 20 mV of vss.

Stage 1 has gmb1 = 4.09 uS, gds1 = 0.183 uS and gds3 = 0.173 uS, so G1 = 0.356 uS. M5 has gm5 = 1.40 uS, gmb5 = 0.479 uS and gds5 = 0.025 uS, and M7 in triode at 29 mV has gds7 = 1.80 uS. Then

    alpha = (gmb5 - gds5) / (gm5 + gmb5 + gds5 + gds7) = 0.454 / 3.70 = 0.123
    beta = alpha gds7 / G1 = 0.62
    A1 = gmb1 / ((1 - beta) G1) = 30.2, or 29.6 dB

Stage 2 has gmb2 = 16.6 uS and G1' = gds2 + gds4 = 1.48 + 0.81 = 2.28 uS, with alpha' = 3.46 / 29.4 = 0.118 and gds8 = 13.5 uS. Then beta' = 0.70, A2 = 24.1 or 27.6 dB, and the DC gain is 57.2 dB. The ac bench gives 56.70 dB at the same point (benches/time_ac.tcl). Both betas sit inside the target of 0.6 to 0.7.

Cc is 1.8 pF, so gmb1/(2 pi Cc) gives 362 kHz. C1 is about 0.5 pF, most of it the body capacitance of M2. The second pole gmb2 Cc / (C1 CL + Cc (C1 + CL)) lies at 384 kHz. Rc = 184 kOhm is three times 1/gmb2, which puts the zero in the left half-plane at 1/(Cc (Rc - 1/gmb2)) = 713 kHz, and leaves the pole 1/(Rc C1) near 1.7 MHz. With these, the gain crosses unity at 304 kHz with 65 degrees of phase margin. The ac bench gives 294 kHz and 70 degrees.

Common-mode loops
-----------------

benches/cm_loop.sp measures each loop on the bench view integrator_ota_cm_open, which the netlist step writes with the gates of MN1 and MN2 brought out beside err1 and err2. A voltage injection in series with the gate and a current injection into it give Middlebrook's two ratios, and their combination is the loop gain with the loading of the gate kept. The other loop stays closed. tests/benches.test holds the bench against two known two-pole loops whose gate loads the error node as much as its own capacitance does.

Three designs of the loop were tried. The figures of the first two come from a study deck that opened the loop with a large inductor at the gate of MN at tt, 27 C and 0.6 V. That deck was not kept.

.. list-table::
   :header-rows: 1

   * - Design
     - Loop
     - Result
   * - 1, the first starting sizing
     - MP a current source from vbc, CM (0.13 pF) from err to the pfet gate node as a Miller capacitor
     - Three integrating nodes in the loop. Stage 1 crossed at 193 kHz with a phase of about -195 degrees, and the start-up transient oscillated at every corner (cm_error_mv of 261 to 322 mV).
   * - 2
     - MP diode-connected, 16 fingers. CM of 0.13 pF with RM of 147 kOhm from err to vss
     - Crossings at 494 and 540 kHz with about -20 and 0 degrees of margin. Still oscillating.
   * - 3, this sizing
     - MP of 8 fingers at L = 0.5 um, MN of 32 fingers at L = 1 um, CM of 1.8 pF and RM of 1.47 MOhm
     - At least 53 degrees in both loops at all 45 points of the sign-off. The transients settle at 44 of them.

At sf, -30 C and 0.55 V the third design still fails. The pfets sit at the ceiling of the pfet gate window, so both pfet gate nodes come within 20 mV of vss and MN works in triode. The loops keep their margin but fall to 24 and 30 dB of DC gain and 47 and 55 kHz of crossover, while the unity-gain frequency of the differential gain is above 200 kHz. In the transient benches the feedback network feeds the common mode back with the same sign (second review, case 1), and the slow loops cannot hold it, so the output common mode oscillates. Moving the density down by more fingers in M1 (32 and 36 in place of 26) raised vbp1 by only 15 mV and did not stop the oscillation, because the gate moves by n Vt ln of the width ratio. The rows cm_error_mv and integrator_cm_error_mv stand in signoff/pending with their figures.

Device tables
-------------

The tables step sweeps nfet_01v8_lvt and pfet_01v8_lvt into build/tables/SECTION.tbl, one ngspice run for each kit section, each in its own folder under build/tables with one thread. The run loads the kit's combined model library once. One finger of each type at each L sits on the same three sources, and the pfets see the negated voltages, so that every figure is in the device's own polarity with forward body bias positive. The swept finger is the one that the layout draws at the end of a row, W = 2 um and nf = 1 with as = ad = 0.58 um2 and ps = pd = 4.58 um.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - temperature
     - -30, 27 and 70 C
   * - L
     - 0.35, 0.5, 1, 2, 4 and 8 um
   * - VBS
     - -0.30 to 0.45 V in 50 mV
   * - VGS
     - 0 to 0.65 V in 25 mV
   * - VDS
     - 10 mV to 0.2 V in 10 mV, then to 0.65 V in 50 mV

Each point saves id, gm, gmbs, gds, the signed vth, the junction currents ibd and ibs, the junction conductances gbd and gbs, and the capacitances cgg, cgs, cgd, cdd, cgb, capbd and capbs. A table starts with a header that names the kit, the section, the finger, the devices, the grid and the columns. One block follows for each device, temperature, L and VBS, with VGS outside VDS. Each block records the temperature that the run had, read from a resistor with a temperature coefficient in the same deck, and the loader refuses a block whose recorded temperature differs from its label by more than 0.5 C.

The loader reads a table's header and finds its blocks, and reads a block's rows when they are first needed. It interpolates within one temperature and one L, and never extrapolates. Currents and conductances go by the logarithm of their size where all eight neighbours share a sign, and the other columns linearly. A point outside the grid fails with the error code LATHE TABLE OUTSIDE, which names the device, the section, the temperature, L and the coordinate, so that the solver can drop a candidate on it. A missing table, a truncated one, a garbled row and a table for another kit each fail with the file and the line.

tests/tables.test builds small tables of four sections and holds them against ngspice. At VGS = 0.3 V, VDS = 0.1 V and VBS = 0.1 V, id, gm, gmbs, gds, vth, gbs and cgg of both devices agree with a direct operating point within 2 %. Halfway between grid points at VGS = 0.3125 V and VDS = 45 mV, gds agrees within 0.3 % for both devices. The three window corners at L = 2 um read back as 14.5, 4.91 and 28.1 nA per square, against the same figures in doc/reports/pfet_window.rst.

`make -j 2 tables` built all five tables in 1 min 14 s on two cores of this machine. Each table is about 89 MB.

Layout
------

The layout step writes build/integrator_ota/draw.tcl, a Magic script, and batch Magic draws from it the input-pair cells, the block integrator_ota and its bench view integrator_ota_cm_open. Every device comes from Magic's sky130 generators, and the tool places and routes them. Magic writes the GDS and an abstract LEF of each cell into build/integrator_ota, and the block's LEF is committed as cells/integrator_ota.lef.

The block is built in rows from the bottom, all as wide as the wider input pair. The capacitors lie over the rows of M4, whose risers are kept at their left ends for that reason.

.. list-table::
   :header-rows: 1

   * - Rows
     - Devices
     - Arrangement
   * - 1 and 2
     - M1 and M2, in the cells input_pair_1 and input_pair_2
     - four halves in four n-wells, A B B A, with a dummy in its own well at each end, and a closed substrate ring round the pair
   * - 3 to 10
     - M4, and over it Cc and CM
     - one piece of 35 fingers in each row, a b b a a b b a from the bottom. The four MIM units lie over these rows
   * - 11 and 12
     - M3
     - 30 fingers of M3a, then 30 of M3b
   * - 13
     - Rc, RM1 and RM2
     - res_xhigh_po drawn as snakes of 6 and 48 segments
   * - 14
     - MB and MRN, and MD1, MO1 and MN1 of the stage-1 loop
     - each nfet in its own p-tap ring
   * - 15
     - MD2, MO2 and MN2, then M7 and M5
     - M7 and M5 each in four halves, A B B A, every half in its own n-well
   * - 16
     - M8 and M6
     - the same as M7 and M5
   * - 17
     - MRP, MS, MR and MP of both loops
     - each pfet in its own n-well

Each transistor carries its drain and source on two m2 tracks over its diffusion, its gate on an m1 bar over the upper gate contacts, and a strap on m2 over the lower line of its tap ring, which ties an n-well to its body net or a p-tap ring to vss. From each terminal an m3 riser goes to an m4 bus of its net over the same row. The buses of a net meet on a vertical m3 spine at the left of the rows. Each port, and n1a and n1b, is labelled on its spine along its whole length. Every riser of a row has its own x, one pitch of 0.7 um from the next, so no two nets cross on one layer. The capacitors' risers join the buses of the first M3 row. The bottom plate of each Cc is on its output, as the plan asks, and that of each CM is on vss.

Magic's extraction reports the length of a res_xhigh_po snake as the drawn segments plus 1.2 um for the heads and 0.13 um for each bend, which was measured on snakes of 2, 8 and 16 segments. The tool draws each segment so that the extracted length is the sized one. Magic writes the resistor's marker layer only into the first GDS of a session that holds the resistor, so the magic step draws the block and its bench view in two Magic runs.

Figures of the schematic and the extracted layout
-------------------------------------------------

The extracted figures are those of `signoff run signoff/integrator_ota.toml -j 8` on this layout, which CI repeats. The schematic figures come from the same run on a copy of the configuration with no layout for the block, so that signoff held the schematic to every row. Both runs use the locked corners, whose slow sections take the resistors and capacitors high and whose fast sections take them low. Each row runs at the five process corners, at -30, 27 and 70 C and at 0.55, 0.6 and 0.65 V, and the mismatch rows run 40 samples at tt. The swing rows run at -30 and 70 C and at 0.55 and 0.65 V, with the outputs offset by -100 and +100 mV. The worst point is the one on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted layout
     - Worst at
     - Status on the layout
   * - gain_db
     - at least 50 dB
     - 50.8 to 61.1
     - 50.8 to 61.1
     - ff, 70 C, 0.55 V
     - met
   * - ugf_khz
     - at least 200 kHz
     - 247 to 365
     - 226 to 332
     - ss, 70 C, 0.55 V
     - met
   * - phase_margin_deg
     - at least 50 deg
     - 59.7 to 83.4
     - 54.1 to 76.4
     - fs, 70 C, 0.65 V
     - met
   * - supply_current_ua
     - at most 25 uA
     - 10.5 to 13.7
     - 10.5 to 13.7
     - ff, -30 C, 0.55 V
     - met
   * - latch
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.65 V
     - met
   * - mc_gain_db_cold_low
     - at least 40 dB
     - 50.9 to 53.3
     - 50.8 to 53.8
     - tt, -30 C, 0.55 V, sample 21
     - met
   * - mc_gain_db_cold_high
     - at least 40 dB
     - 57.7 to 61.7
     - 56.5 to 63.3
     - tt, -30 C, 0.65 V, sample 19
     - met
   * - mc_gain_db_hot_low
     - at least 40 dB
     - 49.5 to 52.7
     - 49.8 to 52.7
     - tt, 70 C, 0.55 V, sample 21
     - met
   * - mc_gain_db_hot_high
     - at least 40 dB
     - 55.9 to 61
     - 55 to 62
     - tt, 70 C, 0.65 V, sample 19
     - met
   * - mc_latch_cold_low
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.55 V, sample 9
     - met
   * - mc_latch_cold_high
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.65 V, sample 9
     - met
   * - mc_latch_hot_low
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.55 V, sample 9
     - met
   * - mc_latch_hot_high
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.65 V, sample 9
     - met
   * - area_um2
     - at most 20000 um2
     - -
     - 17841
     - bounding box
     - met
   * - noise_1k
     - no limit (nV/rtHz)
     - 245 to 329
     - 245 to 329
     - fs, 70 C, 0.55 V
     - measured, no limit
   * - cmrr_1k
     - no limit (dB)
     - 34.8 to 81.8
     - 35.2 to 71.7
     - tt, -30 C, 0.55 V, sample 8
     - measured, no limit
   * - slew
     - no limit (V/us)
     - 0.0881 to 0.139
     - 0.087 to 0.131
     - ss, 70 C, 0.55 V
     - measured, no limit
   * - cm_error_mv
     - at most 30 mV
     - 1.32 to 251
     - 1.32 to 257
     - sf, -30 C, 0.55 V
     - missed
   * - integrator_cm_error_mv
     - at most 30 mV
     - 0.396 to 259
     - 0.397 to 252
     - sf, -30 C, 0.55 V
     - missed
   * - swing_gain_db
     - at least 50 dB
     - 40 to 52.5
     - 40 to 52.5
     - fs, 70 C, 0.55 V, offset -100 mV
     - missed
   * - swing_latch
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.65 V, offset 100 mV
     - met
   * - cm_loop_pm_deg
     - at least 45 deg
     - 57 to 68.7
     - 52.6 to 61.9
     - ff, -30 C, 0.65 V
     - met
   * - ibias_headroom_mv
     - at least 0 mV
     - 13.4 to 218
     - 13.4 to 218
     - fs, -30 C, 0.55 V
     - met
   * - input_current_na
     - at most 0.08 nA
     - 0.0069 to 0.525
     - 0.0069 to 0.525
     - ss, 70 C, 0.65 V
     - missed
   * - input_conductance_ns
     - at most 0.04 nS
     - 0.647 to 13.7
     - 0.647 to 13.7
     - ss, 70 C, 0.65 V
     - missed

The wiring adds capacitance but no resistance, so the DC figures do not move. The unity-gain frequency falls by 8 to 9 % and the phase margin by 5 to 7 degrees, because the wiring on n1a and n1b adds to C1. The common-mode loops lose up to 4.4 degrees.

An earlier layout had the bottom plate of each CM on the node between CM and RM, over the wiring of the M4 rows. Its parasitic capacitance of about 100 fF formed a pole with RM's 1.47 MOhm near the loops' crossover, and the loops kept only 38.1 degrees at fs, -30 C, 0.65 V (a sign-off run on that layout with typical passives). Trial runs of the bench view with added capacitors at that point showed the loops to be most sensitive at err and at the node between CM and RM, and least at the pfet gate nodes and the outputs. RM now comes first from err and CM sits on the vss side, where its bottom plate is shorted, which gives the same network at err.

CI budget
---------

CI runs on two cores. The figures below come from .ci/run on a clean clone of main at the commit of the whole layout (8b54793), held to two cores by taskset with an empty HOME, which took 43 min 34 s and ended SIGNOFF OPEN. The device tables were added after that run, and `make -j 2 tables` took 1 min 14 s on its own.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Two cores
   * - device tables (make -j 2 tables)
     - 5 sections
     - 1.2 min
   * - netlist, layout script, Magic, and the guard-ring check
     - 3 Magic runs
     - under 1 min
   * - tests (make test)
     - 116 cases
     - 1.3 min
   * - DRC, LVS, extraction and LEF of four cells
     - 4 cells
     - 1.5 min
   * - spec rows on the extracted layout
     - 245 ac, 45 step, 45 cm_loop, 45 integrator
     - 30 min
   * - faults, one core each
     - cc_fifth runs 45 ac, the others Magic and LVS
     - 12.5 min
   * - total
     -
     - about 46 min

One ac run on the extracted block at tt, 27 C and 0.6 V took 17.6 s on one core, of which 8 s were the model load and the operating point and 6 s the two transients that judge a latch. The fault cc_fifth runs the phase-margin row alone, 45 ac runs on one core, and sets the length of the fault stage.
