Mismatch of the common-mode loops and the copies: the candidates
================================================================

The common-mode error in mismatch comes from the loops' own offset, and the spread of the unity-gain frequency from the stage-1 copies (doc/design.rst, Mismatch). The candidates below were built on copies of the project from the block of 0a93640. Each changed the configuration, and from the fourth on also shared one reference branch between the loops. Unless the table says extracted, the figures are from `signoff sim ... ac --schematic` with CI's 40 seeds, at ss and sf at -30 C and 0.55 V, fs at 70 C and 0.65 V, and tt at -30 and 70 C and 0.55 V. The last three rows ran `signoff run` or `signoff sim` on the extracted layout with the ac bench's maximum step at 4 us, which later proved too coarse (see the note below the table).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Change from the block
     - cm_error_mv, worst sample
     - ugf_khz, least sample
     - pm_deg at fs, 70 C, 0.65 V, least sample
     - input_cm_margin_db at sf, -30 C, 0.55 V
     - Plan (um2)
   * - K0
     - Rc 258 kOhm only
     - 36.8 (sf)
     - 249.7 (ss)
     - 60.8
     - 9.9
     - 19,373
   * - K1
     - shared MR and MD, MS 4 fingers a half and MR 8 at L = 8 um, MD and MO 2 at L = 8 um, Rc 258 kOhm
     - 35.8 (sf, one sample with a strong copy)
     - 246.3 (ss)
     - 59.1
     - 6.5
     - 19,861
   * - K2
     - K1 with MF1 8 and MQ1 16 fingers
     - 23.2 (sf)
     - 250.0 (ss)
     - 59.9
     - not run
     - 20,389
   * - K3
     - K1 with the stage-1 share at 0.70 (M3 9, M3F 20)
     - 20.2 (fs)
     - 244.1 (tt, 70 C)
     - 60.5
     - 4.1 extracted
     - 19,861
   * - Z2
     - MS 4 fingers a half and MR 8 at L = 4 um, MD and MO 4 at L = 8 um, share 0.70, Rc 258 kOhm, extracted
     - 93.6 (ss, start-up read as latched)
     - 215.1 (tt, 70 C)
     - 55.1
     - 12.9
     - 19,444
   * - P3
     - Z2 with the share at 0.73 (M3 8, M3F 22), extracted
     - 29.8 (sf)
     - 232.4 (ss)
     - 53.5
     - 13.3
     - 19,444
   * - P3 with M1 30 and MQ1 7 fingers, RM 0.88 MOhm, extracted
     - more pfet squares in stage 1, so the copies have more room before the pfet gate reaches vss
     - 95.7 (sf, start-up read as latched)
     - 255.9 (ss)
     - 52.7
     - 11.3
     - 19,444

Where the stage-1 copy is strong, the loads ask for more current than M1 can give with vbp1 at vss, and the common mode of n1 falls. On the schematic at sf, -30 C, 0.55 V a shift of both MF1 halves by -4 mV (about two sigma of their mean) moved the stage-1 common mode from -5.8 to -15.8 mV, and -6 mV moved it to -37.5 mV, with vbp1 at 4 mV. That is the tail of the sf points.

P3 met every mismatch row but left cm_loop_pm_deg at 43.9 degrees at ss, -30 C, 0.65 V, because the sense current doubled. RM then set the balance between the loops and the path through the inputs, on the extracted layout of P3 with M1 30 and MQ1 7.

.. list-table::
   :header-rows: 1

   * - RM (MOhm)
     - cm_loop_pm_deg, least
     - input_cm_margin_db, least
   * - 1.47 (l = 200 um)
     - 44.0
     - 13.3
   * - 1.10 (150 um)
     - 49.0
     - 12.6
   * - 0.88 (120 um)
     - 54.2
     - 11.3
   * - 0.74 (100 um)
     - 59.5
     - 10.3

The two start-up latches of the table were not latches. Run again with a maximum step of 2, 1 or 0.5 us, the sample of the last row started cleanly (startup_v -4.1 mV, startup_cm_error_mv 12.3 mV at each step), while 4 us left its outputs 0.74 V apart, beyond the rails. The ac bench now keeps its maximum step at 1 us. M1 of 30 fingers cost gain at ff, 70 C, 0.55 V (49.5 dB in that run), so the block keeps 26 fingers and takes P3 with RM of 0.88 MOhm.
