# The size step: the sizing of the integrator OTA from the device tables

namespace eval lathe::size {
    # Search grid of the step. A configuration may name its own as size_grid.
    # The copies MF1 and MF2 and the self-cascodes take the L of their stage's
    # input devices.
    variable grid {
        m1 {fingers {26 30 34} l {2 4}}
        m3 {fingers {6 8 10}}
        m2 {fingers {56 64 72} l {1}}
        m4 {fingers {60 70 80 90 100}}
    }

    # Multiples of 1/gmb2 that Rc takes, the first that keeps the phase margin
    variable rc_multiples {1 2 3 4}

    # Devices that the search does not move. The feedforward copies, their
    # diodes and mirrors are the mismatch design of doc/design.rst, and the
    # loops and the bias mirror are sized there too. The step replaces the
    # lengths of Cc and Rc.
    variable fixed {
        m3  {l 4}
        m3f {fingers 22 l 4}
        mf1 {fingers 4}
        mq1 {fingers 8 l 4}
        m4  {l 4}
        m4f {fingers 70 l 4}
        mf2 {fingers 4}
        mq2 {fingers 7 l 4}
        rc  {w 0.35 l 10}
        cc  {w 30 l 30 units 1}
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

    # Roles of each stage. The stage-1 diode MQ1 is one device, and stage 2
    # has the pair MQ2a and MQ2b.
    variable stages {
        1 {input m1 load m3 follower m3f copy mf1 diode mq1 diodes 1 upper m7 lower m5 sense ms1 gate mp1 start 6}
        2 {input m2 load m4 follower m4f copy mf2 diode mq2 diodes 2 upper m8 lower m6 sense ms2 gate mp2 start 28}
    }

    # Threshold mismatch of the kit, in V um, and the sigmas that g_margin must survive
    variable avt {pfet 10.9e-3 nfet 5.5e-3}
    variable sigmas 3

    # Resistor and capacitor corners of each kit section, as the specification sets them
    variable passives {tt typical ss high sf high ff low fs low}

    # The sense pfets' drain sits a few Vt under vdd, where the loop holds err
    variable sense_drop 0.1

    # N-well to substrate, F/um2, from the kit's Magic technology file
    variable well_cap 0.12e-15

    # Counts of the root searches
    variable iterations 80
    variable tolerance 1e-6

    # Loaded kit values and lookups, and the mismatch and swing figures of
    # each stage candidate, which many pairs share
    variable known
    variable memo
    variable logs
    variable kit_values [dict create]
}

# Root of a decreasing or increasing function between two bounds that bracket
# it, by the Illinois form of regula falsi. A bracket that holds no sign change
# fails with the two end values.
proc lathe::size::root {command low high what} {
    variable iterations
    variable tolerance
    set flow [{*}$command $low]
    set fhigh [{*}$command $high]
    if {$flow == 0} {
        return $low
    }
    if {$fhigh == 0} {
        return $high
    }
    if {($flow > 0) == ($fhigh > 0)} {
        lathe::fail [list SIZE BRACKET $what] "$what: no solution between [format %.4f $low] and [format %.4f $high] V (residuals [format %.3g $flow] and [format %.3g $fhigh])"
    }
    set side 0
    set x $low
    for {set i 0} {$i < $iterations} {incr i} {
        set last $x
        set x [expr {($low * $fhigh - $high * $flow) / ($fhigh - $flow)}]
        set f [{*}$command $x]
        if {$f == 0 || abs($x - $last) < $tolerance || abs($high - $low) < $tolerance} {
            return $x
        }
        if {($f > 0) == ($fhigh > 0)} {
            set high $x
            set fhigh $f
            if {$side == -1} {
                set flow [expr {$flow / 2.0}]
            }
            set side -1
        } else {
            set low $x
            set flow $f
            if {$side == 1} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side 1
        }
    }
    lathe::fail [list SIZE ROOT $what] "$what: no convergence in $iterations steps"
}

# The kit's capacitance of the MIM layer and sheet resistance of res_xhigh_po
proc lathe::size::kit_values {kit corner} {
    variable kit_values
    if {[dict exists $kit_values $kit $corner]} {
        return [dict get $kit_values $kit $corner]
    }
    set library [lathe::model_library $kit]
    set folder [file join [file dirname $library] rescap]
    set name [expr {$corner eq "typical" ? "res_typical__cap_typical__lin.spice"
        : "res_${corner}__cap_${corner}__lin.spice"}]
    set text [lathe::read_file [file join $folder $name]]
    set values {}
    foreach key {camimc cpmimc} {
        if {![regexp "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value] || ![string is double -strict $value]} {
            lathe::fail [list KIT $kit $key] "kit '$kit' gives no $key in [file join $folder $name]"
        }
        dict set values $key $value
    }
    set path [file join [lathe::pdk_root] $kit libs.ref sky130_fd_pr spice sky130_fd_pr__res_xhigh_po__base.model.spice]
    set text [lathe::read_file $path]
    if {![regexp {rsheet\s*=\s*([0-9.eE+-]+)} $text -> rsheet] || ![string is double -strict $rsheet]} {
        lathe::fail [list KIT $kit rsheet] "kit '$kit' gives no rsheet in $path"
    }
    dict set values rsheet $rsheet
    dict set kit_values $kit $corner $values
    return $values
}

# The conditions of one point: a kit section at one temperature and supply
proc lathe::size::context {config build section temp vdd} {
    variable passives
    set path [lathe::tables::path $build $section]
    set kit [dict get $config kit]
    set table [lathe::tables::open_table $path $kit]
    if {[dict get $table section] ne $section} {
        lathe::fail [list TABLE FILE $path] "$path holds section '[dict get $table section]', not '$section'"
    }
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    return [dict create section $section temp $temp vdd $vdd path $path kit $kit \
        vcm [expr {$vdd * [dict get $config vcm_ratio]}] vt $vt \
        passives [kit_values $kit [dict get $passives $section]] \
        vgs [dict get $table grid vgs] vds [dict get $table grid vds] vbs [dict get $table grid vbs] \
        lengths [dict get $table grid l] \
        segments [dict create vgs [segments [dict get $table grid vgs]] \
            vds [segments [dict get $table grid vds]] vbs [segments [dict get $table grid vbs]]]]
}

# An axis as runs of equal steps: first value, step, index of the first value
# and the number of steps
proc lathe::size::segments {values} {
    set result {}
    set count [llength $values]
    set start 0
    while {$start < $count - 1} {
        set first [lindex $values $start]
        set step [expr {[lindex $values [expr {$start + 1}]] - $first}]
        set end [expr {$start + 1}]
        while {$end < $count - 1 && abs([lindex $values [expr {$end + 1}]] - [lindex $values $end] - $step) < 1e-6} {
            incr end
        }
        lappend result [list $first $step $start [expr {$end - $start}]]
        set start $end
    }
    if {$count == 1} {
        lappend result [list [lindex $values 0] 1.0 0 0]
    }
    return $result
}

# The logarithms of one block's drain currents, in the table's row order
proc lathe::size::log_currents {context kind l vbs_index} {
    variable logs
    set path [dict get $context path]
    set temp [dict get $context temp]
    set key "$path $kind $temp $l $vbs_index"
    if {![info exists logs($key)]} {
        set table [lathe::tables::open_table $path [dict get $context kit]]
        set vbs [lindex [dict get $context vbs] $vbs_index]
        set block [list $kind [format %.6g $temp] [format %.6g $l] [format %.6g $vbs]]
        if {![dict exists $table blocks $block]} {
            lathe::fail [list TABLE FILE $path] "$path has no block '$block'"
        }
        set values {}
        foreach row [lathe::tables::block_rows $table $block] {
            set id [lindex $row 2]
            if {$id <= 0} {
                lathe::fail [list TABLE FILE $path] "$path: block '$block' holds a drain current of $id A at VGS [lindex $row 0], VDS [lindex $row 1]"
            }
            lappend values [expr {log($id)}]
        }
        set logs($key) $values
    }
    return $logs($key)
}

proc lathe::size::outside {context kind l name value} {
    set values [dict get $context $name]
    lathe::fail [list TABLE OUTSIDE $kind [dict get $context section] $name $value] \
        "$kind of section [dict get $context section] at [dict get $context temp] C, L = $l um: $name = [format %.4f $value] lies outside the table ([lindex $values 0] to [lindex $values end])"
}

# Drain current of one finger, in its own polarity, interpolated in the
# logarithm as the full lookup of the tables step does
proc lathe::size::current {context kind l vgs vds vbs} {
    variable memo
    set key "[dict get $context path] [dict get $context temp] $kind $l [format %.6f $vgs] [format %.6f $vds] [format %.6f $vbs]"
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    foreach name {vgs vds vbs} {
        set value [set $name]
        set found 0
        foreach segment [dict get $context segments $name] {
            lassign $segment first step start count
            set position [expr {($value - $first) / $step}]
            if {$position >= -1e-6 && $position <= $count + 1e-6} {
                set index($name) [expr {min($start + int(floor(max($position, 0.0))), $start + $count - 1)}]
                set fraction($name) [expr {min(1.0, max(0.0, $position - ($index($name) - $start)))}]
                set found 1
                break
            }
        }
        if {!$found} {
            outside $context $kind $l $name $value
        }
    }
    if {$l ni [dict get $context lengths]} {
        outside $context $kind $l l $l
    }
    set vgs_count [llength [dict get $context vgs]]
    set vds_count [llength [dict get $context vds]]
    set vbs_count [llength [dict get $context vbs]]
    set sum 0.0
    foreach db {0 1} {
        set b [expr {min($index(vbs) + $db, $vbs_count - 1)}]
        set values [log_currents $context $kind $l $b]
        set wb [expr {$db ? $fraction(vbs) : 1 - $fraction(vbs)}]
        foreach dg {0 1} {
            set g [expr {min($index(vgs) + $dg, $vgs_count - 1)}]
            set wg [expr {$dg ? $fraction(vgs) : 1 - $fraction(vgs)}]
            foreach dd {0 1} {
                set d [expr {min($index(vds) + $dd, $vds_count - 1)}]
                set wd [expr {$dd ? $fraction(vds) : 1 - $fraction(vds)}]
                set sum [expr {$sum + $wb * $wg * $wd * [lindex $values [expr {$g * $vds_count + $d}]]}]
            }
        }
    }
    set memo($key) [expr {exp($sum)}]
    return $memo($key)
}

# Every value of the tables at one operating point of one finger
proc lathe::size::values {context kind l vgs vds vbs} {
    return [lathe::tables::point [dict get $context path] [dict get $context kit] $kind \
        [dict get $context temp] $l $vgs $vds $vbs]
}

proc lathe::size::fingers {sizing role} {
    return [dict get $sizing $role fingers]
}

proc lathe::size::length {sizing role} {
    return [dict get $sizing $role l]
}

# Gate of the bias mirror: the diode MB carrying ibias
proc lathe::size::bias_gate {context config sizing} {
    set target [expr {[dict get $config ibias_ua] * 1e-6}]
    set n [fingers $sizing mb]
    set l [length $sizing mb]
    set low [lindex [dict get $context vds] 0]
    set high [expr {min([dict get $context vdd], [lindex [dict get $context vgs] end])}]
    return [root [list apply {{context n l target v} {
        expr {log($n * [lathe::size::current $context nfet $l $v $v 0] / $target)}
    }} $context $n $l $target] $low $high "the gate of MB"]
}

# The self-cascode of one half: node x where M7 and M5 carry one current.
# shift raises the threshold of each device by the given volts.
proc lathe::size::branch {context sizing stage gate out other {shift {0 0}}} {
    variable stages
    set roles [dict get $stages $stage]
    set upper [dict get $roles upper]
    set lower [dict get $roles lower]
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]
    set floor [lindex [dict get $context vds] 0]
    set low [expr {max($out + $floor, $gate + [lindex $shift 1])}]
    set high [expr {min($vdd - $floor, $other + [lindex [dict get $context vbs] end])}]
    if {$low >= $high && $gate + [lindex $shift 0] >= $vdd - $floor} {
        # The gate is within the table's first VDS of vdd, so the branch is off
        return [list $vdd 0.0]
    }
    if {$low >= $high} {
        lathe::fail [list TABLE OUTSIDE pfet [dict get $context section] x $gate] \
            "stage $stage at [dict get $context section], [dict get $context temp] C, $vdd V: node x has no room between [format %.4f $low] and [format %.4f $high] V with the gate at [format %.4f $gate] V"
    }
    set residual [list apply {{context sizing upper lower gate out other shift vdd vcm x} {
        set n7 [lathe::size::fingers $sizing $upper]
        set n5 [lathe::size::fingers $sizing $lower]
        set i7 [expr {$n7 * [lathe::size::current $context pfet [lathe::size::length $sizing $upper] \
            [expr {$vdd - $gate - [lindex $shift 0]}] [expr {$vdd - $x}] [expr {$vdd - $vcm}]]}]
        set i5 [expr {$n5 * [lathe::size::current $context pfet [lathe::size::length $sizing $lower] \
            [expr {$x - $gate - [lindex $shift 1]}] [expr {$x - $out}] [expr {$x - $other}]]}]
        expr {log($i7 / $i5)}
    }} $context $sizing $upper $lower $gate $out $other $shift $vdd $vcm]
    # Where the table's first VDS bounds the search, x stays at that bound.
    # The headroom check then finds M5 or M7 with no room.
    set at_low [{*}$residual $low]
    set at_high [{*}$residual $high]
    if {$at_low < 0 && $at_high < 0} {
        set x $low
    } elseif {$at_low > 0 && $at_high > 0} {
        set x $high
    } else {
        set x [root $residual $low $high "stage $stage node x at [dict get $context section], [dict get $context temp] C, $vdd V"]
    }
    set current [expr {[fingers $sizing $upper] * [current $context pfet [length $sizing $upper] \
        [expr {$vdd - $gate - [lindex $shift 0]}] [expr {$vdd - $x}] [expr {$vdd - $vcm}]]}]
    return [list $x $current]
}

# Node q of a stage's copies: the diodes carry what both copies give
proc lathe::size::diode_node {context sizing stage gate inputs} {
    variable stages
    set roles [dict get $stages $stage]
    set copy [dict get $roles copy]
    set diode [dict get $roles diode]
    set count [expr {[dict get $roles diodes] * [fingers $sizing $diode]}]
    set vdd [dict get $context vdd]
    set floor [lindex [dict get $context vds] 0]
    set residual [list apply {{context sizing copy diode count gate inputs vdd q} {
        set total 0.0
        foreach body $inputs {
            set total [expr {$total + [lathe::size::fingers $sizing $copy] * [lathe::size::current $context pfet \
                [lathe::size::length $sizing $copy] [expr {$vdd - $gate}] [expr {$vdd - $q}] [expr {$vdd - $body}]]}]
        }
        expr {log($count * [lathe::size::current $context nfet [lathe::size::length $sizing $diode] $q $q 0] / $total)}
    }} $context $sizing $copy $diode $count $gate $inputs $vdd]
    set high [expr {min($vdd - $floor, [lindex [dict get $context vgs] end])}]

    # With the gate near vdd the copies give less than the diodes take at the
    # table's first VDS, and q rests there
    if {[{*}$residual $floor] > 0} {
        return $floor
    }
    return [root $residual $floor $high "stage $stage node q at [dict get $context section], [dict get $context temp] C, $vdd V"]
}

# Currents of one half at a gate voltage: what the pfets give and what the loads take
proc lathe::size::half {context sizing stage bias gate q body out other} {
    variable stages
    set roles [dict get $stages $stage]
    set vdd [dict get $context vdd]
    set input [dict get $roles input]
    set given [expr {[fingers $sizing $input] * [current $context pfet [length $sizing $input] \
        [expr {$vdd - $gate}] [expr {$vdd - $out}] [expr {$vdd - $body}]]}]
    lassign [branch $context $sizing $stage $gate $out $other] x branch
    set load [dict get $roles load]
    set follower [dict get $roles follower]
    set taken [expr {[fingers $sizing $load] * [current $context nfet [length $sizing $load] $bias $out 0]
        + [fingers $sizing $follower] * [current $context nfet [length $sizing $follower] $q $out 0]}]
    return [dict create input $given branch $branch x $x taken $taken residual [expr {log(($given + $branch) / $taken)}]]
}

# Residual current into the two outputs of a stage at one gate voltage
proc lathe::size::residual {context sizing stage bias gate bodies outputs} {
    set q [diode_node $context $sizing $stage $gate $bodies]
    lassign $bodies body_a body_b
    lassign $outputs out_a out_b
    set a [half $context $sizing $stage $bias $gate $q $body_a $out_a $out_b]
    if {$body_a == $body_b && $out_a == $out_b} {
        return [list $q $a $a]
    }
    set b [half $context $sizing $stage $bias $gate $q $body_b $out_b $out_a]
    return [list $q $a $b]
}

# The stage's current with its gate at one rail, against what its loads take
proc lathe::size::window_end {context sizing stage bias gate body out} {
    set vdd [dict get $context vdd]
    variable stages
    set roles [dict get $stages $stage]
    set q [diode_node $context $sizing $stage $gate [list $body $body]]
    set input [dict get $roles input]
    set copy [dict get $roles copy]
    set given [expr {[fingers $sizing $input] * [current $context pfet [length $sizing $input] \
        [expr {$vdd - $gate}] [expr {$vdd - $out}] [expr {$vdd - $body}]]}]
    set load [dict get $roles load]
    set follower [dict get $roles follower]
    set taken [expr {[fingers $sizing $load] * [current $context nfet [length $sizing $load] $bias $out 0]
        + [fingers $sizing $follower] * [current $context nfet [length $sizing $follower] $q $out 0]}]
    return [list $given $taken]
}

# Balanced operating point of one stage with both outputs at out and both
# input bodies at body. The common-mode loop moves the gate until the halves
# balance, and a gate that would need to pass a rail shuts the window.
proc lathe::size::stage_point {context sizing stage bias body out} {
    set vdd [dict get $context vdd]
    set where "stage $stage at [dict get $context section], [dict get $context temp] C, $vdd V"
    set low [expr {max(0.0, $vdd - [lindex [dict get $context vgs] end])}]
    set high [expr {$vdd - [lindex [dict get $context vgs] 0]}]
    set ends {}
    foreach {name gate} [list ceiling $low floor $high] {
        if {[catch {lassign [residual $context $sizing $stage $bias $gate [list $body $body] [list $out $out]] q a b} message options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] eq {LATHE SIZE}} {
                set a {}
            } else {
                return -options $options $message
            }
        }
        lassign [window_end $context $sizing $stage $bias $gate $body $out] given taken
        dict set ends $name [dict create gate $gate given $given taken $taken \
            residual [expr {$a eq {} ? log($given / $taken) : [dict get $a residual]}]]
    }
    if {[dict get $ends floor residual] > 0} {
        lathe::fail [list SIZE WINDOW $stage floor] "$where: the window is shut at its floor. With the gate at vdd the stage gives [format %.3f [expr {[dict get $ends floor given] * 1e6}]] uA a half against the [format %.3f [expr {[dict get $ends floor taken] * 1e6}]] uA that its loads take"
    }
    if {[dict get $ends ceiling residual] < 0} {
        lathe::fail [list SIZE WINDOW $stage ceiling] "$where: the window is shut at its ceiling. With the gate at vss the stage gives [format %.3f [expr {[dict get $ends ceiling given] * 1e6}]] uA a half against the [format %.3f [expr {[dict get $ends ceiling taken] * 1e6}]] uA that its loads take"
    }
    set gate [root [list apply {{context sizing stage bias body out gate} {
        lassign [lathe::size::residual $context $sizing $stage $bias $gate [list $body $body] [list $out $out]] q a b
        dict get $a residual
    }} $context $sizing $stage $bias $body $out] $low $high "$where: the gate"]
    lassign [residual $context $sizing $stage $bias $gate [list $body $body] [list $out $out]] q a b
    return [dict create gate $gate q $q bodies [list $body $body] outputs [list $out $out] \
        halves [list $a $b] ends $ends]
}

# Operating point of stage 2 with its outputs apart by twice the swing. The
# servo of the bench moves the input bodies apart and the loop moves the gate,
# so both halves balance with the bodies centred on vcm.
proc lathe::size::swing_point {context sizing bias swing} {
    set vcm [dict get $context vcm]
    set vdd [dict get $context vdd]
    set where "stage 2 at [dict get $context section], [dict get $context temp] C, $vdd V with the outputs [format %.0f [expr {$swing * 1e3}]] mV from vcm"
    set outputs [list [expr {$vcm + $swing}] [expr {$vcm - $swing}]]
    set low [expr {max(0.0, $vdd - [lindex [dict get $context vgs] end])}]
    set high [expr {$vdd - [lindex [dict get $context vgs] 0]}]
    set common [list apply {{context sizing bias outputs vcm low high where difference} {
        set bodies [list [expr {$vcm + $difference / 2}] [expr {$vcm - $difference / 2}]]
        set gate [lathe::size::root [list apply {{context sizing bias bodies outputs gate} {
            lassign [lathe::size::residual $context $sizing 2 $bias $gate $bodies $outputs] q a b
            expr {log(([dict get $a input] + [dict get $a branch] + [dict get $b input] + [dict get $b branch])
                / ([dict get $a taken] + [dict get $b taken]))}
        }} $context $sizing $bias $bodies $outputs] $low $high "$where: the gate"]
        lassign [lathe::size::residual $context $sizing 2 $bias $gate $bodies $outputs] q a b
        list $gate $q $bodies $a $b
    }} $context $sizing $bias $outputs $vcm $low $high $where]
    set difference [root [list apply {{common difference} {
        lassign [{*}$common $difference] gate q bodies a b
        expr {[dict get $a residual] - [dict get $b residual]}
    }} $common] -0.2 0.2 "$where: the input bodies"]
    lassign [{*}$common $difference] gate q bodies a b
    return [dict create gate $gate q $q bodies $bodies outputs $outputs halves [list $a $b] difference $difference]
}

# The kit's junction parameters of one device type: saturation currents
# and capacitances per area, per sidewall and per gate edge
proc lathe::size::junction_parameters {kit kind} {
    variable kit_values
    if {[dict exists $kit_values $kit $kind]} {
        return [dict get $kit_values $kit $kind]
    }
    set path [file join [lathe::pdk_root] $kit libs.ref sky130_fd_pr spice sky130_fd_pr__${kind}_01v8_lvt__tt.pm3.spice]
    set text [lathe::read_file $path]
    set values {}
    foreach key {jss jsws cjs cjsws cjswgs} {
        if {![regexp -line "^\\+\\s*$key\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            lathe::fail [list KIT $kit $key] "kit '$kit' gives no $key for $kind in $path"
        }
        dict set values $key $value
    }
    dict set kit_values $kit $kind $values
    return $values
}

# The junctions of a device of n fingers against n fingers of the table's
# finger. The table's finger has end diffusions on both sides, and a drawn
# device shares its inner diffusions, whose sidewall the gate edge takes up.
# The sidewall carries most of the junction current, so the shared fingers
# give about an eighth of an end finger's current and most of its capacitance.
proc lathe::size::junctions {kit kind n} {
    variable kit_values
    set key "junctions $kind $n"
    if {[dict exists $kit_values $kit $key]} {
        return [dict get $kit_values $kit $key]
    }
    set p [junction_parameters $kit $kind]
    set width 2.0
    set end [dict get $lathe::netlist::end_diffusion area]
    set end_perimeter [dict get $lathe::netlist::end_diffusion perimeter]
    set shared [dict get $lathe::netlist::shared_diffusion area]
    set shared_perimeter [dict get $lathe::netlist::shared_diffusion perimeter]
    set sums {source_g 0.0 drain_g 0.0 source_c 0.0 drain_c 0.0}
    for {set i 1} {$i <= $n} {incr i} {
        set left [expr {$i == 1 ? [list $end $end_perimeter] : [list $shared $shared_perimeter]}]
        set right [expr {$i == $n ? [list $end $end_perimeter] : [list $shared $shared_perimeter]}]
        set sides [expr {$i % 2 ? [list source $left drain $right] : [list source $right drain $left]}]
        foreach {side geometry} $sides {
            lassign $geometry area perimeter
            set area [expr {$area * 1e-12}]
            set edge [expr {max($perimeter - $width, 0.0) * 1e-6}]
            dict set sums ${side}_g [expr {[dict get $sums ${side}_g] + [dict get $p jss] * $area + [dict get $p jsws] * $edge}]
            dict set sums ${side}_c [expr {[dict get $sums ${side}_c] + [dict get $p cjs] * $area
                + [dict get $p cjsws] * $edge + [dict get $p cjswgs] * $width * 1e-6}]
        }
    }
    set end [expr {$end * 1e-12}]
    set edge [expr {($end_perimeter - $width) * 1e-6}]
    set width [expr {$width * 1e-6}]
    set table_g [expr {$n * ([dict get $p jss] * $end + [dict get $p jsws] * $edge)}]
    set table_c [expr {$n * ([dict get $p cjs] * $end + [dict get $p cjsws] * $edge + [dict get $p cjswgs] * $width)}]
    set result [dict create]
    foreach side {source drain} {
        dict set result ${side}_g [expr {[dict get $sums ${side}_g] / $table_g}]
        dict set result ${side}_c [expr {[dict get $sums ${side}_c] / $table_c}]
    }
    dict set kit_values $kit $key $result
    return $result
}

# Junction conductance and capacitance of a well on a node, and the drain
# junction capacitance of a device, for n fingers
proc lathe::size::well {context kind n v} {
    set f [junctions [dict get $context kit] $kind $n]
    return [list [expr {$n * ([dict get $f source_g] * [dict get $v gbs] + [dict get $f drain_g] * [dict get $v gbd])}] \
        [expr {$n * (abs([dict get $v cgb]) + [dict get $f source_c] * [dict get $v capbs] + [dict get $f drain_c] * [dict get $v capbd])}]]
}

proc lathe::size::drain_c {context kind n v} {
    set f [junctions [dict get $context kit] $kind $n]
    return [expr {$n * (abs([dict get $v cdd]) + [dict get $f drain_c] * [dict get $v capbd])}]
}

# Small-signal values of one half: conductances in S, capacitances in F
proc lathe::size::half_signals {context sizing stage point index {shift {0 0}}} {
    variable stages
    set roles [dict get $stages $stage]
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]
    set gate [dict get $point gate]
    set q [dict get $point q]
    set out [lindex [dict get $point outputs] $index]
    set other [lindex [dict get $point outputs] [expr {1 - $index}]]
    set body [lindex [dict get $point bodies] $index]
    set x [dict get [lindex [dict get $point halves] $index] x]
    set bias [dict get $point bias]
    if {$shift ne {0 0}} {
        lassign [branch $context $sizing $stage $gate $out $other $shift] x
    }
    set input [dict get $roles input]
    set load [dict get $roles load]
    set follower [dict get $roles follower]
    set upper [dict get $roles upper]
    set lower [dict get $roles lower]
    set in [values $context pfet [length $sizing $input] [expr {$vdd - $gate}] [expr {$vdd - $out}] [expr {$vdd - $body}]]
    set ld [values $context nfet [length $sizing $load] $bias $out 0]
    set fl [values $context nfet [length $sizing $follower] $q $out 0]
    set up [values $context pfet [length $sizing $upper] [expr {$vdd - $gate - [lindex $shift 0]}] [expr {$vdd - $x}] [expr {$vdd - $vcm}]]
    set lo [values $context pfet [length $sizing $lower] [expr {$x - $gate - [lindex $shift 1]}] [expr {$x - $out}] [expr {$x - $other}]]
    set n_in [fingers $sizing $input]
    set n_ld [fingers $sizing $load]
    set n_fl [fingers $sizing $follower]
    set n_up [fingers $sizing $upper]
    set n_lo [fingers $sizing $lower]
    set result [dict create]
    dict set result gmb [expr {$n_in * [dict get $in gmbs]}]
    dict set result gds_rest [expr {$n_in * [dict get $in gds] + $n_ld * [dict get $ld gds] + $n_fl * [dict get $fl gds]}]
    dict set result gds_upper [expr {$n_up * [dict get $up gds]}]
    dict set result gm_lower [expr {$n_lo * [dict get $lo gm]}]
    dict set result gmb_lower [expr {$n_lo * [dict get $lo gmbs]}]
    dict set result gds_lower [expr {$n_lo * [dict get $lo gds]}]

    # Drains on the output, and node x between the self-cascode devices
    set drains 0.0
    foreach {kind n v} [list pfet $n_in $in nfet $n_ld $ld nfet $n_fl $fl pfet $n_lo $lo] {
        set drains [expr {$drains + [drain_c $context $kind $n $v]}]
    }
    dict set result c_drains $drains
    set f [junctions [dict get $context kit] pfet $n_lo]
    dict set result c_x [expr {$n_lo * (abs([dict get $lo cgs]) + [dict get $f source_c] * [dict get $lo capbs])
        + [drain_c $context pfet $n_up $up]}]

    # Wells on the other output: the lower device of the other half, in its own well
    variable well_cap
    lassign [well $context pfet $n_lo $lo] g c
    dict set result other_well $g
    dict set result other_well_c [expr {$c + $well_cap * [well_area $n_lo [length $sizing $lower]]}]

    # Headroom of the saturated devices
    dict set result headroom [dict create $input [expr {$vdd - $out}] $load $out $follower $out \
        $lower [expr {$x - $out}] [dict get $roles copy] [expr {$vdd - $q}]]
    dict set result x $x
    return $result
}

# Conductance and capacitance that the wells of a stage's input and copy put
# on the node that drives them, for one half
proc lathe::size::input_wells {context sizing stage point index} {
    variable stages
    variable well_cap
    set roles [dict get $stages $stage]
    set vdd [dict get $context vdd]
    set gate [dict get $point gate]
    set out [lindex [dict get $point outputs] $index]
    set body [lindex [dict get $point bodies] $index]
    set q [dict get $point q]
    set g 0.0
    set c 0.0
    foreach {role drain} [list [dict get $roles input] $out [dict get $roles copy] $q] {
        set n [fingers $sizing $role]
        set l [length $sizing $role]
        set v [values $context pfet $l [expr {$vdd - $gate}] [expr {$vdd - $drain}] [expr {$vdd - $body}]]
        lassign [well $context pfet $n $v] well_g well_c
        set g [expr {$g + $well_g}]
        set c [expr {$c + $well_c + $well_cap * [well_area $n $l]}]
    }
    return [list $g $c]
}

# Area of the n-well of n fingers, in um2, as Magic's generator draws it
proc lathe::size::well_area {n l} {
    lassign [lathe::layout::ring $n $l 2] width height
    return [expr {$width * $height}]
}

# The sense pfet of a stage's loop, whose wells sit on the stage's outputs
proc lathe::size::sense_well {context sizing stage out} {
    variable stages
    variable sense_drop
    variable well_cap
    set role [dict get [dict get $stages $stage] sense]
    set vdd [dict get $context vdd]
    set gate [dict get $context sense_gate]
    set n [fingers $sizing $role]
    set l [length $sizing $role]
    set v [values $context pfet $l [expr {$vdd - $gate}] $sense_drop [expr {$vdd - $out}]]
    lassign [well $context pfet $n $v] g c
    return [list $g [expr {$c + $well_cap * [well_area $n $l]}] [expr {$n * [dict get $v id]}]]
}

# Gate vbc of the loops' pfets, and the currents of the shared bias branches
proc lathe::size::loop_bias {context sizing bias} {
    set vdd [dict get $context vdd]
    set vcm [dict get $context vcm]
    set floor [lindex [dict get $context vds] 0]
    set low [expr {max($floor, $vdd - [lindex [dict get $context vgs] end])}]
    set high [expr {$vdd - $floor}]
    set residual [list apply {{context sizing bias vdd vcm v} {
        set given [expr {[lathe::size::fingers $sizing mrp] * [lathe::size::current $context pfet \
            [lathe::size::length $sizing mrp] [expr {$vdd - $v}] [expr {$vdd - $v}] [expr {$vdd - $vcm}]]}]
        set taken [expr {[lathe::size::fingers $sizing mrn] * [lathe::size::current $context nfet \
            [lathe::size::length $sizing mrn] $bias $v 0]}]
        expr {log($given / $taken)}
    }} $context $sizing $bias $vdd $vcm]

    # At the cold slow corners MRP needs its gate near vss and MRN leaves
    # saturation. Its drain then rests on the table's first VDS.
    if {[{*}$residual $low] < 0} {
        set gate $low
    } else {
        set gate [root $residual $low $high "the gate of MRP at [dict get $context section], [dict get $context temp] C, $vdd V"]
    }
    set mirrored [expr {[fingers $sizing mrp] * [current $context pfet [length $sizing mrp] [expr {$vdd - $gate}] [expr {$vdd - $gate}] [expr {$vdd - $vcm}]]}]
    set reference [expr {[fingers $sizing mr] * [current $context pfet [length $sizing mr] [expr {$vdd - $gate}] [expr {$vdd - $gate}] [expr {$vdd - $vcm}]]}]
    return [list $gate [expr {$mirrored + $reference}]]
}

# Current of the diode MP of a stage's loop at the stage's gate voltage
proc lathe::size::gate_load {context sizing stage gate} {
    variable stages
    set role [dict get [dict get $stages $stage] gate]
    set vdd [dict get $context vdd]
    set vsg [expr {$vdd - $gate}]
    if {$vsg < [lindex [dict get $context vds] 0]} {
        return 0.0
    }
    return [expr {[fingers $sizing $role] * [current $context pfet [length $sizing $role] $vsg $vsg [expr {$vdd - [dict get $context vcm]}]]}]
}

# The transfer function (A.12) of the reference design at one frequency, with
# the stage coefficients of its Table A1, as {real imaginary}. The complex
# arithmetic is written out, because the search evaluates it some hundred
# thousand times.
proc lathe::size::transfer {model frequency} {
    dict with model {}
    set w [expr {2 * acos(-1) * $frequency}]

    # Yc = 1 / (Rc + 1 / (s Cc))
    set a $rc
    set b [expr {-1.0 / ($w * $cc)}]
    set d [expr {$a * $a + $b * $b}]
    set ycr [expr {$a / $d}]
    set yci [expr {-$b / $d}]

    # Each stage: Y1 + Yc - alpha Y2, with alpha = G2 / (G1 + Y2)
    foreach stage {1 2} {
        set y2r [set gx$stage]
        set y2i [expr {$w * [set cx$stage]}]
        set dr [expr {[set ga$stage] + $y2r}]
        set d [expr {$dr * $dr + $y2i * $y2i}]
        set ar [expr {[set gb$stage] * $dr / $d}]
        set ai [expr {-[set gb$stage] * $y2i / $d}]
        set tr($stage) [expr {[set g$stage] + $ycr - ($ar * $y2r - $ai * $y2i)}]
        set ti($stage) [expr {$w * [set c$stage] + $yci - ($ar * $y2i + $ai * $y2r)}]
    }

    # gmb1 (gmb2 - Yc) / (term1 term2 + Yc (gmb2 - Yc))
    set nr [expr {$gmb2 - $ycr}]
    set ni [expr {-$yci}]
    set den_r [expr {$tr(1) * $tr(2) - $ti(1) * $ti(2) + $ycr * $nr - $yci * $ni}]
    set den_i [expr {$tr(1) * $ti(2) + $ti(1) * $tr(2) + $ycr * $ni + $yci * $nr}]
    set d [expr {$den_r * $den_r + $den_i * $den_i}]
    return [list [expr {$gmb1 * ($nr * $den_r + $ni * $den_i) / $d}] \
        [expr {$gmb1 * ($ni * $den_r - $nr * $den_i) / $d}]]
}

proc lathe::size::magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# Unity-gain frequency and phase margin from (A.12). The crossing is found by
# bisection in the logarithm of frequency, and the phase is followed from
# 1 Hz in steps of a tenth of a decade, so that it unwraps.
proc lathe::size::response {model {phase 1}} {
    set low 1.0
    set high 1e9
    if {[magnitude [transfer $model $low]] <= 1} {
        return [list 0.0 0.0]
    }
    if {[magnitude [transfer $model $high]] > 1} {
        lathe::fail {SIZE RESPONSE} "(A.12) does not cross unity below 1 GHz"
    }
    for {set i 0} {$i < 36} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [transfer $model $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {!$phase} {
        return [list $low 0.0]
    }
    set value [transfer $model 1.0]
    set angle [expr {atan2([lindex $value 1], [lindex $value 0])}]
    set step [expr {pow(10, 0.1)}]
    set frequency 1.0
    while {$frequency < $low} {
        set frequency [expr {min($frequency * $step, $low)}]
        set next [transfer $model $frequency]
        set delta [expr {atan2([lindex $next 1], [lindex $next 0]) - atan2([lindex $value 1], [lindex $value 0])}]
        set angle [expr {$angle + $delta - 2 * acos(-1) * round($delta / (2 * acos(-1)))}]
        set value $next
    }
    return [list $low [expr {180 + $angle * 180 / acos(-1)}]]
}

# Every point of the configuration: section, temperature and supply
proc lathe::size::points {config} {
    set result {}
    foreach section [dict get $config sections] {
        foreach temp [dict get $config temperatures] {
            foreach key {min nom max} {
                lappend result [list $section $temp [dict get $config supply $key]]
            }
        }
    }
    return $result
}

# The point of the beta target: the first section at the middle temperature
# and the nominal supply, tt, 27 C, 0.6 V for the modulator's configuration
proc lathe::size::typical {config} {
    set temperatures [lsort -real [dict get $config temperatures]]
    return [list [lindex [dict get $config sections] 0] \
        [lindex $temperatures [expr {[llength $temperatures] / 2}]] [dict get $config supply nom]]
}

# The sizing of one stage candidate: its grid values on the fixed devices
proc lathe::size::stage_sizing {stage choice} {
    variable fixed
    variable stages
    set roles [dict get $stages $stage]
    lassign $choice n_in l_in n_load n_branch
    set sizing [dict create]
    foreach role {input load follower copy diode upper lower sense gate} {
        set name [dict get $roles $role]
        if {[dict exists $fixed $name]} {
            dict set sizing $name [dict get $fixed $name]
        }
    }
    dict set sizing [dict get $roles input] [dict create fingers $n_in l $l_in]
    dict set sizing [dict get $roles load] fingers $n_load
    dict set sizing [dict get $roles copy] l $l_in
    foreach role {upper lower} {
        dict set sizing [dict get $roles $role] [dict create fingers $n_branch l $l_in]
    }
    foreach role {mb mrp mrn mr md} {
        dict set sizing $role [dict get $fixed $role]
    }
    return $sizing
}

# One stage at one point with its outputs and input bodies at vcm
proc lathe::size::stage_at {config build stage sizing where} {
    lassign $where section temp vdd
    set context [context $config $build $section $temp $vdd]
    set vcm [dict get $context vcm]
    set bias [bias_gate $context $config $sizing]
    lassign [loop_bias $context $sizing $bias] sense_gate bias_current
    dict set context sense_gate $sense_gate
    set point [stage_point $context $sizing $stage $bias $vcm $vcm]
    dict set point bias $bias
    set signals [half_signals $context $sizing $stage $point 0]
    lassign [sense_well $context $sizing $stage $vcm] sense_g sense_c sense_i
    lassign [input_wells $context $sizing $stage $point 0] wells_g wells_c
    lassign [dict get $point halves] a
    set q [dict get $point q]
    variable stages
    set roles [dict get $stages $stage]
    set diode [dict get $roles diode]
    set copies [expr {[dict get $roles diodes] * [fingers $sizing $diode] * [current $context nfet [length $sizing $diode] $q $q 0]}]
    set current [expr {2 * ([dict get $a input] + [dict get $a branch]) + $copies
        + [gate_load $context $sizing $stage [dict get $point gate]] + 2 * $sense_i}]
    set headroom [dict get $signals headroom]
    dict set headroom ibias [expr {$vdd - $bias}]
    return [dict create where $where vt [dict get $context vt] point $point signals $signals \
        sense [list $sense_g $sense_c] wells [list $wells_g $wells_c] current $current \
        bias_current $bias_current headroom $headroom]
}

# Beta of a stage on its own, for sizing the self-cascode before the stages meet
proc lathe::size::own_beta {result} {
    set s [dict get $result signals]
    set node [expr {[dict get $s gds_rest] + [dict get $s other_well] + [lindex [dict get $result sense] 0]}]
    set alpha [expr {([dict get $s gmb_lower] - [dict get $s gds_lower]) / ([dict get $s gm_lower]
        + [dict get $s gmb_lower] + [dict get $s gds_lower] + [dict get $s gds_upper])}]
    return [expr {$alpha * [dict get $s gds_upper] / $node}]
}

# Why a candidate failed, from the error code of the tables or the solver
proc lathe::size::reason {options message} {
    set code [dict get $options -errorcode]
    switch -glob -- [lrange $code 0 2] {
        {LATHE TABLE OUTSIDE} { return [list outside $message] }
        {LATHE SIZE WINDOW} { return [list window $message] }
        {LATHE SIZE *} { return [list balance $message] }
        default { return -options $options $message }
    }
}

# A stage candidate: the self-cascode sized for the beta target at the typical
# point, then the stage at every point. The layout draws each self-cascode
# device in two halves, so the finger counts are even.
proc lathe::size::stage_candidate {config build stage choice} {
    variable stages
    set target [dict get $config beta_target]
    set typical [typical $config]
    set roles [dict get $stages $stage]
    set count [dict get $roles start]
    set tried {}
    while {1} {
        set sizing [stage_sizing $stage [list {*}$choice $count]]
        set beta [own_beta [stage_at $config $build $stage $sizing $typical]]
        dict set tried $count $beta
        set next [expr {2 * max(1, round($count * $target / $beta / 2))}]
        if {[dict exists $tried $next]} {
            # Of the counts tried, keep the one whose beta is nearest the target
            set best $next
            dict for {n b} $tried {
                if {abs($b - $target) < abs([dict get $tried $best] - $target)
                        || (abs($b - $target) == abs([dict get $tried $best] - $target) && $n < $best)} {
                    set best $n
                }
            }
            set count $best
            break
        }
        set count $next
    }
    set sizing [stage_sizing $stage [list {*}$choice $count]]
    set results {}
    foreach where [points $config] {
        lappend results [stage_at $config $build $stage $sizing $where]
    }
    return [dict create stage $stage choice $choice sizing $sizing results $results beta_typical [dict get $tried $count]]
}

# The half-circuit model of (A.12) at one point from the two stages there
proc lathe::size::model {config sizing first second} {
    set s1 [dict get $first signals]
    set s2 [dict get $second signals]
    lassign [dict get $first sense] sense1_g sense1_c
    lassign [dict get $second sense] sense2_g sense2_c
    lassign [dict get $second wells] wells_g wells_c
    lassign [dict get $first where] section
    set context_passives [kit_values [dict get $config kit] [dict get $lathe::size::passives $section]]
    set model [dict create]
    dict set model gmb1 [dict get $s1 gmb]
    dict set model gmb2 [dict get $s2 gmb]
    dict set model g1 [expr {[dict get $s1 gds_rest] + [dict get $s1 other_well] + $sense1_g + $wells_g}]
    dict set model g2 [expr {[dict get $s2 gds_rest] + [dict get $s2 other_well] + $sense2_g}]
    dict set model c1 [expr {[dict get $s1 c_drains] + [dict get $s1 other_well_c] + $sense1_c + $wells_c}]
    dict set model c2 [expr {[dict get $s2 c_drains] + [dict get $s2 other_well_c] + $sense2_c
        + [dict get $config load_pf] * 1e-12}]
    foreach stage {1 2} s [list $s1 $s2] {
        dict set model gx$stage [dict get $s gds_upper]
        dict set model cx$stage [dict get $s c_x]
        dict set model ga$stage [expr {[dict get $s gm_lower] + [dict get $s gmb_lower] + [dict get $s gds_lower]}]
        dict set model gb$stage [expr {[dict get $s gmb_lower] - [dict get $s gds_lower]}]
    }
    dict set model cc [capacitance $context_passives [dict get $sizing cc]]
    dict set model rc [resistance $context_passives [dict get $sizing rc]]
    return $model
}

# Cc of the drawn MIM units at one corner of the kit's capacitors
proc lathe::size::capacitance {passives cc} {
    dict with cc {}
    return [expr {$units * ([dict get $passives camimc] * $w * $l + 2 * [dict get $passives cpmimc] * ($w + $l))}]
}

proc lathe::size::resistance {passives rc} {
    return [expr {[dict get $passives rsheet] * [dict get $rc l] / [dict get $rc w]}]
}

# DC figures of each stage from the model: alpha, beta, g_margin and gain
proc lathe::size::stage_figures {model} {
    dict with model {}
    set result [dict create]
    foreach stage {1 2} {
        set alpha [expr {[set gb$stage] / ([set ga$stage] + [set gx$stage])}]
        set node [set g$stage]
        set beta [expr {$alpha * [set gx$stage] / $node}]
        set margin [expr {(1 - $beta) * $node}]
        dict set result alpha$stage $alpha
        dict set result beta$stage $beta
        dict set result margin$stage $margin
        dict set result gain$stage [expr {[set gmb$stage] / $margin}]
    }
    set gain [expr {[dict get $result gain1] * [dict get $result gain2]}]
    dict set result gain_db [expr {$gain > 0 ? 20 * log10($gain) : -999.0}]
    return $result
}

# Multiples of 1/gmb2 that Rc may take, in the order tried
proc lathe::size::rc_multiples {config} {
    variable rc_multiples
    set result [expr {[dict exists $config rc_multiples] ? [dict get $config rc_multiples] : $rc_multiples}]
    foreach value $result {
        if {![lathe::config::is_number $value] || $value < 1} {
            lathe::fail [list CONFIG rc_multiples] "Rc may take multiples of 1/gmb2 of 1 or more, not '$value'"
        }
    }
    return $result
}

# The search grid of a configuration, with each list checked
proc lathe::size::grid_of {config} {
    variable grid
    set spec $grid
    if {[dict exists $config size_grid]} {
        set spec [dict merge $spec [dict get $config size_grid]]
    }
    foreach {role key} {m1 fingers m1 l m3 fingers m2 fingers m2 l m4 fingers} {
        if {![dict exists $spec $role $key] || ![llength [dict get $spec $role $key]]} {
            lathe::fail [list CONFIG size_grid $role $key] "the search grid has no $key for $role"
        }
        foreach value [dict get $spec $role $key] {
            if {![lathe::config::is_number $value] || $value <= 0
                    || ($key eq "fingers" && ![string is integer -strict $value])} {
                lathe::fail [list CONFIG size_grid $role $key] "the search grid gives $role the $key '$value'"
            }
        }
    }
    return $spec
}

# Targets of the step, refused before any search when one cannot be met by any sizing
proc lathe::size::check_targets {config path} {
    foreach key {swing_v margins} {
        if {![dict exists $config $key]} {
            lathe::fail [list CONFIG $path $key] "$path: entry '$key' is missing, and the size step needs it"
        }
    }
    foreach key {gain_db ugf_khz pm_deg current_ua area_um2} {
        if {![dict exists $config margins $key] || ![lathe::config::is_number [dict get $config margins $key]]
                || [dict get $config margins $key] < 0} {
            lathe::fail [list CONFIG $path margins $key] "$path: margins has no non-negative '$key'"
        }
    }
    foreach key {load_pf ugf_min_khz current_max_ua area_max_um2 ibias_ua swing_v} {
        if {![lathe::config::is_number [dict get $config $key]] || [dict get $config $key] <= 0} {
            lathe::fail [list CONFIG $path $key] "$path: $key is [dict get $config $key], and the size step needs it positive"
        }
    }
    if {[dict get $config beta_target] >= [dict get $config beta_worst_max]} {
        lathe::fail [list CONFIG $path beta_target] "$path: beta_target [dict get $config beta_target] is not below beta_worst_max [dict get $config beta_worst_max]"
    }
}

# The rows that every candidate must meet, each as a figure, its bound and its
# slack relative to the bound, at the worst point
proc lathe::size::row {name value bound kind where} {
    set slack [expr {$kind eq "min" ? ($value - $bound) : ($bound - $value)}]
    set scale [expr {abs($bound) > 0 ? abs($bound) : 1.0}]
    return [dict create name $name value $value bound $bound kind $kind where $where \
        met [expr {$slack >= 0}] slack [expr {$slack / $scale}]]
}

# The worst of a figure over points: the least for min, the greatest for max
proc lathe::size::worst {entries kind} {
    set best {}
    foreach {where value} $entries {
        if {$best eq {} || ($kind eq "min" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $where $value]
        }
    }
    return $best
}

# Threshold shifts of the upper and lower self-cascode devices at the given sigmas
proc lathe::size::shifts {sizing stage} {
    variable stages
    variable avt
    variable sigmas
    set roles [dict get $stages $stage]
    set result {}
    foreach role {upper lower} {
        set name [dict get $roles $role]
        set area [expr {[fingers $sizing $name] * 2.0 * [length $sizing $name]}]
        lappend result [expr {$sigmas * [dict get $avt pfet] / sqrt($area)}]
    }
    return $result
}

# The largest negative conductance that the self-cascode gives at the given
# sigmas of threshold mismatch, at each point of a stage candidate
proc lathe::size::mismatch {config build candidate} {
    variable known
    set key [list mismatch $build [dict get $candidate stage] [dict get $candidate sizing]]
    if {[info exists known($key)]} {
        return $known($key)
    }
    set stage [dict get $candidate stage]
    set sizing [dict get $candidate sizing]
    lassign [shifts $sizing $stage] upper lower
    set result {}
    foreach entry [dict get $candidate results] {
        lassign [dict get $entry where] section temp vdd
        set context [context $config $build $section $temp $vdd]
        set largest 0.0
        foreach shift [list [list $upper $lower] [list $upper -$lower] [list -$upper $lower] [list -$upper -$lower]] {
            set s [half_signals $context $sizing $stage [dict get $entry point] 0 $shift]
            set negative [expr {[dict get $s gds_upper] * ([dict get $s gmb_lower] - [dict get $s gds_lower])
                / ([dict get $s gm_lower] + [dict get $s gmb_lower] + [dict get $s gds_lower] + [dict get $s gds_upper])}]
            set largest [expr {max($largest, $negative)}]
        }
        lappend result $largest
    }
    set known($key) $result
    return $result
}

# Stage 2 with its outputs at the two ends of the swing, at every point: the
# figures of each half and the differential gain of the stage
proc lathe::size::swing {config build candidate} {
    variable known
    set key [list swing $build [dict get $config swing_v] [dict get $candidate sizing]]
    if {[info exists known($key)]} {
        return $known($key)
    }
    set sizing [dict get $candidate sizing]
    set result {}
    foreach entry [dict get $candidate results] {
        lassign [dict get $entry where] section temp vdd
        set context [context $config $build $section $temp $vdd]
        set bias [dict get $entry point bias]
        lassign [loop_bias $context $sizing $bias] sense_gate
        dict set context sense_gate $sense_gate
        set point [swing_point $context $sizing $bias [dict get $config swing_v]]
        dict set point bias $bias
        set halves {}
        foreach index {0 1} {
            lappend halves [half_signals $context $sizing 2 $point $index]
        }
        set figures {}
        foreach index {0 1} {
            set s [lindex $halves $index]
            set other [lindex $halves [expr {1 - $index}]]
            lassign [sense_well $context $sizing 2 [lindex [dict get $point outputs] $index]] sense_g
            set node [expr {[dict get $s gds_rest] + [dict get $other other_well] + $sense_g}]
            set total [expr {[dict get $s gm_lower] + [dict get $s gmb_lower] + [dict get $s gds_lower] + [dict get $s gds_upper]}]
            set alpha [expr {([dict get $s gmb_lower] - [dict get $s gds_lower]) / $total}]
            set beta [expr {$alpha * [dict get $s gds_upper] / $node}]
            lappend figures [dict create beta $beta margin [expr {(1 - $beta) * $node}] \
                own [expr {$node + [dict get $s gds_upper] * [dict get $s gds_lower] / $total}] \
                cross [expr {[dict get $s gds_upper] * [dict get $s gmb_lower] / $total}] gmb [dict get $s gmb] \
                headroom [dict get $s headroom]]
        }

        # Both outputs at once, from the drive of half a and half b in turn
        lassign $figures a b
        set ga [dict get $a own]
        set gb [dict get $b own]
        set ka [dict get $a cross]
        set kb [dict get $b cross]
        set det [expr {$ga * $gb - $ka * $kb}]
        set ra [expr {-[dict get $a gmb] * 0.5}]
        set rb [expr {[dict get $b gmb] * 0.5}]
        set oa [expr {($ra * $gb - $ka * $rb) / $det}]
        set ob [expr {($ga * $rb - $kb * $ra) / $det}]
        lappend result [dict create halves $figures gain2 [expr {-($oa - $ob)}] gate [dict get $point gate]]
    }
    set known($key) $result
    return $result
}

# The full sizing of a pair of stage candidates, without Cc and Rc
proc lathe::size::pair_sizing {first second} {
    variable fixed
    set sizing [dict merge $fixed [dict get $first sizing] [dict get $second sizing]]
    foreach role {m1 m3 m5 m7 mf1} {
        dict set sizing $role [dict get $first sizing $role]
    }
    foreach role {m2 m4 m6 m8 mf2} {
        dict set sizing $role [dict get $second sizing $role]
    }
    return $sizing
}

# Cc for the unity-gain target at the slowest point, and Rc as a multiple of
# 1/gmb2 at the typical point, as lengths of one MIM unit and of res_xhigh_po
proc lathe::size::passives_for {config sizing pairs typical {multiple 1}} {
    set target [expr {([dict get $config ugf_min_khz] + [dict get $config margins ugf_khz]) * 1e3}]
    set kit [dict get $config kit]
    set typical_passives [kit_values $kit typical]
    set rc [dict get $sizing rc]
    set cc [dict get $sizing cc]
    set w [dict get $cc w]
    foreach {where first second} $pairs {
        if {$where eq $typical} {
            dict set rc l [format %.2f [expr {$multiple * [dict get $rc w] / ([dict get $second signals gmb] * [dict get $typical_passives rsheet])}]]
        }
    }
    dict set sizing rc $rc

    # Cc from the least gmb1, then corrected by (A.12) at every point
    set entries {}
    foreach {where first second} $pairs {
        lappend entries $where [dict get $first signals gmb]
    }
    lassign [worst $entries min] -> least
    set capacitance [expr {$least / (2 * acos(-1) * $target)}]
    set l [expr {min(30.0, max(2.0, $capacitance / ([dict get $typical_passives camimc] * $w)))}]
    for {set i 0} {$i < 6} {incr i} {
        set l [expr {floor($l * 10 + 1e-9) / 10.0}]
        dict set sizing cc [dict create w $w l [format %.1f $l] units 1]
        set slowest [slowest $config $sizing $pairs]
        if {$slowest >= $target && $slowest < $target * 1.01} {
            break
        }
        set next [expr {$l * $slowest / $target}]
        if {($next > 30 && $l >= 30) || ($next < 2 && $l <= 2)} {
            dict set sizing cc [dict create w $w l [format %.1f $next] units 1]
            return [list $sizing {}]
        }
        set l [expr {min(30.0, max(2.0, $next))}]
    }

    # Whole tenths of a micron below the target are taken off until it is met
    while {$slowest < $target && $l > 2} {
        set l [expr {$l - 0.1}]
        dict set sizing cc [dict create w $w l [format %.1f $l] units 1]
        set slowest [slowest $config $sizing $pairs]
    }
    return [list $sizing [responses $config $sizing $pairs]]
}

# The least unity-gain frequency over the points
proc lathe::size::slowest {config sizing pairs} {
    set entries {}
    foreach entry [responses $config $sizing $pairs 0] {
        lappend entries [dict get $entry where] [dict get $entry ugf]
    }
    return [lindex [worst $entries min] 1]
}

# Unity-gain frequency, phase margin and the pole of Rc at every point
proc lathe::size::responses {config sizing pairs {phase 1}} {
    set result {}
    foreach {where first second} $pairs {
        set model [model $config $sizing $first $second]
        lassign [response $model $phase] ugf pm
        set pole [expr {1 / (2 * acos(-1) * [dict get $model rc] * [dict get $model c1])}]
        lappend result [dict create where $where ugf $ugf pm $pm pole $pole]
    }
    return $result
}

proc lathe::size::where_text {where} {
    lassign $where section temp vdd
    return "$section, $temp C, $vdd V"
}

# Check one pair against every row; returns the rows and the full figures
proc lathe::size::judge {config build first second {given {}}} {
    set margins [dict get $config margins]
    set sizing [pair_sizing $first $second]
    set solve [expr {$given eq {}}]
    if {!$solve} {
        set sizing $given
    }
    set typical [typical $config]
    set pairs {}
    foreach a [dict get $first results] b [dict get $second results] {
        lappend pairs [dict get $a where] $a $b
    }
    set rows {}

    # Current from vdd and into ibias
    set entries {}
    foreach {where a b} $pairs {
        lappend entries $where [expr {([dict get $a current] + [dict get $b current] + [dict get $a bias_current]) * 1e6
            + [dict get $config ibias_ua]}]
    }
    lassign [worst $entries max] where value
    lappend rows [row current_ua $value [expr {[dict get $config current_max_ua] - [dict get $margins current_ua]}] max $where]
    set currents $entries
    if {$solve && ![dict get [lindex $rows end] met]} {
        return [dict create rows $rows sizing $sizing]
    }

    # DC figures of both stages
    set dc {}
    foreach {where a b} $pairs {
        lappend dc $where [stage_figures [model $config $sizing $a $b]]
    }
    foreach {name kind bound} [list gain_db min [expr {[dict get $config gain_min_db] + [dict get $margins gain_db]}] \
            beta1 max [dict get $config beta_worst_max] beta2 max [dict get $config beta_worst_max]] {
        set entries {}
        foreach {where figures} $dc {
            lappend entries $where [dict get $figures $name]
        }
        lassign [worst $entries $kind] where value
        lappend rows [row $name $value $bound $kind $where]
    }

    # g_margin as a fraction of the node's own conductance, 1 - beta
    foreach stage {1 2} {
        set entries {}
        foreach {where figures} $dc {
            lappend entries $where [expr {1 - [dict get $figures beta$stage]}]
        }
        lassign [worst $entries min] where value
        lappend rows [row g_margin$stage $value 0 min $where]
    }

    # Headroom of every saturated device and the ibias pin, in units of 4 Vt
    set least {}
    foreach {where a b} $pairs {
        foreach entry [list $a $b] {
            dict for {device room} [dict get $entry headroom] {
                set ratio [expr {$room / (4 * [dict get $entry vt])}]
                if {$least eq {} || $ratio < [lindex $least 0]} {
                    set least [list $ratio $device $where]
                }
            }
        }
    }
    lassign $least ratio device where
    lappend rows [dict merge [row headroom_4vt $ratio 1 min $where] [dict create device $device]]
    foreach entry [lrange $rows 1 end] {
        if {$solve && ![dict get $entry met]} {
            return [dict create rows $rows sizing $sizing]
        }
    }

    # Cc, Rc and (A.12). Rc starts at 1/gmb2 (A.14) and is raised in whole
    # multiples of it, which moves the Miller zero into the left half-plane,
    # until the phase margin holds with the pole of Rc above the unity-gain
    # frequency.
    set multiples [expr {$solve ? [rc_multiples $config] : {given}}]
    foreach multiple $multiples {
        if {$solve} {
            lassign [passives_for $config $sizing $pairs $typical $multiple] sized responses
        } else {
            set sized $sizing
            set responses [responses $config $sizing $pairs]
        }
        if {![llength $responses]} {
            set l [dict get $sized cc l]
            set found [list [expr {$l < 2 ? [row cc_um $l 2 min $typical] : [row cc_um $l 30 max $typical]}]]
            break
        }
        set found {}
        foreach {name key kind bound scale} [list ugf_khz ugf min [expr {[dict get $config ugf_min_khz] + [dict get $margins ugf_khz]}] 1e-3 \
                pm_deg pm min [expr {[dict get $config pm_min_deg] + [dict get $margins pm_deg]}] 1] {
            set entries {}
            foreach entry $responses {
                lappend entries [dict get $entry where] [expr {[dict get $entry $key] * $scale}]
            }
            lassign [worst $entries $kind] where value
            lappend found [row $name $value $bound $kind $where]
        }
        set entries {}
        foreach entry $responses {
            lappend entries [dict get $entry where] [expr {[dict get $entry pole] / max([dict get $entry ugf], 1.0)}]
        }
        lassign [worst $entries min] where value
        lappend found [row rc_pole_ratio $value 1 min $where]
        if {[dict get [lindex $found 1] met] && [dict get [lindex $found 2] met]} {
            break
        }
    }
    set sizing $sized
    lappend rows {*}$found
    if {![llength $responses]} {
        return [dict create rows $rows sizing $sizing]
    }
    foreach entry $found {
        if {$solve && ![dict get $entry met]} {
            return [dict create rows $rows sizing $sizing]
        }
    }

    # Area of the drawn block
    set plan [lathe::block::plan [dict create name [dict get $config name] finger_width_um [dict get $config finger_width_um] \
        l_min_um [dict get $config l_min_um] sizing $sizing]]
    set area [lathe::block::area $plan]
    lappend rows [row area_um2 $area [expr {[dict get $config area_max_um2] - [dict get $margins area_um2]}] max $typical]

    if {$solve && ![dict get [lindex $rows end] met]} {
        return [dict create rows $rows sizing $sizing]
    }

    # Self-cascodes at three sigma of their threshold mismatch
    foreach stage {1 2} candidate [list $first $second] {
        set entries {}
        foreach negative [mismatch $config $build $candidate] {where figures} $dc {
            set node [expr {[dict get $figures margin$stage] / (1 - [dict get $figures beta$stage])}]
            lappend entries $where [expr {1 - $negative / $node}]
        }
        lassign [worst $entries min] where value
        lappend rows [row mismatch_g_margin$stage $value 0 min $where]
    }

    # Stage 2 at the ends of the swing
    set swing [swing $config $build $second]
    foreach {name kind bound} [list swing_beta max [dict get $config beta_worst_max] swing_g_margin min 0] {
        set entries {}
        foreach entry $swing {where a b} $pairs {
            foreach half [dict get $entry halves] {
                lappend entries $where [expr {$name eq "swing_beta" ? [dict get $half beta] : 1 - [dict get $half beta]}]
            }
        }
        lassign [worst $entries $kind] where value
        lappend rows [row $name $value $bound $kind $where]
    }

    return [dict create rows $rows sizing $sizing responses $responses dc $dc currents $currents \
        swing $swing area $area pairs $pairs rc_multiple $multiple]
}

# A stage of a given sizing at every point, as a candidate of the search
proc lathe::size::stage_given {config build stage sizing} {
    set results {}
    foreach where [points $config] {
        lappend results [stage_at $config $build $stage $sizing $where]
    }
    return [dict create stage $stage choice {} sizing $sizing results $results]
}

# Every figure of a given sizing, as the search judges a candidate
proc lathe::size::evaluate {config build sizing} {
    set first [stage_given $config $build 1 $sizing]
    set second [stage_given $config $build 2 $sizing]
    return [judge $config $build $first $second $sizing]
}

# Every candidate of one stage on the grid. A candidate that leaves the
# tables, shuts its window or has no balance is dropped and counted.
proc lathe::size::stage_candidates {config build stage spec} {
    variable stages
    set roles [dict get $stages $stage]
    set input [dict get $roles input]
    set load [dict get $roles load]
    set kept {}
    set dropped {}
    foreach n [dict get $spec $input fingers] {
        foreach l [dict get $spec $input l] {
            foreach m [dict get $spec $load fingers] {
                if {[catch {stage_candidate $config $build $stage [list $n $l $m]} result options]} {
                    lassign [reason $options $result] why message
                    dict lappend dropped $why [list [list $n $l $m] $message]
                } else {
                    lappend kept $result
                }
            }
        }
    }
    return [list $kept $dropped]
}

# The search: every pair of stage candidates in order of their greatest
# current, and the first that meets every row with the margins wins. The
# tests may hand in the stage candidates, as stage number and candidates.
proc lathe::size::search {config build {given {}}} {
    set spec [grid_of $config]
    set dropped {}
    set survivors {}
    foreach stage {1 2} {
        if {[dict exists $given $stage]} {
            set kept [dict get $given $stage]
            set lost {}
        } else {
            lassign [stage_candidates $config $build $stage $spec] kept lost
        }
        dict for {why entries} $lost {
            dict set dropped $stage $why $entries
        }
        if {![llength $kept]} {
            set lines {}
            dict for {why entries} $lost {
                lappend lines "[llength $entries] for $why, first [lindex $entries 0 0]: [lindex $entries 0 1]"
            }
            lathe::fail [list SIZE STAGE $stage] "no candidate of stage $stage has an operating point at every point ([join $lines {; }])"
        }
        dict set survivors $stage $kept
    }

    # Pairs in order of their greatest current over the points
    set pairs {}
    foreach first [dict get $survivors 1] {
        foreach second [dict get $survivors 2] {
            set greatest 0.0
            foreach a [dict get $first results] b [dict get $second results] {
                set greatest [expr {max($greatest, [dict get $a current] + [dict get $b current] + [dict get $a bias_current])}]
            }
            lappend pairs [list [expr {$greatest * 1e6 + [dict get $config ibias_ua]}] $first $second]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set failures {}
    set judged 0
    foreach entry $pairs {
        lassign $entry current first second
        incr judged
        set verdict [judge $config $build $first $second]
        set failed {}
        foreach row [dict get $verdict rows] {
            if {![dict get $row met]} {
                set failed $row
                break
            }
        }
        if {$failed eq {}} {
            return [dict create winner $verdict first $first second $second judged $judged \
                pairs [llength $pairs] failures $failures dropped $dropped]
        }
        dict lappend failures [dict get $failed name] [list [dict get $first choice] [dict get $second choice] $failed]
    }

    # No pair met every row: each row that stopped pairs, with its best figure
    set lines {}
    dict for {name entries} $failures {
        set best {}
        foreach item $entries {
            set row [lindex $item 2]
            if {$best eq {} || [dict get $row slack] > [dict get $best slack]} {
                set best $row
            }
        }
        lappend lines "[llength $entries] on $name (best [format %.4g [dict get $best value]] against [format %.4g [dict get $best bound]] at [where_text [dict get $best where]])"
    }
    lathe::fail {SIZE NONE} "no candidate meets every row with the configuration's margins: [join $lines {; }]"
}

# Figures of the winner at every point, for the sizing file and the report
proc lathe::size::figures {config winner} {
    set result {}
    foreach {where first second} [dict get $winner pairs] {where current} [dict get $winner currents] \
            {where dc} [dict get $winner dc] response [dict get $winner responses] swing [dict get $winner swing] {
        set swing_gain [expr {[dict get $dc gain1] * [dict get $swing gain2]}]
        lappend result $where [dict create \
            gain_db [dict get $dc gain_db] ugf_khz [expr {[dict get $response ugf] / 1e3}] \
            pm_deg [dict get $response pm] current_ua $current \
            beta1 [dict get $dc beta1] beta2 [dict get $dc beta2] \
            margin1_ns [expr {[dict get $dc margin1] * 1e9}] margin2_ns [expr {[dict get $dc margin2] * 1e9}] \
            swing_gain_db [expr {$swing_gain > 0 ? 20 * log10($swing_gain) : -999.0}] \
            swing_beta [tcl::mathfunc::max {*}[lmap half [dict get $swing halves] {dict get $half beta}]] \
            gate1 [dict get $first point gate] gate2 [dict get $second point gate] \
            stage1_ua [expr {[dict get $first current] * 1e6}] stage2_ua [expr {[dict get $second current] * 1e6}] \
            pole_khz [expr {[dict get $response pole] / 1e3}] \
            ends1 [dict get $first point ends] ends2 [dict get $second point ends]]
    }
    return $result
}

# The row that binds: the least slack relative to its bound. Cc is solved
# for the unity-gain target, so that row is met by construction and left out.
proc lathe::size::binding {rows} {
    set best {}
    foreach row $rows {
        if {[dict get $row name] eq "ugf_khz"} {
            continue
        }
        if {$best eq {} || [dict get $row slack] < [dict get $best slack]} {
            set best $row
        }
    }
    return $best
}

proc lathe::size::format_value {value} {
    return [format %.4g $value]
}

# The sizing file: the sizes that the netlist and layout steps read, and the
# predicted figures at every point
proc lathe::size::sizing_text {config build result} {
    set winner [dict get $result winner]
    set tables [lmap section [dict get $config sections] {file join [file tail $build] tables $section.tbl}]
    set lines [list "# Written by lathe-body size from configuration [dict get $config source] and the tables [join $tables {, }]"]
    lappend lines "sizing \{"
    foreach role [lathe::netlist::roles] {
        lappend lines "    [format %-4s $role] \{[dict get $winner sizing $role]\}"
    }
    lappend lines "\}"
    lappend lines "predicted \{"
    foreach {where figures} [figures $config $winner] {
        set values {}
        foreach key {gain_db ugf_khz pm_deg current_ua beta1 beta2 margin1_ns margin2_ns swing_gain_db gate1 gate2} {
            lappend values $key [format_value [dict get $figures $key]]
        }
        lappend lines "    \{$where\} \{$values\}"
    }
    lappend lines "\}"
    set bound [binding [dict get $winner rows]]
    lappend lines "binding \{name [dict get $bound name] value [format_value [dict get $bound value]] bound [format_value [dict get $bound bound]] where \{[dict get $bound where]\}\}"
    return "[join $lines \n]\n"
}

# Read a sizing file back: its sizing and its predicted figures
proc lathe::size::read_sizing {path} {
    set body [lathe::config::uncommented $path]
    if {[catch {dict size $body}] || ![dict exists $body sizing]} {
        lathe::fail [list SIZING $path] "$path is not a sizing written by lathe-body size"
    }
    return $body
}

# Worst value of each column, marked in bold in the report
proc lathe::size::marked {entries key kind} {
    set values {}
    foreach {where figures} $entries {
        lappend values $where [dict get $figures $key]
    }
    return [lindex [worst $values $kind] 1]
}

proc lathe::size::cell {value best digits} {
    set text [format %.${digits}f $value]
    return [expr {$value == $best ? "**$text**" : $text}]
}

proc lathe::size::report {config build result seconds} {
    variable stages
    set winner [dict get $result winner]
    set sizing [dict get $winner sizing]
    set entries [figures $config $winner]
    set source [dict get $config source]
    set text {}
    lappend text ".. Generated by lathe-body size (lathe::size::report) from configuration $source. Do not edit."
    lappend text "" "Sizing of [dict get $config name]" [string repeat = [string length "Sizing of [dict get $config name]"]] ""
    lappend text [join [list \
        "lathe-body size solved this sizing from the device tables of sections [join [dict get $config sections] {, }]." \
        "It searched [dict get $result pairs] pairs of stage candidates in order of their greatest current and judged [dict get $result judged] of them." \
        "The first that met every row with the margins of the configuration is the sizing below." \
        "The step took [format %.0f $seconds] s."] \n]

    # Candidates dropped
    set rows {}
    dict for {stage reasons} [dict get $result dropped] {
        dict for {why items} $reasons {
            lappend rows [list $stage $why [llength $items] [string map {* {\*}} [lindex $items 0 1]]]
        }
    }
    lappend text "" "Candidates dropped" "------------------" ""
    if {[llength $rows]} {
        lappend text "A stage candidate is dropped when a point lies outside the tables (outside), the gate window is shut (window), or no balance is found (balance)." ""
        lappend text [lathe::window::list_table {Stage Reason Candidates {First of them}} $rows]
    } else {
        lappend text "No stage candidate was dropped."
    }
    set rows {}
    dict for {name items} [dict get $result failures] {
        lappend rows [list $name [llength $items]]
    }
    lappend text "" "Of the pairs judged before the winner, each failed on the first row in the table below." ""
    if {[llength $rows]} {
        lappend text [lathe::window::list_table {Row {Pairs}} $rows]
    } else {
        lappend text "None failed."
    }

    # Sizes
    lappend text "" "Sizes" "-----" ""
    set rows {}
    foreach role [lathe::netlist::roles] {
        set sizes [dict get $sizing $role]
        switch -- [lathe::netlist::role_kind $role] {
            cap { set size "[dict get $sizes units] unit of [dict get $sizes w] x [dict get $sizes l] um" }
            res { set size "w = [dict get $sizes w] um, l = [dict get $sizes l] um" }
            default { set size "[dict get $sizes fingers] fingers, L = [dict get $sizes l] um" }
        }
        lappend rows [list [string toupper $role] [lathe::netlist::role_kind $role] $size]
    }
    lappend text [lathe::window::list_table {Role Kind Size} $rows]
    lappend text "" "The fingers of a role with halves are those of each half. Rc is [dict get $winner rc_multiple]/gmb2 at [where_text [typical $config]] in res_xhigh_po of the kit's sheet resistance, the first multiple of 1/gmb2 tried that holds the phase margin with the pole of Rc above the unity-gain frequency. Cc meets the unity-gain target with its margin at the slowest point."

    # Rows and the binding one
    lappend text "" "Rows" "----" ""
    set rows {}
    foreach row [dict get $winner rows] {
        lappend rows [list [dict get $row name] [format_value [dict get $row value]] \
            "[expr {[dict get $row kind] eq {min} ? {at least} : {at most}}] [format_value [dict get $row bound]]" \
            [where_text [dict get $row where]] [format %.3f [dict get $row slack]]]
    }
    lappend text [lathe::window::list_table {Row {Worst predicted} Bound {At} {Slack}} $rows]
    set bound [binding [dict get $winner rows]]
    lappend text "" "The bounds hold the margins of the configuration. g_margin is given as a fraction of its node's own conductance, 1 - beta, and the headroom in units of 4 Vt. The slack is relative to the bound, or the figure itself where the bound is zero. Cc is solved for the unity-gain target, so that row always ends with little slack, and the binding row is the least slack of the others. It is [dict get $bound name], at [where_text [dict get $bound where]]."

    # Figures at every point
    lappend text "" "Predicted figures" "-----------------" ""
    set best [dict create]
    foreach {key kind} {gain_db min ugf_khz min pm_deg min current_ua max beta1 max beta2 max margin1_ns min margin2_ns min swing_gain_db min} {
        dict set best $key [marked $entries $key $kind]
    }
    set rows {}
    foreach {where figures} $entries {
        lassign $where section temp vdd
        set row [list $section $temp $vdd]
        foreach {key digits} {gain_db 2 ugf_khz 1 pm_deg 1 current_ua 2 beta1 3 beta2 3 margin1_ns 1 margin2_ns 1 swing_gain_db 2} {
            lappend row [cell [dict get $figures $key] [dict get $best $key] $digits]
        }
        lappend rows $row
    }
    lappend text "The worst figure of each column is in bold. g_margin is in nS, and the swing gain has each output [format %.0f [expr {[dict get $config swing_v] * 1e3}]] mV from vcm." ""
    lappend text [lathe::window::list_table {Section {Temperature (C)} {Supply (V)} {Gain (dB)} {UGF (kHz)} {PM (deg)} {Current (uA)} {beta 1} {beta 2} {g_margin 1} {g_margin 2} {Swing gain (dB)}} $rows]

    # Gate windows
    lappend text "" "Gate windows" "------------" ""
    lappend text [join {
        "Each stage's loop sets its pfet gate where the stage balances with its outputs at vcm."
        "The table gives that gate and, at the two ends of the window, the current that the pfets of one half give against the current that its loads take, in uA."
        "A window is shut when the pfets give more than the loads take with the gate at vdd, or less with the gate at vss."
    } \n]
    lappend text ""
    set rows {}
    foreach {where figures} $entries {
        lassign $where section temp vdd
        set row [list $section $temp $vdd]
        foreach stage {1 2} {
            set ends [dict get $figures ends$stage]
            lappend row [format %.3f [dict get $figures gate$stage]] \
                "[format %.2f [expr {[dict get $ends ceiling given] * 1e6}]] / [format %.2f [expr {[dict get $ends ceiling taken] * 1e6}]]" \
                "[format %.3f [expr {[dict get $ends floor given] * 1e6}]] / [format %.2f [expr {[dict get $ends floor taken] * 1e6}]]"
        }
        lappend rows $row
    }
    lappend text [lathe::window::list_table {Section {Temperature (C)} {Supply (V)} {vbp1 (V)} {Stage 1 at vss} {Stage 1 at vdd} {vbp2 (V)} {Stage 2 at vss} {Stage 2 at vdd}} $rows]
    lappend text ""
    return [join $text \n]
}

# The step: search, then write the sizing and its report
proc lathe::size::write {config build} {
    check_targets $config [dict get $config source]
    set start [clock milliseconds]
    set result [search $config $build]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set folder [file join $build [dict get $config name]]
    set path [file join $folder sizing.tcl]
    lathe::write_file $path [sizing_text $config $build $result]
    set report [file join $folder sizing.rst]
    lathe::write_file $report [report $config $build $result $seconds]
    return [list $path $report]
}
