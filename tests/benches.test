# The figures of the ac and step benches, each held against a hand calculation

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set cases [file join $root tests cases]
set build [file join $root build tests benches]
set ac [file join $root benches ac.sp]
set step [file join $root benches step.sp]
set cm_loop [file join $root benches cm_loop.sp]
set integrator [file join $root benches integrator.sp]
set input_cm_loop [file join $root benches input_cm_loop.sp]
set pi [expr {acos(-1)}]
set boltzmann 1.380649e-23

# Every stand-in runs at this point
set temp 27
set vdd 0.6
set cload 5p

# A SPICE number such as 2.5p or 1meg
proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# The .param values of a stand-in or a bench, so that its numbers are written
# only there
proc parameters {path} {
    set result {}
    foreach line [split [lathe::read_file $path] \n] {
        if {[regexp {^\s*\.param\s+(.*)$} $line -> assignments]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                dict set result $name [number $value]
            }
        }
    }
    return $result
}

proc case {name} {
    global cases
    return [file join $cases $name.spice]
}

proc folder {deck name} {
    global build
    return [file join $build [file rootname [file tail $deck]]_$name]
}

# A bench on a stand-in, or on the stand-in with an addition put inside it
proc run {deck name {addition ""}} {
    global temp vdd cload
    if {$addition eq ""} {
        return [lathe::simulate::bench $deck [list [case $name]] "" $temp $vdd $cload [folder $deck $name]]
    }
    return [lathe::simulate::bench $deck [list [composed $name $addition]] "" $temp $vdd $cload \
        [folder $deck ${name}_$addition]]
}

proc run_log {deck name} {
    return [lathe::read_file [file join [folder $deck $name] run.log]]
}

# A stand-in with the elements of tests/cases/ADDITION.spice put inside it
proc composed {name addition} {
    global build
    set lines {}
    foreach line [split [lathe::read_file [case $name]] \n] {
        if {[string match ".ends*" $line]} {
            lappend lines {*}[split [string trimright [lathe::read_file [case $addition]] \n] \n]
        }
        lappend lines $line
    }
    set path [file join $build cells ${name}_$addition.spice]
    lathe::write_file $path [join $lines \n]\n
    return $path
}

# Each name, expected value and tolerance that the figures miss
proc misses {figures expected} {
    set result {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name is missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend result [format "%s = %.6g, expected %.6g within %.3g" \
                $name [dict get $figures $name] $value $tolerance]
        }
    }
    return $result
}

# The latch messages of a log, without their figures
proc latch_messages {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^latched: (stage \d|start-up|the kicks|no stable)} $line -> message]} {
            lappend result $message
        }
    }
    return $result
}

# Closed-form figures of the two-pole stand-in with the bench's load. Each
# stage is a transconductance into a conductance and a capacitance, with a
# negative gain, so A(f) = A1 A2 / ((1 + jf/p1)(1 + jf/p2)).
proc two_pole {p} {
    global pi cload
    dict with p {}
    set gain1 [expr {$gm1 / $g1}]
    set gain2 [expr {$gm2 / $g2}]
    set pole1 [expr {$g1 / (2 * $pi * $c1)}]
    set pole2 [expr {$g2 / (2 * $pi * ($c2 + [number $cload]))}]
    set gain [expr {$gain1 * $gain2}]

    # the bench reads the gain and the real part of each stage at 1 Hz
    set shape1 [expr {1 + 1 / ($pole1 * $pole1)}]
    set shape2 [expr {1 + 1 / ($pole2 * $pole2)}]
    set gain_db [expr {20 * log10($gain / sqrt($shape1 * $shape2))}]

    # |A|^2 = 1 is a quadratic in f^2
    set a [expr {1 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1 / ($pole1 * $pole1) + 1 / ($pole2 * $pole2)}]
    set c [expr {1 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($ugf / $pole1) + atan($ugf / $pole2)) * 180 / $pi}]

    return [dict create gain_db $gain_db ugf_khz [expr {$ugf / 1e3}] pm_deg $pm \
        stage1_gain [expr {-$gain1 / $shape1}] stage2_gain [expr {-$gain2 / $shape2}]]
}

test ac-gain-two-pole {gain, unity-gain frequency and phase margin of a two-pole stand-in} -body {
    set hand [two_pole [parameters [case two_pole]]]
    set figures [run $ac two_pole]
    misses $figures [list \
        gain_db [dict get $hand gain_db] 0.02 \
        ugf_khz [dict get $hand ugf_khz] [expr {0.005 * [dict get $hand ugf_khz]}] \
        pm_deg [dict get $hand pm_deg] 0.2 \
        stage1_gain [dict get $hand stage1_gain] [expr {0.001 * abs([dict get $hand stage1_gain])}] \
        stage2_gain [dict get $hand stage2_gain] [expr {0.001 * abs([dict get $hand stage2_gain])}] \
        latched 0 0 startup_v 0 1e-3 kick_plus_v 0 1e-3 kick_minus_v 0 1e-3]
} -result {}

# These stand-ins are still running towards the rails after start-up, so
# the kicks do not leave them where start-up did either
test ac-latched-stage1 {stage 1 of the wrong sign latches and prints no gain} -body {
    set figures [run $ac stage1_inverted]
    list [misses $figures {latched 1 0 gain_db 0 0}] [latch_messages [run_log $ac stage1_inverted]]
} -result {{} {{stage 1} start-up {the kicks} {no stable}}}

test ac-latched-stage2 {stage 2 of the wrong sign latches and prints no gain} -body {
    set figures [run $ac stage2_inverted]
    list [misses $figures {latched 1 0 gain_db 0 0}] [latch_messages [run_log $ac stage2_inverted]]
} -result {{} {{stage 2} start-up {the kicks} {no stable}}}

# Both stages of the wrong sign keep the overall sign, so the servo and the
# transients see a stable amplifier and only the stage probes catch it.
test ac-latched-both-stages {both stages of the wrong sign latch, seen stage by stage} -body {
    set figures [run $ac stages_inverted]
    list [misses $figures {latched 1 0 gain_db 0 0}] [latch_messages [run_log $ac stages_inverted]]
} -result {{} {{stage 1} {stage 2} {no stable}}}

test ac-latched-bistable {a stand-in that rails after a kick is caught by the kicks alone} -body {
    set hand [two_pole [parameters [case bistable]]]
    set figures [run $ac bistable]
    list [misses $figures [list latched 1 0 gain_db 0 0 \
            stage1_gain [dict get $hand stage1_gain] [expr {0.001 * abs([dict get $hand stage1_gain])}] \
            stage2_gain [dict get $hand stage2_gain] [expr {0.001 * abs([dict get $hand stage2_gain])}]]] \
        [latch_messages [run_log $ac bistable]]
} -result {{} {{the kicks} {no stable}}}

# One transient takes both kicks, so a stand-in that follows each kick ends
# them on opposite sides of its start-up value
test ac-latched-flipping {a stand-in that flips with each kick is caught by the kicks} -body {
    set figures [run $ac bistable_flipping]
    list [misses $figures {latched 1 0 gain_db 0 0}] \
        [expr {[dict get $figures kick_plus_v] * [dict get $figures kick_minus_v] < 0}] \
        [latch_messages [run_log $ac bistable_flipping]]
} -result {{} 1 {{the kicks} {no stable}}}

test ac-kick-returning {a stand-in that the kicks move and that returns does not latch} -body {
    set hand [two_pole [parameters [case kick_returning]]]
    set figures [run $ac kick_returning]
    list [misses $figures [list latched 0 0 gain_db [dict get $hand gain_db] 0.02 \
            startup_v 0 1e-3 kick_plus_v 0 1e-3 kick_minus_v 0 1e-3]] \
        [latch_messages [run_log $ac kick_returning]]
} -result {{} {}}

# The latch limits of the ac bench as fractions of vdd, and the margin of
# each case on either side of its limit
set startup_limit 0.4
set kick_limit 0.05
set margin 0.02

# The value of a two-terminal element of a deck, such as "rfa kb in 1meg"
proc element {deck name} {
    if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*\$" [lathe::read_file $deck] -> value]} {
        error "$deck has no element $name"
    }
    return [number $value]
}

proc atanh {x} {
    return [expr {log((1 + $x) / (1 - $x)) / 2}]
}

# The input offset that holds the outputs of the offset stand-in D apart in
# the transients, where the servo is resistive feedback of gain -1. The
# dividers load each output with gf and put the inputs at -D/4 and D/4, so
# each stage 1 sees half the offset less D/4, through both tanh stages. For
# small D this is D (A + 2) / 2A, as in ac-output-offset.
proc offset_for {p output} {
    global ac
    dict with p {}
    set gf [expr {1 / ([element $ac rfa] + [element $ac rib])}]
    set first [expr {$current2 / $gm2 * [atanh [expr {($g2 + $gf) * $output / 2 / $current2}]]}]
    set input [expr {$current1 / $gm1 * [atanh [expr {$g1 * $first / $current1}]]}]
    return [expr {2 * $input + $output / 2}]
}

# The time of each reading of the ac bench's transient
proc reading_times {} {
    global ac
    set text [lathe::read_file $ac]
    set result {}
    foreach {reading measure} {startup_v m_start kick_plus_v m_plus kick_minus_v m_minus} {
        if {![regexp "meas tran $measure find d at=(\\S+)" $text -> time]} {
            error "$ac has no $measure reading"
        }
        lappend result $reading [number $time]
    }
    return $result
}

# The ac bench on the offset stand-in, with an offset that holds the outputs
# ratio times limit times vdd apart at the covered readings and is off at the
# others. The offset steps midway between readings, or stays on from before
# the start or to after the end. The result is the latched flag, the readings
# that miss the hand figures by more than a tenth of the margin, and the
# latch messages.
proc latch_case {name limit ratio covered} {
    global ac build temp vdd cload margin
    set output [expr {$ratio * $limit * $vdd}]
    set tolerance [expr {$margin / 10 * $limit * $vdd}]

    # offset window
    set times [reading_times]
    set readings [dict keys $times]
    set moments [dict values $times]
    set first [lsearch -exact $readings [lindex $covered 0]]
    set last [lsearch -exact $readings [lindex $covered end]]
    if {$first < 0 || $last < 0} {
        error "$covered are not readings of $ac"
    }
    set on -1
    set off 1
    if {$first > 0} {
        set on [expr {([lindex $moments $first-1] + [lindex $moments $first]) / 2}]
    }
    if {$last < [llength $readings] - 1} {
        set off [expr {([lindex $moments $last] + [lindex $moments $last+1]) / 2}]
    }

    # stand-in with that offset
    set path [case input_offset]
    set text [lathe::read_file $path]
    set offset [offset_for [parameters $path] $output]
    if {![regsub -line {^\.param offset_v=.*$} $text ".param offset_v=$offset offset_on=$on offset_off=$off" text]} {
        error "$path has no offset_v line"
    }
    set cell [file join $build cells input_offset_$name.spice]
    lathe::write_file $cell $text
    set figures [lathe::simulate::bench $ac [list $cell] "" $temp $vdd $cload [folder $ac input_offset_$name]]

    # readings against the hand figures
    set expected {}
    foreach reading $readings {
        lappend expected $reading [expr {$reading in $covered ? $output : 0}] $tolerance
    }
    list [dict get $figures latched] [misses $figures $expected] [latch_messages [run_log $ac input_offset_$name]]
}

test ac-startup-inside {outputs that start just inside the limit apart do not latch} -body {
    latch_case startup_inside $startup_limit [expr {1 - $margin}] {startup_v kick_plus_v kick_minus_v}
} -result {0 {} {}}

test ac-startup-past {outputs that start just past the limit apart latch} -body {
    latch_case startup_past $startup_limit [expr {1 + $margin}] {startup_v kick_plus_v kick_minus_v}
} -result {1 {} {start-up {no stable}}}

test ac-startup-past-negative {outputs that start just past the limit apart the other way latch} -body {
    latch_case startup_past_negative $startup_limit [expr {-1 - $margin}] {startup_v kick_plus_v kick_minus_v}
} -result {1 {} {start-up {no stable}}}

test ac-kick-plus-inside {outputs that end the first kick just inside the limit from start-up do not latch} -body {
    latch_case kick_plus_inside $kick_limit [expr {1 - $margin}] kick_plus_v
} -result {0 {} {}}

test ac-kick-plus-past {outputs that end the first kick just past the limit from start-up latch} -body {
    latch_case kick_plus_past $kick_limit [expr {1 + $margin}] kick_plus_v
} -result {1 {} {{the kicks} {no stable}}}

# The second kick's cases move the outputs the other way, which also checks
# that the bench takes the size of the move
test ac-kick-minus-inside {outputs that end the second kick just inside the limit from start-up do not latch} -body {
    latch_case kick_minus_inside $kick_limit [expr {-1 + $margin}] kick_minus_v
} -result {0 {} {}}

test ac-kick-minus-past {outputs that end the second kick just past the limit from start-up latch} -body {
    latch_case kick_minus_past $kick_limit [expr {-1 - $margin}] kick_minus_v
} -result {1 {} {{the kicks} {no stable}}}

# The servo drives the difference of the inputs to offset - D/2, where D is
# outp - outn, so D = A (offset - D/2) and each output sits at
# offset A / (2 + A) from vcm
test ac-output-offset {the servo holds the outputs at the offset that the swing rows set} -body {
    set text [lathe::read_file $ac]
    if {![regsub -line {^\.param output_offset=0$} $text {.param output_offset=0.1} text]} {
        error "$ac has no output_offset of 0"
    }
    set deck [file join $build ac_offset.sp]
    lathe::write_file $deck $text
    set hand [two_pole [parameters [case two_pole]]]
    set gain [expr {pow(10, [dict get $hand gain_db] / 20)}]
    set offset [expr {100 * $gain / (2 + $gain)}]
    misses [run $deck two_pole] [list output_offset_mv $offset [expr {0.001 * $offset}] latched 0 0]
} -result {}

# The ibias pin of the stand-in is a resistor to vss, and the headroom is
# what is left of vdd above it after 4 kT/q
test ac-ibias-headroom {the ibias pin voltage and its headroom} -body {
    global boltzmann
    set p [dict merge [parameters [case two_pole]] [parameters $ac]]
    set pin [expr {[dict get $p ibias_ua] * 1e-6 * [dict get $p bias_r]}]
    set thermal [expr {$boltzmann * ($temp + 273.15) / 1.602176634e-19}]
    set headroom [expr {($vdd - $pin - 4 * $thermal) * 1e3}]
    misses [run $ac two_pole] [list ibias_pin_v $pin 1e-4 ibias_headroom_mv $headroom 0.1]
} -result {}

# Each input draws its DC current, and the conductances to vcm give the
# differential input conductance. The larger current is taken in both orders.
proc input_figures {p} {
    dict with p {}
    return [list input_current_na [expr {max($input_current_a, $input_current_b) * 1e9}] \
            [expr {0.01 * max($input_current_a, $input_current_b) * 1e9}] \
        input_conductance_ns [expr {$input_g * 1e9}] [expr {0.001 * $input_g * 1e9}]]
}

test ac-input-load {input current and conductance, the larger current at inp} -body {
    set p [dict merge [parameters [case two_pole]] [parameters [case add_input_load]]]
    misses [run $ac two_pole add_input_load] [input_figures $p]
} -result {}

test ac-input-load-swapped {input current and conductance, the larger current at inn} -body {
    set p [dict merge [parameters [case two_pole]] [parameters [case add_input_load_swapped]]]
    misses [run $ac two_pole add_input_load_swapped] [input_figures $p]
} -result {}

# Common mode of the stage-1 outputs v1 and of the outputs vo, both from vcm,
# with DC currents i1 and i2 into each. The servo's divider, rfa over rib,
# loads each output with gf and puts the inputs at vo / 2, so
# v1 = (i1 - I1 tanh(gm1 vo / 2 I1)) / (g1 + gcm1) and
# vo = (i2 - I2 tanh(gm2 v1 / I2)) / (g2 + gcm2 + gf). The loop through both
# is about 0.05, so the iteration converges.
proc cm_figures {p} {
    global ac
    dict with p {}
    set gf [expr {1 / ([element $ac rfa] + [element $ac rib])}]
    set output 0.0
    for {set i 0} {$i < 100} {incr i} {
        set first [expr {($stage1_cm_current - $current1 * tanh($gm1 * $output / 2 / $current1))
            / ($g1 + $gcm1)}]
        set output [expr {($stage2_cm_current - $current2 * tanh($gm2 * $first / $current2))
            / ($g2 + $gcm2 + $gf)}]
    }
    set worst [expr {max(abs($first), abs($output)) * 1e3}]
    return [list cm1_error_mv [expr {$first * 1e3}] [expr {0.002 * abs($first) * 1e3}] \
        cm2_error_mv [expr {$output * 1e3}] [expr {0.002 * abs($output) * 1e3}] \
        startup_cm_error_mv [expr {abs($output) * 1e3}] [expr {0.002 * abs($output) * 1e3}] \
        cm_error_mv $worst [expr {0.002 * $worst}]]
}

test ac-cm-stage1 {common-mode errors where stage 1 has the larger} -body {
    set p [dict merge [parameters [case two_pole]] [parameters [case add_cm_stage1]]]
    misses [run $ac two_pole add_cm_stage1] [cm_figures $p]
} -result {}

test ac-cm-stage2 {common-mode errors where stage 2 has the larger} -body {
    set p [dict merge [parameters [case two_pole]] [parameters [case add_cm_stage2]]]
    misses [run $ac two_pole add_cm_stage2] [cm_figures $p]
} -result {}

# A common mode that rings after start-up but sits at vcm at the operating
# point is caught by the start-up window alone
test ac-cm-ringing {a ringing common mode sets the error through the start-up} -body {
    set figures [run $ac two_pole add_cm_ringing]
    list [expr {[dict get $figures startup_cm_error_mv] > 30}] \
        [expr {abs([dict get $figures cm2_error_mv]) < 1 && abs([dict get $figures cm1_error_mv]) < 1}] \
        [expr {[dict get $figures cm_error_mv] == [dict get $figures startup_cm_error_mv]}]
} -result {1 1 1}

# Input noise density in nV/rtHz at 1 kHz of a two-pole stand-in with a
# resistance in series with each input. Each stage conductance adds its
# current noise divided by the transconductance in front of it.
proc input_noise {p resistance} {
    global pi boltzmann temp
    dict with p {}
    set pole1 [expr {$g1 / (2 * $pi * $c1)}]
    set impedance1 [expr {1 / ($g1 * sqrt(1 + pow(1e3 / $pole1, 2)))}]
    set total [expr {$resistance + $g1 / ($gm1 * $gm1) + $g2 / pow($gm1 * $impedance1 * $gm2, 2)}]
    return [expr {sqrt(2 * 4 * $boltzmann * ($temp + 273.15) * $total) * 1e9}]
}

test ac-noise {input noise of the stage conductances, and of a resistor at each input} -body {
    set stages [input_noise [parameters [case two_pole]] 0]
    set p [parameters [case noise]]
    set resistors [input_noise $p [dict get $p noise_r]]
    concat [misses [run $ac two_pole] [list noise_1k_nv $stages [expr {0.005 * $stages}]]] \
        [misses [run $ac noise] [list noise_1k_nv $resistors [expr {0.005 * $resistors}]]]
} -result {}

# A common-mode input reaches the differential output through the difference
# of the stage-1 transconductances, and the differential input through their
# mean, so the ratio is (gm1a + gm1b) / (2 |gm1a - gm1b|) at every frequency.
test ac-cmrr {common-mode rejection of stage-1 halves of unequal transconductance} -body {
    set p [parameters [case common_mode]]
    dict with p {}
    set hand [expr {20 * log10(($gm1a + $gm1b) / (2 * abs($gm1a - $gm1b)))}]
    misses [run $ac common_mode] [list cmrr_1k_db $hand 0.05]
} -result {}

# Each output takes the limited current into its own capacitance and the load,
# and the two outputs move apart, so the differential slew is twice one side's.
# The settled output, step A / (1 + A), shows that the feedback factor is one.
test step-slew {slew of a stand-in with a known current limit} -body {
    set p [dict merge [parameters [case current_limit]] [parameters $step]]
    dict with p {}
    set slew [expr {2 * $current / ($c + [number $cload]) / 1e6}]
    set final [expr {$step_v * ($gm / $g) / (1 + $gm / $g)}]
    set rise [expr {0.6 * $step_v / $slew}]
    misses [run $step current_limit] [list slew_v_us $slew [expr {0.005 * $slew}] \
        step_final_v $final [expr {0.001 * $final}] rise_20_80_us $rise [expr {0.005 * $rise}]]
} -result {}

# With currents Ip and In into the outputs at rest, the inputs see -D, so
# g D = 2 I tanh(-gm D / 2 I) + Ip - In, and the common mode is (Ip + In) / 2g
# whatever the outputs' difference
test step-rest {difference and common mode of the outputs before and after the step} -body {
    set p [dict merge [parameters [case current_limit]] [parameters [case add_output_currents]] [parameters $step]]
    dict with p {}
    set low 0.0
    set high [expr {($current_p - $current_n) / $g}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {$g * $middle > 2 * $current * tanh(-$gm * $middle / 2 / $current) + $current_p - $current_n} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set cm [expr {($current_p + $current_n) / (2 * $g) * 1e3}]
    misses [run $step current_limit add_output_currents] [list step_initial_v $low [expr {0.001 * $low}] \
        step_cm_error_mv $cm [expr {0.001 * $cm}]]
} -result {}

# Closed-form figures of stand-in loop n: a transconductance into a
# conductance and a capacitance, twice, with the gate's capacitance loading
# the error node, so T(f) = T0 / ((1 + jf/p1)(1 + jf/p2))
proc cm_two_pole {p n} {
    global pi
    set gain [expr {[dict get $p gma$n] * [dict get $p ra$n] * [dict get $p gmb$n] * [dict get $p rb$n]}]
    set pole1 [expr {1 / (2 * $pi * [dict get $p ra$n] * [dict get $p ca$n])}]
    set pole2 [expr {1 / (2 * $pi * [dict get $p rb$n] * ([dict get $p cb$n] + [dict get $p cg$n]))}]
    set shape [expr {(1 + 1 / ($pole1 * $pole1)) * (1 + 1 / ($pole2 * $pole2))}]
    set a [expr {1 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1 / ($pole1 * $pole1) + 1 / ($pole2 * $pole2)}]
    set c [expr {1 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($ugf / $pole1) + atan($ugf / $pole2)) * 180 / $pi}]
    return [list loop${n}_dc_db [expr {20 * log10($gain / sqrt($shape))}] 0.02 \
        loop${n}_ugf_khz [expr {$ugf / 1e3}] [expr {0.005 * $ugf / 1e3}] \
        loop${n}_pm_deg $pm 0.2]
}

# The gate capacitance equals the error node's own, so the loading of the
# break shows in the figures.
test cm-loop-two-pole {both loops of a stand-in, loop 1 with the smaller margin} -body {
    set p [parameters [case cm_loops]]
    set expected [concat [cm_two_pole $p 1] [cm_two_pole $p 2]]
    lappend expected cm_loop_pm_deg [lindex [cm_two_pole $p 1] 7] 0.2
    misses [run $cm_loop cm_loops] $expected
} -result {}

test cm-loop-two-pole-swapped {the margin row takes loop 2 when it has the smaller margin} -body {
    set p [parameters [case cm_loops_swapped]]
    set expected [concat [cm_two_pole $p 1] [cm_two_pole $p 2]]
    lappend expected cm_loop_pm_deg [lindex [cm_two_pole $p 2] 7] 0.2
    misses [run $cm_loop cm_loops_swapped] $expected
} -result {}

test cm-loop-positive {a loop of the wrong sign has no margin} -body {
    set figures [run $cm_loop cm_loop_positive]
    list [misses $figures {loop2_pm_deg 0 0 cm_loop_pm_deg 0 0}] \
        [regexp -line {^loop 2 has phase} [run_log $cm_loop cm_loop_positive]]
} -result {{} 1}

test cm-loop-missing-view {a netlist without the open-loop view fails the run} -body {
    run $cm_loop two_pole
} -returnCodes error -match glob -result {ngspice*}

# Gain in dB and phase in degrees of stand-in loop n at a frequency
proc cm_response {p n frequency} {
    global pi
    set gain [expr {[dict get $p gma$n] * [dict get $p ra$n] * [dict get $p gmb$n] * [dict get $p rb$n]}]
    set ratio1 [expr {2 * $pi * $frequency * [dict get $p ra$n] * [dict get $p ca$n]}]
    set ratio2 [expr {2 * $pi * $frequency * [dict get $p rb$n] * ([dict get $p cb$n] + [dict get $p cg$n])}]
    return [list [expr {20 * log10($gain) - 10 * log10((1 + $ratio1 ** 2) * (1 + $ratio2 ** 2))}] \
        [expr {-(atan($ratio1) + atan($ratio2)) * 180 / $pi}]]
}

# The figures of a loop case, with the phase of each loop at 1 Hz from the
# bench's measurement lines, which it prints for loop 1 and then loop 2
proc loop_figures {name} {
    global cm_loop
    set figures [run $cm_loop $name]
    set phases [regexp -all -inline -line {^m_start\s*=\s*(\S+)$} [run_log $cm_loop $name]]
    if {[llength $phases] != 4} {
        error "$cm_loop measured [expr {[llength $phases] / 2}] phases at 1 Hz on $name, not 2"
    }
    dict set figures loop1_start_deg [lindex $phases 1]
    dict set figures loop2_start_deg [lindex $phases 3]
    return $figures
}

# The last frequency of the loop bench's sweeps
proc sweep_end {} {
    global cm_loop
    if {![regexp {\nac dec \d+ \S+ (\S+)\n} [lathe::read_file $cm_loop] -> end]} {
        error "$cm_loop has no ac sweep"
    }
    return [number $end]
}

# The two cases differ in the first pole of loop 1 alone, and the loop
# crosses 0 dB with an ordinary margin, so that only the phase at 1 Hz
# decides
test cm-loop-start-phase-inside {a loop 89 degrees behind at 1 Hz keeps its margin} -body {
    set p [parameters [case cm_loop_start_phase_inside]]
    set figures [loop_figures cm_loop_start_phase_inside]
    set loop1 [cm_two_pole $p 1]
    set loop2 [cm_two_pole $p 2]
    set phase [lindex [cm_response $p 1 1] 1]
    list [misses $figures [concat $loop1 $loop2 [list loop1_start_deg $phase 0.01 \
            cm_loop_pm_deg [expr {min([lindex $loop1 7], [lindex $loop2 7])}] 0.2]]] \
        [format %.2f $phase] [regexp -line {^loop \d has phase} [run_log $cm_loop cm_loop_start_phase_inside]]
} -result {{} -89.00 0}

test cm-loop-start-phase-past {a loop 91 degrees behind at 1 Hz has no margin} -body {
    set p [parameters [case cm_loop_start_phase_past]]
    set figures [loop_figures cm_loop_start_phase_past]
    set phase [lindex [cm_response $p 1 1] 1]
    list [misses $figures [concat [lrange [cm_two_pole $p 1] 0 5] [cm_two_pole $p 2] \
            [list loop1_pm_deg 0 0 loop1_start_deg $phase 0.01 cm_loop_pm_deg 0 0]]] \
        [format %.2f $phase] [regexp -line {^loop 1 has phase} [run_log $cm_loop cm_loop_start_phase_past]]
} -result {{} -91.00 1}

# Loop 2 is flat at a gain just above or just below 1 up to its first pole
test cm-loop-start-gain-inside {a loop just above 0 dB at 1 Hz crosses and has a margin} -body {
    set p [parameters [case cm_loop_start_gain_inside]]
    set loop1 [cm_two_pole $p 1]
    set loop2 [cm_two_pole $p 2]
    list [misses [run $cm_loop cm_loop_start_gain_inside] [concat $loop1 $loop2 \
            [list cm_loop_pm_deg [expr {min([lindex $loop1 7], [lindex $loop2 7])}] 0.2]]] \
        [format %.2f [lindex [cm_response $p 2 1] 0]]
} -result {{} 0.17}

test cm-loop-start-gain-past {a loop just below 0 dB at 1 Hz has no crossing and no margin} -body {
    set p [parameters [case cm_loop_start_gain_past]]
    set gain [lindex [cm_response $p 2 1] 0]
    list [misses [run $cm_loop cm_loop_start_gain_past] [concat [cm_two_pole $p 1] \
            [list loop2_dc_db $gain 0.02 loop2_ugf_khz 0 0 loop2_pm_deg 0 0 cm_loop_pm_deg 0 0]]] \
        [format %.2f $gain]
} -result {{} -0.18}

# Loop 1 crosses 0 dB just before or just after the end of the sweep
test cm-loop-end-gain-inside {a loop that crosses 0 dB just inside the sweep has a margin} -body {
    set p [parameters [case cm_loop_end_gain_inside]]
    set loop1 [cm_two_pole $p 1]
    set loop2 [cm_two_pole $p 2]
    list [misses [run $cm_loop cm_loop_end_gain_inside] [concat $loop1 $loop2 \
            [list cm_loop_pm_deg [expr {min([lindex $loop1 7], [lindex $loop2 7])}] 0.2]]] \
        [format %.2f [lindex [cm_response $p 1 [sweep_end]] 0]]
} -result {{} -0.18}

test cm-loop-end-gain-past {a loop above 0 dB up to the end of the sweep has no margin} -body {
    set p [parameters [case cm_loop_end_gain_past]]
    list [misses [run $cm_loop cm_loop_end_gain_past] [concat [cm_two_pole $p 2] \
            [list loop1_dc_db [lindex [cm_response $p 1 1] 0] 0.02 loop1_ugf_khz 0 0 loop1_pm_deg 0 0 \
                cm_loop_pm_deg 0 0]]] \
        [format %.2f [lindex [cm_response $p 1 [sweep_end]] 0]]
} -result {{} 0.17}

# A loop of the wrong sign starts at 180 degrees less its lag
test cm-loop1-positive {loop 1 of the wrong sign has no margin, and loop 2 keeps its own} -body {
    set p [parameters [case cm_loop1_positive]]
    set figures [loop_figures cm_loop1_positive]
    set log [run_log $cm_loop cm_loop1_positive]
    list [misses $figures [concat [cm_two_pole $p 2] \
            [list loop1_pm_deg 0 0 cm_loop_pm_deg 0 0 loop1_dc_db [lindex [cm_response $p 1 1] 0] 0.02 \
                loop1_start_deg [expr {180 + [lindex [cm_response $p 1 1] 1]}] 0.01]]] \
        [regexp -line {^loop 1 has phase} $log] [regexp -line {^loop 2 has phase} $log]
} -result {{} 1 0}

# Output common mode of the stand-in for an input common mode v, through the
# tanh of each stage and the common-mode conductances
proc stand_in_cm {p v} {
    dict with p {}
    set first [expr {-$current1 * tanh($gm1 / $current1 * $v) / ($g1 + $gcm1)}]
    return [expr {-$current2 * tanh($gm2 / $current2 * $first) / ($g2 + $gcm2)}]
}

# After the reset the charge on each input node is zero, so a kick dV on the
# sampling capacitors leaves the inputs at v with
# Cs (v - dV) + Cf (v - out(v)) = 0. Output over input is about 0.1, so the
# iteration converges.
proc integrator_cm {p} {
    dict with p {}
    set input 0.0
    for {set i 0} {$i < 50} {incr i} {
        set input [expr {($sample_cap * $kick_v + $feedback_cap * [stand_in_cm $p $input])
            / ($sample_cap + $feedback_cap)}]
    }
    set output [stand_in_cm $p $input]
    return [list integrator_input_cm_mv [expr {$input * 1e3}] [expr {0.005 * abs($input) * 1e3}] \
        integrator_cm_error_mv [expr {abs($output) * 1e3}] [expr {0.005 * abs($output) * 1e3}] \
        integrator_cm_ripple_mv 0 0.01 integrator_reset_cm_mv 0 0.01]
}

# The same bench with the kick of the other sign
proc negative_kick_deck {path} {
    global integrator
    set text [lathe::read_file $integrator]
    if {![regsub {kick_v=(\S+)} $text {kick_v=-\1} text]} {
        error "$integrator has no kick_v"
    }
    lathe::write_file $path $text
    return $path
}

test integrator-cm {output common mode of a stand-in after a common-mode kick} -body {
    set p [dict merge [parameters [case two_pole]] [parameters $integrator]]
    misses [run $integrator two_pole] [integrator_cm $p]
} -result {}

test integrator-cm-negative {a kick of the other sign gives the same error} -body {
    set deck [negative_kick_deck [file join $build integrator_negative.sp]]
    set p [dict merge [parameters [case two_pole]] [parameters $deck]]
    misses [run $deck two_pole] [integrator_cm $p]
} -result {}

test integrator-cm-runaway {outputs that run away together give a large error} -body {
    set figures [run $integrator cm_runaway]
    expr {[dict get $figures integrator_cm_error_mv] > 100}
} -result 1

test integrator-missing-cell {a netlist without the OTA fails the run} -body {
    run $integrator cm_loops
} -returnCodes error -match glob -result {ngspice*}

# The limit of a project row, from the sign-off configuration
proc row_limit {name bound} {
    global root
    set text [lathe::read_file [file join $root signoff integrator_ota.toml]]
    if {![regexp "name = \"$name\"\n\[^\[\]*\n$bound = (\\S+)" $text -> limit]} {
        error "signoff/integrator_ota.toml has no $bound for $name"
    }
    return $limit
}

proc row_max {name} {
    return [row_limit $name max]
}

# The start and the end of the integrator bench's hold
proc hold_times {} {
    global integrator
    set text [lathe::read_file $integrator]
    if {![regexp {m_held find d at=(\S+)} $text -> start]
            || ![regexp {m_held_end find d at=(\S+)} $text -> end]} {
        error "$integrator has no hold window"
    }
    return [list [number $start] [number $end]]
}

# Each stand-in's conductance sits between the inputs, so that the common
# mode does not see it. Each input then sees g = leak_g to the midpoint, which
# discharges the virtual ground through Cs + Cf (1 + A), since the output
# holds -A times it. The output decays at a rate r that is not small against
# the stand-in's output pole, so A is taken at s = -r, which raises it by
# about 4 % in the cases here. The held value is not checked, because the
# conductance also takes charge while the stand-in slews.
proc integrator_leak {p} {
    global cload
    lassign [hold_times] start end
    dict with p {}
    set pole1 [expr {$g1 / $c1}]
    set pole2 [expr {$g2 / ($c2 + [number $cload])}]
    set rate 0.0
    for {set i 0} {$i < 50} {incr i} {
        set gain [expr {$gm1 / $g1 * $gm2 / $g2 / ((1 - $rate / $pole1) * (1 - $rate / $pole2))}]
        set rate [expr {$leak_g / ($sample_cap + $feedback_cap * (1 + $gain))}]
    }
    set leak [expr {abs(1 - exp(-$rate * ($end - $start))) * 1e6}]
    return [list integrator_leak_ppm $leak [expr {0.005 * $leak}]]
}

# Each case is held against the hand figure, and lies within 10 % of the
# limit on its side of it
proc leak_case {addition} {
    global integrator
    set p [dict merge [parameters [case two_pole]] [parameters $integrator] [parameters [case $addition]]]
    set figures [run $integrator two_pole $addition]
    set ratio [expr {[dict get $figures integrator_leak_ppm] / [row_max integrator_leak_ppm]}]
    list [misses $figures [integrator_leak $p]] [expr {$ratio > 1}] [expr {abs($ratio - 1) < 0.1}]
}

test integrator-leak-past {input conductance that leaks the held output just past the limit} -body {
    leak_case add_leak_past
} -result {{} 1 1}

test integrator-leak-inside {input conductance that leaks the held output just inside the limit} -body {
    leak_case add_leak_inside
} -result {{} 0 1}

test integrator-leak-growing {an output that grows under negative conductance counts as much} -body {
    leak_case add_leak_growing
} -result {{} 1 1}

# The step moves the charge Cs hold_v onto Cf, so with a gain A the held
# difference is hold_v k A / (A + 1 + k), where k = Cs / Cf
proc integrator_held {p} {
    dict with p {}
    set gain [expr {$gm1 / $g1 * $gm2 / $g2}]
    set ratio [expr {$sample_cap / $feedback_cap}]
    return [expr {$hold_v * $ratio * $gain / ($gain + 1 + $ratio) * 1e3}]
}

test integrator-leak-none {a stand-in without input conductance holds its output} -body {
    set p [dict merge [parameters [case two_pole]] [parameters $integrator]]
    set held [integrator_held $p]
    set figures [run $integrator two_pole]
    list [expr {[dict get $figures integrator_leak_ppm] < 1}] \
        [misses $figures [list integrator_held_mv $held [expr {0.001 * $held}]]]
} -result {1 {}}

# The bench with some of its parameters set to other values
proc integrator_deck {path values} {
    global integrator
    set text [lathe::read_file $integrator]
    dict for {name value} $values {
        if {![regsub "$name=\\S+" $text "$name=$value" text]} {
            error "$integrator has no $name"
        }
    }
    lathe::write_file $path $text
    return $path
}

# The bench counts an output that holds less than half of the step as the
# whole step lost. Cf is set so that the stand-in holds 49 % and 51 % of it,
# from k = r (A + 1) / (A - r) for a held share r.
test integrator-held-half {an output that holds just under half of the step is lost, and just over it is not} -body {
    set base [dict merge [parameters [case two_pole]] [parameters $integrator]]
    set gain [expr {[dict get $base gm1] / [dict get $base g1] * [dict get $base gm2] / [dict get $base g2]}]
    set result {}
    foreach share {0.49 0.51} {
        set ratio [expr {$share * ($gain + 1) / ($gain - $share)}]
        set cap [format %.6gp [expr {[dict get $base sample_cap] / $ratio * 1e12}]]
        set deck [integrator_deck [file join $build integrator_held_$share.sp] [list feedback_cap $cap]]
        set p [dict merge [parameters [case two_pole]] [parameters $deck]]
        set held [integrator_held $p]
        set figures [lathe::simulate::bench $deck [list [case two_pole]] "" $temp $vdd $cload \
            [file join $build integrator_held_$share]]
        lappend result [misses $figures [list integrator_held_mv $held [expr {0.001 * $held}]]] \
            [expr {[dict get $figures integrator_leak_ppm] == 1000000}] \
            [regexp -line {^integrator: the output holds} \
                [lathe::read_file [file join $build integrator_held_$share run.log]]]
    }
    set result
} -result {{} 1 1 {} 0 0}

# With the kick left on through the hold, the inputs hold the common mode
# that they reached after the kick
test integrator-hold-input-cm {the input common mode read in the hold} -body {
    set deck [file join $build integrator_kick_held.sp]
    set text [lathe::read_file $integrator]
    if {![regsub {(vkick drive vcm dc 0 pwl\(0 0 40u 0 40\.1u \{kick_v\}) 160u \{kick_v\} 160\.1u 0\)} $text {\1)} text]} {
        error "$integrator has no kick that ends at 160 us"
    }
    lathe::write_file $deck $text
    set p [dict merge [parameters [case two_pole]] [parameters $deck]]
    set input [lindex [integrator_cm $p] 1]
    set figures [lathe::simulate::bench $deck [list [case two_pole]] "" $temp $vdd $cload \
        [file join $build integrator_kick_held]]
    misses $figures [list integrator_hold_input_cm_mv $input [expr {0.005 * abs($input)}]]
} -result {}

test integrator-leak-dead {outputs that hold nothing count as the whole step lost} -body {
    set figures [run $integrator dead_outputs]
    list [dict get $figures integrator_leak_ppm] \
        [expr {[dict get $figures integrator_leak_ppm] > [row_max integrator_leak_ppm]}] \
        [regexp -line {^integrator: the output holds} [run_log $integrator dead_outputs]]
} -result {1000000 1 1}

# Margin of the stand-in's common-mode path around the integrator's
# capacitors. The feedback capacitor's share of the output common mode reaches
# the inputs, and both stages and an added path pass it on, all at DC.
proc input_cm_margin {p} {
    dict with p {}
    set divider [expr {$feedback_cap / ($feedback_cap + $sample_cap)}]
    set gain [expr {$gm1 * $gm2 / (($g1 + $gcm1) * ($g2 + $gcm2))}]
    if {[info exists cm_path_g]} {
        set gain [expr {$gain + $cm_path_g / ($g2 + $gcm2)}]
    }
    return [expr {-20 * log10($divider * $gain)}]
}

proc input_cm_case {addition} {
    global input_cm_loop
    set p [dict merge [parameters [case two_pole]] [parameters $input_cm_loop] [parameters [case $addition]]]
    set figures [run $input_cm_loop two_pole $addition]
    set margin [dict get $figures input_cm_margin_db]
    set limit [row_limit input_cm_margin_db min]
    list [misses $figures [list input_cm_margin_db [input_cm_margin $p] 0.05]] \
        [expr {$margin < $limit}] [expr {abs($margin - $limit) < 0.2}]
}

test input-cm-stages {a path through both stages of a stand-in, which peaks at low frequencies} -body {
    set p [dict merge [parameters [case two_pole]] [parameters $input_cm_loop]]
    misses [run $input_cm_loop two_pole] [list input_cm_margin_db [input_cm_margin $p] 0.05]
} -result {}

test input-cm-past {a path just past the limit} -body {
    input_cm_case add_input_cm_past
} -result {{} 1 1}

test input-cm-inside {a path just inside the limit} -body {
    input_cm_case add_input_cm_inside
} -result {{} 0 1}

# With stage 1 held quiet, the path is a high-pass into the output pole, so the
# return ratio is small at 1 Hz and peaks at the geometric mean of the corners.
test input-cm-band {the margin is taken at the peak, not at the start of the sweep} -body {
    set p [dict merge [parameters [case two_pole]] [parameters $input_cm_loop] [parameters [case add_input_cm_band]]]
    dict with p {}
    set output_c [expr {$c2 + [number $cload] + $sample_cap * $feedback_cap / ($sample_cap + $feedback_cap)}]
    set output_corner [expr {($g2 + $gcm2) / (2 * $pi * $output_c)}]
    set band_corner [expr {1 / (2 * $pi * $band_r * $band_c)}]
    set peak [expr {$feedback_cap / ($feedback_cap + $sample_cap) * $band_g / ($g2 + $gcm2) \
        / (1 + $band_corner / $output_corner)}]
    set figures [run $input_cm_loop two_pole add_input_cm_band]
    list [misses $figures [list input_cm_margin_db [expr {-20 * log10($peak)}] 0.05]] \
        [expr {[dict get $figures input_cm_loop_dc_db] < -20 * log10($peak) - 40}]
} -result {{} 1}

test input-cm-missing-cell {a netlist without the OTA fails the run} -body {
    run $input_cm_loop cm_loops
} -returnCodes error -match glob -result {ngspice*}

# The ac bench on the real OTA, with the sum of the branch currents from vdd
# added right after its operating point
proc branch_deck {netlist path} {
    global ac
    set lines {"let branch_sum = 0"}
    foreach line [split [lathe::read_file $netlist] \n] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)} \
                $line -> name drain gate source body model]
                && $source eq "vdd"} {
            set device "m.xdut.x[string tolower $name].m[string tolower $model]"
            lappend lines "let branch_sum = branch_sum + @$device\[id\]"
        }
    }
    lappend lines "let x = (branch_sum - i(vref)) * 1e6" {set branch_sum = "$&x"} \
        {echo "branch_sum_ua = $branch_sum"}

    set deck [split [lathe::read_file $ac] \n]
    set op [lsearch -exact $deck "setplot op1"]
    if {$op < 0} {
        error "$ac never turns to its operating point"
    }
    lathe::write_file $path [join [linsert $deck [expr {$op + 1}] {*}$lines] \n]
    return [expr {[llength $lines] - 4}]
}

test ac-idd-real {supply current of the real OTA against its branch currents} -body {
    set config [lathe::config::load [file join $root tests cases starting_sizing.tcl]]
    set netlist [lindex [lathe::netlist::write $config [file join $build netlist]] 0]
    set deck [file join $build ac_branches.sp]
    set devices [branch_deck $netlist $deck]
    set figures [lathe::simulate::bench $deck [list $netlist] tt $temp $vdd $cload \
        [file join $build ac_branches_real]]
    set hand [dict get $figures branch_sum_ua]
    list [expr {$devices > 0}] [misses $figures [list idd_ua $hand [expr {0.001 * $hand}]]]
} -result {1 {}}

# The runner itself: a run that fails, a figure that is missing and one that
# is not a number must each fail
proc control_deck {name body} {
    global build
    set path [file join $build $name.sp]
    lathe::write_file $path "Runner check\nvload load 0 1\nrload load 0 1k\n.control\nop\n$body\n.endc\n.end\n"
    return $path
}

test simulate-failed-run {an ngspice error fails the run} -body {
    lathe::simulate::bench [control_deck failed_run {let x = v(nowhere)
echo "gain_db = $&x"}] {} "" $temp $vdd $cload [file join $build failed_run]
} -returnCodes error -match glob -result {ngspice*}

test simulate-missing-figure {a figure that the deck prints but the log lacks fails} -body {
    lathe::simulate::bench [control_deck missing_figure {if 0
echo "gain_db = 1"
end}] {} "" $temp $vdd $cload [file join $build missing_figure]
} -returnCodes error -match glob -result {*printed no gain_db*}

test simulate-unparsed-figure {a figure that is not a number fails} -body {
    lathe::simulate::bench [control_deck unparsed_figure {echo "gain_db = 54dB"}] \
        {} "" $temp $vdd $cload [file join $build unparsed_figure]
} -returnCodes error -match glob -result {*gain_db = '54dB', not a number*}

test simulate-nan-figure {a figure that is not finite fails} -body {
    lathe::simulate::bench [control_deck nan_figure {echo "gain_db = nan"}] \
        {} "" $temp $vdd $cload [file join $build nan_figure]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
