# Tests of the layout and magic steps

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set starting [file join $root tests cases starting_sizing.tcl]
set scratch [file join $root build tests layout]

proc starting {} {
    global starting
    return [lathe::config::load $starting]
}

proc resized {role fingers l} {
    set config [starting]
    dict set config sizing $role fingers $fingers
    dict set config sizing $role l $l
    return $config
}

# The error code of planning one pair, or "planned"
proc refusal {config pair} {
    if {![catch {lathe::layout::plan $config $pair} message options]} {
        return planned
    }
    return [dict get $options -errorcode]
}

# Lines of draw.tcl that call one of its procedures, as lists
proc calls {text command} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string is list $line] && [lindex $line 0] eq $command} {
            lappend result $line
        }
    }
    return $result
}

# The body of one pair's procedure in draw.tcl
proc body {text pair} {
    set start [string first "proc draw_$pair \{\}" $text]
    set end [string first "\n\}\n" $text $start]
    return [string range $text $start $end]
}

# A stand-in for Magic that runs a shell script in the build folder
proc fake_magic {name script} {
    global scratch
    set bin [file join $scratch $name bin]
    lathe::write_file [file join $bin magic] "#!/bin/sh\n$script\n"
    file attributes [file join $bin magic] -permissions 0755
    return $bin
}

proc with_path {bin body} {
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

proc draw_folder {name} {
    global scratch
    set build [file join $scratch $name build]
    file delete -force $build
    lathe::write_file [file join $build integrator_ota draw.tcl] "quit -noprompt\n"
    return $build
}

test layout-1.1 {the script names every finger of each half as the schematic does} -body {
    set config [starting]
    set text [lathe::layout::script $config]
    set result {}
    foreach pair [lathe::netlist::pair_cells] {
        set schematic [regexp -all -inline -line {^X(\S+)} [lathe::netlist::pair $config $pair]]
        set schematic [lsort [lmap {-> name} $schematic {set name}]]
        set drawn [lsort [lmap line [calls [body $text $pair] finger] {lindex $line 1}]]
        lappend result [expr {$drawn eq $schematic && [llength $drawn] > 0}]
    }
    set result
} -result {1 1}

test layout-1.2 {each half is one generated device of half the fingers at the sizing's l} -body {
    set config [resized m1 12 0.5]
    set text [body [lathe::layout::script $config] input_pair_1]
    lmap line [calls $text device] {lrange $line 1 4}
} -result {{M1D1 1 0.500 2.000} {M1a_half1 6 0.500 2.000} {M1b_half1 6 0.500 2.000} {M1b_half2 6 0.500 2.000} {M1a_half2 6 0.500 2.000} {M1D2 1 0.500 2.000}}

test layout-1.3 {the halves stand A B B A between two dummies with fingers split in order} -body {
    set plan [lathe::layout::plan [resized m2 8 1] input_pair_2]
    set result {}
    dict for {place device} [dict get $plan devices] {
        lappend result [dict get $device instance] [dict get $device first]
    }
    set result
} -result {M2D1 1 M2a_half1 1 M2b_half1 1 M2b_half2 5 M2a_half2 5 M2D2 1}

test layout-1.4 {a configuration whose m1 finger count is odd is refused} -body {
    refusal [resized m1 31 1] input_pair_1
} -result {LATHE CONFIG sizing m1 fingers}

test layout-1.5 {a length under the minimum or off the 10 nm grid is refused} -body {
    list [refusal [resized m2 8 0.3] input_pair_2] [refusal [resized m2 8 0.355] input_pair_2]
} -result {{LATHE CONFIG sizing m2 l} {LATHE CONFIG sizing m2 l}}

test layout-1.5.1 {a length one grid step under the minimum is refused, and the minimum is planned} -body {
    list [refusal [resized m2 8 0.34] input_pair_2] [refusal [resized m2 8 0.35] input_pair_2]
} -result {{LATHE CONFIG sizing m2 l} planned}

test layout-1.6 {fingers too narrow for three tracks are refused} -body {
    set config [starting]
    dict set config finger_width_um 1
    refusal $config input_pair_1
} -result {LATHE CONFIG finger_width_um}

# Three 0.26 um tracks, two 0.2 um gaps and two 0.05 um strip ends take 1.28 um
test layout-1.6.1 {fingers of 1.28 um take three tracks, and fingers one grid step narrower do not} -body {
    lmap width {1.27 1.28} {
        set config [starting]
        dict set config finger_width_um $width
        refusal $config input_pair_1
    }
} -result {{LATHE CONFIG finger_width_um} planned}

test layout-1.7 {neighbouring wells keep nwell.2a apart and the ring clear of them} -body {
    set plan [lathe::layout::plan [resized m1 10 0.35] input_pair_1]
    set edge [expr {$lathe::layout::tap_half + $lathe::layout::well_surround}]
    set devices [dict values [dict get $plan devices]]
    set gaps {}
    foreach left [lrange $devices 0 end-1] right [lrange $devices 1 end] {
        lappend gaps [format %.3f [expr {[dict get $right left] - [dict get $left right] - 2 * $edge}]]
    }
    set first [expr {[dict get [lindex $devices 0] left] - $edge - $lathe::layout::guard_width}]
    list [lsort -unique $gaps] [format %.3f $first]
} -result {1.270 0.200}

test layout-1.8 {every source and drain strip of a half has its via on the right track} -body {
    set plan [lathe::layout::plan [starting] input_pair_1]
    set strips {}
    foreach finger [dict get $plan fingers] {
        lassign $finger name source drain net
        if {[string match M1?_* $name]} {
            dict lappend strips [string index $name 2] $net
        }
    }
    list [lsort -unique [dict get $strips a]] [lsort -unique [dict get $strips b]]
} -result {drain_a drain_b}

test layout-1.9 {each half's ring is strapped to its own well bar} -body {
    set plan [lathe::layout::plan [starting] input_pair_1]
    set result {}
    foreach strap [dict get $plan straps] {
        lassign $strap instance net x1 y1 x2 y2
        lassign [dict get $plan bars $net] left bottom right top
        lappend result $instance $net [expr {$x1 >= $left && $x2 <= $right && $y1 >= $bottom && $y2 <= $top}]
    }
    set result
} -result {M1a_half1 well_a 1 M1b_half1 well_b 1 M1b_half2 well_b 1 M1a_half2 well_a 1}

test layout-1.10 {ports are labelled in the schematic's order on metal} -body {
    set text [body [lathe::layout::script [starting]] input_pair_2]
    lmap line [calls $text pin] {lrange $line 1 4}
} -result {{vdd 1 power m2} {vss 2 ground m1} {gate 3 signal m1} {well_a 4 signal m2} {well_b 5 signal m2} {drain_a 6 signal m2} {drain_b 7 signal m2}}

test layout-1.11 {every coordinate in the script lies on the 5 nm grid} -body {
    set text [lathe::layout::script [resized m2 14 0.37]]
    set off {}
    foreach command {device rect finger strap guard pin} {
        foreach line [calls $text $command] {
            foreach value [lrange $line 1 end] {
                if {[string is double -strict $value] && abs($value * 200 - round($value * 200)) > 1e-6} {
                    lappend off $value
                }
            }
        }
    }
    set off
} -result {}

test layout-1.12 {the layout step writes draw.tcl into the cell's folder} -body {
    set build [file join $scratch write]
    file delete -force $build
    set written [lathe::layout::write [starting] $build]
    list [file tail [file dirname [lindex $written 0]]] [file tail [lindex $written 0]] [file exists [lindex $written 0]]
} -result {integrator_ota draw.tcl 1}

test magic-1.1 {a failed Magic run fails} -body {
    set build [draw_folder failed]
    with_path [fake_magic failed {touch input_pair_1.gds input_pair_1.lef input_pair_2.gds input_pair_2.lef; exit 1}] {
        catch {lathe::magic::draw [starting] $build} message options
    }
    list [lrange [dict get $options -errorcode] 0 1] [string match "Magic failed*" $message]
} -result {{LATHE MAGIC} 1}

test magic-1.2 {an error line in Magic's log fails} -body {
    set build [draw_folder error_line]
    set script {for f in input_pair_1.gds input_pair_1.lef input_pair_2.gds input_pair_2.lef; do echo x > $f; done
echo 'Error parsing "draw.tcl": invalid command name "paint_box"'}
    with_path [fake_magic error_line $script] {
        catch {lathe::magic::draw [starting] $build} message options
    }
    list [lrange [dict get $options -errorcode] 0 1] [string match "Magic reported*paint_box*" $message]
} -result {{LATHE MAGIC} 1}

test magic-1.3 {a missing output fails, and an old one does not count} -body {
    set build [draw_folder missing]
    lathe::write_file [file join $build integrator_ota input_pair_2.lef] "old\n"
    with_path [fake_magic missing {echo x > input_pair_1.gds; echo x > input_pair_1.lef; echo x > input_pair_2.gds}] {
        catch {lathe::magic::draw [starting] $build} message options
    }
    set code [dict get $options -errorcode]
    list [lrange $code 0 1] [lindex $code end] [file exists [file join $build integrator_ota input_pair_2.lef]]
} -result {{LATHE MAGIC} input_pair_2.lef 0}

test magic-1.4 {the magic step needs draw.tcl} -body {
    set build [file join $scratch nothing]
    file delete -force $build
    catch {lathe::magic::draw [starting] $build} message options
    lrange [dict get $options -errorcode] 0 1
} -result {LATHE FILE}

test magic-2.1 {batch Magic draws the pairs and both views of the block with their pins} -body {
    set build [file join $scratch real]
    file delete -force $build
    set config [resized m2 4 0.35]
    lathe::layout::write $config $build
    set written [lathe::magic::draw $config $build]
    set pins {}
    foreach cell {input_pair_2 integrator_ota} {
        set lef [lathe::read_file [file join $build integrator_ota $cell.lef]]
        lappend pins [lmap {-> name} [regexp -all -inline -line {^\s*PIN (\w+)} $lef] {set name}]
    }
    list [lmap file $written {file tail $file}] {*}$pins
} -result {{input_pair_1.gds input_pair_1.lef input_pair_2.gds input_pair_2.lef integrator_ota.gds integrator_ota.lef integrator_ota_cm_open.gds integrator_ota_cm_open.lef} {vdd vss gate well_a well_b drain_a drain_b} {vdd vss inp inn outp outn vcm ibias}}


test block-1.1 {every riser of the starting block lies in its range, one pitch from the next in its row} -body {
    set plan [lathe::block::plan [starting]]
    set bad {}
    set rows [dict create]
    foreach riser [dict get $plan risers] {
        lassign $riser net kind x low high
        if {$x < $low - 1e-6 || $x > $high + 1e-6} {
            lappend bad "$net at $x outside $low $high"
        }
    }

    # Risers that share a stretch of height must stand a pitch apart
    set spans [lmap riser [dict get $plan risers] {
        lassign $riser net kind x low high y1 y2 bus
        list $x [expr {min($y1, $y2, $bus)}] [expr {max($y1, $y2, $bus)}]
    }]
    set spans [lsort -real -index 0 $spans]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] x1 low1 high1
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] x2 low2 high2
            if {$x2 - $x1 >= $lathe::block::pitch - 1e-6} {
                break
            }
            if {$low2 < $high1 + 1 && $low1 < $high2 + 1} {
                lappend bad "risers at $x1 and $x2"
            }
        }
    }
    set bad
} -result {}

test block-1.2 {the starting block fits the area of its configuration, and every port is a pin in order} -body {
    set config [starting]
    set plan [lathe::block::plan $config]
    list [expr {[lathe::block::area $plan] < [dict get $config area_max_um2]}] \
        [lmap label [dict get $plan labels] {expr {[lindex $label 1] ? [lindex $label 0] : [continue]}}]
} -result {1 {vdd vss inp inn outp outn vcm ibias}}

# The committed LEF is held equal to the built one by the sign-off
test block-1.5 {the plan's area covers the drawn block, whose LEF gives its size, within 2 %} -body {
    set lef [lathe::read_file [file join $root cells integrator_ota.lef]]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> width height]} {
        error "cells/integrator_ota.lef has no SIZE"
    }
    set ratio [expr {[lathe::block::area [lathe::block::plan [starting]]] / ($width * $height)}]
    list [expr {$ratio >= 1}] [expr {$ratio < 1.02}]
} -result {1 1}

test block-1.3 {the bench view brings both sides of each loop break out as pins} -body {
    set plan [lathe::block::plan [starting] 1]
    lmap label [dict get $plan labels] {expr {[lindex $label 1] > 8 ? [lindex $label 0] : [continue]}}
} -result {err1 gate1 err2 gate2}

test block-1.4 {each MN gate lies on the loop break in the bench view and on err in the block} -body {
    set gates {}
    foreach open {0 1} {
        foreach item [dict get [lathe::block::plan [starting] $open] items] {
            if {[string match MN* [dict get $item name]]} {
                lappend gates [lindex [dict get $item nodes] 1]
            }
        }
    }
    set gates
} -result {err1 err2 gate1 gate2}

# Extraction reports 1.2 um for the heads and 0.13 um for each bend of a snake,
# measured on Magic's extraction of 2, 8 and 16 segments. The generator takes
# segments on a 10 nm grid, which leaves up to 0.12 % on 48 segments.
test block-2.1 {the snakes come out within 0.5 % of the sized length after extraction} -body {
    set config [starting]
    lmap role {rc rm1} {
        set item [lathe::block::resistor $config $role X {a b vss}]
        set extracted [expr {[dict get $item segments] * [dict get $item length] + 1.2 + 0.13 * ([dict get $item segments] - 1)}]
        expr {abs($extracted / [dict get $config sizing $role l] - 1) < 0.005}
    }
} -result {1 1}

test block-2.2 {a resistor wider than the drawn 0.35 um is refused} -body {
    set config [starting]
    dict set config sizing rc w 0.69
    catch {lathe::block::plan $config} message options
    list [lrange [dict get $options -errorcode] 0 1] [string match {*0.35 um*} $message]
} -result {{LATHE CONFIG} 1}

test block-2.3 {capacitors that do not fit over the stack are refused} -body {
    set config [starting]
    dict set config sizing cc units 2
    catch {lathe::block::plan $config} message options
    list [lrange [dict get $options -errorcode] 0 1] [string match {*past the row width*} $message]
} -result {{LATHE LAYOUT} 1}

# The capacitors' right edge in the starting plan, and the row width
proc capacitor_reach {config} {
    set plan [lathe::block::plan $config]
    set reach 0
    foreach item [dict get $plan items] {
        if {[dict get $item type] eq "capacitor"} {
            set reach [expr {max($reach, [dict get $item x] + [lindex [dict get $item size] 0])}]
        }
    }
    return [list $reach [dict get $plan width]]
}

# Both halves of cc stand in the row, so a wider cc moves the reach twice as far
test block-2.3.1 {capacitors that end just inside the row width are planned, and just past it refused} -body {
    set config [starting]
    lassign [capacitor_reach $config] reach width
    set spare [expr {$width - $reach}]
    set result [expr {$spare > 0}]
    foreach step {-0.02 0.02} {
        set wider $config
        dict set wider sizing cc w [expr {[dict get $config sizing cc w] + round(($spare / 2 + $step) * 100) / 100.0}]
        if {[catch {capacitor_reach $wider} found options]} {
            lappend result [lrange [dict get $options -errorcode] 0 1] [string match {*past the row width*} $found]
        } else {
            lassign $found new_reach
            lappend result planned [expr {$new_reach <= $width && $width - $new_reach < 0.1}]
        }
    }
    set result
} -result {1 planned 1 {LATHE LAYOUT} 1}

test block-2.4 {a stack is split into pieces that differ by at most one finger} -body {
    list [lathe::block::pieces 140 37] [lathe::block::pieces 30 37] [lathe::block::pieces 7 3]
} -result {{35 35 35 35} 30 {3 2 2}}

proc stack_rows {roles} {
    set config [starting]
    set width [dict get [lathe::block::plan $config] width]
    lmap group [lathe::block::stack $config 0 $width $roles] {
        lmap item [lindex $group 1] {dict get $item name}
    }
}

test block-2.5 {the roles of a stack share a row where their pieces fit together} -body {
    stack_rows {m3 m3f mq2}
} -result {{M3a_piece1 M3Fa_piece1 MQ2a_piece1} {M3b_piece1 M3Fb_piece1 MQ2b_piece1}}

test block-2.6 {pieces that do not fit one row take rows of their own, A B B A for each role} -body {
    stack_rows {m4 m4f}
} -result {M4a_piece1 M4Fa_piece1 M4b_piece1 M4Fb_piece1 M4b_piece2 M4Fb_piece2 M4a_piece2 M4Fa_piece2}

test block-2.7 {the capacitors lie over the rows of a stack of two roles} -body {
    set plan [lathe::block::plan [starting]]
    set rows {}
    set caps {}
    foreach item [dict get $plan items] {
        set role [expr {[dict exists $item role] ? [dict get $item role] : ""}]
        if {$role in {m4 m4f}} {
            lappend rows [dict get $item y] [expr {[dict get $item y] + [lindex [dict get $item size] 1]}]
        } elseif {$role eq "cc"} {
            lappend caps [dict get $item y] [expr {[dict get $item y] + [lindex [dict get $item size] 1]}]
        }
    }
    set bottom [tcl::mathfunc::min {*}$rows]
    list [expr {[llength $rows] / 2}] [expr {[llength $caps] / 2}] [expr {abs([tcl::mathfunc::min {*}$caps] - $bottom) < 1e-6}] \
        [expr {[tcl::mathfunc::max {*}$caps] <= [tcl::mathfunc::max {*}$rows]}]
} -result {8 2 1 1}

cleanupTests
