# Sigma of the stage-1 current at tt, -30 C, 0.55 V on the schematic, from the
# kit's threshold mismatch coefficients and from 40 mismatch samples

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lathe
cd $root

set section tt
set temp -30
set vdd 0.55
set samples 40
set coefficients {pfet 10.89e-3 nfet 5.456e-3}
set folder [file join $root build stage1_sigma]
set schematic [file join $root build integrator_ota integrator_ota.spice]

# Model header as signoff writes it, with the mismatch switch as given
proc header {section switch seed} {
    set models [file join [lathe::pdk_root] sky130A libs.tech combined]
    set rescap [dict get {tt res_typical__cap_typical ss res_high__cap_high sf res_high__cap_high
        ff res_low__cap_low fs res_low__cap_low} $section]
    set lines [list "* stage-1 current, seed $seed" ".param MC_MM_SWITCH=$switch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name [list parameters_fet_$section parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $models continuous $name.spice]"
    }
    lappend lines ".include [file join $models corners $section.spice]" \
        ".include [file join $models corners $section specialized_cells.spice]" \
        ".include [file join $models rescap $rescap.spice]" \
        ".include [file join $models rescap ${rescap}__lin.spice]" \
        ".option seed=$seed"
    return [join $lines \n]
}

# The OTA with an ammeter in the sources of M1a and M1b, and a gate source in
# series with every transistor. Returns the netlist and each device's kind,
# length, width and finger count.
proc instrumented {path} {
    set devices [dict create]
    set lines {}
    foreach line [split [lathe::read_file $path] \n] {
        if {[regexp {^X(\w+)_(\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(pfet|nfet)_01v8_lvt (.*)$} \
                $line -> name index drain gate source body kind rest]} {
            if {![dict exists $devices $name]} {
                regexp {\ml=(\S+)} $rest -> l
                regexp {\mw=(\S+)} $rest -> w
                dict set devices $name [dict create kind $kind gate $gate l $l w $w fingers 0]
            }
            dict with devices $name {
                incr fingers
            }
            if {$name in {M1a M1b}} {
                set source stage1
            }
            set line "X${name}_$index $drain gate_$name $source $body sky130_fd_pr__${kind}_01v8_lvt $rest"
        }
        if {[string match ".ends*" $line]} {
            dict for {name device} $devices {
                lappend lines "vgate_$name gate_$name [dict get $device gate] dc 0"
            }
            lappend lines "vstage1 vdd stage1 dc 0"
        }
        lappend lines $line
    }
    return [list [join $lines \n] $devices]
}

# Operating point of the ac bench's DC servo, printing the stage-1 current in uA
set bench {
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vdd}
iref vref ibias 0.5u
vcm vcm 0 dc {vdd/2}
la outp in 1e9
lb outn ip 1e9
ria ip vcm 1meg
rib in vcm 1meg
xdut vdd vss ip in outp outn vcm ibias integrator_ota
}
set measure "op\nlet stage1_ua = i(v.xdut.vstage1) * 1e6\nprint stage1_ua"

lassign [instrumented $schematic] netlist devices
set common ".temp $temp\n.param vdd=$vdd\n$netlist\n$bench"

# sensitivities to a 1 mV gate shift of each device in turn
set control [list ".control" $measure]
foreach name [dict keys $devices] {
    lappend control "alter v.xdut.vgate_$name dc=1m" $measure "echo device $name" "alter v.xdut.vgate_$name dc=0"
}
lappend control ".endc" ".end"
set deck [file join $folder sensitivity.sp]
lathe::write_file $deck "[header $section 0 1]\n$common\n[join $control \n]\n"
set log [lathe::ngspice [file join $folder sensitivity] $deck]
set values [lmap {-> value} [regexp -all -inline -line {^stage1_ua = (\S+)} $log] {set value}]
set names [lmap {-> name} [regexp -all -inline -line {^device (\S+)} $log] {set name}]
if {[llength $values] != [llength $names] + 1 || [llength $names] != [dict size $devices]} {
    lathe::fail {STUDY sensitivity} "the sensitivity run printed [llength $values] currents for [dict size $devices] devices"
}
set nominal [lindex $values 0]
set variance 0
foreach name $names value [lrange $values 1 end] {
    dict with devices $name {
        set sigma [expr {[dict get $coefficients $kind] / sqrt($w * $l * $fingers)}]
    }
    set variance [expr {$variance + pow(($value - $nominal) / 1e-3 * $sigma, 2)}]
}
set predicted [expr {sqrt($variance)}]

# the same operating point in 40 mismatch samples, with signoff's seeds
set currents {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set deck [file join $folder sample_$seed.sp]
    lathe::write_file $deck "[header $section 1 $seed]\n$common\n.control\n$measure\n.endc\n.end\n"
    set log [lathe::ngspice [file join $folder sample_$seed] $deck]
    if {![regexp -line {^stage1_ua = (\S+)} $log -> current] || ![string is double -strict $current]} {
        lathe::fail {STUDY sample} "sample $seed printed no stage-1 current"
    }
    lappend currents $current
}
set mean [expr {[tcl::mathop::+ {*}$currents] / $samples}]
set sum 0
foreach current $currents {
    set sum [expr {$sum + ($current - $mean) ** 2}]
}
set spread [expr {sqrt($sum / ($samples - 1))}]

puts [format "stage-1 current at %s, %s C, %s V: %.4f uA without mismatch" $section $temp $vdd $nominal]
puts [format "sigma from the coefficients: %.4f uA (%.2f %%)" $predicted [expr {100 * $predicted / $nominal}]]
puts [format "spread of %d samples: mean %.4f uA, sigma %.4f uA (%.2f %%)" $samples $mean $spread \
    [expr {100 * $spread / $mean}]]
puts [format "ratio of the sample sigma to the coefficients' sigma: %.3f" [expr {$spread / $predicted}]]
