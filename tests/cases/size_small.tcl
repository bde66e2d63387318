# Test case: targets of the size step at tt and 27 C, on one point of the search grid
name integrator_ota
kit sky130A
supply {min 0.55 nom 0.6 max 0.65}
temperatures {27}
sections {tt}
load_pf 5
# The stages of the starting sizing meet every row at these targets with Rc
# at 1/gmb2, the step's first choice
ugf_min_khz 320
pm_min_deg 25
gain_min_db 50
current_max_ua 25
area_max_um2 20000
beta_target 0.65
beta_worst_max 0.85
vcm_ratio 0.5
ibias_ua 0.5
finger_width_um 2
l_min_um 0.35
swing_v 0.1
margins {gain_db 0.5 ugf_khz 30 pm_deg 10 current_ua 2 area_um2 500}
size_grid {
    m1 {fingers {26} l {2}}
    m3 {fingers {8}}
    m2 {fingers {56} l {1}}
    m4 {fingers {70}}
}
