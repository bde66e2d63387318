# Tests of the pfet gate window

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set config [lathe::config::load [file join $root tests cases starting_sizing.tcl]]
set build [file join $root build tests window]
set cases [file join $root tests cases]
set length [dict get $config sizing m1 l]
set names {current current_less_bias current_more_bias}

# The three corners at the L of m1, run once for every test that needs them
proc window {} {
    global config build length measured
    if {![info exists measured]} {
        set measured [lathe::window::length $config $build $length]
    }
    return $measured
}

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [lrange [dict get $options -errorcode] 0 2]
}

# The error code and the message, with the build folder shortened to BUILD
proc failure {script} {
    global build
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] [string map [list $build BUILD] $message]]
}

# One DC sweep of the gate, in its own folder, at an operating point given here
proc sweep {name section celsius supply vcm body} {
    global root build length
    set folder [file join $build window $name]
    lathe::write_file [file join $folder point.spice] [join [list \
        ".lib \"[lathe::model_library sky130A]\" $section" \
        ".param supply=$supply drain=$vcm body=$body length=$length" \
        ".csparam supply=$supply celsius=$celsius" ""] \n]
    return [lathe::ngspice $folder [file join $root benches window sweep.sp]]
}

# Stand-in probe with a known nominal density per corner. Less forward bias
# halves it and more doubles it.
proc replace_probe {densities} {
    rename lathe::window::probe lathe::window::real_probe
    proc lathe::window::probe {config build corner l} [format {
        set density [dict get {%s} $corner]
        set point [conditions $config $corner]
        return [dict merge $point [dict create folder [file join $build window ${corner}_l$l] \
            l $l reported [dict get $point celsius] nominal $density \
            less [expr {$density / 2.0}] more [expr {$density * 2.0}]]]
    } $densities]
}

proc restore_probe {} {
    rename lathe::window::probe {}
    rename lathe::window::real_probe lathe::window::probe
}

# Stand-in run that returns the given drain currents at the labelled temperature
proc replace_run {currents} {
    rename lathe::window::run lathe::window::real_run
    proc lathe::window::run {folder deck kit section celsius parameters names} [format {
        return [dict merge {%s} [dict create temperature $celsius]]
    } $currents]
}

proc restore_run {} {
    rename lathe::window::run {}
    rename lathe::window::real_run lathe::window::run
}

# The worse floor as length and report give it
proc stand_in_window {} {
    global config build length
    set window [lathe::window::length $config $build $length]
    set nominal [dict get $window nominal]
    set text [lathe::window::report $config [list $window]]
    set named none
    regexp {The floor is set by (\S+) at every length\.} $text -> named
    set row [format "   * - %s um\n     - %s\n     - %s\n     - %s\n     - %s\n     - %s" $length \
        [dict get $nominal floor_fs] [dict get $nominal floor_ff] [dict get $nominal ceiling] \
        [lathe::window::figure [dict get $nominal ratio]] [lathe::window::verdict $nominal]]
    return [list [dict get $nominal floor_fs] [dict get $nominal floor_ff] [dict get $nominal floor] \
        [dict get $nominal worse] [dict get $nominal ceiling] [dict get $window less floor] \
        [dict get $window more floor] $named [expr {[string first $row $text] >= 0}]]
}

# A probe log as ngspice writes it
proc probe_log {{celsius 70} {current 3.575575e-08}} {
    set lines {}
    foreach name {current current_less_bias current_more_bias} {
        lappend lines "Doing analysis at TEMP = [format %f $celsius] and TNOM = 27.000000" \
            "" "No. of Data Rows : 1" "$name = $current"
    }
    return [join $lines \n]
}

# corners at the L of m1
test window-corner-1 {sf, -30 C, 0.55 V, gate at vss} -body {
    set probe [dict get [window] probes ceiling_sf]
    list [dict get $probe section] [dict get $probe reported] [dict get $probe supply] \
        [dict get $probe gate] [dict get $probe vcm] [expr {[dict get $probe nominal] > 0}]
} -result {sf -30.000000 0.55 0.0 0.275 1}

test window-corner-2 {fs, 70 C, 0.65 V, gate at vdd} -body {
    set probe [dict get [window] probes floor_fs]
    list [dict get $probe section] [dict get $probe reported] [dict get $probe supply] \
        [dict get $probe gate] [dict get $probe vcm] [expr {[dict get $probe nominal] > 0}]
} -result {fs 70.000000 0.65 0.65 0.325 1}

test window-corner-3 {ff, 70 C, 0.65 V, gate at vdd} -body {
    set probe [dict get [window] probes floor_ff]
    list [dict get $probe section] [dict get $probe reported] [dict get $probe supply] \
        [dict get $probe gate] [dict get $probe vcm] [expr {[dict get $probe nominal] > 0}]
} -result {ff 70.000000 0.65 0.65 0.325 1}

test window-corner-4 {the window at the L of m1, from the three corners} -body {
    set window [window]
    set nominal [dict get $window nominal]
    puts [format "window at L = %s um: floor %.3g nA (fs), %.3g nA (ff), ceiling %.3g nA (sf), ratio %.3g, %s" \
        $length [dict get $nominal floor_fs] [dict get $nominal floor_ff] \
        [dict get $nominal ceiling] [dict get $nominal ratio] \
        [expr {[dict get $nominal open] ? "open" : "shut"}]]
    set floor [expr {max([dict get $window probes floor_fs nominal], [dict get $window probes floor_ff nominal])}]
    list [expr {[dict get $nominal floor] == $floor}] \
        [expr {[dict get $nominal ceiling] == [dict get $window probes ceiling_sf nominal]}] \
        [expr {abs([dict get $nominal ratio] * $floor / [dict get $nominal ceiling] - 1) < 1e-12}]
} -result {1 1 1}

test window-corner-5 {more forward bias raises every density} -body {
    set result {}
    dict for {corner probe} [dict get [window] probes] {
        lappend result [expr {[dict get $probe less] < [dict get $probe nominal]
            && [dict get $probe nominal] < [dict get $probe more]}]
    }
    set result
} -result {1 1 1}

# The DC sweep is another deck and another analysis, with its operating point
# written here from the corner's definition rather than by the tool.
test window-check-1 {the fs floor agrees with a DC sweep of the gate} -body {
    set text [sweep check_fs_l$length fs 70 0.65 0.325 0.325]
    set figures [lathe::figures $text]
    regexp {Doing analysis at TEMP = ([-0-9.]+)} $text -> celsius
    set swept [expr {[dict get $figures current_gate_at_vdd] * $length / 2 * 1e9}]
    set probed [dict get [window] probes floor_fs nominal]
    list $celsius [dict get $figures gate_at_vdd] [expr {abs($swept / $probed - 1) < 0.01}]
} -result {70.000000 6.500000e-01 1}

# The bodies are written here 50 mV off vcm rather than taken from
# lathe::window::offset, so that a wrong step in the probe shows. A 25 mV or
# 100 mV step is more than 10 % off at every corner.
test window-check-2 {the stepped densities agree with DC sweeps at a body 50 mV off vcm} -body {
    set result {}
    set deviations {}
    foreach {corner section celsius supply vcm rail} {
        floor_fs fs 70 0.65 0.325 vdd
        floor_ff ff 70 0.65 0.325 vdd
        ceiling_sf sf -30 0.55 0.275 vss
    } {
        foreach {bias body} [list less [expr {$vcm + 0.05}] more [expr {$vcm - 0.05}]] {
            set figures [lathe::figures [sweep step_${corner}_${bias}_l$length $section $celsius $supply $vcm $body]]
            set swept [expr {[dict get $figures current_gate_at_$rail] * $length / 2 * 1e9}]
            set deviation [expr {[dict get [window] probes $corner $bias] / $swept - 1}]
            lappend deviations [format "%s %s %+.2e" $corner $bias $deviation]
            lappend result [expr {abs($deviation) < 0.01}]
        }
    }
    puts "stepped densities against the sweeps: [join $deviations {, }]"
    set result
} -result {1 1 1 1 1 1}

# length and report
test window-length-1 {fs above ff: length and report name fs} -setup {
    replace_probe {floor_fs 20 floor_ff 12 ceiling_sf 30}
} -body {
    stand_in_window
} -cleanup {
    restore_probe
} -result {20 12 20 fs 30 10.0 40.0 fs 1}

test window-length-2 {ff above fs: length and report name ff} -setup {
    replace_probe {floor_fs 12 floor_ff 20 ceiling_sf 30}
} -body {
    stand_in_window
} -cleanup {
    restore_probe
} -result {12 20 20 ff 30 10.0 40.0 ff 1}

# the drain current
test window-current-1 {a zero drain current fails and names the corner} -setup {
    replace_run {current 3e-08 current_less_bias 0 current_more_bias 4e-08}
} -body {
    failure {lathe::window::probe $config $build floor_ff $length}
} -cleanup {
    restore_run
} -result {{LATHE WINDOW CURRENT floor_ff} {BUILD/window/floor_ff_l2: the drain current at less forward bias is 0 A, not positive}}

test window-current-2 {a negative drain current fails and names the corner} -setup {
    replace_run {current 3e-08 current_less_bias 2e-08 current_more_bias -2e-12}
} -body {
    failure {lathe::window::probe $config $build ceiling_sf $length}
} -cleanup {
    restore_run
} -result {{LATHE WINDOW CURRENT ceiling_sf} {BUILD/window/ceiling_sf_l2: the drain current at more forward bias is -2e-12 A, not positive}}

test window-current-3 {a drain current just above zero passes} -setup {
    replace_run {current 1e-18 current_less_bias 1e-18 current_more_bias 1e-18}
} -body {
    set probe [lathe::window::probe $config $build floor_fs $length]
    list [dict get $probe nominal] [dict get $probe less] [dict get $probe more]
} -cleanup {
    restore_run
} -result {1e-9 1e-9 1e-9}

# the limit
test window-limit-1 {a floor just above the ceiling is shut} -body {
    dict get [lathe::window::judge 20.001 5 20] open
} -result 0

test window-limit-2 {a floor just below the ceiling is open} -body {
    dict get [lathe::window::judge 19.999 5 20] open
} -result 1

test window-limit-3 {a floor equal to the ceiling is shut} -body {
    dict get [lathe::window::judge 20 20 20] open
} -result 0

# the worse floor
test window-floor-1 {fs above ff: the floor is fs} -body {
    set judgement [lathe::window::judge 25 15 20]
    list [dict get $judgement floor] [dict get $judgement worse] [dict get $judgement open]
} -result {25 fs 0}

test window-floor-2 {ff above fs: the floor is ff} -body {
    set judgement [lathe::window::judge 15 25 20]
    list [dict get $judgement floor] [dict get $judgement worse] [dict get $judgement open]
} -result {25 ff 0}

test window-floor-3 {the ratio is taken against the worse floor} -body {
    list [dict get [lathe::window::judge 10 5 30] ratio] [dict get [lathe::window::judge 5 10 30] ratio]
} -result {3.0 3.0}

# reading a probe log
test window-parse-1 {a whole log gives every figure and the temperature} -body {
    lathe::window::parse [probe_log] $names 70
} -result {current 3.575575e-08 current_less_bias 3.575575e-08 current_more_bias 3.575575e-08 temperature 70.000000}

test window-parse-2 {a missing figure fails} -body {
    set text [join [lrange [split [probe_log] \n] 0 end-1] \n]
    error_code {lathe::window::parse $text $names 70}
} -result {LATHE WINDOW FIGURE}

test window-parse-3 {a garbled figure fails} -body {
    set text [string map {"current_more_bias = 3.575575e-08" "current_more_bias = 3.57#575e-08"} [probe_log]]
    error_code {lathe::window::parse $text $names 70}
} -result {LATHE WINDOW PARSE}

test window-parse-4 {a figure of nan fails} -body {
    error_code {lathe::window::parse [probe_log 70 nan] $names 70}
} -result {LATHE WINDOW PARSE}

test window-parse-5 {a figure printed twice fails} -body {
    set text "[probe_log]\ncurrent = 1e-9"
    error_code {lathe::window::parse $text $names 70}
} -result {LATHE WINDOW FIGURE}

test window-parse-6 {a run at another temperature fails} -body {
    error_code {lathe::window::parse [probe_log 27] $names 70}
} -result {LATHE WINDOW TEMPERATURE}

test window-parse-7 {a log with no analysis temperature fails} -body {
    set text [regsub -all -line {^Doing analysis.*$} [probe_log] {}]
    error_code {lathe::window::parse $text $names 70}
} -result {LATHE WINDOW TEMPERATURE}

test window-parse-8 {an empty log fails} -body {
    error_code {lathe::window::parse {} $names 70}
} -result {LATHE WINDOW FIGURE}

# The name of the nominal figure begins the other two names, so a loose
# pattern would find it on their lines.
test window-parse-9 {a log without the nominal figure fails and names it} -body {
    set text [regsub -line {^current = .*$} [probe_log] {}]
    failure {lathe::window::parse $text $names 70}
} -result {{LATHE WINDOW FIGURE current} {ngspice log has no figure 'current'}}

test window-parse-10 {a figure printed with no value fails and names it} -body {
    set text [string map {"current_less_bias = 3.575575e-08" "current_less_bias = "} [probe_log]]
    failure {lathe::window::parse $text $names 70}
} -result {{LATHE WINDOW PARSE current_less_bias} {ngspice log has an unparsed line 'current_less_bias ='}}

# runs that go wrong
test window-run-1 {a temperature set before a reset is caught} -body {
    error_code {lathe::window::run [file join $build window case_reset] \
        [file join $cases window_reset.sp] sky130A fs 70 {supply 0.65} $names}
} -result {LATHE WINDOW TEMPERATURE}

test window-run-2 {an ngspice run that stops with an error fails} -body {
    lrange [error_code {lathe::window::run [file join $build window case_error] \
        [file join $cases window_error.sp] sky130A fs 70 {supply 0.65} $names}] 0 1
} -result {LATHE NGSPICE}

test window-run-3 {a configuration with another finger width is refused} -body {
    error_code {lathe::window::probe [dict replace $config finger_width_um 4] $build floor_fs $length}
} -result {LATHE WINDOW WIDTH}

# the report
test window-report-1 {a report where every window is shut says so} -body {
    set probes {}
    foreach corner {floor_fs floor_ff ceiling_sf} {
        dict set probes $corner [dict merge [lathe::window::conditions $config $corner] \
            [dict create folder [file join $build window $corner] l 1 reported 70]]
    }
    set shut [lathe::window::judge 30 10 20]
    set windows [list [dict create l 1 probes $probes nominal $shut less $shut more $shut]]
    set text [lathe::window::report $config $windows]
    list [string match ".. Generated by lathe-body window*" $text] \
        [string match "*Every window is shut.*" $text] [string match "*- open*" $text]
} -result {1 1 0}

cleanupTests
