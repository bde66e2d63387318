# Tests of the size step

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set cases [file join $root tests cases]
set build [file join $root build]
set scratch [file join $root build tests size]
file delete -force $scratch
set small [lathe::config::load [file join $cases size_small.tcl]]

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [dict get $options -errorcode]
}

# Each figure that lies further than the relative tolerance from its expected value
proc misses {figures expected tolerance} {
    set result {}
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name is missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance * abs($value)} {
            lappend result [format "%s = %.6g, expected %.6g within %.0f %%" \
                $name [dict get $figures $name] $value [expr {$tolerance * 100}]]
        }
    }
    return $result
}

# Stage candidates of the small configuration, each solved once
proc candidate {stage choice} {
    global small build solved
    if {![info exists solved($stage,$choice)]} {
        set solved($stage,$choice) [lathe::size::stage_candidate $small $build $stage $choice]
    }
    return $solved($stage,$choice)
}

# The verdict on a pair of the small configuration, judged once
proc verdict {second} {
    global small build judged
    if {![info exists judged($second)]} {
        set judged($second) [lathe::size::judge $small $build [candidate 1 {26 2 8}] [candidate 2 $second]]
    }
    return $judged($second)
}

proc figure {second name} {
    foreach row [dict get [verdict $second] rows] {
        if {[dict get $row name] eq $name} {
            return [dict get $row value]
        }
    }
    return -code error "no row $name"
}

proc every_row_met {rows} {
    foreach row $rows {
        if {![dict get $row met]} {
            return 0
        }
    }
    return 1
}

# The search on given candidates: the winner's stage-2 choice and the pairs
# judged, or the error code and the rows that its message names
proc outcome {config seconds} {
    global build
    set given [dict create 1 [list [candidate 1 {26 2 8}]] 2 [lmap choice $seconds {candidate 2 $choice}]]
    if {[catch {lathe::size::search $config $build $given} result options]} {
        return [list [dict get $options -errorcode] [lmap {-> name} [regexp -all -inline {\d+ on (\w+) \(} $result] {set name}]]
    }
    return [list found [dict get $result second choice] [dict get $result judged]]
}

proc targets {config} {
    if {[catch {lathe::size::check_targets $config [dict get $config source]} message options]} {
        return [dict get $options -errorcode]
    }
    return accepted
}

# A copy of the tt table under the scratch folder, with one edit of its text
proc table_copy {name script} {
    global build scratch
    set text [lathe::read_file [lathe::tables::path $build tt]]
    set text [apply [list text $script] $text]
    set folder [file join $scratch $name]
    lathe::write_file [lathe::tables::path $folder tt] $text
    return $folder
}

# The first data row of the tt table's pfet block at 27 C, L = 2 um and VBS = 0
proc first_row {} {
    global build
    set table [lathe::tables::open_table [lathe::tables::path $build tt] sky130A]
    set block [list pfet 27 2 [lindex [dict get $table grid vbs] 6]]
    return [list "\nblock $block recorded 27.00\n" [expr {[dict get $table blocks $block line] + 1}]]
}

proc replace_first_row {text words} {
    lassign [first_row] header
    set start [expr {[string first $header $text] + [string length $header]}]
    set end [expr {[string first \n $text $start] - 1}]
    set row [split [string range $text $start $end]]
    return [string replace $text $start $end [join [lreplace $row {*}$words]]]
}

# hand calculation
test size-hand-1 {alpha, beta and gain of both stages of the starting sizing within 3 % of ngspice at tt, 27 C, 0.6 V} -body {
    set config [lathe::config::load [file join $cases starting_sizing.tcl]]
    set sizing [dict get $config sizing]
    set first [lathe::size::stage_at $config $build 1 $sizing {tt 27 0.6}]
    set second [lathe::size::stage_at $config $build 2 $sizing {tt 27 0.6}]
    set figures [lathe::size::stage_figures [lathe::size::model $config $sizing $first $second]]
    misses $figures {alpha1 0.1247 beta1 0.6113 gain1 29.80 alpha2 0.1191 beta2 0.6920 gain2 23.81} 0.03
} -result {}

test size-hand-2 {the triode drop of M7 and M8 within 3 % of the same ngspice operating point} -body {
    set config [lathe::config::load [file join $cases starting_sizing.tcl]]
    set sizing [dict get $config sizing]
    set drops {}
    foreach stage {1 2} {
        set point [dict get [lathe::size::stage_at $config $build $stage $sizing {tt 27 0.6}] point]
        lappend drops vsd$stage [expr {0.6 - [dict get [lindex [dict get $point halves] 0] x]}]
    }
    misses $drops {vsd1 0.029398 vsd2 0.033551} 0.03
} -result {}

# targets of the search
test size-target-1 {a current budget 0.1 % under the pair's current and its margin is refused on current_ua} -body {
    set config $small
    dict set config current_max_ua [expr {([figure {56 1 60} current_ua] + [dict get $small margins current_ua]) * 0.999}]
    outcome $config {{56 1 60}}
} -result {{LATHE SIZE NONE} current_ua}

test size-target-2 {a current budget 0.1 % over the pair's current and its margin is met} -body {
    set config $small
    dict set config current_max_ua [expr {([figure {56 1 60} current_ua] + [dict get $small margins current_ua]) * 1.001}]
    outcome $config {{56 1 60}}
} -result {found {56 1 60} 1}

test size-target-3 {a unity-gain target too high for the phase margin is refused on pm_deg} -body {
    set config $small
    dict set config ugf_min_khz 500
    outcome $config {{56 1 60}}
} -result {{LATHE SIZE NONE} pm_deg}

test size-target-4 {the unity-gain target of the small configuration is met at the slowest point} -body {
    set bound [expr {[dict get $small ugf_min_khz] + [dict get $small margins ugf_khz]}]
    list [outcome $small {{56 1 60}}] [expr {[figure {56 1 60} ugf_khz] >= $bound}]
} -result {{found {56 1 60} 1} 1}

# Cc for 5 MHz is far under the drawn unit's least length of 2 um
test size-target-5 {a unity-gain target that needs Cc under 2 um is refused on cc_um} -body {
    set config $small
    dict set config ugf_min_khz 5000
    outcome $config {{56 1 60}}
} -result {{LATHE SIZE NONE} cc_um}

# The step's first estimate from gmb1 asks for 33.1 um at 300 kHz, but (A.12)
# with Rc at 1/gmb2 reaches 316 kHz with a unit of 20 um
test size-target-6 {a unity-gain target that Cc within 2 to 30 um meets is not refused on the first estimate of Cc} -body {
    set config $small
    dict set config ugf_min_khz 270
    set first [candidate 1 {26 2 8}]
    set second [candidate 2 {56 1 60}]
    set sizing [dict get [verdict {56 1 60}] sizing]
    dict set sizing cc l 20
    set given [lathe::size::judge $config $build $first $second $sizing]
    list [every_row_met [dict get $given rows]] [outcome $config {{56 1 60}}]
} -result {1 {found {56 1 60} 1}}

test size-target-7 {an area budget 0.1 % under the pair's area and its margin is refused on area_um2} -body {
    set config $small
    dict set config area_max_um2 [expr {([figure {56 1 60} area_um2] + [dict get $small margins area_um2]) * 0.999}]
    outcome $config {{56 1 60}}
} -result {{LATHE SIZE NONE} area_um2}

test size-target-8 {an area budget 0.1 % over the pair's area and its margin is met} -body {
    set config $small
    dict set config area_max_um2 [expr {([figure {56 1 60} area_um2] + [dict get $small margins area_um2]) * 1.001}]
    outcome $config {{56 1 60}}
} -result {found {56 1 60} 1}

test size-target-9 {no load is refused, and a load just above zero is accepted} -body {
    set none $small
    dict set none load_pf 0
    set slight $small
    dict set slight load_pf 0.001
    list [targets $none] [targets $slight]
} -result {{LATHE CONFIG size_small load_pf} accepted}

test size-target-10 {a missing swing_v and a negative margin are refused} -body {
    set missing [dict remove $small swing_v]
    set negative $small
    dict set negative margins pm_deg -1
    list [targets $missing] [targets $negative]
} -result {{LATHE CONFIG size_small swing_v} {LATHE CONFIG size_small margins pm_deg}}

test size-target-11 {a beta target at the worst beta is refused, and one just under it accepted} -body {
    set equal $small
    dict set equal beta_target 0.85
    set under $small
    dict set under beta_target 0.849
    list [targets $equal] [targets $under]
} -result {{LATHE CONFIG size_small beta_target} accepted}

test size-target-12 {a swing_v that is a word or NaN is refused} -body {
    set word $small
    dict set word swing_v half
    set nan $small
    dict set nan swing_v NaN
    list [targets $word] [targets $nan]
} -result [lrepeat 2 {LATHE CONFIG size_small swing_v}]

# worst, binding and the search's order
test size-order-1 {worst takes the least value for min in either order} -body {
    list [lathe::size::worst {{tt 27 0.55} 2.0 {tt 27 0.65} 1.0} min] \
        [lathe::size::worst {{tt 27 0.65} 1.0 {tt 27 0.55} 2.0} min]
} -result {{{tt 27 0.65} 1.0} {{tt 27 0.65} 1.0}}

test size-order-2 {worst takes the greatest value for max in either order} -body {
    list [lathe::size::worst {{tt 27 0.55} 2.0 {tt 27 0.65} 1.0} max] \
        [lathe::size::worst {{tt 27 0.65} 1.0 {tt 27 0.55} 2.0} max]
} -result {{{tt 27 0.55} 2.0} {{tt 27 0.55} 2.0}}

test size-order-3 {the binding row is the one of least slack in either order} -body {
    set loose [lathe::size::row current_ua 10.0 20.0 max {tt 27 0.65}]
    set tight [lathe::size::row gain_db 55.0 50.0 min {tt 27 0.55}]
    list [dict get [lathe::size::binding [list $loose $tight]] name] \
        [dict get [lathe::size::binding [list $tight $loose]] name]
} -result {gain_db gain_db}

test size-order-4 {of two stage-2 candidates that meet every row, the one of less current wins in either order} -body {
    list [every_row_met [dict get [verdict {56 1 60}] rows]] [every_row_met [dict get [verdict {56 1 70}] rows]] \
        [expr {[figure {56 1 60} current_ua] < [figure {56 1 70} current_ua]}] \
        [outcome $small {{56 1 60} {56 1 70}}] [outcome $small {{56 1 70} {56 1 60}}]
} -result {1 1 1 {found {56 1 60} 1} {found {56 1 60} 1}}

# tables and kit
test size-table-1 {a missing table is refused with its path} -body {
    set folder [file join $scratch missing]
    file mkdir [file join $folder tables]
    set path [lathe::tables::path $folder tt]
    catch {lathe::size::context $small $folder tt 27 0.6} message options
    list [expr {[dict get $options -errorcode] eq [list LATHE TABLE FILE $path 0]}] [string match "*$path*" $message]
} -result {1 1}

test size-table-2 {a data row turned into text is refused with its line} -body {
    set folder [table_copy garbled {
        replace_first_row $text {0 end row lost in a copy}
    }]
    set path [lathe::tables::path $folder tt]
    catch {lathe::size::context $small $folder tt 27 0.6} message options
    list [expr {[dict get $options -errorcode] eq [list LATHE TABLE FILE $path [lindex [first_row] 1]]}] \
        [string match "*$path line [lindex [first_row] 1]*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test size-table-3 {a drain current that is not a number is refused with its line when the block is read} -body {
    set folder [table_copy garbled_value {
        replace_first_row $text {2 2 none}
    }]
    set path [lathe::tables::path $folder tt]
    set context [lathe::size::context $small $folder tt 27 0.6]
    catch {lathe::size::current $context pfet 2 0.3 0.3 0} message options
    list [expr {[dict get $options -errorcode] eq [list LATHE TABLE FILE $path [lindex [first_row] 1]]}] \
        [string match "*'none' is not a number*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test size-table-4 {a truncated table is refused} -body {
    set folder [table_copy truncated {
        join [lrange [split $text \n] 0 999] \n
    }]
    lrange [error_code {lathe::size::context $small $folder tt 27 0.6}] 0 3
} -result [list LATHE TABLE FILE [lathe::tables::path [file join $scratch truncated] tt]]

test size-table-5 {a point outside the table's grid is refused with its axis} -body {
    set context [lathe::size::context $small $build tt 27 0.6]
    list [expr {[lathe::size::current $context pfet 2 0.3 0.3 0] > 0}] \
        [lrange [error_code {lathe::size::current $context pfet 2 0.7 0.3 0}] 0 5]
} -result {1 {LATHE TABLE OUTSIDE pfet tt vgs}}

test size-table-6 {the starting configuration on the kit nokit is refused} -body {
    set path [file join $scratch nokit.tcl]
    lathe::write_file $path [regsub -line {^kit .*$} [lathe::read_file [file join $cases starting_sizing.tcl]] {kit nokit}]
    error_code {lathe::config::load $path}
} -result {LATHE KIT nokit}

# root
test size-root-1 {a bracket without a sign change is refused} -body {
    error_code {lathe::size::root {apply {x {expr {$x + 1}}}} 0 1 "the test root"}
} -result {LATHE SIZE BRACKET {the test root}}

test size-root-2 {x - 0.3 and 0.3 - x have their root at 0.3 between 0 and 1} -body {
    list [expr {abs([lathe::size::root {apply {x {expr {$x - 0.3}}}} 0 1 rising] - 0.3) < 1e-6}] \
        [expr {abs([lathe::size::root {apply {x {expr {0.3 - $x}}}} 0 1 falling] - 0.3) < 1e-6}]
} -result {1 1}

test size-root-3 {a curved function has its root within 1e-6} -body {
    expr {abs([lathe::size::root {apply {x {expr {0.5 - pow($x, 6)}}}} 0 1 curved] - pow(0.5, 1 / 6.0)) < 1e-6}
} -result 1

test size-root-4 {a root not found in the iteration count is refused} -setup {
    set iterations $lathe::size::iterations
    set lathe::size::iterations 3
} -body {
    error_code {lathe::size::root {apply {x {expr {exp($x) - 2}}}} 0 1 "the slow root"}
} -cleanup {
    set lathe::size::iterations $iterations
} -result {LATHE SIZE ROOT {the slow root}}

test size-order-5 {the unity-gain row, met by the choice of Cc, never binds} -body {
    set ugf [lathe::size::row ugf_khz 240.1 240.0 min {ss 70 0.55}]
    set gain [lathe::size::row gain_db 50.2 50.0 min {ff 70 0.55}]
    list [dict get [lathe::size::binding [list $ugf $gain]] name] \
        [dict get [lathe::size::binding [list $gain $ugf]] name]
} -result {gain_db gain_db}

test size-order-6 {the report marks the least and the greatest of a column in either order} -body {
    set entries [list {tt 27 0.55} {gain_db 50.2} {tt 27 0.65} {gain_db 58.1}]
    set swapped [list {tt 27 0.65} {gain_db 58.1} {tt 27 0.55} {gain_db 50.2}]
    list [lathe::size::marked $entries gain_db min] [lathe::size::marked $swapped gain_db min] \
        [lathe::size::marked $entries gain_db max] [lathe::size::marked $swapped gain_db max]
} -result {50.2 50.2 58.1 58.1}

# The sizing file that the netlist and layout steps read

# Roles whose sizes differ between two sizings, whatever the order of their keys
proc sizes_differ {first second} {
    set result {}
    foreach role [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $role] || ![dict exists $second $role]
                || [lsort -stride 2 [dict get $first $role]] ne [lsort -stride 2 [dict get $second $role]]} {
            lappend result $role
        }
    }
    return $result
}

test size-file-1 {a build without a sizing file is refused by the netlist step} -body {
    set config [lathe::config::load [file join $root configs modulator_integrator.tcl]]
    error_code {lathe::config::sized $config [file join $scratch empty]}
} -result [list LATHE SIZING [file join $scratch empty integrator_ota sizing.tcl]]

test size-file-2 {a sizing file without its sizing entry is refused} -body {
    set path [file join $scratch garbled integrator_ota sizing.tcl]
    lathe::write_file $path "# Written by lathe-body size\npredicted {}\n"
    error_code {lathe::size::read_sizing $path}
} -result [list LATHE SIZING [file join $scratch garbled integrator_ota sizing.tcl]]

test size-file-3 {a sizing file that lacks a role is refused} -body {
    set config [lathe::config::load [file join $root configs modulator_integrator.tcl]]
    set sizing [dict remove [dict get [lathe::config::load [file join $cases starting_sizing.tcl]] sizing] m6]
    set path [file join $scratch short integrator_ota sizing.tcl]
    lathe::write_file $path "# Written by lathe-body size\nsizing {$sizing}\n"
    lindex [error_code {lathe::config::sized $config [file join $scratch short]}] end
} -result m6

test size-file-4 {the written sizing reads back whole, with its first line naming the step} -body {
    set config [lathe::config::load [file join $cases starting_sizing.tcl]]
    set result [dict create winner [verdict {56 1 60}]]
    set text [lathe::size::sizing_text $small $build $result]
    set path [file join $scratch written integrator_ota sizing.tcl]
    lathe::write_file $path $text
    list [string match "# Written by lathe-body size from configuration size_small and the tables *" [lindex [split $text \n] 0]] \
        [sizes_differ [dict get [lathe::size::read_sizing $path] sizing] [dict get [verdict {56 1 60}] sizing]]
} -result {1 {}}

test size-file-5 {the report names the multiple of 1/gmb2 that the judge chose for Rc} -body {
    set winner [verdict {56 1 60}]
    set chosen [dict get $winner rc_multiple]
    set named {}
    foreach multiple [list $chosen 2 3] {
        dict set winner rc_multiple $multiple
        set result [dict create winner $winner pairs 1 judged 1 failures {} dropped {}]
        lappend named [lindex [regexp -inline {Rc is \d+/gmb2} [lathe::size::report $small $build $result 1]] 0]
    }
    list [expr {$chosen in {1 2 3 4}}] [expr {[lindex $named 0] eq "Rc is $chosen/gmb2"}] [lrange $named 1 end]
} -result {1 1 {{Rc is 2/gmb2} {Rc is 3/gmb2}}}

test size-mismatch-1 {three sigma of the self-cascode thresholds, against 3 x 10.9 mV um over the root of the gate area} -body {
    set sizing [dict get [lathe::config::load [file join $cases starting_sizing.tcl]] sizing]
    set hand [expr {3 * 10.9e-3 / sqrt(6 * 2.0 * 2)}]
    lmap shift [lathe::size::shifts $sizing 1] {expr {abs($shift / $hand - 1) < 1e-9}}
} -result {1 1}

cleanupTests
