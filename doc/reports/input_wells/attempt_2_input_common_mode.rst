Input wells, attempt 2: input common mode above vcm
===================================================

M1's source junction is forward-biased by vdd less the input common mode, about 0.325 V at 0.65 V. The attempt raised the input common mode 50 mV above vcm and left the rest of the circuit as it was. It ran benches/ac.sp on a copy of the netlist of the diode-replica form b3 (doc/design.rst, Bias revision), whose M1 and inputs are those of the block.

.. list-table::
   :header-rows: 1

   * - Case
     - input_current_na at fs / ss, 70 C, 0.65 V
     - input_conductance_ns at fs / ss, 70 C, 0.65 V
     - Gain, UGF, PM, current at sf, -30 C, 0.55 V
   * - b3 as studied
     - 0.539 / 0.529
     - 14.08 / 13.83
     - 52.67 dB, 223.8 kHz, 67.4 deg, 8.94 uA
   * - attempt 2
     - 0.160 / 0.157
     - 5.01 / 4.95
     - 55.98 dB, 165.7 kHz, 72.0 deg, 8.69 uA

The current falls e-fold for about 41 mV of forward bias at 70 C and the conductance for about 49 mV. M1's threshold rises against its replica, whose well stays on vcm, and the unity-gain frequency falls under the 200 kHz limit at the cold corner. Meeting 0.08 nA would need 78 mV less forward bias and meeting 0.04 nS about 285 mV less, which leaves the wells within some 40 mV of zero bias.
