# The tables step: gm/ID, gmb/ID and gds/ID tables of the lvt devices, and their loader

namespace eval lathe::tables {
    variable devices {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }

    # The grid of the plan. A configuration may name its own as table_grid.
    # Each axis is a list of values and {range FIRST LAST STEP} items, and
    # VGS and VDS are ranges only, which ngspice sweeps.
    variable grid {
        temp {-30 27 70}
        l {0.35 0.5 1 2 4 8}
        vbs {{range -0.30 0.45 0.05}}
        vgs {{range 0 0.65 0.025}}
        vds {{range 0.01 0.2 0.01} {range 0.25 0.65 0.05}}
    }

    # One finger as Magic's generator draws it at the end of a row
    variable finger {w 2 nf 1 ad 0.58 as 0.58 pd 4.58 ps 4.58}

    # Operating-point values of ngspice, in the device's own polarity, and how
    # the loader interpolates each: the logarithm of its size, or linearly
    variable columns {
        id log gm log gmbs log gds log vth linear ibd log ibs log gbd log gbs log
        cgg linear cgs linear cgd linear cdd linear cgb linear capbd linear capbs linear
    }

    # The temperature sense: 1 mA through 1 kOhm with tc1 = 1e-3 per degree
    variable sense_tc 1e-3

    # Loaded tables by path, and their blocks
    variable cache [dict create]
}

# Values of one axis, rounded so that equal coordinates compare equal
proc lathe::tables::axis {spec} {
    set values {}
    foreach item $spec {
        if {[lindex $item 0] eq "range"} {
            lassign $item -> first last step
            set count [expr {round(($last - $first) / $step)}]
            for {set i 0} {$i <= $count} {incr i} {
                lappend values [format %.6g [expr {$first + $i * $step}]]
            }
        } else {
            lappend values [format %.6g $item]
        }
    }
    return $values
}

proc lathe::tables::grid_of {config} {
    variable grid
    set spec $grid
    if {[dict exists $config table_grid]} {
        set spec [dict merge $spec [dict get $config table_grid]]
    }
    set result [dict create]
    foreach name {temp l vbs vgs vds} {
        dict set result $name [axis [dict get $spec $name]]
    }
    foreach name {vgs vds} {
        foreach item [dict get $spec $name] {
            if {[lindex $item 0] ne "range"} {
                lathe::fail [list CONFIG table_grid $name] "the $name axis of the table grid takes ranges only, not '$item'"
            }
        }
    }
    if {[llength [dict get $spec vgs]] != 1} {
        lathe::fail [list CONFIG table_grid vgs] "the vgs axis of the table grid is one range"
    }
    dict set result vgs_range [lrange [lindex [dict get $spec vgs] 0] 1 3]
    dict set result vds_ranges [lmap item [dict get $spec vds] {lrange $item 1 3}]
    return $result
}

proc lathe::tables::device_name {kind index} {
    return [string index $kind 0]$index
}

# The sweep deck of one kit section
proc lathe::tables::deck {config section} {
    variable devices
    variable finger
    variable columns
    set grid [grid_of $config]
    set library [lathe::model_library [dict get $config kit]]
    set lines [list "* lathe-body device tables of section $section, kit [dict get $config kit]" \
        ".lib \"$library\" $section"]

    # One finger of each type at each L, all on the same sources. The pfets
    # see the negated voltages, so every sweep runs in each device's own polarity.
    set index 0
    foreach l [dict get $grid l] {
        incr index
        dict for {kind model} $devices {
            set name X[device_name $kind $index]
            set nodes [expr {$kind eq "nfet" ? "dn gn 0 bn" : "dp gp 0 bp"}]
            lappend lines "$name $nodes $model w=[dict get $finger w] l=$l nf=[dict get $finger nf] ad=[dict get $finger ad] as=[dict get $finger as] pd=[dict get $finger pd] ps=[dict get $finger ps]"
        }
    }
    lappend lines "Vg gn 0 0" "Vd dn 0 0.1" "Vb bn 0 0" \
        "Egp gp 0 gn 0 -1" "Edp dp 0 dn 0 -1" "Ebp bp 0 bn 0 -1" \
        "It 0 tsense 1m" "Rt tsense 0 1k tc1=$lathe::tables::sense_tc"

    # Sweeps: VDS inside VGS, for each temperature and VBS
    set saved {v(tsense)}
    set count [llength [dict get $grid l]]
    for {set i 1} {$i <= $count} {incr i} {
        dict for {kind model} $devices {
            foreach {column how} $columns {
                lappend saved "@m.x[device_name $kind $i].m$model\[$column\]"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save [join $saved]"
    lappend lines "* Each temperature is set by option temp with no reset after it, because" \
        "* reset restores the deck's options and would run at 27 C"
    foreach temp [dict get $grid temp] {
        lappend lines "option temp=$temp"
        foreach vbs [dict get $grid vbs] {
            lappend lines "alter vb dc = $vbs"
            set part 0
            foreach range [dict get $grid vds_ranges] {
                incr part
                lappend lines "dc vd [join $range] vg [join [dict get $grid vgs_range]]"
                lappend lines "wrdata sweep_${temp}_${vbs}_$part.txt [join $saved]"
            }
        }
    }
    lappend lines "echo tables: done" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Columns of a wrdata file with wr_singlescale: the scale, then one per vector
proc lathe::tables::read_sweep {path count} {
    if {![file readable $path]} {
        lathe::fail [list TABLE FILE $path] "ngspice wrote no $path"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set numbers "^\\s*(?:$number\\s+)*$number\\s*\$"
    set channel [open $path r]
    set header [gets $channel]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $numbers $line]} {
            close $channel
            lathe::fail [list TABLE FILE $path] "$path: a line that is not all numbers: '[string range $line 0 60]'"
        }
        if {[llength $line] != $count + 1} {
            close $channel
            lathe::fail [list TABLE FILE $path] "$path: a line of [llength $line] values, not [expr {$count + 1}]"
        }
        lappend rows $line
    }
    close $channel
    if {![llength $rows]} {
        lathe::fail [list TABLE FILE $path] "$path holds no rows"
    }
    return $rows
}

proc lathe::tables::path {build section} {
    return [file join $build tables $section.tbl]
}

# Sweep one section in its own folder and write its table
proc lathe::tables::section {config build section} {
    variable devices
    variable columns
    variable finger
    variable sense_tc
    if {$section ni [dict get $config sections]} {
        lathe::fail [list CONFIG sections $section] "section '$section' is not one of the configuration's sections ([dict get $config sections])"
    }
    set grid [grid_of $config]
    set folder [file join $build tables $section]
    file delete -force $folder
    file mkdir $folder
    puts "lathe-body tables: section $section started"
    lathe::write_file [file join $folder sweep.sp] [deck $config $section]
    set log [lathe::ngspice $folder [file join $folder sweep.sp]]
    if {![string match "*tables: done*" $log]} {
        lathe::fail [list NGSPICE $section] "the sweep of section $section did not finish: see [file join $folder run.log]"
    }

    set names [dict keys $columns]
    set per_device [llength $names]
    set count [expr {1 + [llength [dict get $grid l]] * [dict size $devices] * $per_device}]
    set vgs [dict get $grid vgs]
    set lines [list "# lathe-body device table, section $section, written by lathe-body tables from configuration [dict get $config source]" \
        "kit [dict get $config kit]" "section $section" \
        "finger $finger" \
        "devices [dict keys $devices]"]
    foreach name {temp l vbs vgs vds} {
        lappend lines "grid $name [dict get $grid $name]"
    }
    lappend lines "columns vgs vds [join $names]"

    # One block for each device, temperature, L and VBS, VGS outside VDS
    set blocks [dict create]
    foreach temp [dict get $grid temp] {
        foreach vbs [dict get $grid vbs] {
            set part 0
            set rows {}
            foreach range [dict get $grid vds_ranges] {
                incr part
                lappend rows [read_sweep [file join $folder sweep_${temp}_${vbs}_$part.txt] $count]
            }
            set recorded [format %.2f [expr {27 + ([lindex $rows 0 0 1] - 1.0) / $sense_tc}]]
            set index 0
            foreach l [dict get $grid l] {
                set d 0
                dict for {kind model} $devices {
                    set first [expr {2 + ($index * [dict size $devices] + $d) * $per_device}]
                    set body {}
                    foreach part_rows $rows range [dict get $grid vds_ranges] {
                        set vds_count [llength [axis [list [list range {*}$range]]]]
                        if {[llength $part_rows] != $vds_count * [llength $vgs]} {
                            lathe::fail [list TABLE FILE $section] "section $section at $temp C and VBS $vbs: [llength $part_rows] points, not [expr {$vds_count * [llength $vgs]}]"
                        }
                        set k 0
                        foreach row $part_rows {
                            set g [lindex $vgs [expr {$k / $vds_count}]]
                            lappend body [list $g [lindex $row 0] {*}[lrange $row $first [expr {$first + $per_device - 1}]]]
                            incr k
                        }
                    }
                    dict lappend blocks [list $kind $temp $l] [list $vbs $recorded $body]
                    incr d
                }
                incr index
            }
        }
    }
    dict for {key entries} $blocks {
        lassign $key kind temp l
        foreach entry $entries {
            lassign $entry vbs recorded body
            lappend lines "block $kind $temp $l $vbs recorded $recorded"
            foreach row [lsort -real -index 0 [lsort -real -index 1 $body]] {
                lappend lines [join [lmap value $row {format %.6g $value}]]
            }
        }
    }
    lappend lines "end"
    set path [path $build $section]
    lathe::write_file $path "[join $lines \n]\n"
    puts "lathe-body tables: section $section ended"
    return [list $path]
}

proc lathe::tables::write {config build {sections {}}} {
    if {![llength $sections]} {
        set sections [dict get $config sections]
    }
    set written {}
    foreach section $sections {
        lappend written {*}[section $config $build $section]
    }
    return $written
}

# Open a table: read its header and find its blocks. Rows are read when a
# block is first asked for. A table for another kit is refused.
proc lathe::tables::open_table {path kit} {
    variable cache
    variable columns
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file readable $path]} {
        lathe::fail [list TABLE FILE $path 0] "no device table at $path: run the tables step"
    }
    set channel [open $path r]
    set table [dict create path $path blocks [dict create] grid [dict create]]
    set number 0
    set block ""
    set rows 0
    set ended 0
    while {[gets $channel line] >= 0} {
        incr number
        if {$ended} {
            close $channel
            lathe::fail [list TABLE FILE $path $number] "$path line $number: text after the end of the table"
        }
        set first [string index $line 0]
        if {$first eq "#"} {
            continue
        }
        if {[string match {[-0-9.]} $first]} {
            if {$block eq ""} {
                close $channel
                lathe::fail [list TABLE FILE $path $number] "$path line $number: a row before the first block"
            }
            incr rows
            continue
        }
        if {$block ne ""} {
            finish_block $table $block $rows $path $number
        }
        set block ""
        set words [split $line]
        switch -- [lindex $words 0] {
            kit - section - finger - devices - columns {
                dict set table [lindex $words 0] [lrange $words 1 end]
            }
            grid {
                dict set table grid [lindex $words 1] [lrange $words 2 end]
            }
            block {
                if {[llength $words] != 7 || [lindex $words 5] ne "recorded"} {
                    close $channel
                    lathe::fail [list TABLE FILE $path $number] "$path line $number: a block line that cannot be read: '$line'"
                }
                lassign $words -> kind temp l vbs -> recorded
                set block [list $kind [format %.6g $temp] [format %.6g $l] [format %.6g $vbs]]
                dict set table blocks $block [dict create offset [tell $channel] line $number recorded $recorded]
                set rows 0
            }
            end {
                set ended 1
            }
            default {
                close $channel
                lathe::fail [list TABLE FILE $path $number] "$path line $number: a line that cannot be read: '[string range $line 0 60]'"
            }
        }
    }
    close $channel
    if {!$ended} {
        lathe::fail [list TABLE FILE $path $number] "$path is truncated at line $number: it has no end line"
    }
    foreach key {kit section columns} {
        if {![dict exists $table $key]} {
            lathe::fail [list TABLE FILE $path $number] "$path has no $key line"
        }
    }
    if {[dict get $table kit] ne $kit} {
        lathe::fail [list TABLE KIT $path] "$path was written for kit '[dict get $table kit]', not '$kit'"
    }
    if {[dict get $table columns] ne [list vgs vds {*}[dict keys $columns]]} {
        lathe::fail [list TABLE FILE $path] "$path has the columns '[dict get $table columns]', not those of this tool"
    }
    foreach axis {temp l vbs vgs vds} {
        if {![dict exists $table grid $axis] || [llength [dict get $table grid $axis]] < 1} {
            lathe::fail [list TABLE FILE $path] "$path has no grid of $axis"
        }
    }
    dict set cache $path $table
    return $table
}

# A block must hold one row for each VGS and VDS of the grid
proc lathe::tables::finish_block {table block rows path number} {
    set expected [expr {[llength [dict get $table grid vgs]] * [llength [dict get $table grid vds]]}]
    if {$rows != $expected} {
        lathe::fail [list TABLE FILE $path $number] "$path line $number: block '$block' has $rows rows, not $expected"
    }
}

# The rows of one block, read and checked on first use
proc lathe::tables::block_rows {table block} {
    variable cache
    variable columns
    set path [dict get $table path]
    set table [dict get $cache $path]
    set entry [dict get $table blocks $block]
    if {[dict exists $entry rows]} {
        return [dict get $entry rows]
    }
    lassign $block kind temp
    if {abs([dict get $entry recorded] - $temp) > 0.5} {
        lathe::fail [list TABLE TEMPERATURE $path [dict get $entry line]] "$path line [dict get $entry line]: block '$block' was run at [dict get $entry recorded] C, not at $temp C"
    }
    set count [expr {[llength [dict get $table grid vgs]] * [llength [dict get $table grid vds]]}]
    set width [expr {2 + [dict size $columns]}]
    set channel [open $path r]
    seek $channel [dict get $entry offset]
    set rows {}
    set number [dict get $entry line]
    for {set i 0} {$i < $count} {incr i} {
        incr number
        set line [gets $channel]
        if {[catch {llength $line} size] || $size != $width} {
            close $channel
            lathe::fail [list TABLE FILE $path $number] "$path line $number: a row that cannot be read"
        }
        foreach value $line {
            if {![lathe::config::is_number $value]} {
                close $channel
                lathe::fail [list TABLE FILE $path $number] "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    close $channel
    dict set entry rows $rows
    dict set table blocks $block $entry
    dict set cache $path $table
    return $rows
}

# Index of value on an axis that must hold it exactly
proc lathe::tables::exact {values value} {
    set i 0
    foreach entry $values {
        if {abs($entry - $value) < 1e-9} {
            return $i
        }
        incr i
    }
    return -1
}

# Lower index and fraction of value between two grid points, or an empty list
# outside the axis
proc lathe::tables::bracket {values value} {
    set last [expr {[llength $values] - 1}]
    if {$value < [lindex $values 0] - 1e-9 || $value > [lindex $values end] + 1e-9} {
        return {}
    }
    if {$last == 0} {
        return {0 0.0}
    }
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $values $i]
        set high [lindex $values [expr {$i + 1}]]
        if {$value <= $high + 1e-9} {
            return [list $i [expr {max(0.0, min(1.0, ($value - $low) / ($high - $low)))}]]
        }
    }
    return [list [expr {$last - 1}] 1.0]
}

proc lathe::tables::outside {table kind temp l name value reason} {
    lathe::fail [list TABLE OUTSIDE $kind [dict get $table section] $name $value] \
        "$kind of section [dict get $table section] at $temp C, L = $l um: $name = $value $reason"
}

# Values at one point, interpolated within one temperature and one L. Currents
# and conductances go by their logarithms where all neighbours share a sign.
proc lathe::tables::point {path kit kind temp l vgs vds vbs} {
    variable columns
    set table [open_table $path $kit]
    if {$kind ni [dict get $table devices]} {
        lathe::fail [list TABLE DEVICE $kind] "$path holds no device '$kind'"
    }
    foreach {name value} [list temp $temp l $l] {
        if {[exact [dict get $table grid $name] $value] < 0} {
            outside $table $kind $temp $l $name $value "is not on the table's grid ([dict get $table grid $name])"
        }
    }
    set where {}
    foreach {name value} [list vgs $vgs vds $vds vbs $vbs] {
        set found [bracket [dict get $table grid $name] $value]
        if {![llength $found]} {
            set values [dict get $table grid $name]
            outside $table $kind $temp $l $name $value "lies outside the table ([lindex $values 0] to [lindex $values end])"
        }
        dict set where $name $found
    }

    # The eight neighbours and their weights
    set vds_count [llength [dict get $table grid vds]]
    set vbs_values [dict get $table grid vbs]
    set vds_values [dict get $table grid vds]
    set vgs_values [dict get $table grid vgs]
    set corners {}
    foreach {name} {vgs vds vbs} {
        lassign [dict get $where $name] low($name) fraction($name)
    }
    foreach db {0 1} {
        set b [expr {min($low(vbs) + $db, [llength $vbs_values] - 1)}]
        set block [list $kind [format %.6g $temp] [format %.6g $l] [format %.6g [lindex $vbs_values $b]]]
        if {![dict exists $table blocks $block]} {
            lathe::fail [list TABLE FILE $path] "$path has no block '$block'"
        }
        set rows [block_rows $table $block]
        foreach dg {0 1} {
            set g [expr {min($low(vgs) + $dg, [llength $vgs_values] - 1)}]
            foreach dd {0 1} {
                set d [expr {min($low(vds) + $dd, $vds_count - 1)}]
                set weight [expr {($dg ? $fraction(vgs) : 1 - $fraction(vgs))
                    * ($dd ? $fraction(vds) : 1 - $fraction(vds))
                    * ($db ? $fraction(vbs) : 1 - $fraction(vbs))}]
                lappend corners $weight [lrange [lindex $rows [expr {$g * $vds_count + $d}]] 2 end]
            }
        }
    }

    set result [dict create]
    set index 0
    foreach {column how} $columns {
        set values [lmap {weight row} $corners {lindex $row $index}]
        set signs [lsort -unique [lmap value $values {expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}}]]
        if {$how eq "log" && [llength $signs] == 1 && $signs != 0} {
            set sum 0.0
            foreach {weight row} $corners value $values {
                set sum [expr {$sum + $weight * log(abs($value))}]
            }
            dict set result $column [expr {$signs * exp($sum)}]
        } else {
            set sum 0.0
            foreach {weight row} $corners value $values {
                set sum [expr {$sum + $weight * $value}]
            }
            dict set result $column $sum
        }
        incr index
    }
    return $result
}
