Integrator OTA: design of the first cut
=======================================

The integrator OTA is the two-stage, pseudo-differential, bulk-driven amplifier of "A 0.4 V Bulk-Driven Amplifier for Low-Power Data Converter Applications" (Section 2.1 and Figure 1), moved to nfet_01v8_lvt and pfet_01v8_lvt of sky130A. It runs from 0.55 to 0.65 V between -30 and 70 C and drives 5 pF on each output. The configuration is configs/modulator_integrator.tcl, and its cell is integrator_ota. This document gives the circuit, the starting sizing with its hand calculation, the sizing step, the mismatch design, the study of the bias revision, the layout, the figures of the extracted layout, the output swing, the cost of the benches and the CI budget, the input wells and the integrator's leak.

Circuit
-------

Each stage has two identical halves. Half a of stage 1 is M1a, a bulk-driven pfet with its body on inp, loaded by the nfet M3a, with the self-cascode M7a and M5a beside it. M5a and M7a share their gate with M1a, and the body of M5a sits on n1b, so the branch gives a negative conductance to differential signals. Stage 2 repeats the stage with M2, M4, M6 and M8, whose input bodies are n1a and n1b. Cc in series with Rc joins n1a to outp and n1b to outn, with the bottom plate of each MIM capacitor on the output side.

The bodies of M7 and M8 sit on vcm rather than on vdd. With the body on vdd, M7 has a threshold about 0.14 V higher than M5, and the self-cascode would need about fifty times the squares in M7 to keep it in triode. vcm carries no signal, so this is the bias on the wells that carry no signal that the plan names as a second lever.

The nfet loads, M3 and M4, and every nfet sink mirror ibias through the diode MB. No gate sits at a fixed voltage.

Each stage has its own common-mode loop, which drives that stage's pfet gate node, vbp1 or vbp2, over the whole supply.

- The first stage of the loop compares the current of two sense pfets MS, whose bodies are the stage's outputs, with a reference current. One reference pfet MR, with its body on vcm, sets that current in the nfet diode MD for both loops, and each loop's mirror MO pulls its sense node err down.
- err drives the gate of the nfet MN, which pulls the pfet gate node down against the diode-connected pfet MP.
- RM in series with CM takes err to vss. CM sits on the vss side, so that the parasitic capacitance of its bottom plate, which lies over the M4 rows in the layout, is shorted to vss and adds no pole with RM.

err is the loop's only high-impedance node, so the loop integrates there and holds the outputs at vcm. MP keeps the pfet gate node at a low impedance. RM and CM put a zero near 100 kHz, below the loop's crossover at most corners, so the loop falls at close to one pole where it crosses. MP is short (L = 0.5 um) so that its gate adds little to the large gate capacitance of the main pfets. MN is wide because at -30 C it needs the most gate voltage, and err must stay about 70 mV below vdd there to keep the sense pfets out of triode. The pfets of the loops take their gate, vbc, from the diode-connected replica MRP, which carries a mirror of ibias through MRN. So their current density follows the main devices at every corner.

The loop has two gain stages because the pfet gate node must come within a few millivolts of either rail at the ends of the pfet gate window. With one stage, the output device fell into triode there and left up to 200 mV of common-mode error.

Each stage also feeds its input common mode forward to its loads, so that the stage's output common mode does not follow it. In stage 1, MF1a and MF1b copy M1a and M1b at a smaller width, with the same gate and L and with their bodies on inp and inn. Both drain into the nfet diode MQ1 on node q1, where the differential signal cancels and the common-mode current remains. M3Fa and M3Fb mirror it from q1 and carry most of each load's current (22 of 30 fingers), and M3a and M3b keep the rest on ibias. A rise of the input common mode weakens M1 and its copy together, so the loads give way by nearly as much as M1 does. Stage 2 repeats this with MF2 on the bodies n1a and n1b, the diode pair MQ2a and MQ2b on q2, and M4F beside M4. The feedforward breaks the positive-feedback path that the integrator's capacitors close through the inputs (see Path through the inputs). The copies share their gate with the stage, so the common-mode loops lose the same share of their authority, and the stage currents rest on the difference between the loads on ibias and the mirrored share. One finger less in MQ2 raises the stage-2 current by about 7 % at tt, 27 C, 0.6 V.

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
     - n-wells of the stage-1 input halves. Their common mode is vcm, which the integrator's sampling switches set. The figures hold there.
   * - outp, outn
     - output
     - stage-2 outputs, 5 pF each in the integrator. The integrator's swing is 100 mV on each output either side of vcm.
   * - vcm
     - input
     - common-mode reference of both loops, vdd/2. It also biases the wells of M7, M8 and the loop pfets, which drive their forward-bias junction current into it, so the reference must sink that current.
   * - ibias
     - input
     - 0.5 uA into the pin from a source on the chip. The pin voltage stays at least 4 Vt below vdd at every corner, so that a pfet source has room to drive it.

Starting sizing
---------------

The starting sizing was chosen from the window study with the calculation below and revised for mismatch (see Mismatch). It is now the test case tests/cases/starting_sizing.tcl, and the block is sized by lathe-body size (see Sizing step), whose sizing differs from it only in Cc and Rc. Every transistor is drawn in fingers of W = 2 um with the junction geometry of Magic's generator, one instance for each finger. The currents come from the operating point of the hand calculation below. Those of MF1 and MQ1 follow from the current of M3F and the ratio of the mirror.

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
     - 0.655 uA each
   * - self-cascode, stage 1
     - M5, M7
     - 6 each
     - 2
     - 72 nA each branch
   * - load on ibias, stage 1
     - M3a, M3b
     - 8 each
     - 4
     - 0.20 uA each
   * - feedforward load, stage 1
     - M3Fa, M3Fb
     - 22 each
     - 4
     - 0.53 uA each
   * - feedforward copy of M1
     - MF1a, MF1b
     - 4 each
     - 2
     - 97 nA each
   * - feedforward diode, stage 1
     - MQ1
     - 8
     - 4
     - 0.19 uA
   * - input, stage 2
     - M2a, M2b
     - 56 each
     - 1
     - 3.10 uA each
   * - self-cascode, stage 2
     - M6, M8
     - 28 each
     - 1
     - 0.68 uA each branch
   * - load on ibias, stage 2
     - M4a, M4b
     - 70 each
     - 4
     - 1.72 uA each
   * - feedforward load, stage 2
     - M4Fa, M4Fb
     - 70 each
     - 4
     - 2.06 uA each
   * - feedforward copy of M2
     - MF2a, MF2b
     - 4 each
     - 1
     - 0.21 uA each
   * - feedforward diode, stage 2
     - MQ2a, MQ2b
     - 7 each
     - 4
     - 0.21 uA each
   * - mirror input
     - MB
     - 20
     - 4
     - 0.5 uA
   * - Cc
     - cap_mim_m3_1
     - one 30 x 28 um unit each
     -
     - 1.7 pF
   * - Rc
     - res_xhigh_po
     - w = 0.35 um, l = 35 um each
     -
     - 258 kOhm

Both common-mode loops share the reference branch MR and MD, and their other devices are the same in both stages.

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - Size
   * - sense pfets
     - MS
     - 4 fingers each half, L = 4 um, 48 nA each half
   * - reference pfet, shared
     - MR
     - 8 fingers, L = 4 um, 97 nA
   * - reference diode, shared, and each loop's mirror
     - MD, MO
     - 4 fingers each, L = 8 um
   * - gate-node driver
     - MN
     - 32 fingers, L = 1 um
   * - gate-node load
     - MP
     - 8 fingers, L = 0.5 um, diode-connected
   * - compensation
     - CM, RM
     - one 30 x 30 um MIM unit (1.8 pF), and res_xhigh_po of w = 0.35 um, l = 120 um (0.88 MOhm)

Hand calculation
~~~~~~~~~~~~~~~~

The figures below are small-signal values from one ngspice operating point of the starting sizing at tt, 27 C and 0.6 V, with 0.5 uA into ibias and 5 pF on each output. The deck holds the outputs at vcm with the DC servo of benches/ac.sp, keeps its node sets and tolerances, and runs an op only. Each device's value is the sum over its fingers. The arithmetic is carried out on the unrounded values, and the results are given to three significant figures.

Stage 1 has gmb1 = 4.06 uS and gds1 = 0.178 uS, with 0.655 uA in M1. Its loads have gds3 = 0.0463 uS and gds3F = 0.125 uS. The forward-biased wells of M2a, MF2a, M5b and MS1a add only gwell = 0.739 nS on n1a, so

    G1 = gds1 + gds3 + gds3F + gwell = 0.178 + 0.0463 + 0.125 + 0.000739 = 0.350 uS

M5 carries 72.5 nA with gm5 = 1.37 uS, gmb5 = 0.470 uS and gds5 = 0.0240 uS, and M7 in triode at 29.4 mV has gds7 = 1.72 uS. Then

    alpha = (gmb5 - gds5) / (gm5 + gmb5 + gds5 + gds7) = 0.446 / 3.58 = 0.125
    beta = alpha gds7 / G1 = 0.125 x 1.72 / 0.350 = 0.611
    A1 = gmb1 / ((1 - beta) G1) = 4.06 / (0.389 x 0.350) = 29.8, or 29.5 dB

Stage 2 has gmb2 = 18.1 uS and gds2 = 1.59 uS, with 3.10 uA in M2. Its loads have gds4 = 0.405 uS and gds4F = 0.477 uS, and the wells of M6b and MS2a add gwell' = 0.223 nS on outp, so

    G1' = gds2 + gds4 + gds4F + gwell' = 1.59 + 0.405 + 0.477 + 0.000223 = 2.47 uS

M6 carries 0.681 uA with gm6 = 12.5 uS, gmb6 = 4.18 uS and gds6 = 0.429 uS, and M8 in triode at 33.6 mV has gds8 = 14.3 uS. Then

    alpha' = (gmb6 - gds6) / (gm6 + gmb6 + gds6 + gds8) = 3.75 / 31.5 = 0.119
    beta' = alpha' gds8 / G1' = 0.119 x 14.3 / 2.47 = 0.692
    A2 = gmb2 / ((1 - beta') G1') = 18.1 / (0.308 x 2.47) = 23.8, or 27.5 dB

Both betas lie inside the target of 0.6 to 0.7. The DC gain is A1 A2 = 29.8 x 23.8 = 710, or 57.0 dB. benches/ac.sp gives 56.9 dB at the same point, with stage gains of -29.5 and -23.8.

Sizing step
-----------

lathe-body size (lib/lathe/size.tcl) reads the targets of configs/modulator_integrator.tcl and the device tables, and writes build/integrator_ota/sizing.tcl and its report sizing.rst. The netlist and layout steps read the sizing from that file. `make` runs the tables, the sizing, the netlist, the layout and Magic in that order.

Method
~~~~~~

The step evaluates a candidate at every kit section, temperature and supply of the configuration, 45 points, from the tables alone.

- The gate of MB is solved for the 0.5 uA of ibias, and the loops' bias gate vbc from MRP against the mirror MRN.
- Each stage is solved with its outputs and input bodies at vcm. Node x is where M7 and M5 carry the same current, node q is where the diodes take what both copies give, and the pfet gate is where the half balances, which is what the common-mode loop does. The currents with the gate at vss and at vdd are the two ends of the gate window. A stage whose pfets give more than its loads take with the gate at vdd, or less with the gate at vss, has a shut window, and the candidate is dropped.
- The small-signal values at that point give alpha, beta, g_margin and the gain of each stage with the corrected expressions of the plan. G1 holds the output conductances of the input device and both loads, and the junction conductance of every well on the node.
- (A.12) of the reference design is evaluated with the coefficients of its Table A1. C1 holds the drains on n1a, the gate-body and junction capacitances of every well on n1a, and the n-well to substrate capacitance of those wells from the area that Magic's generator draws (0.12 fF/um2, the figure of the kit's Magic technology file). The unity-gain frequency is found by bisection, and the phase is followed from 1 Hz in tenths of a decade.
- Stage 2 is solved again with its outputs 100 mV either side of vcm. The servo of the bench moves the input bodies apart and the loop moves the gate. beta and g_margin of each half and the gain at the ends of the swing come from that point.
- Each self-cascode device is shifted by three sigma of the kit's threshold mismatch, 10.9 mV um over the root of its gate area, in all four combinations of sign, and g_margin must stay positive with the largest negative conductance that results.
- Cc is one MIM unit 30 um wide whose length sets the unity-gain frequency at the slowest point to the target, with the kit's capacitance of each section's corner. Rc starts at 1/gmb2 at tt, 27 C, 0.6 V (see Rc and the phase margin), as a length of res_xhigh_po at the kit's 2000 Ohm per square, without the end resistance of about 1.2 kOhm. The pole 1/(Rc C1) must lie above the unity-gain frequency at every point.
- The area is that of the block's own floor plan (lathe::block::plan), which the layout step then draws.

The grid of the search is m1 of 26, 30 or 34 fingers at L = 2 or 4 um, m3 of 6, 8 or 10 fingers, m2 of 56, 64 or 72 fingers at L = 1 um, and m4 of 60 to 100 fingers in steps of 10. The copies, their diodes and mirrors, the loops and the bias mirror keep the sizes of the mismatch design. The copies and the self-cascodes take the L of their stage's input. For each stage candidate the self-cascode fingers are solved for the beta target at tt, 27 C, 0.6 V, in even numbers because the layout draws each device in two halves. The pairs of stage candidates are judged in order of their greatest current, and the first that meets every row with the configuration's margins is kept. Of 18 stage-1 and 15 stage-2 candidates, 9 and 12 have an operating point at every point. The others shut their window or leave the tables.

Junctions of the drawn devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables hold one finger with end diffusions on both sides. A drawn device shares its inner diffusions, and the gate edge takes up almost all of their perimeter. The kit's junction current is mostly sidewall current (jsws), so an inner finger has about an eighth of the junction conductance of the table's finger. The step scales the junction conductances and capacitances of each device by its diffusion geometry and the kit's jss, jsws, cjs, cjsws and cjswgs. With that, the predicted well conductance of M1a and MF1a at tt, 70 C, 0.65 V is 17.9 nS, against 18.4 nS of differential input conductance in the CI run of d8dbdff. Without it the prediction was 74 nS, and the predicted gain at 70 C fell up to 6 dB under the simulated one.

Rc and the phase margin
~~~~~~~~~~~~~~~~~~~~~~~

With Rc = 1/gmb2 the Miller zero moves to infinity. In a search with Rc at 1/gmb2 only, a unity-gain target of 230 kHz and stage-2 loads of up to 140 fingers, no candidate kept the phase margin with its margin at fs, 70 C. The best reached 54.6 degrees predicted against the 60 degrees that the margin asks. The step therefore raises Rc in whole multiples of 1/gmb2, from 1 to 4, until the phase margin holds and the pole of Rc stays above the unity-gain frequency. This moves the zero into the left half-plane, as the starting sizing did with Rc at about 3.6/gmb2.

Targets and margins
~~~~~~~~~~~~~~~~~~~

The margins of the configuration cover the differences between the tables' model and the extracted layout. They were chosen from the predictions for the starting sizing against the extracted figures of the CI run of d8dbdff at all 45 points, as `tclsh benches/predicted.tcl tests/cases/starting_sizing.tcl VALUES` prints them.

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted less extracted, starting sizing
     - Margin
   * - gain_db
     - -0.43 to +2.56 dB, and -0.33 dB at its worst point
     - 0 dB
   * - ugf_khz
     - -14 to +17 %
     - 40 kHz
   * - phase_margin_deg
     - +1.5 to +11.7 degrees
     - 10 degrees
   * - supply_current_ua
     - -1.4 to +2.0 %
     - 2 uA
   * - area_um2
     - 19,444 um2 planned, 19,322 um2 extracted
     - 500 um2

The gain is predicted low at its worst point, ff, 70 C, 0.55 V, so it keeps no margin. The beta target is 0.68. With 0.65 every candidate missed the gain at ff, 70 C, 0.55 V, the best by 0.05 dB.

Result
~~~~~~

The step keeps the transistors of the starting sizing. Cc becomes one unit of 30 x 28.8 um and Rc is 3/gmb2, l = 29.01 um. Pairs with less current failed on the gain (44), on beta of either stage at fs, 70 C, 0.65 V (27), on the phase margin (5) or on the area (4). The binding row is the gain at ff, 70 C, 0.55 V, with 50.17 dB predicted. The report build/integrator_ota/sizing.rst gives the figures of every row and point, the gate windows and the candidates dropped.

The table below gives the worst predicted and the worst extracted figure of each row, and the spread of the predicted less the extracted figure over the 45 points. The extracted figures come from `signoff run -j 7 signoff/integrator_ota.toml` on this sizing, and the CI run of 60bc1c4 wrote the same values.csv. benches/predicted.tcl printed the spreads of the first four rows from build/integrator_ota/sizing.tcl and that values.csv, and it prints their figures at every point side by side as an rst table.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst predicted
     - Worst extracted
     - Predicted less extracted, over the 45 points
   * - gain_db
     - 50.17 dB at ff, 70 C, 0.55 V
     - 50.50 dB at ff, 70 C, 0.55 V
     - -0.44 to +2.56 dB
   * - ugf_khz
     - 240.3 kHz at ss, 70 C, 0.55 V
     - 235.5 kHz at ss, 70 C, 0.55 V
     - -8.0 to +16.9 %
   * - phase_margin_deg
     - 63.9 degrees at fs, 70 C, 0.6 V
     - 55.9 degrees at fs, 70 C, 0.65 V
     - -0.1 to +8.7 degrees
   * - supply_current_ua
     - 15.72 uA at sf, 70 C, 0.65 V
     - 15.72 uA at sf, 70 C, 0.65 V
     - -1.4 to +2.1 %
   * - swing_gain_db
     - 45.4 dB at ff, 70 C, 0.55 V
     - 38.4 dB at fs, 70 C, 0.55 V
     - +3.3 to +7.3 dB, against the worse of the two ends

The model is optimistic on the phase margin and on the unity-gain frequency where the pfets are fast, which the margins of 10 degrees and 40 kHz cover, and on the gain at the ends of the swing, which it solves with the first stage at its balanced point. The area of the plan is 19,396 um2 against 19,275 um2 of the extracted bounding box.

Every row of the specification that was met before is met with this sizing. The tightest are the mismatch rows mc_ugf_khz_cold_slow at 204.4 kHz and mc_phase_margin_deg_hot_fast at 51.1 degrees, against 232.4 kHz and 53.5 degrees with the starting sizing, because the smaller Rc lifts the gain less near the crossover. The step does not model the mismatch samples' unity-gain frequency and phase margin.

Run time
~~~~~~~~

The step took 78 s in the CI run of 60bc1c4 on two cores, and 80 s on one core of the same machine while that run used two others. It holds about 1.5 GB of memory, most of it the table blocks that it has read. Most of the time goes to the 33 stage candidates at 45 points each and to the pairs that reach (A.12). Each fault that patches lib/lathe/size.tcl runs the step again in its own copy of the project.

Common-mode loops
-----------------

benches/cm_loop.sp measures each loop on the bench view integrator_ota_cm_open, which the netlist step writes with the gates of MN1 and MN2 brought out beside err1 and err2. A voltage injection in series with the gate and a current injection into it give Middlebrook's two ratios, and their combination is the loop gain with the loading of the gate kept. The other loop stays closed. tests/benches.test holds the bench against two known two-pole loops whose gate loads the error node as much as its own capacitance does.

Four designs of the loop were tried. The figures of the first two come from a study deck that opened the loop with a large inductor at the gate of MN at tt, 27 C and 0.6 V. That deck was not kept.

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
   * - 3
     - MP of 8 fingers at L = 0.5 um, MN of 32 fingers at L = 1 um, CM of 1.8 pF and RM of 1.47 MOhm
     - At least 53 degrees in both loops at all 45 points of the sign-off. The transients settled at 44 of them before the feedforward, and at all 45 with it (72.6 degrees at worst).
   * - 4, this sizing
     - as 3, with MR and MD shared by both loops, MS of twice the area and current, MD and MO of 4 fingers at L = 8 um, and RM of 0.88 MOhm (see Mismatch)
     - At least 54.0 degrees at all 45 points on the extracted layout, least at ss, -30 C, 0.65 V.

At sf, -30 C and 0.55 V the third and fourth designs run out of room. The pfets sit at the ceiling of the pfet gate window, so both pfet gate nodes come within 20 mV of vss and MN works in triode. In the third design the loops kept their margin but fell to 24 and 30 dB of DC gain and 47 and 55 kHz of crossover, while the unity-gain frequency of the differential gain is above 200 kHz. In the transient benches the feedback network feeds the common mode back with the same sign (second review, case 1). Before the common-mode feedforward the slow loops could not hold it there, and the output common mode oscillated. Moving the density down by more fingers in M1 (32 and 36 in place of 26) raised vbp1 by only 15 mV and did not stop the oscillation, because the gate moves by n Vt ln of the width ratio. The feedforward now holds that path down without the loops' gain, and cm_error_mv and integrator_cm_error_mv are met at every point.

Path through the inputs
~~~~~~~~~~~~~~~~~~~~~~~

In the integrator the feedback capacitors return half of the output common mode to the inputs. A rise of the inputs weakens M1, which lowers the stage-1 common mode on M2's bodies, which strengthens M2 and raises the outputs. The path is positive feedback, and only the two common-mode loops hold it down. benches/cm_loop.sp holds its inputs at vcm and cannot see it.

benches/input_cm_loop.sp places the OTA in the integrator's capacitors (2 pF from each output to the opposite input and 2 pF from each input to vcm) and opens the path at both inputs at once with equal sources, so that the differential loop stays closed. Large inductors across the feedback capacitors set the operating point, as the reset switches do, and are open from 1 Hz up. The bench combines voltage and current injection as the loop bench does and prints input_cm_margin_db, how far the peak of the return ratio stays under 1 at any frequency. The path's phase stays near -180 degrees up to its peak, so the peak is also its gain margin. The project row asks for 6 dB. A return ratio of at most 0.5 keeps the common-mode peaking that the path adds to at most a factor of 2. tests/benches.test holds the bench against stand-ins whose margin follows from their common-mode gains, two of them 0.1 dB either side of the limit, and one whose path peaks between a high-pass corner and the output pole.

Before the common-mode feedforward, `signoff sim signoff/integrator_ota.toml input_cm_loop` on the extracted netlists of the block gave -6.3 dB at sf, -30 C, 0.55 V, where the integrator bench showed the output common mode ringing at 29 kHz on the schematic. The bench's return ratio peaked near 45 kHz there with a phase of -164 degrees. At fs, 70 C the margin was 2.5, 4.5 and 5.9 dB at 0.65, 0.6 and 0.55 V, with the peak near 100 kHz, close to the crossovers of the loops. The other 41 points had at least 9.2 dB.

The common-mode feedforward (see Circuit) takes the path apart in each stage, so that it no longer rests on the loops' gain at the cold corner. Its share f is the fraction of each load's fingers on the feedforward diode. The study below ran on copies of the block's schematic netlist with `signoff sim ... --schematic --samples 0` at all 45 points. It gives the worst figure of each kind. The block's own row comes from its netlist with Cc of 30 x 30 um.

.. list-table::
   :header-rows: 1

   * - Feedforward
     - input_cm_margin_db
     - ugf_khz
     - phase_margin_deg
     - Note
   * - none (block before the change)
     - -6.15
     - 246.7
     - 59.7
     - cm_error_mv 251 mV
   * - stage 2 only, f = 0.85, copy of 12 fingers a half
     - 9.68
     - 237.0
     - 50.9
     - stage-2 current 2.0 to 5.1 uA a half over the corners
   * - stage 1 only, f = 0.8, copy of 4 fingers a half
     - 7.01
     - 227.8
     - 58.2
     - f = 0.87 gave 10.5 dB but 199 kHz
   * - both, f = 0.7 in each, copies of 4 and 6 fingers
     - 12.51
     - 231.9
     - 59.6
     - MQ2 of 23 fingers, which took the plan to 20,163 um2
   * - both, f = 0.77 in stage 1 and 0.5 in stage 2, copies of 4 fingers (the block before the mismatch revision)
     - 9.83
     - 232.6
     - 62.5
     - MQ2 of 14 fingers fits beside M3. With Cc cut to 30 x 28 um, 9.69 dB, 224 kHz and 53.7 degrees on the extracted layout

The share in stage 1 sets most of the margin, and a larger copy helps stage 2 because q2 carries the gate capacitance of all of M4F, whose pole falls as the copy's current does. With f near 0.85 in one stage the stage current rests on a small difference between two large currents and drifts over the corners, which costs phase margin in stage 2 and unity-gain frequency in stage 1. The block takes a moderate share in each stage. Stage 1's copy puts four more fingers on each input, and the input current rises from 0.525 to about 0.76 nA at ss, 70 C, 0.65 V on the schematic. The copy's own wells account for about 0.06 nA of that. The rest comes with a higher stage-1 current at that corner, which was not traced further. Both input rows were out of reach before and stay so.

The mismatch revision (see Mismatch) lowered the stage-1 share to 0.73 and doubled the sense current of both loops. The path keeps 10.5 dB on the extracted layout, against 9.7 dB before.

Mismatch
--------

Rows
~~~~

The locked mismatch rows hold the gain and the latch in 40 samples at tt. The project adds the unity-gain frequency, the common-mode error and the phase margin, because the feedforward and the common-mode loops rest on the matching of small devices (design review, Revision 2, F2, F3 and F5).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Samples and points
   * - mc_ugf_khz
     - ac.ugf_khz
     - at least 200 kHz
     - 40 at tt, -30 and 70 C, 0.55 and 0.65 V, the runs of the locked mismatch rows
   * - mc_cm_error_mv
     - ac.cm_error_mv
     - at most 30 mV
     - the same
   * - mc_ugf_khz_cold_slow
     - ac.ugf_khz
     - at least 200 kHz
     - 40 at ss and at sf, -30 C, 0.55 V
   * - mc_cm_error_mv_cold_slow
     - ac.cm_error_mv
     - at most 30 mV
     - the same
   * - mc_phase_margin_deg_hot_fast
     - ac.pm_deg
     - at least 50 degrees
     - 40 at fs, 70 C, 0.65 V

signoff runs every sample with its seed (1 to 40) and the switch MC_MM_SWITCH=1. The decks of the samples at ss, sf and fs were read in the run's folder. Each includes parameters_fet of its own section and the passives of that section (res_high__cap_high at ss and sf, res_low__cap_low at fs), so the samples do run at those sections.

On the block before this revision (0a93640, extracted, with the benches of this revision), the rows read as follows. The unity-gain frequency fell to 202.6 kHz at tt, 70 C, 0.55 V and to 187.1 kHz at ss, -30 C, 0.55 V (1 of 80 samples under the limit). The common-mode error reached 39.0 mV at tt (9 of 160 over) and 42.1 mV at ss, -30 C, 0.55 V (9 of 80 over). The phase margin fell to 45.1 degrees at fs, 70 C, 0.65 V (3 of 40 under).

Causes
~~~~~~

The kit's mismatch is a threshold shift of A / sqrt(W L) on each finger, with A = 10.89 mV um for pfet_01v8_lvt and 5.456 mV um for nfet_01v8_lvt, and nothing else. A gate source in series with each device gives the sensitivity of the operating point to its threshold, and the sensitivities times each device's sigma, added in quadrature, give the sigma of each figure. This was run on copies of the schematic at four points. At ss, -30 C, 0.55 V the largest parts of the stage-1 common-mode error were these.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (mV)
     - This block (mV)
   * - MD1 and MO1, reference diode and mirror (MD and MO1 now)
     - 6.0 and 6.2
     - 2.3 and 2.6
   * - MS1a and MS1b, sense
     - 3.7 each
     - 2.7 each
   * - MR1a and MR1b, reference (MR now)
     - 3.7 each
     - 3.3
   * - MF1a and MF1b, copies of M1
     - 0.7 each
     - 0.6 each
   * - all devices
     - 11.5
     - 6.3

The loops' own offset set the common-mode error at every point, 11.0 to 11.6 mV of sigma at all four, and each copy added less than 1.4 mV. The nfet mirror of each loop mattered as much as its sense pfets, because its threshold enters as gm/I of the mirror divided by gmb/I of the sense. The copies set the stage-1 current instead. MF1a, MF1b and MQ1 gave 0.047, 0.047 and 0.034 uA of its 0.088 uA sigma at ss, -30 C, 0.55 V (9.2 % of 0.96 uA), which the unity-gain frequency follows.

The systematic offset of the loops was -14 mV at ss, -30 C, 0.55 V. There MS keeps only 82 mV of source-drain voltage, about 4 Vt at -30 C, and its drain, err, sits 60 mV above the drain of the reference, so the sense and the mirror run at different drain voltages.

Design
~~~~~~

- Both loops now share one reference branch. MR (8 fingers at L = 4 um) and MD set the reference current once, and MO1 and MO2 mirror it. That frees the area of one reference branch.
- MS has 4 fingers a half at L = 4 um, twice the area and twice the current. MD, MO1 and MO2 have 4 fingers at L = 8 um, four times the area. The longer and denser MD puts the reference node nearer err, and the systematic offset at ss, -30 C, 0.55 V falls from -14 to -6 mV.
- The stronger sense gives the path through the inputs more margin (10.5 dB against 9.7) but the loops less, so RM is cut from 1.47 to 0.88 MOhm (l = 120 um). With RM unchanged, cm_loop_pm_deg fell to 43.9 degrees at ss, -30 C, 0.65 V.
- The stage-1 share falls from 0.77 to 0.73 (M3 8 and M3F 22 fingers), which makes the stage-1 current less sensitive to its copy. A share of 0.70 left the path through the inputs 4.1 dB at sf, -30 C, 0.55 V with the sense of the same area at L = 8 um.
- Rc grows from 184 to 258 kOhm (l = 35 um). The zero 1/(Cc (Rc - 1/gmb2)) moves down towards the crossover and adds phase there. On the schematic the phase margin at fs, 70 C, 0.65 V rose from 60.2 to 66.6 degrees, and the least unity-gain frequency of fs and ss at -30 and 70 C and 0.55 and 0.65 V rose from 244 to 273 kHz.

The sense pfets were also tried at L = 8 um with the current of the first cut. They matched better for their area, but the path through the inputs kept only 3.1 to 6.9 dB at sf, -30 C, 0.55 V, because the margin of that path follows the loops' current. An ideal 1 or 3 pF on vbc did not change it. Copies of twice the size (MF1 8 and MQ1 16 fingers) narrowed the spread of the unity-gain frequency but took the plan to 20,389 um2. The candidates and their figures are in doc/reports/mismatch_study.rst.

With the new sizes the sensitivity study gives 6.3 mV of sigma for the stage-1 common-mode error and 0.076 uA (7.6 %) for the stage-1 current at ss, -30 C, 0.55 V.

In the layout, MR, MS and the loops' MP share the top row, and MF1 now sits beside M7 and M5 in place of a row of its own, which keeps the block at 19,322 um2. MF1 is not beside M1, because the row of input_pair_1 has no room for the two copies and their wells. MQ1 and MQ2 sit next to the M3F and M4F rows that mirror them.

Stage-1 current against the kit's coefficients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/stage1_sigma.tcl holds the sensitivity sum against 40 samples on the schematic at tt, -30 C, 0.55 V, with signoff's seeds 1 to 40. It reads the stage-1 current through a source in series with the sources of M1a and M1b. On this block the current is 1.066 uA without mismatch. The coefficients give a sigma of 0.090 uA (8.5 %) and the samples 0.077 uA (7.1 %) about a mean of 1.095 uA, a ratio of 0.86. Forty samples know their own sigma to about 11 %, so the two agree, and a factor of 2 in either would show. The script runs in about 2.5 minutes on one core and is not part of CI.

Own draw
~~~~~~~~

A draw of 40 samples with seed 2026, which CI does not use, ran on the extracted block (`signoff sim signoff/integrator_ota.toml ac --samples 40 --seed 2026` at each point). It is a score and gates nothing.

.. list-table::
   :header-rows: 1

   * - Point
     - ugf_khz, least
     - cm_error_mv, worst
     - pm_deg, least
   * - ss, -30 C, 0.55 V
     - 232.5
     - 22.9
     - 72.5
   * - sf, -30 C, 0.55 V
     - 274.5
     - 28.7
     - 72.6
   * - fs, 70 C, 0.65 V
     - 256.8
     - 21.8
     - 53.4

Every sample met the limits of the project rows. The block before this revision gave, with another seed, 196.1 kHz and 40.3 mV at ss and 48.0 degrees at fs (design review, Revision 2, F2 to F5).

Passive corners
~~~~~~~~~~~~~~~

Outside CI, the ac bench ran on the extracted block at two crossings of the passive and transistor corners, from a configuration of its own with those corners. At fs with the passives high, -30 C, 0.55 V the unity-gain frequency is 247.4 kHz, against 211.4 kHz before this revision. At ss with the passives low, 70 C, 0.65 V the phase margin is 57.9 degrees, against 53.9. Both meet their limits with more room than before.

Bias revision
-------------

The plan's revised Bias section takes each stage's pfet gate from a pfet replica and lets each common-mode loop drive the gates of its stage's whole nfet load. Two forms of it were built on copies of the project, before the common-mode feedforward, and run on the schematic at all 45 points with `signoff sim ... ac cm_loop integrator --schematic --samples 0`. Neither is in the block, because each missed a row that the block met. This section records both, so that the next attempt starts from them. The common-mode rows that the revision was meant to meet are now met by the feedforward (see Path through the inputs), with the pfet gate nodes still driven by the loops.

Both forms share these changes to the circuit above. The gates of M3a/b move from ibias to vbn1 and those of M4a/b to vbn2. MN1 and MN2 pull vbn1 and vbn2 in place of the pfet gate nodes. In each stage MU, a pfet with its gate on the stage's pfet gate node and its body on vcm, feeds the nfet diode MG on vbn, so that both sides of each branch follow the replica. MK, an nfet with its gate on ibias, sinks the replica's current.

.. list-table::
   :header-rows: 1

   * - Form
     - Replica of each stage
     - Sizes that differ from the block
   * - diode replica (b3)
     - MP diode-connected on the pfet gate node
     - M4 56 fingers at L = 4 um, Cc 30 x 26 um, MN 32 at 0.5, MP1 8 at 4, MK 4 at 4, MU1 40 at 2, MG1 20 at 4, RM1 140 um, MP2 5 at 2, MU2 80 at 1, MG2 32 at 4, RM2 100 um
   * - replica servo (review finding R1)
     - MP's drain rp is held at vcm by a bulk-driven amplifier (MT with its body on rp, the diode ME, MV with its body on vcm driving the gate node, the mirror MF), with a Miller MIM unit CV from the gate node to rp
     - as b3, with MP1 4 fingers at L = 2 um, MP2 2 at 1, MT and MV 1 at 4, ME and MF 4 at 2, CV one 30 x 30 um unit, CM2 two units, RM2 130 um

The worst figure of each row over the 45 points is given below. The servo's loops were opened at the gates of MP1 and MP2 in the bench view and measured as the common-mode loops are, and the smallest of the four margins is the cm_loop figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Block before the feedforward, extracted
     - Diode replica
     - Replica servo
   * - supply_current_ua
     - 13.7
     - 21.9
     - 15.8 (12.2 at least)
   * - ugf_khz
     - 226
     - 224
     - 267
   * - phase_margin_deg
     - 54.1
     - 56.1
     - 55.8
   * - gain_db
     - 50.8
     - 51.7
     - 51.7
   * - cm_error_mv
     - 257
     - 158
     - 35.6
   * - integrator_cm_error_mv
     - 259
     - 7.3
     - 6.9
   * - cm_loop_pm_deg
     - 52.6
     - 44.6
     - 49.5
   * - least headroom of replica and sink beyond 4 Vt
     -
     - -68 mV (MP2 at fs, 70 C, 0.65 V, with MG1 17, MG2 28, RM1 180 um and RM2 120 um)
     - 54.8 mV
   * - plan or drawn area (um2)
     - 17,841
     - 20,764 (plan)
     - 22,395 (drawn)

The servo holds every replica and sink at least 54.8 mV beyond 4 Vt and flattens the current and the unity-gain frequency, as the review's finding R1 expected. Its three extra MIM units do not fit one tier over the stacks, because the generator of cap_mim_m3_1 draws at most 30 um a side, and the block grows past 20,000 um2. With the Miller units cut to 15 x 30 um, Cc to 28 x 30 um and CM2 to one unit, and vocm at 0.42 vdd (see Output swing), a run of the same kind gave 12.5 to 16.1 uA, at least 257.7 kHz, 58.5 degrees and 53.8 dB, but cm_error_mv rose to 80.1 mV at fs, -30 C, 0.55 V and the loops fell to 43.7 degrees at sf, -30 C, 0.65 V. With the Miller units at 13 x 30 um all six units fit one tier, and that layout was drawn at 18,842 um2 with DRC, LVS and extraction clean on a copy of the layout step, which is not in the project yet.

A third common-mode loop explains the start-up ring at fs and sf, -30 C, 0.55 V. In the ac bench's transients and in the integrator, the feedback network returns about half of the output common mode to the input wells. A rise of the output common mode weakens M1, which lowers the stage-1 common mode, which is M2's body, and so strengthens M2 and raises the output common mode further. benches/cm_loop.sp holds its inputs at vcm through 1 F and does not see this path. With the integrator's capacitors in place of that ground (2 pF from each output to the opposite input and 2 pF from each input to vcm) the servo form read 9.4 degrees at fs, -30 C, 0.55 V against 65.4 degrees on the present bench. With the ac bench's feedback resistors in that place, the diode form went negative there (-25 and -22 degrees for the two loops).

Raising the loop gain enough to hold the third loop there pushes the 0.65 V corners too far. In every sizing tried, the crossover of loop 2 spreads 3.6 to 4.7 times between fs, -30 C, 0.55 V and sf, -30 C, 0.65 V, and the margins allow about two. At the cold point with the slow nfet, vbn2 sits about 60 mV under vdd and MU2 works in triode, which changes the share of MU2's current that MN2 takes, and that share sets the loop gain. The poles at err (RM against MN's gate) and at vbn (MG against the gates of M4) then cost the margin at the fast end. The pole of vbn2 was 1.30 MHz at tt, 27 C, 0.6 V against a loop-2 crossover of 306 kHz, and 1.40 MHz against 447 kHz at sf, -30 C, 0.65 V, in the servo form. The next attempt needs a loop whose gain does not depend on MU's drain room. The row input_cm_margin_db (see Path through the inputs) now measures the margin with the integrator's network.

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

tests/tables.test builds small tables of four sections and holds them against ngspice. At VGS = 0.3 V, VDS = 0.1 V and VBS = 0.1 V, id, gm, gmbs, gds, vth, gbs and cgg of both devices agree with a direct operating point within 2 %. Halfway between grid points at VGS = 0.3125 V and VDS = 45 mV, gds agrees within 0.3 % for both devices. Halfway points cannot show an interpolation that runs the wrong way along an axis, because both weights are a half there, so the file also reads points a quarter of a step along each axis at L = 2 um in all four sections. id along VGS agrees within 2 %, gds along VDS within 2 % and vth along VBS within 1 mV. In the runs of the change that added these cases the worst errors were 0.30 %, 0.28 % and 0.11 mV, and exchanged weights would have missed by at least 10 %, 6.9 % and 5.8 mV. The three window corners at L = 2 um read back as 14.5, 4.91 and 28.1 nA per square, against the same figures in doc/reports/pfet_window.rst.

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
     - M4 and M4F, and over them Cc and CM
     - one piece of 35 fingers in each row, M4a M4Fa M4b M4Fb M4b M4Fb M4a M4Fa from the bottom, so that each role goes a b b a. The four MIM units lie over these rows
   * - 11 and 12
     - M3, M3F and MQ2
     - M3a, M3Fa and MQ2a in one row, and the b halves in the next
   * - 13
     - Rc, RM1 and RM2, then MF2a, MF2b and MQ1
     - res_xhigh_po drawn as snakes of 6 and 48 segments. Each MF2 half has its own n-well on n1a or n1b
   * - 14
     - MB, MRN and the loops' shared reference diode MD
     - each nfet in its own p-tap ring
   * - 15
     - MO1, MO2, MN1 and MN2
     - the same
   * - 16
     - M7 and M5, then MF1a and MF1b
     - M7 and M5 each in four halves, A B B A, every half in its own n-well. MF1's wells sit on the inputs outside the pairs' guard rings
   * - 17
     - M8 and M6
     - the same as M7 and M5
   * - 18
     - MRP, MR, MS1a, MS1b, MP1, MS2a, MS2b and MP2
     - each pfet in its own n-well

A stack takes several roles. Each role is cut into pieces of at most one row's width, and the pieces of one step share a row where they fit together, as M3, M3F and MQ2 do. Otherwise each piece has its own row, as for M4 and M4F.

Each transistor carries its drain and source on two m2 tracks over its diffusion, its gate on an m1 bar over the upper gate contacts, and a strap on m2 over the lower line of its tap ring, which ties an n-well to its body net or a p-tap ring to vss. From each terminal an m3 riser goes to an m4 bus of its net over the same row. The buses of a net meet on a vertical m3 spine at the left of the rows. Each port, and n1a and n1b, is labelled on its spine along its whole length. Every riser of a row has its own x, one pitch of 0.7 um from the next, so no two nets cross on one layer. The capacitors' risers join the buses of the first M3 row. The bottom plate of each Cc is on its output, as the plan asks, and that of each CM is on vss.

Magic's extraction reports the length of a res_xhigh_po snake as the drawn segments plus 1.2 um for the heads and 0.13 um for each bend, which was measured on snakes of 2, 8 and 16 segments. The tool draws each segment so that the extracted length is the sized one. Magic writes the resistor's marker layer only into the first GDS of a session that holds the resistor, so the magic step draws the block and its bench view in two Magic runs.

Figures of the extracted layout
-------------------------------

The table gives the figures of the block that `make` builds now, with the sizing step's Cc and Rc, from `signoff run -j 6 signoff/integrator_ota.toml --only spec` on a clean clone of commit e053863, which CI repeats. The column before it gives those of the block of 0a93640 from the same command, as an earlier revision of this document gave them. The project's mismatch rows came later, with 3d43ef9, so their figures for 0a93640 come from `signoff sim signoff/integrator_ota.toml ac` on its extracted block with the benches of 3d43ef9. Both runs use the locked corners, whose slow sections take the resistors and capacitors high and whose fast sections take them low. Each row runs at the five process corners, at -30, 27 and 70 C and at 0.55, 0.6 and 0.65 V, and the mismatch rows run 40 samples at the points of the table in Mismatch. The swing rows run at -30 and 70 C and at 0.55 and 0.65 V, with the outputs offset by -100 and +100 mV. The worst point is the one of this block, and where every point ties it is the first that signoff names. The tightest rows are mc_ugf_khz_cold_slow and mc_phase_margin_deg_hot_fast.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Block of 0a93640
     - This block
     - Worst at
     - Status
   * - gain_db
     - at least 50 dB
     - 50.7 to 61.2
     - 50.5 to 61.6
     - ff, 70 C, 0.55 V
     - met
   * - ugf_khz
     - at least 200 kHz
     - 224 to 354
     - 235.5 to 384.6
     - ss, 70 C, 0.55 V
     - met
   * - phase_margin_deg
     - at least 50 deg
     - 53.7 to 74.2
     - 55.9 to 76.4
     - fs, 70 C, 0.65 V
     - met
   * - supply_current_ua
     - at most 25 uA
     - 11.6 to 15.6
     - 12.1 to 15.7
     - sf, 70 C, 0.65 V
     - met
   * - latch
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.55 V
     - met
   * - mc_gain_db_cold_low
     - at least 40 dB
     - 50.2 to 53.8
     - 51.1 to 53.5
     - tt, -30 C, 0.55 V, sample 36
     - met
   * - mc_gain_db_cold_high
     - at least 40 dB
     - 55.8 to 64.2
     - 57.7 to 62.6
     - tt, -30 C, 0.65 V, sample 25
     - met
   * - mc_gain_db_hot_low
     - at least 40 dB
     - 48.6 to 52.2
     - 50.2 to 52.0
     - tt, 70 C, 0.55 V, sample 36
     - met
   * - mc_gain_db_hot_high
     - at least 40 dB
     - 53.6 to 62.2
     - 56.0 to 60.9
     - tt, 70 C, 0.65 V, sample 7
     - met
   * - mc_latch_cold_low
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.55 V, sample 1
     - met
   * - mc_latch_cold_high
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.65 V, sample 1
     - met
   * - mc_latch_hot_low
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.55 V, sample 1
     - met
   * - mc_latch_hot_high
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, 70 C, 0.65 V, sample 1
     - met
   * - area_um2
     - at most 20,000 um2
     - 19,204
     - 19,275
     - bounding box
     - met
   * - noise_1k
     - no limit (nV/rtHz)
     - 246 to 336
     - 245.6 to 334.7
     - fs, 70 C, 0.55 V
     - measured, no limit
   * - cmrr_1k
     - no limit (dB)
     - 34.3 to 81.7
     - 34.0 to 90.9
     - tt, -30 C, 0.55 V, sample 27
     - measured, no limit
   * - slew
     - no limit (V/us)
     - 0.0853 to 0.143
     - 0.0918 to 0.153
     - ss, -30 C, 0.55 V
     - measured, no limit
   * - cm_error_mv
     - at most 30 mV
     - 0.598 to 17.8
     - 0.0523 to 8.2
     - sf, -30 C, 0.55 V
     - met
   * - integrator_cm_error_mv
     - at most 30 mV
     - 0.27 to 15.2
     - 0.00427 to 7.75
     - sf, -30 C, 0.55 V
     - met
   * - swing_gain_db
     - at least 50 dB
     - 39.7 to 52.4
     - 38.4 to 52.3
     - fs, 70 C, 0.55 V, offset -100 mV
     - missed
   * - swing_latch
     - at most 0
     - 0 to 0
     - 0 to 0
     - tt, -30 C, 0.55 V, offset -100 mV
     - met
   * - cm_loop_pm_deg
     - at least 45 deg
     - 72.6 to 90.1
     - 56.8 to 91.0
     - ss, -30 C, 0.65 V
     - met
   * - input_cm_margin_db
     - at least 6 dB
     - 9.69 to 19.2
     - 10.4 to 21.2
     - sf, -30 C, 0.55 V
     - met
   * - ibias_headroom_mv
     - at least 0 mV
     - 13.4 to 218
     - 13.4 to 217.8
     - fs, -30 C, 0.55 V
     - met
   * - input_current_na
     - at most 0.08 nA
     - 0.00875 to 0.761
     - 0.00872 to 0.719
     - ss, 70 C, 0.65 V
     - missed, out of reach
   * - input_conductance_ns
     - at most 0.04 nS
     - 0.643 to 19.5
     - 0.645 to 18.5
     - sf, 70 C, 0.65 V
     - missed, out of reach
   * - integrator_leak_ppm
     - at most 3,900 ppm
     - 24.9 to 351
     - 29.2 to 521.8
     - ff, 70 C, 0.65 V
     - met
   * - mc_ugf_khz
     - at least 200 kHz
     - 202.6 to 419.3
     - 213.1 to 412.7
     - tt, 70 C, 0.55 V, sample 30
     - met
   * - mc_cm_error_mv
     - at most 30 mV
     - 1.22 to 39
     - 0.796 to 21.1
     - tt, -30 C, 0.55 V, sample 7
     - met
   * - mc_ugf_khz_cold_slow
     - at least 200 kHz
     - 187.1 to 334.6
     - 204.4 to 348.4
     - ss, -30 C, 0.55 V, sample 26
     - met
   * - mc_cm_error_mv_cold_slow
     - at most 30 mV
     - 0.779 to 42.1
     - 2.23 to 23.7
     - ss, -30 C, 0.55 V, sample 7
     - met
   * - mc_phase_margin_deg_hot_fast
     - at least 50 deg
     - 45.1 to 61.9
     - 51.1 to 60.2
     - fs, 70 C, 0.65 V, sample 32
     - met

The wiring adds capacitance but no resistance, so the DC figures do not move. On the block of 0a93640, `signoff sim signoff/integrator_ota.toml ac --schematic --samples 0` gave 244 kHz and 60.2 degrees at the worst points, so the wiring cost 8 % of the unity-gain frequency and 6.5 degrees of phase margin, because the wiring on n1a and n1b adds to C1. The starting sizing's Cc of 30 x 28 um took that into account. On this block the unity-gain frequency stays 18 % above its limit (235.5 kHz at ss, 70 C, 0.55 V), and the supply current stays 37 % under its limit (15.7 uA at sf, 70 C, 0.65 V).

An earlier layout had the bottom plate of each CM on the node between CM and RM, over the wiring of the M4 rows. Its parasitic capacitance of about 100 fF formed a pole with RM's 1.47 MOhm near the loops' crossover, and the loops kept only 38.1 degrees at fs, -30 C, 0.65 V (a sign-off run on that layout with typical passives). Trial runs of the bench view with added capacitors at that point showed the loops to be most sensitive at err and at the node between CM and RM, and least at the pfet gate nodes and the outputs. RM now comes first from err and CM sits on the vss side, where its bottom plate is shorted, which gives the same network at err.

Output swing
------------

The runs of this section were made on the schematic of the diode-replica form b3 (see Bias revision), whose stage 2 and common-mode sense are those of the block. They ran benches/ac.sp, with the outputs held 100 mV either side of their reference by output_offset.

Cause of the gain loss
~~~~~~~~~~~~~~~~~~~~~~

At fs, 70 C, 0.55 V with the outputs held 100 mV from vdd/2, the gain is 40.23 dB, stage 1 -22.0 and stage 2 -4.67, against 51.87 dB and -18.69 at balance. The figures below come from the operating point of the ac bench at that point (vocm at 0.5 vdd). G is gds2 + gds4 of the half, and beta is alpha gds8 / G with alpha of the half's own M6 and M8.

.. list-table::
   :header-rows: 1

   * -
     - balanced
     - low half
     - high half
   * - output (V)
     - 0.268
     - 0.193
     - 0.391
   * - M2 Vsd / Vdsat (V)
     - 0.282 / 0.067
     - 0.357 / 0.067
     - 0.159 / 0.068
   * - M6 Vsd / Vdsat (V)
     - 0.244 / 0.056
     - 0.332 / 0.053
     - 0.115 / 0.059
   * - M4 Vds / Vdsat (V)
     - 0.268 / 0.062
     - 0.193 / 0.061
     - 0.391 / 0.061
   * - gds2 (uS)
     - 2.03
     - 1.51
     - 5.51
   * - gds6 (uS)
     - 0.59
     - 0.31
     - 2.68
   * - gds4 (uS)
     - 0.90
     - 1.08
     - 0.79
   * - G of stage 2 (uS)
     - 2.93
     - 2.58
     - 6.30
   * - beta of stage 2
     - 0.645
     - 0.690
     - 0.160
   * - sense current MS2 (nA)
     - 31.1
     - 46.3
     - 15.9
   * - sense gmb MS2 (nS)
     - 167
     - 243
     - 86

The high half carries the loss, as in the first cut. Its M6 keeps 56 mV above Vdsat and its M2 91 mV, so gds6 rises 4.5 times and gds2 2.7 times, and the cancellation of that half falls from 0.645 to 0.160. The low half's nfet load still has 131 mV above Vdsat.

The common-mode sense explains the rest, which the first cut's study left open. The sense pfets take the outputs on their bodies in weak inversion, so their currents are exponential in the output. The loop holds the sum of the two currents at the reference, and the output common mode must rise 24 mV (from -7.2 to +16.6 mV) to do so at the ends of the swing. For signals the loop holds gmb_a va + gmb_b vb at zero, and with the low half weighted 2.8 times more, the loop keeps the low half nearly still and leaves the signal to the high half, which has the least gain. A coupled model of the two halves with this constraint gives a stage-2 gain of -4.63 against -4.67 simulated, and -18.77 against -18.69 at balance. The same model gives -6.25 with a linear sense and -8.23 with the loop removed. The model was a script of the study and is not part of the tool.

Common-mode reference of the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the study's copy the stage-2 loop took its own reference, a port vocm beside vcm on the wells of the stage-2 reference pfets, while the inputs stayed at vcm. Its benches gave both as fractions of vdd (vcm_ratio and vocm_ratio), and each DC path from an output to an input carried a source of vocm - vcm, so that the inputs sat at vcm while the outputs sat at vocm. In its integrator bench the reset switches held each integrating capacitor at vocm - vcm for the same reason. The block does not have the port yet. It comes with the bias revision, because the move of the outputs changes the operating point of both stage-2 loops that were studied.

Margin is taken as Vds less Vdsat, of the worse of M2 and M6 in the high half and of M4 in the low half, at the operating point with the outputs 100 mV either side of vocm. It was swept at 0.55 V over the five corners at -30 and 70 C with the current sense. The worst of both sides is at fs and 70 C, and the two are equal at 0.423 vdd with 89 mV each. Taken as Vds less 4 kT/q, they are equal at 0.416 vdd with 29 mV each (worst pfet at sf, worst nfet at fs, both at 70 C). The study set vocm to 0.42 vdd. The sense moves the common mode 17 to 32 mV upwards at the ends, and the margins include that movement, so a linear sense moves the equal point up to about 0.46 vdd.

The gain at fs, 70 C, 0.55 V and 100 mV of swing does not peak at the equal-margin point. With the current sense it is 40.23, 42.99, 44.18, 45.20, 45.99, 46.43 and 46.40 dB at vocm of 0.50, 0.46, 0.44, 0.42, 0.40, 0.38 and 0.36 vdd. The high half's cancellation branch is more sensitive to its room than the nfet load is, so the gain favours more pfet margin than nfet margin.

Linear common-mode sense
~~~~~~~~~~~~~~~~~~~~~~~~

Two linearised senses were tried from the kit's devices.

- Resistive average. Two res_xhigh_po of w 0.35 um and l 1350 um (about 10 Mohm) from outp and outn meet at cm2, which carries the wells of MS2a and MS2b. The average is exact, but each output sees the resistor, which is about a tenth of the balanced g_margin.
- Degenerated sense. Each stage-2 sense and reference pfet had its own res_xhigh_po of w 0.35 um and l 270 um (about 2 Mohm) from vdd to its source. The drop is about 60 mV and the sense keeps out of triode, but (gm + gmb) R is only about 1.3, so the curvature falls by about half.

Record of the swing attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran benches/ac.sp at the 20 conditions of the swing rows (fs, sf, ff, ss, tt at -30 and 70 C, 0.55 and 0.65 V) with output_offset 0.1. The circuit is symmetric, and at fs, 70 C, 0.55 V the offsets -0.1 and 0.1 gave the same figures, so each point counts twice towards the 40 points of the rows. Balanced gain is at the same 20 conditions with output_offset 0 unless the table says otherwise. cm2_error is at fs, 70 C, 0.55 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Swing gain worst (dB)
     - Swing misses of 40
     - Balanced gain worst (dB)
     - Latched runs
     - cm2_error at 0, +-0.1 (mV)
     - Area added
   * - b3 at vocm 0.5 vdd
     - none (0.55 V points only)
     - 40.23
     - 20 of the 20 points at 0.55 V
     - 51.87 (fs, 70 C, 0.55 V only)
     - 0
     - -7.2, 16.6
     - none
   * - 0
     - vocm 0.42 vdd, current sense
     - 45.20
     - 20
     - 53.54
     - 0
     - -5.7, 17.6
     - none
   * - A
     - vocm 0.46 vdd, resistive average
     - 45.59
     - 20
     - 51.82
     - 0
     - -7.4, -7.5
     - res_xhigh_po 2 x 1350 um
   * - B
     - vocm 0.42 vdd, degenerated sense
     - 45.88
     - 20
     - 53.44 (0.55 V only)
     - 0
     - -12.9, -5.4
     - res_xhigh_po 4 x 270 um

No attempt meets swing_gain_db at 0.55 V. Every point at 0.65 V is met, and no attempt latches. The best figure is 45.88 dB at fs, 70 C, 0.55 V with the degenerated sense, and 46.43 dB at the same point with the current sense at vocm 0.38 vdd, which was not run at the other conditions.

The resistive average holds the common mode still over the swing but costs 2 dB of balanced gain and 2700 um of resistor, and its start-up leaves the common mode 4 to 290 mV off, which breaks cm_error_mv. The degenerated sense cuts the rise of the common mode from 23 to 7.5 mV and keeps the balanced gain, but its start-up leaves the common mode 11 to 284 mV off. Neither is kept, and the block keeps its current sense at vcm. A further move to 50 dB at 0.55 V needs more room in the high half than vocm can give, for example a shorter M6 stack or less current in M8 and M6. swing_gain_db stays listed in signoff/pending with the block's own figure, and swing_latch is met on the extracted layout.

Cost of the benches
-------------------

The ac bench judges the latch with one transient of 300 us: the start-up with vdd ramped from zero, a kick of -100 mV of differential input at 100 us, and one of +100 mV at 200 us, each held for 20 us. A stage latches, as before, when its own DC gain has the wrong sign, when the start-up leaves the outputs more than 0.4 vdd apart, or when the kicks do not leave the outputs where start-up did. The last test reads the outputs at 95, 200 and 300 us and flags either kick end more than 0.05 vdd from the start-up value. A healthy stage returns after each kick. A bistable one follows the kicks, and ends them on opposite sides. One that stays where the first kick put it ends away from its start-up value. In the two transients of the old bench, the same stage ended the two kicks at +x and -x, which the old test of opposite sides more than 0.1 vdd apart caught for x above 0.05 vdd, so the meaning is unchanged. The stand-ins whose stage has the wrong sign are still moving towards the rails at 95 us, so the kicks now flag them too.

ngspice's default maximum step is the smaller of the print step and a fiftieth of the run, 0.5 us for both benches before. The ac bench's transient now runs with a maximum step of 1 us, and the step bench's with 50 ns in place of its fixed 10 ns. A maximum step of 4 us read the same figures at tt, 27 C, 0.6 V, but in one mismatch sample at sf, -30 C, 0.55 V it let the supply ramp end in a false latch with the outputs 0.74 V apart. With 2, 1 and 0.5 us that sample started cleanly with the same figures (doc/reports/mismatch_study.rst).

Each deck that the tool runs outside signoff has a start-up file in its folder with one thread and signoff's compatibility mode (ngbehavior hsa and ng_nomodcheck). Without it one ac run of the extracted block took 11.2 s, against 6.4 s with it.

Cost of one run on the extracted block of 0a93640 at tt, 27 C, 0.6 V, each re-run three times on one core of an otherwise quiet machine, with signoff's start-up file (median of the three):

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - ac
     - 9.1
     - 6.2
   * - step
     - 7.8
     - 3.1

Every figure of the two runs agrees within its resolution. The figures of the operating point, the ac sweeps and the noise are the same to all printed digits. startup_cm_error_mv moved from 4.77509 to 4.7751 mV, and startup_v, kick_plus_v and kick_minus_v, which sit within 3 nV of zero, stay within 3 nV of zero. slew_v_us moved from 0.113604 to 0.113594 V/us (0.01 %) and rise_20_80_us from 0.528149 to 0.528197 us, with step_initial_v within 0.4 nV of zero and step_final_v and step_cm_error_mv unchanged.

ngspice finds a new operating point for every ac and noise analysis. On the extracted block the direct iteration from ngspice's starting point fails at most points, and gmin stepping then takes about 260 iterations, each as costly as a time step. The ac bench found four operating points, the loop bench five and the input loop bench three, and the op at the head of each loop bench was read by nothing.

The benches now set the outputs, at vcm and output_offset from it, and n1a and n1b, at vcm, with a .nodeset. The loop bench sets only the outputs, because its stand-ins have no n1a. The ac bench reads its operating point from its first ac sweep with the option keepopinfo in place of a separate op, and the two loop benches lost their bare op. From the nodeset the direct iteration converges in about 20 iterations. With ngspice's default tolerances it stopped early, though. At ff, -30 C, 0.55 V it ended 13 uV from gmin stepping's point on n1a, which moved cm_error_mv by 0.6 %. The control sections therefore set reltol to 1e-7, vntol to 1e-10 V and abstol to 1e-16 A for the operating points, and the ac bench puts ngspice's defaults back before its transient. The point then lies within 2 nV of the one that gmin stepping finds.

Two other ways were tried and left out. Skipping the direct iteration (option noopiter) saved about a quarter of the iterations on the block, but on the two_pole stand-in of the input loop bench gmin stepping then ended 14 mV from vcm, away from the balanced point of the hand calculation, and input-cm-past failed. KLU in place of Sparse gave 0.005 nV/rtHz in place of 293 nV/rtHz from the noise analysis.

Cost of one run on the extracted block of aeb601f at tt, 27 C, 0.6 V, each re-run three times on one core of an otherwise quiet machine, with signoff's start-up file (median of the three). This machine is slower than the one of the table above. Its spec stage took 50.2 min in the CI run of aeb601f, before this change, against 27.6 min in the run of 3d43ef9 with the same runs (see CI budget).

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations before
     - Iterations after
     - Before (s)
     - After (s)
   * - ac
     - 1972
     - 992
     - 13.3
     - 9.0
   * - cm_loop
     - 1300
     - 88
     - 8.8
     - 4.4
   * - input_cm_loop
     - 780
     - 42
     - 5.9
     - 2.9

The transient now takes most of the ac bench's iterations. The step and integrator benches find only the operating point of their transients, where the tolerances cannot be tightened alone, and keep their decks.

A whole sign-off of the changed benches (`signoff run -j 6` on the extracted block of aeb601f) was compared with the CI run of aeb601f. Every one of the 1756 figures lies within 5e-5 of its old value, and all but the input currents within 1e-5, with the same verdict on every row. The largest difference is input_current_na at ff, 27 C, 0.65 V, 0.0290781 against 0.0290794 nA. startup_v, kick_plus_v and kick_minus_v, which sit within 10 nV of zero at tt, 27 C, 0.6 V, stay within 10 nV of zero. The three faults were still caught.

CI budget
---------

CI runs on two cores. The figures below come from .ci/run on clean clones of main, held to two cores by taskset with an empty HOME on an otherwise quiet machine. The run of 3d43ef9 took 37 min 43 s on a faster machine. The runs of a9ec732 and 60bc1c4 took 57 min 24 s and 64 min 7 s on this one, whose speed varied by about 15 % between runs of the same work. All ended SIGNOFF OPEN, with every failure on signoff/pending. The times of the first parts are read from the times of the files that each part wrote. The spec time is signoff's own, which overlaps the checks of the layout.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs in 60bc1c4
     - 3d43ef9
     - a9ec732
     - 60bc1c4
   * - device tables (make -j 2 tables)
     - 5 sections
     - 1.0 min
     - 1.8 min
     - 1.8 min
   * - sizing step
     - 33 stage candidates, 81 pairs judged
     -
     -
     - 1.3 min
   * - netlist, layout script, Magic, and the guard-ring check
     - 3 Magic runs
     - 0.3 min
     - 0.4 min
     - 0.4 min
   * - tests (make test)
     - 228 cases in seven files, side by side
     - 1.3 min
     - 2.8 min
     - 1.8 min
   * - DRC, LVS, extraction and LEF of four cells
     - 4 cells
     - 1.2 min
     - 1.1 min
     - 3.0 min
   * - spec rows on the extracted layout
     - 365 ac, 45 each of step, cm_loop, input_cm_loop and integrator
     - 27.6 min
     - 42.0 min
     - 38.7 min
   * - faults, one core each
     - cc_fifth and doubled_cross_gain 45 ac each, doubled_cross_mc 40 ac, the others Magic and LVS
     - 7.5 min
     - 10.3 min
     - 20.1 min
   * - total
     -
     - 37.7 min
     - 57.4 min
     - 64.1 min

The faults doubled the fault stage. Each of the three faults that patch lib/lathe/size.tcl runs the sizing step again in its copy and then its 40 or 45 ac runs, so the fault stage now holds about 130 ac runs. The test files now start at once, and the tests took 1.8 min in place of 2.8 min with 34 more cases. On this machine the run is 4 minutes over the 60-minute limit. The same d8dbdff that took 64 minutes here passed CI in 1,685 s on the CI machine, so this machine is about 2.3 times slower than that one.

Input wells
-----------

M1's source junctions are forward-biased by about vdd/2, so each input well draws current and has a conductance. The rows input_current_na (0.08 nA) and input_conductance_ns (0.04 nS) were tried three ways on the schematic of the diode-replica form b3 (see Bias revision), whose M1 and inputs are those of the block. Each attempt changed a copy of the netlist and ran the ac bench. The worst points are fs and ss at 70 C and 0.65 V. The cost is read at sf, -30 C and 0.55 V.

.. list-table::
   :header-rows: 1

   * - Case
     - Current at fs / ss (nA)
     - Conductance at fs / ss (nS)
     - Gain (dB)
     - UGF (kHz)
     - PM (deg)
     - Current (uA)
     - cm_error_mv
   * - b3 as studied, M1 26 fingers at L = 2 um
     - 0.539 / 0.529
     - 14.08 / 13.83
     - 52.67
     - 223.8
     - 67.4
     - 8.94
     - 4.52
   * - 1, M1 28 fingers at L = 2 um with drains at the ends
     - 0.381 / 0.374
     - 10.19 / 10.02
     - 52.14
     - 237.0
     - 66.4
     - 9.00
     - 5.78
   * - 2, input common mode 50 mV above vcm
     - 0.160 / 0.157
     - 5.01 / 4.95
     - 55.98
     - 165.7
     - 72.0
     - 8.69
     - 4.03
   * - 3, as 2 with the wells of MP1, MU1 and M7 on the input common mode
     - 0.160 / 0.157
     - 4.58 / 4.50
     - 51.24
     - 183.5
     - 70.5
     - 8.62
     - 6.02
   * - 1 and 3 together
     - 0.114 / 0.112
     - 3.45 / 3.40
     - 50.80
     - 194.6
     - 69.5
     - 8.67
     - 6.50

The junction current follows the outer sidewall of the end diffusions more than their area. A one-finger probe at ss and 70 C with the source 0.325 V above the body draws 99.9 pA with the end geometry (0.58 um2, 4.58 um) and 12.8 pA with the shared one (0.29 um2, 2.29 um). With 13 fingers in each group, every group has a source at one end. Attempt 1 uses 14 fingers in each group and puts a drain at both ends, so that every source diffusion is shared. Fewer and shorter fingers alone do not help: 12 fingers at L = 1 um as drawn give 0.534 nA and 13.35 nS at fs, because they have more end sources. The same 12 fingers with drains at the ends give 0.164 nA and 4.19 nS, but the gain falls to 46.7 dB at sf, -30 C and 0.55 V.

Attempt 2 lowers the forward bias directly. The current falls 3.4 times and the conductance 2.8 times for 50 mV, but M1's threshold rises against its replica and the unity-gain frequency falls to 166 kHz at the cold corner. Attempt 3 moves the replica's well with the inputs, so that the stage-1 gate follows M1's threshold again. That recovers the gain and part of the unity-gain frequency, but not the 200 kHz.

These figures put both limits out of reach of forward-biased bulk inputs. From attempt 2, the current falls e-fold for about 41 mV of forward bias at 70 C, and the conductance for about 49 mV. Meeting 0.08 nA needs 6.7 times less current, which is 78 mV less forward bias out of 325 mV. Meeting 0.04 nS needs 350 times less conductance, which is about 285 mV less, leaving the wells within some 40 mV of zero bias. The inputs would then no longer be forward-biased, which is what opens the pfet window at 0.55 V, and 50 mV of it already costs the unity-gain frequency at the cold corner. Both rows therefore carry out_of_reach with the three records in doc/reports/input_wells and stay printed as unmet with their best figures. What matters to the modulator is the integrator's leak, which the next section measures.

Integrator leak
---------------

The input wells load the integrator's virtual ground with their conductance g. The output holds -A times the virtual ground, so the feedback capacitor appears as Cf (1 + A) and the held charge drains with the time constant (Cs + Cf (1 + A)) / g. Over a hold of length T the integrator loses the fraction

    leak = 1 - exp(-g T / (Cs + Cf (1 + A))), or about g T / (A Cf).

This moves the integrator's pole from 1 to p = 1 - leak for each hold.

benches/integrator.sp measures it in closed loop. After the reset and the common-mode kick, a differential step of 100 mV on the sampling capacitors' drives charges the integrator at 160 us. The kick is taken back at the same time, so that the inputs hold near vcm, where the ac bench reads their conductance. The hold starts 40 us after the step, because at -30 C and 0.55 V the slow common-mode loops still move the differential output 20 us after it. The bench prints the change of the differential output from 200 to 250 us as a fraction of the held output, in parts per million, as integrator_leak_ppm. An output that holds less than half of the step counts as the whole step lost (1000000 ppm).

Limit
~~~~~

A 50 us hold is one phase of a 10 kHz two-phase clock, the rate of the reference design's sample-and-hold. We assume an oversampling ratio of 128 for the second-order modulator. It leaves a 39 Hz signal band, which suits a slow sensor, and gives an ideal peak SQNR of about 94 dB with a one-bit quantizer. A larger ratio would only tighten the limit.

Integrator leak moves both zeros of the noise transfer function from z = 1 to z = p. With 1 - p = e and w_B = pi / OSR, the in-band quantization noise rises by the factor 1 + (10/3) (e / w_B)^2 + 5 (e / w_B)^4. At e = 1/OSR this is 1.4 dB of SQNR with both integrators at the limit, and at half of it 0.33 dB. The wells conduct during both phases, so a clock period loses about twice the leak of one hold. The limit on the leak of a 50 us hold is therefore 1 / (2 x 128), which is 3900 ppm. The row integrator_leak_ppm holds it at every corner, temperature and supply with 5 pF loads.

Hand calculation
~~~~~~~~~~~~~~~~

On the schematic at tt, 27 C and 0.6 V (`signoff sim ... ac integrator --schematic --samples 0` at that point), the ac bench gives a DC gain of 56.70 dB (A = 684) and an input conductance of 1.022 nS. With Cs = Cf = 2 pF the capacitance is 2 pF + 2 pF x 685 = 1.372 nF, and over 50 us

    leak = 1.022 nS x 50 us / 1.372 nF = 37.2 ppm.

The integrator bench gives 36.4 ppm in the same run, 2.2 % below. M1's body capacitance adds about 1 pF to Cs and changes the figure by less than 0.1 %.

At the hot corners the bench reads less than this estimate. In the study of the diode-replica form at ss, 70 C and 0.65 V, the ac figures (60.40 dB, 13.83 nS) gave 329 ppm and the bench 176 ppm. By the hold, the wells' own current had raised the input common mode 13 mV above vcm, and the ac bench with its inputs there gave 60.97 dB and 10.32 nS, and so 230 ppm. A step of 20 mV in place of 100 mV gave 172 ppm, so the figure does not depend on the held output. The remaining factor of 1.3 is not explained yet.

Figures
~~~~~~~

On the extracted layout (`signoff run -j 8 signoff/integrator_ota.toml` on commit 3d43ef9) the leak is 29.2 to 522 ppm at all 45 points, at most a seventh of the limit, with the largest at ff, 70 C and 0.65 V. Before the common-mode feedforward the output common mode oscillated at sf, -30 C and 0.55 V, and the hold lost the whole output there (940,211 ppm).

tests/benches.test holds the figure against stand-ins with a known conductance between the inputs, which the common mode does not see. One case leaks 4.8 % past the limit and one 5.1 % inside it, and each agrees with the hand figure within 0.5 %. A negative conductance grows the output, and the bench counts the growth as a leak of the same size. A stand-in whose outputs hold nothing gives 1000000 ppm, and a netlist without the OTA fails the run. The step moves the charge Cs hold_v onto Cf, so an OTA of gain A holds hold_v k A / (A + 1 + k), where k = Cs/Cf. The stand-in without input conductance holds 99.80 mV, as that gives for k = 1 and A = 1000. With Cf set so that the stand-in holds 49 % and 51 % of the step, the bench counts the first as the whole step lost and the second as held.
