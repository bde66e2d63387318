# Guard-ring check of the input pairs, run by batch Magic in a folder of its own

namespace eval rings {
    # Reach of the ring, in um
    variable reach 2.0

    # Cuts read back from GDS stand apart by their spacing, 0.17 um for licon and
    # 0.19 um for mcon, so a row of cuts has gaps that a drawn strip does not.
    # A missing cut leaves a gap of at least 0.51 um.
    variable contact_gap 0.25

    # Bands and contact rows
    variable bands {psd *psd li *li m1 *m1}
    variable contacts {psc psc mcon mcon}

    # Scratch files in the run folder
    variable messages rings_read.txt
    variable flat rings_flat
}

proc rings::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc rings::internal {microns} {
    return [expr {round($microns * [magic::u2i 1])}]
}

proc rings::microns {value} {
    return [format %.3f [magic::i2u $value]]
}

proc rings::types {pattern} {
    set types [tech layers $pattern]
    if {$types eq ""} {
        error "Magic knows no layer $pattern"
    }
    return $types
}

proc rings::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic reports a broken GDS file but reads what it can, so its messages decide
proc rings::read_layout {path cell} {
    variable messages
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read layout $path"
    }
    file delete $messages
    gds warning redirect $messages
    gds read $path
    gds warning default
    if {![file exists $messages]} {
        error "Magic wrote no $messages in [pwd]"
    }
    set text [string trim [read_file $messages]]
    if {[regexp {reading cell "([^"]*)" \(byte position (\d+)\)} $text -> broken position]} {
        error "Magic could not read $path: error in cell $broken at byte $position"
    }
    if {$text ne ""} {
        error "Magic could not read $path: [lindex [split $text \n] 0]"
    }
    if {[cellname list exists $cell] eq "0"} {
        error "layout $path has no cell $cell"
    }
    load $cell
}

# Magic only prints a failed selection, so the selected name is compared.
# The box then holds the instance in the coordinates of the loaded cell.
proc rings::select_instance {path} {
    select clear
    select cell $path
    if {[instance list self] ne [lindex [split $path /] end]} {
        error "Magic could not select instance $path"
    }
}

# Paths of the instances under cell whose names start with prefix, not
# followed by a digit, so that M1 does not take M12
proc rings::devices {cell path prefix} {
    set found {}
    set length [string length $prefix]
    foreach name [cellname list childinst $cell] {
        set child [expr {$path eq "" ? $name : "$path/$name"}]
        if {[string equal -length $length $prefix $name]
                && ![string is digit -strict [string index $name $length]]} {
            lappend found $child
            continue
        }
        select_instance $child
        lappend found {*}[devices [instance list celldef] $child $prefix]
    }
    return $found
}

proc rings::bounds {paths} {
    set bounds {}
    foreach path $paths {
        select_instance $path
        lassign [box values] x1 y1 x2 y2
        if {$bounds eq ""} {
            set bounds [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $bounds left bottom right top
        set bounds [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
            [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
    }
    select clear
    return $bounds
}

# Flattened rectangles by type
proc rings::shapes {cell wanted} {
    variable flat
    file delete $flat.mag
    load $cell
    flatten -nolabels $flat
    if {[cellname list exists $flat] eq "0"} {
        error "Magic did not flatten $cell"
    }
    load $flat
    save $flat
    if {![file readable $flat.mag]} {
        error "Magic did not write $flat.mag"
    }

    set shapes [dict create]
    set type ""
    foreach line [split [read_file $flat.mag] \n] {
        if {[string equal -length 5 "rect " $line]} {
            if {$type ne ""} {
                dict lappend shapes $type [lrange $line 1 4]
            }
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set type [tech layers $section]
            if {$type ni $wanted} {
                set type ""
            }
        }
    }
    return $shapes
}

# Rectangles around the devices, clipped to the window unless clip is 0
proc rings::layer {shapes types window bounds {clip 1}} {
    lassign $window left bottom right top
    lassign $bounds x1 y1 x2 y2
    set rects {}
    foreach type $types {
        if {![dict exists $shapes $type]} {
            continue
        }
        foreach rect [dict get $shapes $type] {
            lassign $rect from_x from_y to_x to_y
            if {$to_x <= $left || $from_x >= $right || $to_y <= $bottom || $from_y >= $top
                    || ($from_x >= $x1 && $to_x <= $x2 && $from_y >= $y1 && $to_y <= $y2)} {
                continue
            }
            if {!$clip} {
                lappend rects $rect
                continue
            }
            lappend rects [list [expr {max($from_x, $left)}] [expr {max($from_y, $bottom)}] \
                [expr {min($to_x, $right)}] [expr {min($to_y, $top)}]]
        }
    }
    return $rects
}

# Where the outside reaches bounds between rects, as the side of bounds and the
# middle of the last open cell before it, or nothing when rects close a ring.
# The window is cut into cells on every edge and flooded from its border.
proc rings::opening {rects window bounds} {
    lassign $window left bottom right top
    lassign $bounds x1 y1 x2 y2
    set x_edges [list $left $right $x1 $x2]
    set y_edges [list $bottom $top $y1 $y2]
    foreach rect $rects {
        lassign $rect from_x from_y to_x to_y
        lappend x_edges $from_x $to_x
        lappend y_edges $from_y $to_y
    }
    set x_edges [lsort -integer -unique $x_edges]
    set y_edges [lsort -integer -unique $y_edges]
    set index 0
    foreach x $x_edges {
        set column_of($x) $index
        incr index
    }
    set index 0
    foreach y $y_edges {
        set row_of($y) $index
        incr index
    }
    set columns [expr {[llength $x_edges] - 1}]
    set rows [expr {[llength $y_edges] - 1}]

    # Cells: 0 open, 1 covered, 2 devices, 3 reached
    set cells [lrepeat [expr {$columns * $rows}] 0]
    for {set i $column_of($x1)} {$i < $column_of($x2)} {incr i} {
        for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
            lset cells [expr {$i * $rows + $j}] 2
        }
    }
    foreach rect $rects {
        lassign $rect from_x from_y to_x to_y
        for {set i $column_of($from_x)} {$i < $column_of($to_x)} {incr i} {
            for {set j $row_of($from_y)} {$j < $row_of($to_y)} {incr j} {
                set cell [expr {$i * $rows + $j}]
                if {[lindex $cells $cell] == 0} {
                    lset cells $cell 1
                }
            }
        }
    }

    # Flood from the border
    set queue {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1} {
                continue
            }
            set cell [expr {$i * $rows + $j}]
            if {[lindex $cells $cell] == 0} {
                lset cells $cell 3
                lappend queue $cell
            }
        }
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        set i [expr {$cell / $rows}]
        set j [expr {$cell % $rows}]
        foreach {step_i step_j side} {1 0 left -1 0 right 0 1 bottom 0 -1 top} {
            set next_i [expr {$i + $step_i}]
            set next_j [expr {$j + $step_j}]
            if {$next_i < 0 || $next_i >= $columns || $next_j < 0 || $next_j >= $rows} {
                continue
            }
            set next [expr {$next_i * $rows + $next_j}]
            switch -- [lindex $cells $next] {
                0 {
                    lset cells $next 3
                    lappend queue $next
                }
                2 {
                    set x [expr {([lindex $x_edges $i] + [lindex $x_edges $i+1]) / 2}]
                    set y [expr {([lindex $y_edges $j] + [lindex $y_edges $j+1]) / 2}]
                    return [list $side $x $y]
                }
            }
        }
    }
    return {}
}

# Widest uncovered stretch, as {width from to}
proc rings::widest_gap {pieces low high} {
    set widest [list 0 $low $low]
    set cursor $low
    foreach piece [lsort -integer -index 0 $pieces] {
        lassign $piece start end
        set stop [expr {min($start, $high)}]
        if {$stop - $cursor > [lindex $widest 0]} {
            set widest [list [expr {$stop - $cursor}] $cursor $stop]
        }
        set cursor [expr {max($cursor, $end)}]
        if {$cursor >= $high} {
            return $widest
        }
    }
    if {$high - $cursor > [lindex $widest 0]} {
        set widest [list [expr {$high - $cursor}] $cursor $high]
    }
    return $widest
}

# The widest gap of the contact row nearest the devices on one side, as
# {width from to}. Rows that span less than half the side are taken for other
# contacts, and rows further out for the ring of a neighbour.
proc rings::side_gap {rects bounds side} {
    variable reach
    set margin [internal $reach]
    lassign $bounds x1 y1 x2 y2
    set pieces {}
    foreach rect $rects {
        lassign $rect from_x from_y to_x to_y
        switch -- $side {
            bottom { set near [expr {$to_y <= $y1 && $from_y >= $y1 - $margin}] }
            top { set near [expr {$from_y >= $y2 && $to_y <= $y2 + $margin}] }
            left { set near [expr {$to_x <= $x1 && $from_x >= $x1 - $margin}] }
            right { set near [expr {$from_x >= $x2 && $to_x <= $x2 + $margin}] }
        }
        if {!$near} {
            continue
        }
        if {$side in {bottom top}} {
            lappend pieces [list $from_x $to_x $from_y $to_y]
        } else {
            lappend pieces [list $from_y $to_y $from_x $to_x]
        }
    }

    if {$side in {bottom top}} {
        lassign [list $x1 $x2] low high
    } else {
        lassign [list $y1 $y2] low high
    }
    set lines [lsort -integer -unique [lmap piece $pieces {lindex $piece 2}]]
    if {$side in {bottom left}} {
        set lines [lreverse $lines]
    }
    foreach line $lines {
        set crossing {}
        set first $high
        set last $low
        foreach piece $pieces {
            lassign $piece start end across_from across_to
            if {$across_from <= $line && $line < $across_to && $end > $low && $start < $high} {
                lappend crossing [list $start $end]
                set first [expr {min($first, $start)}]
                set last [expr {max($last, $end)}]
            }
        }
        if {2 * (min($last, $high) - max($first, $low)) >= $high - $low} {
            return [widest_gap $crossing $low $high]
        }
    }
    return {}
}

# Faults of one ring
proc rings::faults {shapes bounds} {
    variable reach
    variable contact_gap
    variable bands
    variable contacts
    set margin [internal $reach]
    lassign $bounds x1 y1 x2 y2
    set window [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]

    # Contacts are not clipped, so that side_gap drops a row whose cuts cross
    # the reach. A clipped cut would count as a sliver at the reach.
    set layers [dict create]
    foreach {name pattern} $bands {
        dict set layers $name [layer $shapes [types $pattern] $window $bounds]
    }
    foreach {name pattern} $contacts {
        dict set layers $name [layer $shapes [types $pattern] $window $bounds 0]
    }
    if {[lsort -unique [lmap rects [dict values $layers] {llength $rects}]] eq "0"} {
        return [list "no guard ring within $reach um of the devices"]
    }

    # Bands, then contacts
    set faults {}
    foreach {name pattern} $bands {
        set rects [dict get $layers $name]
        if {![llength $rects]} {
            lappend faults "no $name ring"
            continue
        }
        set opening [opening $rects $window $bounds]
        if {$opening ne ""} {
            lassign $opening side x y
            if {$side in {bottom top}} {
                lappend faults "the $name ring is open on the $side side at x = [microns $x] um"
            } else {
                lappend faults "the $name ring is open on the $side side at y = [microns $y] um"
            }
        }
    }
    if {[llength $faults]} {
        return $faults
    }
    foreach {name pattern} $contacts {
        foreach side {bottom top left right} {
            set gap [side_gap [dict get $layers $name] $bounds $side]
            if {$gap eq ""} {
                lappend faults "no $name row on the $side side"
                continue
            }
            lassign $gap width from to
            if {$width > [internal $contact_gap]} {
                set axis [expr {$side in {bottom top} ? "x" : "y"}]
                lappend faults "the $name row on the $side side has a gap from $axis = [microns $from] to [microns $to] um"
            }
        }
    }
    return $faults
}

# One line for each pair
proc rings::main {} {
    variable bands
    variable contacts
    if {[tech name] ne "sky130A"} {
        error "Magic runs technology [tech name], not sky130A"
    }
    set layout [file normalize [setting RINGS_LAYOUT]]
    set cell [setting RINGS_CELL]
    set pairs [setting RINGS_PAIRS]
    if {![string is list $pairs] || [llength $pairs] % 2 || "" in $pairs
            || [llength [lsort -unique [dict keys $pairs]]] != [llength $pairs] / 2} {
        error "RINGS_PAIRS is not a list of distinct pair names, each with an instance prefix: $pairs"
    }
    read_layout $layout $cell

    # Devices of each pair
    set found [dict create]
    foreach {pair prefix} $pairs {
        load $cell
        set paths [devices $cell "" $prefix]
        dict set found $pair [dict create count [llength $paths] bounds [bounds $paths]]
    }

    # Rings
    set wanted {}
    foreach pattern [dict values [concat $bands $contacts]] {
        lappend wanted {*}[types $pattern]
    }
    set shapes [shapes $cell $wanted]
    set failed {}
    foreach {pair prefix} $pairs {
        set count [dict get $found $pair count]
        set bounds [dict get $found $pair bounds]
        if {$count == 0} {
            set faults [list "no instance whose name starts with $prefix under $cell"]
        } else {
            set faults [faults $shapes $bounds]
        }
        if {[llength $faults]} {
            puts "rings: $pair fail: [join $faults {, }]"
            lappend failed $pair
        } else {
            puts "rings: $pair pass: $count devices in [lmap value $bounds {microns $value}] um"
        }
    }
    return $failed
}

if {[catch {rings::main} failed]} {
    puts stderr "Error: rings: $failed"
    exit 1
}
if {[llength $failed]} {
    puts stderr "Error: rings: no whole guard ring around [join $failed { and }]"
    exit 1
}
exit 0
