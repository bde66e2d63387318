# Integrator OTA of the delta-sigma modulator: targets of lathe-body size
name integrator_ota
kit sky130A
supply {min 0.55 nom 0.6 max 0.65}
temperatures {-30 27 70}
sections {tt ss ff sf fs}
load_pf 5
ugf_min_khz 200
pm_min_deg 50
gain_min_db 50
current_max_ua 25
area_max_um2 20000
beta_target 0.68
beta_worst_max 0.85
vcm_ratio 0.5
ibias_ua 0.5
finger_width_um 2
l_min_um 0.35
# Each output's swing from vcm in the integrator
swing_v 0.1
# Margins over the limits that the predicted figures keep, for what the
# tables' model leaves out (doc/design.rst, Sizing step)
margins {gain_db 0 ugf_khz 40 pm_deg 10 current_ua 2 area_um2 500}
