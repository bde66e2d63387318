* Addition to a stand-in: a DC current into each stage-1 output, so that stage 1 has the larger common-mode error
.param stage1_cm_current=10u stage2_cm_current=0
i1cma vcm n1a {stage1_cm_current}
i1cmb vcm n1b {stage1_cm_current}
i2cma vcm outp {stage2_cm_current}
i2cmb vcm outn {stage2_cm_current}
