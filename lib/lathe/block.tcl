# The layout step for the whole block: placement in rows and routing on m3 and m4

namespace eval lathe::block {
    # Geometry of Magic's sky130 generators, in um, measured between the centre
    # lines of the tap rings. draw.tcl stops if a drawn ring differs.
    variable ring_extra_y {pfet 1.66 nfet 1.57}
    variable gate_contact {pfet 0.32 nfet 0.275}
    variable edge {pfet 0.265 nfet 0.21 res 0.21}
    variable res_pitch 0.83
    variable res_end 0.74
    variable res_head 1.905
    variable res_pad {0.565 2.16}
    variable res_ends 1.2
    variable res_bend 0.13
    variable cap_extra {1.86 0.4}
    variable cap_plate_inset 0.395

    # Spacings of our own. Footprints that hold an n-well keep nwell.2a apart.
    variable well_gap 1.27
    variable tap_gap 0.3
    variable cap_gap 1.6
    variable cap_clear 1.4
    variable strap_inset 0.3
    variable track 0.5
    variable track_offset 0.45
    variable overhang 0.33

    # Routing: m3 risers and spines, m4 buses, both on one pitch
    variable pitch 0.7
    variable wire 0.4
    variable via1 0.26
    variable via2 0.28
    variable via3 0.32
    variable via2_extra 0.085
    variable pad_offset 0.55
    variable margin 0.2
    variable spine_gap 0.5
    variable shortest 0.7
    variable cap_keep 1.25

    # Segments of each resistor's snake, which set its height
    variable snake {rc 6 rm1 48 rm2 48}

    # Rows from the bottom. A group is drawn whole in one row, and each group
    # of halves is placed A B B A. A stack puts the pieces of its roles in rows,
    # A B B A from the bottom, and the capacitors lie over the stack with its
    # risers at the left.
    variable floorplan {
        {pair input_pair_1}
        {pair input_pair_2}
        {stack m4 m4f}
        {over cc cm1 cm2}
        {stack m3 m3f mq2}
        {resistors rc rm1 rm2}
        {devices mf2}
        {devices mq1}
        {devices mb mrn md mo1 mo2}
        {devices mn1 mn2}
        {halves m7 m5}
        {devices mf1}
        {halves m8 m6}
        {devices mrp mr ms1 mp1 ms2 mp2}
    }
}

proc lathe::block::generator {kind} {
    return [dict get {
        pfet sky130::sky130_fd_pr__pfet_01v8_lvt
        nfet sky130::sky130_fd_pr__nfet_01v8_lvt
        res sky130::sky130_fd_pr__res_xhigh_po_0p35
        cap sky130::sky130_fd_pr__cap_mim_m3_1
    } $kind]
}

# Nodes of one half of a role, with the bench view's loop breaks applied
proc lathe::block::nodes {role name open} {
    return [dict get [lathe::netlist::halves $role $open] $name]
}

proc lathe::block::halves {role} {
    return [dict keys [lathe::netlist::halves $role]]
}

# One transistor of a row, with the origin at the lower left of its tap ring
proc lathe::block::transistor {config role name fingers nodes} {
    variable ring_extra_y
    variable gate_contact
    variable edge
    set kind [lathe::netlist::role_kind $role]
    set l [dict get $config sizing $role l]
    set w [dict get $config finger_width_um]
    lassign [lathe::layout::ring $fingers $l $w] width
    set height [expr {$w + [dict get $ring_extra_y $kind]}]
    return [dict create type transistor kind $kind name $name role $role fingers $fingers \
        l $l w $w nodes $nodes ring [list $width $height] edge [dict get $edge $kind] \
        size [list [expr {$width + 2 * [dict get $edge $kind]}] [expr {$height + 2 * [dict get $edge $kind]}]] \
        gate_contact [dict get $gate_contact $kind]]
}

proc lathe::block::resistor {config role name nodes} {
    variable snake
    variable res_pitch
    variable res_end
    variable res_head
    variable res_ends
    variable res_bend
    variable edge
    set segments [dict get $snake $role]
    set total [dict get $config sizing $role l]
    set w [dict get $config sizing $role w]
    if {abs($w - 0.35) > 1e-9} {
        lathe::fail [list CONFIG sizing $role w] "sizing of '$role' has w = $w um, and the layout draws res_xhigh_po at 0.35 um only"
    }

    # Extraction reports the heads and each bend of the snake as length
    set length [expr {round(($total - $res_ends - ($segments - 1) * $res_bend) / $segments * 100) / 100.0}]
    set width [expr {($segments - 1) * $res_pitch + 2 * $res_end}]
    set height [expr {$length + 2 * $res_head}]
    set margin [dict get $edge res]
    return [dict create type resistor kind res name $name role $role nodes $nodes \
        segments $segments length $length ring [list $width $height] edge $margin \
        size [list [expr {$width + 2 * $margin}] [expr {$height + 2 * $margin}]]]
}

proc lathe::block::capacitor {config role name nodes} {
    variable cap_extra
    set w [dict get $config sizing $role w]
    set l [dict get $config sizing $role l]
    lassign $cap_extra extra_x extra_y
    return [dict create type capacitor kind cap name $name role $role nodes $nodes w $w l $l \
        ring [list [expr {$w + 0.4}] [expr {$l + 0.4}]] edge 0 \
        size [list [expr {$w + $extra_x}] [expr {$l + $extra_y}]]]
}

proc lathe::block::pair {config cell} {
    set plan [lathe::layout::plan $config $cell]
    set spec [dict get $lathe::netlist::pairs $cell]
    return [dict create type pair kind pair name $cell plan $plan spec $spec edge 0 \
        size [list [dict get $plan width] [dict get $plan height]]]
}

# Fingers of each half, split into pieces of at most limit fingers
proc lathe::block::pieces {fingers limit} {
    set count [expr {($fingers + $limit - 1) / $limit}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$fingers / $count + ($i < $fingers % $count)}]
    }
    return $result
}

# Groups of items in the order of the floorplan. Items of one group share a row.
proc lathe::block::groups {config open width} {
    variable floorplan
    variable tap_gap
    set groups {}
    foreach entry $floorplan {
        set rest [lassign $entry style]
        switch -- $style {
            pair {
                lappend groups [list pair [list [pair $config [lindex $rest 0]]]]
            }
            halves {
                set items {}
                foreach role $rest {
                    set fingers [dict get $config sizing $role fingers]
                    if {$fingers % 2} {
                        lathe::fail [list CONFIG sizing $role fingers] "sizing of '$role' has $fingers fingers, which do not split into two halves"
                    }
                    lassign [halves $role] a b
                    set half [expr {$fingers / 2}]
                    foreach {name number} [list $a 1 $b 1 $b 2 $a 2] {
                        lappend items [transistor $config $role ${name}_half$number $half [nodes $role $name $open]]
                    }
                }
                lappend groups [list halves $items]
            }
            devices {
                foreach role $rest {
                    foreach name [halves $role] {
                        lappend groups [list devices [list [transistor $config $role $name \
                            [dict get $config sizing $role fingers] [nodes $role $name $open]]]]
                    }
                }
            }
            stack {
                set groups [concat $groups [stack $config $open $width $rest]]
            }
            resistors {
                set items {}
                foreach role $rest {
                    foreach name [halves $role] {
                        lappend items [resistor $config $role $name [nodes $role $name $open]]
                    }
                }
                lappend groups [list resistors $items]
            }
            over {
                set items {}
                foreach role $rest {
                    foreach name [halves $role] {
                        for {set i 1} {$i <= [dict get $config sizing $role units]} {incr i} {
                            lappend items [capacitor $config $role ${name}_$i [nodes $role $name $open]]
                        }
                    }
                }
                lappend groups [list over $items]
            }
        }
    }
    return $groups
}

# Rows of a stack. Each role is split into pieces of at most one row's width,
# and the pieces of each half go A B B A from the bottom. Where the pieces of
# all roles of one step fit one row together, they share it.
proc lathe::block::stack {config open width roles} {
    variable tap_gap
    set pieces {}
    set steps 0
    foreach role $roles {
        set pitch [expr {[dict get $config sizing $role l] + $lathe::layout::pitch_extra}]
        set limit [expr {int(($width - 1.6) / $pitch)}]
        dict set pieces $role [pieces [dict get $config sizing $role fingers] $limit]
        set steps [expr {max($steps, [llength [dict get $pieces $role]])}]
    }
    set groups {}
    for {set index 0} {$index < 2 * $steps} {incr index} {
        set step [expr {$index / 2}]
        set row {}
        set used 0
        foreach role $roles {
            set sizes [dict get $pieces $role]
            if {$step >= [llength $sizes]} {
                continue
            }
            lassign [halves $role] a b
            set name [expr {($index + 1) / 2 % 2 ? $b : $a}]
            set item [transistor $config $role ${name}_piece[expr {$step + 1}] [lindex $sizes $step] [nodes $role $name $open]]
            set span [lindex [dict get $item size] 0]
            if {[llength $row] && $used + $tap_gap + $span > $width + 1e-6} {
                lappend groups [list stack $row]
                set row {}
                set used 0
            }
            set used [expr {[llength $row] ? $used + $tap_gap + $span : $span}]
            lappend row $item
        }
        lappend groups [list stack $row]
    }
    return $groups
}

# Spacing between two footprints: n-wells and pair cells keep the well rule
proc lathe::block::gap {kinds} {
    variable well_gap
    variable tap_gap
    variable cap_gap
    if {"cap" in $kinds} {
        return $cap_gap
    }
    foreach kind $kinds {
        if {$kind in {pfet pair}} {
            return $well_gap
        }
    }
    return $tap_gap
}

# Rows of placed items. Each item gets x and y of its footprint's lower left.
proc lathe::block::rows {groups width} {
    set rows {}
    set row {}
    set used 0
    set last_kind ""
    foreach group $groups {
        lassign $group style items
        set span 0
        set previous ""
        foreach item $items {
            if {$previous ne ""} {
                set span [expr {$span + [gap [list $previous [dict get $item kind]]]}]
            }
            set span [expr {$span + [lindex [dict get $item size] 0]}]
            set previous [dict get $item kind]
        }
        set joins [expr {[llength $row] && $style ni {pair stack} && [dict get [lindex $row 0] style] ni {pair stack}}]
        if {$joins} {
            set needed [expr {$used + [gap [list $last_kind [dict get [lindex $items 0] kind]]] + $span}]
            if {$needed > $width + 1e-6} {
                set joins 0
            }
        }
        if {!$joins && [llength $row]} {
            lappend rows $row
            set row {}
            set used 0
        }
        set x [expr {[llength $row] ? $used + [gap [list $last_kind [dict get [lindex $items 0] kind]]] : 0}]
        set previous ""
        foreach item $items {
            if {$previous ne ""} {
                set x [expr {$x + [gap [list $previous [dict get $item kind]]]}]
            }
            dict set item x $x
            dict set item style $style
            lappend row $item
            set x [expr {$x + [lindex [dict get $item size] 0]}]
            set previous [dict get $item kind]
        }
        set used $x
        set last_kind $previous
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

# Terminals of a placed item: net, kind, the x range of its riser, and the
# heights of its vias. Kinds: m2 (a via2 on a track), m1 (via1, an m2 pad and
# via2), li (a resistor head), plate and top (the two plates of a MIM).
proc lathe::block::terminals {item} {
    variable track
    variable track_offset
    variable overhang
    variable strap_inset
    variable pad_offset
    variable via1
    variable via2
    variable via2_extra
    variable res_pitch
    variable res_end
    variable res_pad
    variable cap_plate_inset
    set reach [expr {$via2 / 2 + $via2_extra}]
    set pad_reach [expr {$pad_offset + $via1 / 2 + 0.06}]
    set x0 [dict get $item x]
    set y0 [dict get $item y]
    set margin [dict get $item edge]
    set left [expr {$x0 + $margin}]
    set bottom [expr {$y0 + $margin}]
    set result {}
    switch -- [dict get $item type] {
        transistor {
            lassign [dict get $item nodes] drain gate source body
            lassign [dict get $item ring] width height
            set centre [expr {$bottom + $height / 2.0}]
            set strips [strips $item]
            set first_drain [lindex $strips 1]
            set last_drain [lindex $strips [expr {[dict get $item fingers] % 2 ? [dict get $item fingers] : [dict get $item fingers] - 1}]]
            set gate_y [expr {$centre + [dict get $item w] / 2.0 + [dict get $item gate_contact]}]
            lappend result [list $body m2 [expr {$left + $strap_inset + $reach}] \
                [expr {$left + $width - $strap_inset - $reach}] $bottom $bottom]
            lappend result [list $gate m1 [expr {[lindex $strips 0] + $pad_reach}] \
                [expr {[lindex $strips end] - $reach}] $gate_y $gate_y]
            set y [expr {$centre - $track_offset - $track / 2}]
            lappend result [list $source m2 [expr {[lindex $strips 0] - $overhang + $reach}] \
                [expr {[lindex $strips end] + $overhang - $reach}] $y $y]
            set y [expr {$centre + $track_offset + $track / 2}]
            lappend result [list $drain m2 [expr {$first_drain - $overhang + $reach}] \
                [expr {$last_drain + $overhang - $reach}] $y $y]
        }
        resistor {
            lassign [dict get $item nodes] end_a end_b body
            lassign [dict get $item ring] width height
            lassign $res_pad pad_low pad_height
            set pad [expr {$bottom + $pad_low}]
            set x_a [expr {$left + $res_end}]
            set x_b [expr {$left + $width - $res_end}]
            lappend result [list $end_a li $x_a $x_a $pad $pad]
            lappend result [list $end_b li $x_b $x_b $pad $pad]
        }
        capacitor {
            lassign [dict get $item nodes] top plate
            lassign [dict get $item size] width height
            set w [dict get $item w]
            set l [dict get $item l]
            set plate_top [expr {$y0 + $height}]
            lappend result [list $top top [expr {$x0 + $cap_plate_inset + 0.5}] \
                [expr {$x0 + $w / 2}] [expr {$y0 + $l}] $plate_top]
            lappend result [list $plate plate [expr {$x0 + $w / 2 + 0.7}] \
                [expr {$x0 + $w - 1}] $plate_top $plate_top]
        }
        pair {
            set plan [dict get $item plan]
            set spec [dict get $item spec]
            set nets [dict create vdd vdd vss vss]
            foreach port {gate well_a well_b drain_a drain_b} {
                dict set nets $port [dict get $spec $port]
            }
            foreach wire [dict get $plan wires] {
                lassign $wire port layer x1 y1 x2 y2
                if {$layer eq "m2"} {
                    set y [expr {$y0 + ($y1 + $y2) / 2.0}]
                    lappend result [list [dict get $nets $port] m2 [expr {$x0 + $x1 + $reach}] \
                        [expr {$x0 + $x2 - $reach}] $y $y]
                }
            }
            dict for {port bar} [dict get $plan bars] {
                lassign $bar x1 y1 x2 y2
                set y [expr {$y0 + ($y1 + $y2) / 2.0}]
                lappend result [list [dict get $nets $port] m2 [expr {$x0 + $x1 + $reach}] \
                    [expr {$x0 + $x2 - $reach}] $y $y]
            }

            # The gate's via2 sits between the drain_a track and the well_a bar
            lassign [lindex [dict get $plan gate_rows] 0] g1 g2
            set gate_y [expr {$y0 + ($g1 + $g2) / 2.0}]
            set track_top [lindex [dict get $plan tracks] [expr {[lsearch [dict get $plan tracks] drain_a] + 1}] 1]
            set bar_bottom [lindex [dict get $plan bars] [expr {[lsearch [dict get $plan bars] well_a] + 1}] 1]
            set pad_y [expr {$y0 + ($track_top + $bar_bottom) / 2.0}]
            lassign [lindex [dict get $plan wires] [lsearch -index 0 [dict get $plan wires] gate]] -> -> gate_left -> gate_right
            lappend result [list [dict get $nets gate] m1 [expr {$x0 + $gate_left + $pad_reach}] \
                [expr {$x0 + $gate_right - $reach}] $gate_y $pad_y]

            set band [expr {$y0 + [dict get $plan height] - $lathe::layout::guard_width / 2}]
            lappend result [list vss m1 [expr {$x0 + 2}] [expr {$x0 + [dict get $plan width] - 2}] $band $band]
        }
    }
    return $result
}

# Source and drain strips of a transistor, from the left
proc lathe::block::strips {item} {
    set fingers [dict get $item fingers]
    set pitch [expr {[dict get $item l] + $lathe::layout::pitch_extra}]
    lassign [dict get $item ring] width
    set middle [expr {[dict get $item x] + [dict get $item edge] + $width / 2.0}]
    set result {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend result [expr {$middle + ($j - $fingers / 2.0) * $pitch}]
    }
    return $result
}

# Whether a row is a piece of the stack that the capacitors cover
proc lathe::block::covers {row roles} {
    if {![llength $roles] || ![llength $row]} {
        return 0
    }
    set item [lindex $row 0]
    return [expr {[dict get $item style] eq "stack" && [dict get $item role] in $roles}]
}

# Place the rows from the bottom, give each terminal its riser and each net
# its bus, and join the buses on spines at the left
proc lathe::block::plan {config {open 0}} {
    variable shortest
    variable pitch
    variable wire
    variable via3
    variable cap_keep
    variable cap_clear
    variable cap_gap
    variable tap_gap
    variable margin
    variable spine_gap
    set cell [dict get $config name]
    if {$open} {
        append cell _cm_open
    }
    set width 0
    foreach pair [lathe::netlist::pair_cells] {
        set width [expr {max($width, [dict get [lathe::layout::plan $config $pair] width])}]
    }

    # The capacitors lie over the stack that comes before them
    set over {}
    set covered {}
    set kept {}
    set stacked {}
    foreach group [groups $config $open $width] {
        lassign $group style items
        if {$style eq "over"} {
            set over $items
            set covered $stacked
            continue
        }
        if {$style eq "stack"} {
            lappend stacked {*}[lmap item $items {dict get $item role}]
        } else {
            set stacked {}
        }
        lappend kept $group
    }
    set rows [rows $kept $width]

    # Rows from the bottom, each as tall as its items or its buses
    set y 0
    set placed {}
    set buses {}
    set risers {}
    set previous {}
    set carried {}
    set floor 0
    set cover_bottom ""
    set cover_right 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set kinds [lsort -unique [lmap item $row {dict get $item kind}]]
        if {[llength $previous]} {
            set y [expr {$y + [gap [concat $previous $kinds]]}]
        }
        set y [expr {max($y, $floor)}]
        set is_covered [covers $row $covered]
        if {$is_covered && $cover_bottom eq ""} {
            set cover_bottom $y
        }
        set items {}
        set tall 0
        set row_terminals $carried
        foreach item $row {
            dict set item y $y
            lappend items $item
            set tall [expr {max($tall, [lindex [dict get $item size] 1])}]
            lappend row_terminals {*}[terminals $item]
        }

        # Risers on one pitch, from the left
        set row_terminals [lsort -real -index 2 $row_terminals]
        set last -1e9
        set assigned {}
        foreach terminal $row_terminals {
            lassign $terminal net kind low high
            set x [expr {max($low, $last + $pitch)}]
            if {$x > $high + 1e-6} {
                lathe::fail [list LAYOUT $cell riser $net] "no room for the riser of $net in a row of $cell: it needs x = [format %.3f $x] um, past [format %.3f $high] um"
            }
            lappend assigned [linsert $terminal 2 $x]
            set last $x
        }

        # One bus for each net of the row
        set nets [lsort -unique [lmap terminal $assigned {lindex $terminal 0}]]
        set bus_y [dict create]
        set index 0
        foreach net $nets {
            dict set bus_y $net [expr {$y + $margin + $wire / 2 + $index * $pitch}]
            incr index
        }
        set band_top [expr {$y + 2 * $margin + [llength $nets] * $pitch}]
        foreach terminal $assigned {
            lassign $terminal net kind x
            lappend risers [list {*}$terminal [dict get $bus_y $net]]
        }
        foreach net $nets {
            set xs [lmap terminal $assigned {expr {[lindex $terminal 0] eq $net ? [lindex $terminal 2] : [continue]}}]
            lappend buses [list $net [dict get $bus_y $net] [tcl::mathfunc::max {*}$xs]]
        }
        if {$is_covered} {
            set cover_right [expr {max($cover_right, $last + $wire / 2)}]
        }
        lappend placed {*}$items
        set y [expr {max($y + $tall, $band_top)}]
        set previous $kinds
        set carried {}

        # Capacitors over the stack, right of its risers. Their risers join the next row.
        if {$is_covered && ![covers [lindex $rows [expr {$r + 1}]] $covered]} {
            set x [expr {$cover_right + $cap_clear}]
            set cap_top 0
            foreach item $over {
                dict set item x $x
                dict set item y $cover_bottom
                dict set item style over
                lappend placed $item
                lappend carried {*}[terminals $item]
                lassign [dict get $item size] cap_width cap_height
                set x [expr {$x + $cap_width + $cap_gap}]
                set cap_top [expr {max($cap_top, $cover_bottom + $cap_height)}]
            }
            if {$x - $cap_gap > $width + 1e-6} {
                lathe::fail [list LAYOUT $cell over] "the capacitors of $cell reach x = [format %.3f [expr {$x - $cap_gap}]] um, past the row width of [format %.3f $width] um"
            }
            if {$r + 1 == [llength $rows]} {
                lathe::fail [list LAYOUT $cell over] "no row above the capacitors of $cell takes their buses"
            }
            set floor [expr {$cap_top + $cap_keep + $via3 + 2 * $margin + $tap_gap}]
        }
    }
    set top $y

    # Spines for the ports and for every net with buses in more than one row
    set ports $lathe::netlist::ports
    if {$open} {
        foreach {role nets} $lathe::netlist::loop_breaks {
            lappend ports {*}$nets
        }
    }
    set counts [dict create]
    foreach bus $buses {
        dict incr counts [lindex $bus 0]
    }
    set spined {}
    foreach net [concat $ports {n1a n1b} [lsort [dict keys $counts]]] {
        if {$net ni $spined && ([dict exists $counts $net] && ($net in $ports || $net in {n1a n1b} || [dict get $counts $net] > 1))} {
            lappend spined $net
        }
    }
    foreach port $ports {
        if {![dict exists $counts $port]} {
            lathe::fail [list LAYOUT $cell port $port] "port $port of $cell reaches no device"
        }
    }
    set spines {}
    set index 0
    foreach net $spined {
        set x [expr {-$spine_gap - $wire / 2 - $index * $pitch}]
        set ys [lmap bus $buses {expr {[lindex $bus 0] eq $net ? [lindex $bus 1] : [continue]}}]
        lappend spines [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        incr index
    }
    set left [expr {-$spine_gap - $index * $pitch - $margin}]

    # Each spine carries its net's label along its whole length
    set labels {}
    foreach spine $spines {
        lassign $spine net x low high
        set high [expr {max($high, $low + $shortest - $wire)}]
        set box [list [expr {$x - $wire / 2}] [expr {$low - $wire / 2}] [expr {$x + $wire / 2}] [expr {$high + $wire / 2}]]
        if {$net in $ports} {
            set use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
            lappend labels [list $net [expr {[lsearch -exact $ports $net] + 1}] $use {*}$box]
        } else {
            lappend labels [list $net 0 net {*}$box]
        }
    }
    set labels [lsort -integer -index 1 $labels]

    return [dict create cell $cell items $placed risers $risers buses $buses spines $spines \
        labels $labels left $left top $top width $width]
}

# The area runs to the rightmost item, which may pass the widest pair
proc lathe::block::area {plan} {
    set right [dict get $plan width]
    foreach item [dict get $plan items] {
        set right [expr {max($right, [dict get $item x] + [lindex [dict get $item size] 0])}]
    }
    return [expr {($right - [dict get $plan left]) * [dict get $plan top]}]
}

# The Magic commands of one terminal's vias and its riser up or down to its bus
proc lathe::block::terminal_lines {riser} {
    variable wire
    variable shortest
    variable cap_keep
    variable via1
    variable via2
    variable via3
    variable via2_extra
    variable pad_offset
    lassign $riser net kind x low high y1 y2 bus
    set half [expr {$wire / 2}]
    set lines {}
    switch -- $kind {
        m2 {
            lappend lines "rect via2 [box $x $y1 $via2 $via2]"
            set start $y1
        }
        m1 {
            set x1 [expr {$x - $pad_offset}]
            lappend lines "rect m1 [lathe::layout::box [expr {$x1 - 0.16}] [expr {$y1 - $via1 / 2}] [expr {$x1 + 0.16}] [expr {$y1 + 0.16}]]"
            lappend lines "rect via1 [box $x1 $y1 $via1 $via1]"
            set bottom [expr {min($y1, $y2) - 0.17}]
            set top [expr {max($y1, $y2) + 0.17}]
            lappend lines "rect m2 [lathe::layout::box [expr {$x1 - $via1 / 2 - 0.06}] $bottom [expr {$x + $via2 / 2 + $via2_extra}] $top]"
            lappend lines "rect via2 [box $x $y2 $via2 $via2]"
            set start $y2
        }
        li {
            set mcon_y [expr {$y1 + 0.285}]
            set via1_y [expr {$y1 + 1.735}]
            set via2_y [expr {$y1 + 0.735}]
            lappend lines "rect mcon [box $x $mcon_y 0.17 0.17]"
            lappend lines "rect m1 [lathe::layout::box [expr {$x - 0.145}] [expr {$mcon_y - 0.145}] [expr {$x + 0.145}] [expr {$via1_y + 0.16}]]"
            lappend lines "rect via1 [box $x $via1_y $via1 $via1]"
            lappend lines "rect m2 [lathe::layout::box [expr {$x - 0.16}] [expr {$via2_y - $via2 / 2 - $via2_extra}] [expr {$x + 0.16}] [expr {$via1_y + 0.16}]]"
            lappend lines "rect via2 [box $x $via2_y $via2 $via2]"
            set start $via2_y
        }
        plate {
            set start [expr {$y2 - 0.2}]
        }
        top {
            set via_y [expr {$y2 + $cap_keep + $via3 / 2}]
            lappend lines "rect m4 [lathe::layout::box [expr {$x - $half}] [expr {$y1 - 0.2}] [expr {$x + $half}] [expr {$via_y + $half}]]"
            lappend lines "rect via3 [box $x $via_y $via3 $via3]"
            set start $via_y
        }
    }
    set low_end [expr {min($start, $bus) - $half}]
    set high_end [expr {max($low_end + $shortest, max($start, $bus) + $half)}]
    lappend lines "rect m3 [lathe::layout::box [expr {$x - $half}] $low_end [expr {$x + $half}] $high_end]"
    lappend lines "rect via3 [box $x $bus $via3 $via3]"
    return $lines
}

# A square or oblong centred on x and y, on the grid
proc lathe::block::box {x y width height} {
    return [lathe::layout::box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# The Magic commands of one transistor: the device, its gate bar, tracks, vias and strap
proc lathe::block::transistor_lines {item} {
    variable track
    variable track_offset
    variable overhang
    variable strap_inset
    variable via1
    set grid lathe::layout::grid
    lassign [dict get $item ring] width height
    set left [expr {[dict get $item x] + [dict get $item edge]}]
    set bottom [expr {[dict get $item y] + [dict get $item edge]}]
    set centre [expr {$bottom + $height / 2.0}]
    set name [dict get $item name]
    set lines {}
    lappend lines "transistor [generator [dict get $item kind]] $name [dict get $item fingers] [$grid [dict get $item l]] [$grid [dict get $item w]] [$grid $left] [$grid $bottom] [$grid $width] [$grid $height]"

    # Gate bar over the upper gate contacts
    set strips [strips $item]
    set gate_y [expr {$centre + [dict get $item w] / 2.0 + [dict get $item gate_contact]}]
    lappend lines "rect m1 [lathe::layout::box [lindex $strips 0] [expr {$gate_y - 0.115}] [lindex $strips end] [expr {$gate_y + 0.115}]]"

    # Drain track above the centre, source track below
    set drain [list [expr {$centre + $track_offset}] [expr {$centre + $track_offset + $track}]]
    set source [list [expr {$centre - $track_offset - $track}] [expr {$centre - $track_offset}]]
    set spans {}
    for {set j 0} {$j < [llength $strips]} {incr j} {
        set x [lindex $strips $j]
        set span [expr {$j % 2 ? $drain : $source}]
        lappend lines "contact [$grid $x] [$grid [lindex $span 0]] [$grid [lindex $span 1]]"
        dict lappend spans [expr {$j % 2}] $x
    }
    foreach {parity span} [list 0 $source 1 $drain] {
        set xs [dict get $spans $parity]
        lappend lines "rect m2 [lathe::layout::box [expr {[lindex $xs 0] - $overhang}] [lindex $span 0] [expr {[lindex $xs end] + $overhang}] [lindex $span 1]]"
    }

    # Strap on the lower line of the tap ring, under a bar that holds the via2
    lappend lines "strap $name body [lathe::layout::box [expr {$left + $strap_inset}] [expr {$bottom - $via1 / 2}] [expr {$left + $width - $strap_inset}] [expr {$bottom + $via1 / 2}]]"
    lappend lines "rect m2 [lathe::layout::box [expr {$left + $strap_inset - 0.1}] [expr {$bottom - 0.2}] [expr {$left + $width - $strap_inset + 0.1}] [expr {$bottom + 0.2}]]"
    return $lines
}

proc lathe::block::script {plan} {
    variable wire
    variable via3
    variable shortest
    set grid lathe::layout::grid
    set cell [dict get $plan cell]
    set lines [list "proc draw_$cell {} {" "    start $cell {} {}"]

    lappend lines "" "    # Input pairs, transistors, resistors and capacitors"
    foreach item [dict get $plan items] {
        set x [dict get $item x]
        set y [dict get $item y]
        set margin [dict get $item edge]
        switch -- [dict get $item type] {
            pair {
                lappend lines "    subcell [dict get $item name] [$grid $x] [$grid $y]"
            }
            transistor {
                foreach line [transistor_lines $item] {
                    lappend lines "    $line"
                }
            }
            resistor {
                lassign [dict get $item ring] width height
                lappend lines "    resistor [generator res] [dict get $item name] [$grid [dict get $item length]] [dict get $item segments] [$grid [expr {$x + $margin}]] [$grid [expr {$y + $margin}]] [$grid $width] [$grid $height]"
            }
            capacitor {
                lassign [dict get $item ring] width height
                lappend lines "    capacitor [generator cap] [dict get $item name] [$grid [dict get $item w]] [$grid [dict get $item l]] [$grid $x] [$grid $y] [$grid $width] [$grid $height]"
            }
        }
    }

    lappend lines "" "    # Vias and risers of each terminal"
    foreach riser [dict get $plan risers] {
        foreach line [terminal_lines $riser] {
            lappend lines "    $line"
        }
    }

    lappend lines "" "    # Buses and spines"
    set half [expr {$wire / 2}]
    set spine_x [dict create]
    foreach spine [dict get $plan spines] {
        lassign $spine net x low high
        dict set spine_x $net $x
        set high [expr {max($high, $low + $shortest - $wire)}]
        lappend lines "    rect m3 [lathe::layout::box [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]"
    }
    foreach bus [dict get $plan buses] {
        lassign $bus net y right
        if {[dict exists $spine_x $net]} {
            set start [dict get $spine_x $net]
        } else {
            set start [tcl::mathfunc::min {*}[lmap riser [dict get $plan risers] {
                expr {[lindex $riser 0] eq $net && abs([lindex $riser end] - $y) < 1e-6 ? [lindex $riser 2] : [continue]}
            }]]
        }
        set start [expr {min($start, $right + $wire - $shortest)}]
        lappend lines "    rect m4 [lathe::layout::box [expr {$start - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]]"
        if {[dict exists $spine_x $net]} {
            lappend lines "    rect via3 [box [dict get $spine_x $net] $y $via3 $via3]"
        }
    }

    lappend lines "" "    # Ports, and the nets that benches probe"
    foreach label [dict get $plan labels] {
        lassign $label net index use x1 y1 x2 y2
        if {$index} {
            lappend lines "    pin $net $index $use m3 [lathe::layout::box $x1 $y1 $x2 $y2]"
        } else {
            lappend lines "    tag $net m3 [lathe::layout::box $x1 $y1 $x2 $y2]"
        }
    }
    lappend lines "" "    finish $cell" "}"
    return [join $lines \n]
}
