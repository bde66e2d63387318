# The layout step: a Magic script that draws the input pairs and the block

namespace eval lathe::layout {
    variable generator sky130::sky130_fd_pr__pfet_01v8_lvt

    # Side and number of each half and dummy in the row, from the left
    variable row {dummy 1 a 1 b 1 b 2 a 2 dummy 2}

    # Geometry of Magic's sky130 pfet generator with its n-tap ring, in um, from
    # the ruleset in the kit's sky130A.tcl. draw.tcl stops if a drawn ring differs.
    variable pitch_extra 0.29
    variable ring_extra_x 1.14
    variable ring_extra_y 1.66
    variable gate_contact 0.32
    variable tap_half 0.085
    variable well_surround 0.18
    variable strip_half 0.115

    # Spacings of our own, in um. Wells on different nets keep nwell.2a apart,
    # and the substrate ring keeps more than the 0.13 um of psd to nwell.
    variable well_spacing 1.27
    variable guard_width 0.34
    variable guard_to_well 0.2
    variable via 0.26
    variable via_margin 0.2
    variable strip_end 0.05
    variable track_gap 0.2
    variable track_max 0.5
    variable strap_inset 0.3
    variable link_width 0.3
    variable bar_half 0.2
    variable label_length 0.5

    # End of draw.tcl, which fails Magic on the first error
    variable closing {
# Magic writes the xhigh_po marker of a resistor only into the first GDS of a
# session that holds it, so each block is drawn in a Magic run of its own
set cells {@CELLS@}
if {[info exists env(LATHE_CELLS)]} {
    set cells $env(LATHE_CELLS)
}
foreach cell $cells {
    if {[catch {draw_$cell} message]} {
        puts stderr "Error: $cell: $message"
        exit 1
    }
}
puts "draw.tcl: drew $cells"
quit -noprompt
}

    # Procedures of draw.tcl, in um
    variable preamble {
drc off
units internal
snap internal

namespace eval draw {
    variable tracks {}
    variable gates {}
}

proc area {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# The cell is made in memory first, so that load never reads an old .mag
proc start {cell tracks gates} {
    set draw::tracks $tracks
    set draw::gates $gates
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell exists before it is drawn"
    }
    cellname create $cell
    load $cell
}

# The generator puts the lower left of the tap ring on the lower left of the box
proc device {name fingers l w x y width height} {
    transistor @GENERATOR@ $name $fingers $l $w $x $y $width $height
}

# Any generated device, with the lower left of its tap ring (or of a MIM's
# fixed box) on x and y
proc generate {generator name x y width height args} {
    area $x $y $x $y
    magic::gencell $generator $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set drawn [list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
    if {abs([lindex $drawn 0] - $width) > 0.001 || abs([lindex $drawn 1] - $height) > 0.001} {
        error "the generator drew $name [join $drawn { by }] um, not $width by $height um"
    }
}

proc transistor {generator name fingers l w x y width height} {
    generate $generator $name $x $y $width $height w $w l $l nf $fingers m 1 \
        guard 1 full_metal 1 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 \
        viagt 100 viagb 100 viagl 0 viagr 0
}

proc resistor {generator name length segments x y width height} {
    generate $generator $name $x $y $width $height w 0.35 l $length nx $segments \
        snake 1 guard 1 full_metal 1
}

proc capacitor {generator name w l x y width height} {
    generate $generator $name $x $y $width $height w $w l $l
}

proc subcell {cell x y} {
    area $x $y $x $y
    getcell $cell
    identify ${cell}_0
}

# Metal 1 and via1 over a track between y1 and y2. Metal 1 runs 0.03 um past
# the via along its wire, so that via.5a holds wherever the cuts fall.
proc contact {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

proc via {x net} {
    contact $x {*}[dict get $draw::tracks $net]
}

# One finger: its piece of both gate bars and the vias of its source and drain
proc finger {name source drain track} {
    set x1 [expr {min($source, $drain)}]
    set x2 [expr {max($source, $drain)}]
    foreach row $draw::gates {
        rect m1 $x1 [lindex $row 0] $x2 [lindex $row 1]
    }
    via $source vdd
    via $drain $track
}

proc strap {instance net x1 y1 x2 y2} {
    select cell $instance
    lassign [box values] left bottom right top
    select clear
    area $x1 $y1 $x2 $y2
    lassign [box values] low_x low_y high_x high_y
    if {$low_x < $left || $high_x > $right || $low_y < $bottom || $high_y > $top} {
        error "the strap of $instance to $net lies outside it"
    }
    rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    rect via1 $x1 $y1 $x2 $y2
}

# Substrate ring: contacts stop short of the corners, where two rows of cuts would crowd
proc guard {x1 y1 x2 y2} {
    set band @GUARD@
    foreach layer {psd li m1} {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]
        rect $layer $x1 [expr {$y2 - $band}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $band}] $y2
        rect $layer [expr {$x2 - $band}] $y1 $x2 $y2
    }
    set inset [expr {$band + 0.1}]
    set low [expr {($band - 0.17) / 2}]
    set high [expr {$low + 0.17}]
    foreach contact {psc mcon} {
        rect $contact [expr {$x1 + $inset}] [expr {$y1 + $low}] [expr {$x2 - $inset}] [expr {$y1 + $high}]
        rect $contact [expr {$x1 + $inset}] [expr {$y2 - $high}] [expr {$x2 - $inset}] [expr {$y2 - $low}]
        rect $contact [expr {$x1 + $low}] [expr {$y1 + $inset}] [expr {$x1 + $high}] [expr {$y2 - $inset}]
        rect $contact [expr {$x2 - $high}] [expr {$y1 + $inset}] [expr {$x2 - $low}] [expr {$y2 - $inset}]
    }
}

proc pin {name index use layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class inout
    port use $use
}

# The LEF is an abstract: the port labels as pins, everything else obstruction
proc finish {cell} {
    gds write $cell
    lef write $cell -hide
}
}
}

# Coordinates go to Magic on its 5 nm grid
proc lathe::layout::grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc lathe::layout::even_grid {value} {
    return [expr {abs($value * 100 - round($value * 100)) < 1e-6}]
}

proc lathe::layout::box {x1 y1 x2 y2} {
    return [lmap value [list $x1 $y1 $x2 $y2] {grid $value}]
}

# Ring of one generated device measured between the centre lines of its taps
proc lathe::layout::ring {fingers l w} {
    variable pitch_extra
    variable ring_extra_x
    variable ring_extra_y
    return [list [expr {$fingers * ($l + $pitch_extra) + $ring_extra_x}] \
        [expr {$w + $ring_extra_y}]]
}

# Everything one pair needs, in um, with the origin at the lower left of its guard ring
proc lathe::layout::plan {config pair} {
    variable row
    variable pitch_extra
    variable gate_contact
    variable tap_half
    variable well_surround
    variable strip_half
    variable well_spacing
    variable guard_width
    variable guard_to_well
    variable via
    variable via_margin
    variable strip_end
    variable track_gap
    variable track_max
    variable strap_inset
    variable link_width
    variable bar_half
    variable label_length

    # Sizes
    set role [dict get $lathe::netlist::pairs $pair role]
    lathe::netlist::check_device $config $role
    set fingers [dict get $config sizing $role fingers]
    if {$fingers % 2} {
        lathe::fail [list CONFIG sizing $role fingers] "sizing of '$role' has $fingers fingers, which do not split into two halves"
    }
    set half [expr {$fingers / 2}]
    set l [dict get $config sizing $role l]
    set w [dict get $config finger_width_um]
    if {![even_grid $l]} {
        lathe::fail [list CONFIG sizing $role l] "sizing of '$role' has l = $l um, not a multiple of 10 nm, so the generator cannot centre a finger on the 5 nm grid"
    }
    if {![even_grid $w]} {
        lathe::fail [list CONFIG finger_width_um] "finger_width_um is $w um, not a multiple of 10 nm, so the generator cannot centre a finger on the 5 nm grid"
    }
    set pitch [expr {$l + $pitch_extra}]

    # Heights of the rings, the gate bars and the three tracks over the diffusion
    set well_edge [expr {$tap_half + $well_surround}]
    lassign [ring 1 $l $w] -> ring_height
    set bottom [expr {$guard_width + $guard_to_well + $well_edge}]
    set centre [expr {$bottom + $ring_height / 2.0}]
    set top [expr {$bottom + $ring_height}]
    set height [expr {$top + $well_edge + $guard_to_well + $guard_width}]
    set gate_near [expr {$w / 2.0 + $gate_contact - $strip_half}]
    set gate_far [expr {$w / 2.0 + $gate_contact + $strip_half}]
    set gate_rows [list [list [expr {$centre + $gate_near}] [expr {$centre + $gate_far}]] \
        [list [expr {$centre - $gate_far}] [expr {$centre - $gate_near}]]]
    # Round a track that fills its room exactly up before the floor, or 1.28 um
    # fingers come out one grid step short of three 0.26 um tracks
    set track [expr {min($track_max, floor(($w - 2 * $strip_end - 2 * $track_gap) / 3 * 200 + 1e-6) / 200.0)}]
    if {$track < $via} {
        lathe::fail [list CONFIG finger_width_um] "fingers of $w um leave no room for three tracks of $via um"
    }
    set inner [expr {$track / 2}]
    set outer [expr {$inner + $track_gap}]
    set tracks [dict create \
        drain_a [list [expr {$centre + $outer}] [expr {$centre + $outer + $track}]] \
        vdd [list [expr {$centre - $inner}] [expr {$centre + $inner}]] \
        drain_b [list [expr {$centre - $outer - $track}] [expr {$centre - $outer}]]]

    # Devices from left to right, named as in the schematic
    lassign [lathe::netlist::halves $role] name_a -> name_b
    set names [dict create a $name_a b $name_b dummy [string toupper $role]D]
    set ring_gap [expr {$well_spacing + 2 * $well_edge}]
    set x [expr {$guard_width + $guard_to_well + $well_edge}]
    set devices {}
    foreach {side number} $row {
        set name [dict get $names $side]
        if {$side eq "dummy"} {
            set count 1
            set first 1
            set name $name$number
            set instance $name
            set drain vdd
        } else {
            set count $half
            set first [expr {($number - 1) * $half + 1}]
            set instance ${name}_half$number
            set drain drain_$side
        }
        lassign [ring $count $l $w] ring_width
        set middle [expr {$x + $ring_width / 2.0}]
        set strips {}
        for {set j 0} {$j <= $count} {incr j} {
            lappend strips [expr {$middle + ($j - $count / 2.0) * $pitch}]
        }
        dict set devices $side$number [dict create side $side name $name instance $instance \
            fingers $count first $first drain $drain strips $strips \
            left $x right [expr {$x + $ring_width}]]
        set x [expr {$x + $ring_width + $ring_gap}]
    }
    set width [expr {$x - $ring_gap + $well_edge + $guard_to_well + $guard_width}]

    # Fingers alternate, with their sources on the even strips as in the schematic
    set finger_lines {}
    dict for {place device} $devices {
        set strips [dict get $device strips]
        for {set k 1} {$k <= [dict get $device fingers]} {incr k} {
            set source [lindex $strips [expr {$k % 2 ? $k - 1 : $k}]]
            set drain [lindex $strips [expr {$k % 2 ? $k : $k - 1}]]
            set name [dict get $device name]_[expr {[dict get $device first] + $k - 1}]
            lappend finger_lines [list $name $source $drain [dict get $device drain]]
        }
    }

    # Tracks reach past their outermost vias
    set spans [dict create]
    foreach finger $finger_lines {
        lassign $finger name source drain net
        foreach {x track} [list $source vdd $drain $net] {
            if {![dict exists $spans $track]} {
                dict set spans $track [list $x $x]
            }
            lassign [dict get $spans $track] low high
            dict set spans $track [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    set overhang [expr {$via / 2 + $via_margin}]
    set wires {}
    foreach net {drain_a vdd drain_b} {
        lassign [dict get $spans $net] x1 x2
        lassign [dict get $tracks $net] y1 y2
        lappend wires [list $net m2 [expr {$x1 - $overhang}] $y1 [expr {$x2 + $overhang}] $y2]
    }

    # Gate bars across the halves, linked in each gap between them
    set halves {a1 b1 b2 a2}
    set gate_left [lindex [dict get $devices a1 strips] 0]
    set gate_right [lindex [dict get $devices a2 strips] end]
    foreach gate_row $gate_rows {
        lassign $gate_row y1 y2
        lappend wires [list gate m1 $gate_left $y1 $gate_right $y2]
    }
    set links {}
    foreach left [lrange $halves 0 end-1] right [lrange $halves 1 end] {
        set middle [expr {([dict get $devices $left right] + [dict get $devices $right left]) / 2.0}]
        lappend links [list [expr {$middle - $link_width / 2}] [lindex $gate_rows 1 0] \
            [expr {$middle + $link_width / 2}] [lindex $gate_rows 0 1]]
    }

    # Well bars over the ring lines, a above and b below, and a strap on each half's ring
    set lines [dict create a $top b $bottom]
    set bars {}
    foreach {side first last} {a a1 a2 b b1 b2} {
        set line [dict get $lines $side]
        dict set bars well_$side [list [dict get $devices $first left] [expr {$line - $bar_half}] \
            [dict get $devices $last right] [expr {$line + $bar_half}]]
    }
    set straps {}
    foreach place $halves {
        set device [dict get $devices $place]
        set side [dict get $device side]
        set line [dict get $lines $side]
        lappend straps [list [dict get $device instance] well_$side \
            [expr {[dict get $device left] + $strap_inset}] [expr {$line - $via / 2}] \
            [expr {[dict get $device right] - $strap_inset}] [expr {$line + $via / 2}]]
    }

    # Dummies: gate, diffusion and ring on one piece of metal
    set blocks {}
    foreach place {dummy1 dummy2} {
        set strips [dict get $devices $place strips]
        lappend blocks [list [expr {[lindex $strips 0] - $strip_half}] [expr {$bottom - $strip_half}] \
            [expr {[lindex $strips end] + $strip_half}] [expr {$top + $strip_half}]]
    }

    # Ports in the schematic's order, each at the left end of its wire
    set ends [dict create vss [list m1 0 [expr {($height - $label_length) / 2}] \
        $guard_width [expr {($height + $label_length) / 2}]]]
    foreach wire $wires {
        lassign $wire net layer x1 y1 x2 y2
        dict set ends $net [list $layer $x1 $y1 [expr {$x1 + $label_length}] $y2]
    }
    set link [lindex $links [expr {[llength $links] / 2}]]
    dict set ends gate [list m1 [lindex $link 0] [lindex $gate_rows 0 0] [lindex $link 2] [lindex $gate_rows 0 1]]
    dict for {net bar} $bars {
        lassign $bar x1 y1 x2 y2
        dict set ends $net [list m2 $x1 $y1 [expr {$x1 + $label_length}] $y2]
    }
    set labels {}
    set index 0
    foreach port $lathe::netlist::pair_ports {
        set use signal
        if {$port in {vdd vss}} {
            set use [dict get {vdd power vss ground} $port]
        }
        lappend labels [list $port [incr index] $use {*}[dict get $ends $port]]
    }

    return [dict create cell $pair role $role l $l w $w half $half \
        width $width height $height bottom $bottom ring_height $ring_height \
        devices $devices fingers $finger_lines tracks $tracks gate_rows $gate_rows \
        wires $wires links $links bars $bars straps $straps blocks $blocks labels $labels]
}

# The Magic commands that draw one pair
proc lathe::layout::pair_script {plan} {
    set cell [dict get $plan cell]
    set l [grid [dict get $plan l]]
    set w [grid [dict get $plan w]]
    set tracks [dict map {net span} [dict get $plan tracks] {lmap y $span {grid $y}}]
    set gates [lmap row [dict get $plan gate_rows] {lmap y $row {grid $y}}]
    set lines [list "proc draw_$cell {} {" "    start $cell {$tracks} {$gates}"]

    lappend lines "" "    # Devices: instance, fingers, l, w, lower left and size of the tap ring"
    set bottom [grid [dict get $plan bottom]]
    set ring_height [grid [dict get $plan ring_height]]
    dict for {place device} [dict get $plan devices] {
        set left [dict get $device left]
        set ring_width [grid [expr {[dict get $device right] - $left}]]
        lappend lines "    device [dict get $device instance] [dict get $device fingers] $l $w [grid $left] $bottom $ring_width $ring_height"
    }

    lappend lines "" "    # Tracks, gate bars and the gate links between halves"
    foreach wire [dict get $plan wires] {
        lassign $wire net layer x1 y1 x2 y2
        lappend lines "    rect $layer [box $x1 $y1 $x2 $y2]"
    }
    foreach link [dict get $plan links] {
        lappend lines "    rect m1 [box {*}$link]"
    }

    lappend lines "" "    # Fingers: name, source strip, drain strip, drain track"
    foreach finger [dict get $plan fingers] {
        lassign $finger name source drain net
        lappend lines "    finger $name [grid $source] [grid $drain] $net"
    }

    lappend lines "" "    # Well bars and the straps of the n-tap rings"
    dict for {net bar} [dict get $plan bars] {
        lappend lines "    rect m2 [box {*}$bar]"
    }
    foreach strap [dict get $plan straps] {
        lassign $strap instance net x1 y1 x2 y2
        lappend lines "    strap $instance $net [box $x1 $y1 $x2 $y2]"
    }

    lappend lines "" "    # Dummies on vdd"
    foreach block [dict get $plan blocks] {
        lappend lines "    rect m1 [box {*}$block]"
    }

    lappend lines "" "    # Guard ring"
    lappend lines "    guard [box 0 0 [dict get $plan width] [dict get $plan height]]"

    lappend lines "" "    # Ports"
    foreach label [dict get $plan labels] {
        lassign $label port index use layer x1 y1 x2 y2
        lappend lines "    pin $port $index $use $layer [box $x1 $y1 $x2 $y2]"
    }
    lappend lines "" "    finish $cell" "}"
    return [join $lines \n]
}

# Cells that draw.tcl draws, subcells first
proc lathe::layout::cells {config} {
    set cell [dict get $config name]
    return [list {*}[lathe::netlist::pair_cells] $cell ${cell}_cm_open]
}

# The whole of draw.tcl
proc lathe::layout::script {config} {
    variable generator
    variable preamble
    variable closing
    variable guard_width
    set cells [cells $config]
    set text "# [join $cells {, }] written by lathe-body from configuration [dict get $config source]\n"
    append text [string map [list @GENERATOR@ $generator @GUARD@ $guard_width] $preamble]
    foreach pair [lathe::netlist::pair_cells] {
        append text \n [pair_script [plan $config $pair]] \n
    }
    foreach open {0 1} {
        append text \n [lathe::block::script [lathe::block::plan $config $open]] \n
    }
    append text [string map [list @CELLS@ $cells] $closing]
    return $text
}

proc lathe::layout::write {config build} {
    set path [file join $build [dict get $config name] draw.tcl]
    lathe::write_file $path [script $config]
    return [list $path]
}
