# Small pairs of pfet gencells for tests/rings.test, each top cell in its own GDS file

drc off
units internal
snap internal

proc area {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc start {cell} {
    cellname create $cell
    load $cell
}

# Two halves side by side, and the box of both in um
proc halves {prefix} {
    set x 1.0
    set boxes {}
    foreach side {a b} {
        set name ${prefix}${side}_half1
        area $x 1.0 $x 1.0
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w 1 l 0.5 nf 2 m 1 guard 1
        select cell $name
        lappend boxes [lmap value [box values] {magic::i2u $value}]
        select clear
        set x [expr {[lindex $boxes end 2] + 1.3}]
    }
    lassign [lindex $boxes 0] left bottom
    lassign [lindex $boxes end] -> -> right top
    return [list $left $bottom $right $top]
}

# A strip drawn as squares of one cut each, a pitch apart, with the given
# spaces in the middle. Magic centres the cuts of a larger contact area, which
# would move the spaces. The last square may run past the strip end by less
# than a cut, so that the row still covers the bounds.
proc cuts {contact side strip spaces} {
    lassign $strip from_x from_y to_x to_y
    set size 0.17
    set space [dict get {psc 0.17 mcon 0.19} $contact]
    if {$side in {bottom top}} {
        lassign [list $from_x $to_x] start end
    } else {
        lassign [list $from_y $to_y] start end
    }
    set middle [expr {($start + $end) / 2}]

    set position $start
    while {$position < $end} {
        if {$side in {bottom top}} {
            rect $contact $position $from_y [expr {$position + $size}] $to_y
        } else {
            rect $contact $from_x $position $to_x [expr {$position + $size}]
        }
        set step $space
        if {$position >= $middle && [llength $spaces]} {
            set spaces [lassign $spaces step]
        }
        set position [expr {$position + $size + $step}]
    }
}

# Substrate ring outside bounds, by default 0.2 um as in the layout step, or
# by distances in the order of bounds. A gap takes one contact pitch out of one
# contact strip in the middle of a side. A gap that also gives spaces draws
# that strip as single cuts instead, with those spaces in the middle.
proc ring {bounds {gap {}} {distances {0.2 0.2 0.2 0.2}}} {
    lassign $bounds left bottom right top
    lassign $distances to_left to_bottom to_right to_top
    set band 0.34
    set x1 [expr {$left - $to_left - $band}]
    set y1 [expr {$bottom - $to_bottom - $band}]
    set x2 [expr {$right + $to_right + $band}]
    set y2 [expr {$top + $to_top + $band}]
    foreach layer {psd li m1} {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]
        rect $layer $x1 [expr {$y2 - $band}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $band}] $y2
        rect $layer [expr {$x2 - $band}] $y1 $x2 $y2
    }
    set inset [expr {$band + 0.1}]
    set low [expr {($band - 0.17) / 2}]
    set high [expr {$low + 0.17}]
    set strips [dict create \
        bottom [list [expr {$x1 + $inset}] [expr {$y1 + $low}] [expr {$x2 - $inset}] [expr {$y1 + $high}]] \
        top [list [expr {$x1 + $inset}] [expr {$y2 - $high}] [expr {$x2 - $inset}] [expr {$y2 - $low}]] \
        left [list [expr {$x1 + $low}] [expr {$y1 + $inset}] [expr {$x1 + $high}] [expr {$y2 - $inset}]] \
        right [list [expr {$x2 - $high}] [expr {$y1 + $inset}] [expr {$x2 - $low}] [expr {$y2 - $inset}]]]
    foreach contact {psc mcon} {
        dict for {side strip} $strips {
            lassign $strip from_x from_y to_x to_y
            if {[lrange $gap 0 1] ne [list $contact $side]} {
                rect $contact $from_x $from_y $to_x $to_y
                continue
            }
            if {[llength $gap] > 2} {
                cuts $contact $side $strip [lrange $gap 2 end]
                continue
            }
            set pitch [dict get {psc 0.34 mcon 0.36} $contact]
            if {$side in {bottom top}} {
                set middle [expr {round(($from_x + $to_x) * 100) / 200.0}]
                rect $contact $from_x $from_y [expr {$middle - $pitch / 2}] $to_y
                rect $contact [expr {$middle + $pitch / 2}] $from_y $to_x $to_y
            } else {
                set middle [expr {round(($from_y + $to_y) * 100) / 200.0}]
                rect $contact $from_x $from_y $to_x [expr {$middle - $pitch / 2}]
                rect $contact $from_x [expr {$middle + $pitch / 2}] $to_x $to_y
            }
        }
    }
}

proc draw {} {
    foreach {cell gap} {whole {} contact_gap {psc bottom} mcon_gap {mcon right}} {
        start $cell
        ring [halves M1] $gap
        gds write $cell
    }

    # Cut spaces around the contact gap limit, read back as drawn
    foreach {cell gap} {
        psc_space_inside {psc bottom 0.245}
        psc_space_past {psc bottom 0.255}
        psc_spaces_wider_first {psc bottom 0.255 0.245}
        psc_spaces_wider_last {psc bottom 0.245 0.255}
        mcon_space_inside {mcon right 0.245}
        mcon_space_past {mcon right 0.255}
        mcon_spaces_wider_first {mcon right 0.255 0.245}
        mcon_spaces_wider_last {mcon right 0.245 0.255}
    } {
        start $cell
        ring [halves M1] $gap
        gds write $cell
    }

    # Rings around the reach. The cuts of a side lie 0.085 to 0.255 um
    # past the distance of its band.
    foreach {cell distances} {
        reach_inside {1.61 1.61 1.61 1.61}
        reach_past {2.05 2.05 2.05 2.05}
        reach_band_right {0.2 0.2 1.72 0.2}
        reach_cuts_right {0.2 0.2 1.9 0.2}
        reach_cuts_bottom {0.2 1.9 0.2 0.2}
        reach_cuts_beyond_top {0.2 0.2 0.2 1.95}
    } {
        start $cell
        ring [halves M1] {} $distances
        gds write $cell
    }

    start bare
    halves M1
    gds write bare

    # Stage 1 with its ring and stage 2 without, placed as subcells, one of them flipped
    start input_pair_1
    ring [halves M1]
    start input_pair_2
    halves M2
    start integrator_ota
    area 0 0 0 0
    getcell input_pair_1 v
    area 0 6 0 6
    getcell input_pair_2
    gds write integrator_ota

    # Two rings 0.5 um apart, the upper with a gap next to the lower ring
    start stage_1
    ring [halves M1]
    start stage_2
    ring [halves M2] {psc bottom}
    start stacked
    area 0 0 0 0
    getcell stage_1
    select cell stage_1_0
    set top [magic::i2u [lindex [box values] 3]]
    select clear
    area 0 [expr {$top + 0.5}] 0 [expr {$top + 0.5}]
    getcell stage_2
    gds write stacked
}

if {[catch draw message]} {
    puts stderr "Error: $message"
    exit 1
}
quit -noprompt
