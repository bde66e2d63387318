# Test case: the integrator OTA with its starting sizing, from before lathe-body size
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
beta_target 0.65
beta_worst_max 0.85
vcm_ratio 0.5
ibias_ua 0.5
finger_width_um 2
l_min_um 0.35
swing_v 0.1
margins {gain_db 0 ugf_khz 0 pm_deg 0 current_ua 0 area_um2 0}
# Fingers of 2 um on each device of one half, see doc/design.rst
sizing {
    m1  {fingers 26 l 2}
    m3  {fingers 8 l 4}
    m3f {fingers 22 l 4}
    mf1 {fingers 4 l 2}
    mq1 {fingers 8 l 4}
    m7  {fingers 6 l 2}
    m5  {fingers 6 l 2}
    m2  {fingers 56 l 1}
    m4  {fingers 70 l 4}
    m4f {fingers 70 l 4}
    mf2 {fingers 4 l 1}
    mq2 {fingers 7 l 4}
    m8  {fingers 28 l 1}
    m6  {fingers 28 l 1}
    rc  {w 0.35 l 35}
    cc  {w 30 l 28 units 1}
    mb  {fingers 20 l 4}
    mrp {fingers 4 l 4}
    mrn {fingers 2 l 4}
    mr  {fingers 8 l 4}
    md  {fingers 4 l 8}
    ms1 {fingers 4 l 4}
    mo1 {fingers 4 l 8}
    mn1 {fingers 32 l 1}
    mp1 {fingers 8 l 0.5}
    cm1 {w 30 l 30 units 1}
    rm1 {w 0.35 l 120}
    ms2 {fingers 4 l 4}
    mo2 {fingers 4 l 8}
    mn2 {fingers 32 l 1}
    mp2 {fingers 8 l 0.5}
    cm2 {w 30 l 30 units 1}
    rm2 {w 0.35 l 120}
}
