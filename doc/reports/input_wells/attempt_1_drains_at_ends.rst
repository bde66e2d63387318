Input wells, attempt 1: drains at the ends of M1's finger groups
================================================================

The junction current of an input well follows the outer sidewall of the end diffusions more than their area. A one-finger probe at ss, 70 C with the source 0.325 V above the body drew 99.9 pA with the end geometry (0.58 um2, 4.58 um) and 12.8 pA with the shared one (0.29 um2, 2.29 um). In the block each half of M1 is two groups of 13 fingers, so every group has a source at one end.

The attempt drew M1 as 28 fingers at L = 2 um, in groups of 14 with a drain at both ends, so that every source diffusion is shared. It ran benches/ac.sp on a copy of the netlist of the diode-replica form b3 (doc/design.rst, Bias revision), whose M1 and inputs are those of the block.

.. list-table::
   :header-rows: 1

   * - Case
     - input_current_na at fs / ss, 70 C, 0.65 V
     - input_conductance_ns at fs / ss, 70 C, 0.65 V
     - Gain, UGF, PM, current at sf, -30 C, 0.55 V
   * - b3 as studied, 26 fingers
     - 0.539 / 0.529
     - 14.08 / 13.83
     - 52.67 dB, 223.8 kHz, 67.4 deg, 8.94 uA
   * - attempt 1
     - 0.381 / 0.374
     - 10.19 / 10.02
     - 52.14 dB, 237.0 kHz, 66.4 deg, 9.00 uA

The current falls by 29 % and the conductance by 28 %, at no cost at the cold corner. Both stay far over their limits of 0.08 nA and 0.04 nS. Twelve fingers at L = 1 um with drains at the ends gave 0.164 nA and 4.19 nS at fs, 70 C, 0.65 V, but the gain fell to 46.7 dB at sf, -30 C, 0.55 V.
