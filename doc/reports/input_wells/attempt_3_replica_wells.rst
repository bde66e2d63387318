Input wells, attempt 3: replica wells on the input common mode
==============================================================

Attempt 2 lost the unity-gain frequency because M1's threshold moved away from the stage-1 replica's. This attempt raised the input common mode 50 mV above vcm as before and put the wells of the stage-1 replica, its mirror pfet and M7 on the same raised common mode, so that the stage-1 gate follows M1's threshold again. The raised common mode was an ideal source inside a copy of the netlist of the diode-replica form b3 (doc/design.rst, Bias revision), whose M1 and inputs are those of the block, and the copy ran benches/ac.sp.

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
   * - attempt 3
     - 0.160 / 0.157
     - 4.58 / 4.50
     - 51.24 dB, 183.5 kHz, 70.5 deg, 8.62 uA
   * - attempts 1 and 3 together
     - 0.114 / 0.112
     - 3.45 / 3.40
     - 50.80 dB, 194.6 kHz, 69.5 deg, 8.67 uA

The gain and part of the unity-gain frequency come back, but not the 200 kHz, and both figures stay many times over their limits. With attempts 1 and 2 this shows both rows out of reach of forward-biased bulk inputs at 0.55 V, and the integrator's leak (row integrator_leak_ppm) is the figure that the modulator sees.
