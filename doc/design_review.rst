Design review of the integrator OTA
===================================

This table follows the project's design review of the plan. Each finding is given with its failing case, its severity, the fix and the test or run that covers it. Where the covering test comes with a later part, the item stands in signoff/pending under the key given here. The second part holds the cases of the second review of the plan, the third the cases of the review of the bias revision, and the fourth the findings of the review of the common-mode feedforward. Since the whole block is laid out (issue 3), every row named here runs on the extracted layout at every point of the locked file, and the schematic is no longer signed off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every pfet took its current from a diode replica with the gate kept 100 mV from the rails, and no W/L fits both the slow cold and the fast hot corner.
     - blocks sign-off
     - The nfet loads and sinks mirror ibias, and each stage's common-mode loop drives its pfet gate over the whole supply. The window is measured with one-finger probes before sizing (doc/reports/pfet_window.rst), and the starting sizing puts each stage's current density inside it.
     - tests/window.test runs the three corners at the length of M1 and prints the window. The rows supply_current_ua and ugf_khz run on the extracted layout at those corners. lathe-body size also solves the window of both stages at every point and drops a candidate whose window is shut (the gate windows of build/integrator_ota/sizing.rst).
   * - 2
     - With M5's gate on vss, node x follows the whole pfet threshold spread, so a stage latches cold and loses gain hot.
     - blocks sign-off
     - M5 and M7 share their gate, and so do M6 and M8. At tt, 27 C and 0.6 V, M7 runs at 30 mV and M8 at 34 mV.
     - The rows latch and gain_db on the extracted layout at tt, -30 C, 0.55 V and fs, 70 C, 0.65 V. tests/size.test holds the solver's VSD of M7 and M8 within 3 % of an ngspice operating point at tt, 27 C, 0.6 V.
   * - 3
     - The tables' 50 mV VDS grid and linear interpolation overstate gds7 by 1.64 times.
     - blocks the tool
     - The tables step sweeps VDS from 10 mV to 0.2 V in 10 mV, then to 0.65 V in 50 mV, and the loader interpolates the logarithms of currents and conductances.
     - tests/tables.test holds gds halfway between grid points at VDS = 45 mV against a direct operating point within 5 % (0.3 % found), and a quarter of a step along VDS within 2 % in four sections. The prediction check comes later (lathe-body:predict).
   * - 4
     - The latch figure read offset as a latch and missed a latch of both stages at once.
     - blocks sign-off
     - benches/ac.sp judges each stage's sign at 1 Hz through n1a and n1b, and runs a start-up and two kicked transients. A latched run prints gain_db = 0 and says why in its log.
     - tests/benches.test holds the latch figure with stand-ins that latch in stage 1, in stage 2, in both, and as a bistable pair. The faults doubled_cross_gain and doubled_cross_mc come with the solver's sizing of M5 to M8 (lathe-body:fault:doubled_cross_gain, lathe-body:fault:doubled_cross_mc).
   * - 5
     - The swept finger had no junction geometry, so the forward-biased wells on n1a were missing at 70 C.
     - breaks gain_db at 70 C
     - Every finger in the netlist carries the generator's junction geometry, so the schematic runs include the junctions. The tables save the junction currents, conductances and capacitances of the same finger.
     - gain_db on the extracted layout at 70 C and 0.65 V. The hot prediction points come with the prediction check (lathe-body:predict).
   * - 6
     - The stage-2 input bodies put the pole 1/(Rc C1) below the unity-gain frequency.
     - breaks phase_margin_deg
     - The starting sizing draws M2 at 25 nA per square, which keeps C1 near 0.5 pF. With Rc of 184 kOhm the pole lies near 1.7 MHz (doc/design.rst).
     - phase_margin_deg on the extracted layout at 70 C, where the layout adds its wiring to C1. The fault cc_fifth cuts Cc to a fifth and must fail that row. lathe-body size checks the pole 1/(Rc C1) against the unity-gain frequency at every point (the row rc_pole_ratio of build/integrator_ota/sizing.rst).
   * - 7
     - A 160-sample mismatch fault on one core would run for 20 minutes alone.
     - threatens the CI limit
     - The mismatch rows are split by temperature and supply in the locked file. One ac run is timed on the schematic and on the extracted input pairs, and the CI budget of doc/design.rst is redone from those figures.
     - benches/time_ac.tcl, and the CI time in each closing note.

Second review
-------------

The five cases below were found by reading the plan. Each was tried with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - What held
     - Fix
     - Status
   * - 1
     - The outputs can run away together, and no row looked at the common mode of a transient. The shortest run showed more than the case claimed. The start-up transient of benches/ac.sp, with only resistive feedback, ended with the output common mode swinging from rail to rail, because the common-mode loops of the first starting sizing were unstable on their own.
     - The loops were redesigned (doc/design.rst, Circuit). benches/cm_loop.sp opens each loop at the gate of its MN in a bench view of the netlist and measures its margin by Middlebrook's injection (row cm_loop_pm_deg). benches/integrator.sp runs the OTA in the integrator's capacitive feedback after a reset, kicks the common mode by 50 mV and reads the output common mode 90 us later (row integrator_cm_error_mv). benches/ac.sp takes the worse of the operating point and the end of the start-up into cm_error_mv.
     - Fixed, met on the extracted layout. At sf, -30 C and 0.55 V the pfet gate nodes still sit near vss and the loops lose most of their gain. The study of the bias revision found a third common-mode loop through the input wells behind the oscillation there (doc/design.rst, Bias revision), and benches/input_cm_loop.sp opens it in the integrator's capacitors (row input_cm_margin_db). A common-mode feedforward in each stage holds that path down (doc/design.rst, Path through the inputs). On the extracted layout the path keeps 9.7 dB of margin, the loops 72.6 degrees, and cm_error_mv and integrator_cm_error_mv are at most 17.8 and 15.2 mV.
   * - 2
     - The plan gave no ibias pin voltage, and an ideal 0.5 uA source hides a pin too close to vdd.
     - The port table of doc/design.rst states a maximum pin voltage of vdd - 4 Vt, and the row ibias_headroom_mv holds it at every corner. The mirror input is drawn wide enough that the pin keeps at least 13 mV beyond the 4 Vt at every corner.
     - Fixed, met on the extracted layout.
   * - 3
     - Gain and the stage-sign test were judged only with the outputs balanced.
     - The port table states the integrator's output swing, 100 mV on each output either side of vcm. benches/ac.sp takes output_offset, which moves the DC servo's operating point there, and the rows swing_gain_db and swing_latch apply the limits of gain_db and latch at both ends at -30 and 70 C and 0.55 and 0.65 V.
     - Still open. No stage changes sign, but on the extracted layout the gain falls to 40.0 dB at the ends of the swing at fs, 70 C and 0.55 V. Stage 2 carries the loss, its gain falling from about 17 to between 4.3 and 6.5 at 0.55 V. The cause and the study of a separate output reference and of two linear senses are in doc/design.rst (Output swing). swing_gain_db stands in signoff/pending with its figure.
   * - 4
     - The forward-biased input wells draw current, and the ac bench's inductors supply it.
     - benches/ac.sp prints input_current_na and input_conductance_ns, and two project rows limit them from a 2 pF sampling node and a 50 us hold. In benches/integrator.sp the input common mode ends 33 mV from vcm at fs, 70 C and 0.65 V, against 19 mV at tt, 27 C and 0.6 V, where the kick alone sets it.
     - Out of reach. Three recorded attempts (doc/design.rst, Input wells) show that forward-biased bulk inputs cannot meet either limit, so both rows carry out_of_reach and stay in signoff/pending with their figures. The row integrator_leak_ppm holds what the wells do to the modulator, the leak of a held integrator output over 50 us.
   * - 5
     - The behavioural model's output limits, common mode and supply current would never be compared.
     - The rule is written into the pending row of the model: its check also holds those three against a large-signal run of the transistor view.
     - Not built yet (lathe-body:model).

Review of the bias revision
---------------------------

The review of the plan's Revision 1 gave four findings, R1 to R4, and a note on the stage-2 loop, all from reading. Each was tried with the shortest run that could show it. The bias revision is not in the block (doc/design.rst, Bias revision), so the cases that depend on it were run on the study's copies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - What held
     - Fix
     - Status
   * - R1
     - Held. With the diode replica the sinks MK1 and MK2 fell to 59 and 49 mV short of 4 Vt at sf, -30 C, 0.55 V, and the replica diodes MP1 and MP2 to 57 and 68 mV short at fs, 70 C, 0.65 V. The supply current spread from 9.0 to 21.9 uA over the corners.
     - A bulk-driven servo holds each replica's drain at vcm and drives the stage's pfet gate node, with a Miller MIM unit for its dominant pole. On the schematic it kept every replica and sink at least 54.8 mV beyond 4 Vt, its own loops at least 81.7 degrees, and the current within 12.2 to 15.8 uA.
     - Not built yet. The block keeps its pfet gate nodes on the common-mode loops, which the common-mode feedforward now relieves, so it has no replica to which the rule could apply. The servo's capacitors took the block past 20,000 um2, and its common-mode loops missed 45 degrees at sf, -30 C, 0.65 V. The servo stays on record for a later bias revision.
   * - R2
     - Held in part. The two-core CI of the whole layout and the device tables took 43 min 34 s to 49 min 14 s, and the fault stage 12.5 to 13 min, most of it cc_fifth.
     - doc/design.rst gives the CI budget from the measured two-core runs. This change adds no fault. The closing note of each issue gives the two-core CI time.
     - Already handled. No fault was added here.
   * - R3
     - Did not hold. The decks that signoff writes for sf and fs include the kit's res_high__cap_high and res_low__cap_low files. One MIM unit of 30 x 30 um and one res_xhigh_po of 0.35 x 25 um, run with those decks' headers, gave 1.818 pF and 184 kOhm at tt, 27 C, 2.040 pF and 212 kOhm at sf, -30 C, and 1.608 pF and 157 kOhm at fs, 70 C, so the passive corners reach the models.
     - None needed. With Cc 12.2 % high, the unity-gain frequency at sf, -30 C, 0.55 V is 327 kHz on the schematic and 299 kHz on the extracted layout.
     - Already handled. ugf_khz holds the point on the extracted layout.
   * - R4
     - Did not hold for the block. The wells of M7 and M8 sit on vcm, which no loop drives.
     - None needed.
     - Already handled, by the netlist's body nets.
   * - 5
     - Held in part. The gate node of the whole M4 had its pole at 1.30 MHz against a loop-2 crossover of 306 kHz at tt, 27 C, 0.6 V, and at 1.40 MHz against 447 kHz at sf, -30 C, 0.65 V, in the servo form. It costs part of the margin at the fast corners. The study also found a third common-mode loop through the input wells, which the loop bench does not open (doc/design.rst, Bias revision).
     - The loop breaks stay at the gates of MN1 and MN2, which close each loop in both forms of the revision, and the servo form adds breaks at the gates of MP1 and MP2. benches/input_cm_loop.sp opens the third loop at the inputs, in the integrator's capacitors, and the row input_cm_margin_db asks for 6 dB of margin (doc/design.rst, Path through the inputs).
     - Not built yet for the vbn2 pole, which comes with the bias revision. The third loop is measured, and with the common-mode feedforward it keeps at least 9.7 dB on the extracted layout, against -6.3 dB before.

Review of the common-mode feedforward
-------------------------------------

The review of the plan's Revision 2 gave five findings, F1 to F5, from three schematic runs, a fresh mismatch draw on the extracted block and the timing of signoff's decks. The figures of this part come from `signoff run -j 8 signoff/integrator_ota.toml` on the extracted block of commit 3d43ef9 unless a case says otherwise (doc/design.rst, Mismatch and Cost of the benches).

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The path through the inputs kept 8.6 dB of margin with 2 pF to vcm (integration), but 3.4 dB with 50 fF (sampling) and 1.9 dB with Cf shorted (reset), at sf, -30 C, 0.55 V on the schematic.
     - breaks input_cm_margin_db in two clock phases
     - Not built yet. It comes with the issue on the integrator's common mode in every clock phase, which opens the path in each phase. This revision raised the integration-phase margin from 9.7 to 10.5 dB on the extracted layout.
     - The issue on the clock phases (input_cm_margin_db in each phase, and a hand figure of the return factor).
   * - F2
     - The stage current followed the copy's matching. The unity-gain frequency fell to 187.1 kHz at ss, -30 C, 0.55 V in CI's samples and to 202.6 kHz at tt, 70 C, 0.55 V.
     - breaks ugf_khz in mismatch
     - The stage-1 share falls from 0.77 to 0.73, and Rc rises to 258 kOhm, which raises the unity-gain frequency at the cold slow corners. The least sample is now 232.4 kHz at ss, -30 C, 0.55 V and 234.1 kHz at tt.
     - The rows mc_ugf_khz and mc_ugf_khz_cold_slow. benches/stage1_sigma.tcl holds the sigma of the stage-1 current from the kit's coefficients against 40 samples (8.5 % against 7.1 %).
   * - F3
     - The common-mode error reached 39.0 mV at tt and 42.1 mV at ss, -30 C, 0.55 V in CI's samples.
     - breaks cm_error_mv in mismatch
     - A sensitivity study showed the loops' own offset at every point, the nfet mirror as much as the sense pfets. Both loops share one reference branch, MS has twice the area, MD and MO four times at L = 8 um, and the systematic offset at ss, -30 C, 0.55 V falls from -14 to -6 mV. The worst sample is now 24.3 mV at tt and 29.8 mV at sf, -30 C, 0.55 V.
     - The rows mc_cm_error_mv and mc_cm_error_mv_cold_slow.
   * - F4
     - One ac run of the extracted block took 17.5 s, most of it in two latch transients.
     - threatens the 60-minute CI limit
     - One transient with both kicks and a maximum step of 1 us in the ac bench, a maximum step of 50 ns in the step bench, and signoff's compatibility mode in every deck that the tool runs. An ac run fell from 9.1 to 6.2 s and a step run from 7.8 to 3.1 s on one core of this machine. A maximum step of 4 us, as the finding proposed, gave a false latch at sf, -30 C, 0.55 V.
     - The figures of both benches before and after, and the two-core CI time in doc/design.rst.
   * - F5
     - The phase margin fell to 48.0 degrees at fs, 70 C, 0.65 V in a fresh draw, against 53.7 degrees without mismatch.
     - breaks phase_margin_deg in mismatch
     - Rc from 184 to 258 kOhm moves the zero of Cc and Rc towards the crossover. The margin without mismatch is now 57.8 degrees there, and the least sample 53.5 degrees.
     - The row mc_phase_margin_deg_hot_fast, and the own draw with seed 2026 (53.4 degrees at worst).
