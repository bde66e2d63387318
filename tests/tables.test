# Tests of the tables step and its loader

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set scratch [file join $root build tests tables]
file delete -force $scratch

proc shipped {} {
    global root
    return [lathe::config::load [file join $root configs modulator_integrator.tcl]]
}

# Small tables: tt at 27 C for the point tests, and the three window corners
# at L = 2 um, each at its own temperature
set small {
    tt {temp {27} l {1 2} vbs {{range 0 0.15 0.05}}}
    fs {temp {70} l {2} vbs {{range 0.25 0.35 0.05}}}
    ff {temp {70} l {2} vbs {{range 0.25 0.35 0.05}}}
    sf {temp {-30} l {2} vbs {{range 0.25 0.35 0.05}}}
}
dict for {section grid} $small {
    set config [shipped]
    dict set config table_grid $grid
    lathe::tables::section $config $scratch $section
}

proc table {section} {
    global scratch
    return [lathe::tables::path $scratch $section]
}

proc value {section kind temp l vgs vds vbs column} {
    return [dict get [lathe::tables::point [table $section] sky130A $kind $temp $l $vgs $vds $vbs] $column]
}

# The error code of reading one point, or "read"
proc refusal {path args} {
    if {![catch {lathe::tables::point $path sky130A {*}$args}]} {
        return read
    }
    return [lrange $::errorCode 0 2]
}

# A copy of the tt table with one line changed by a command on its lines
proc edited {name script} {
    global scratch
    set lines [split [lathe::read_file [table tt]] \n]
    set lines [apply [list lines $script] $lines]
    set path [file join $scratch edited $name.tbl]
    lathe::write_file $path [join $lines \n]
    return $path
}

# Operating points of single fingers straight from ngspice at one section and
# temperature: name, kind, L, VGS, VDS and VBS in the device's own polarity
proc direct {section temp points} {
    global scratch
    set library [lathe::model_library sky130A]
    set lines [list "* direct operating points" ".lib \"$library\" $section"]
    set prints {}
    foreach {name kind l vgs vds vbs} $points {
        set sign [expr {$kind eq "nfet" ? 1 : -1}]
        lappend lines "X$name d$name g$name 0 b$name sky130_fd_pr__${kind}_01v8_lvt w=2 l=$l nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
            "Vg$name g$name 0 [expr {$sign * $vgs}]" "Vd$name d$name 0 [expr {$sign * $vds}]" \
            "Vb$name b$name 0 [expr {$sign * $vbs}]"
        foreach column {id gm gmbs gds vth gbs cgg} {
            lappend prints "let ${name}_$column = @m.x$name.msky130_fd_pr__${kind}_01v8_lvt\[$column\]" "print ${name}_$column"
        }
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temp" "op" {*}$prints ".endc" ".end"
    set folder [file join $scratch direct $section]
    lathe::write_file [file join $folder direct.sp] "[join $lines \n]\n"
    return [lathe::figures [lathe::ngspice $folder [file join $folder direct.sp]]]
}

set points [direct tt 27 {
    ngrid nfet 1 0.3 0.1 0.1
    pgrid pfet 1 0.3 0.1 0.1
    nhalf nfet 2 0.3125 0.045 0.1
    phalf pfet 2 0.3125 0.045 0.1
}]

proc within {table reference limit} {
    return [expr {abs($table / $reference - 1) <= $limit}]
}

test tables-1.1 {each saved quantity at a grid point agrees with a direct operating point within 2 %} -body {
    set result {}
    foreach {name kind} {ngrid nfet pgrid pfet} {
        foreach column {id gm gmbs gds vth gbs cgg} {
            set table_value [value tt $kind 27 1 0.3 0.1 0.1 $column]
            set reference [dict get $points ${name}_$column]
            if {![within $table_value $reference 0.02]} {
                lappend result "$kind $column: table $table_value, ngspice $reference"
            }
        }
    }
    set result
} -result {}

test tables-1.2 {gds halfway between grid points near 40 mV agrees with a direct operating point within 5 %} -body {
    lmap {name kind} {nhalf nfet phalf pfet} {
        within [value tt $kind 27 2 0.3125 0.045 0.1 gds] [dict get $points ${name}_gds] 0.05
    }
} -result {1 1}

# The L = 2 um row of the window study's results, in nA per square
proc window_report {} {
    global root
    set text [lathe::read_file [file join $root doc reports pfet_window.rst]]
    if {![regexp {\* - 2 um\s+- ([0-9.]+)\s+- ([0-9.]+)\s+- ([0-9.]+)} $text -> fs ff sf]} {
        error "no row for L = 2 um in the window report"
    }
    return [list $fs $ff $sf]
}

test tables-1.3 {the window corners read back from the tables agree with the window study within 5 %} -body {
    lassign [window_report] fs ff sf
    set read [list \
        [value fs pfet 70 2 0 0.325 0.325 id] \
        [value ff pfet 70 2 0 0.325 0.325 id] \
        [value sf pfet -30 2 0.55 0.275 0.275 id]]
    lmap table_value $read reference [list $fs $ff $sf] {
        within [expr {$table_value * 1e9}] $reference 0.05
    }
} -result {1 1 1}

test tables-1.4 {every block of the small tables records the temperature of its label} -body {
    set result {}
    dict for {section grid} $small {
        set expected [expr {[dict size $lathe::tables::devices] * [llength [dict get $grid temp]]
            * [llength [dict get $grid l]] * [llength [lathe::tables::axis [dict get $grid vbs]]]}]
        set count 0
        foreach line [split [lathe::read_file [table $section]] \n] {
            if {![string match {block *} $line]} {
                continue
            }
            incr count
            if {![regexp {^block \S+ (\S+) \S+ \S+ recorded (\S+)$} $line -> label recorded]} {
                lappend result "$section: cannot read '$line'"
            } elseif {$recorded ne [format %.2f $label]} {
                lappend result "$section: '$line'"
            }
        }
        if {$count != $expected} {
            lappend result "$section: $count block lines, not $expected"
        }
    }
    set result
} -result {}

# Points a quarter of a grid step along one axis from a grid point, the other
# two axes on the grid, at L = 2 um. The base points, given by temperature,
# VGS, VDS and VBS, lie near the points of tables-1.2 for tt and near the
# window corners for fs, ff and sf.
set quarter_steps {vgs 0.025 vds 0.01 vbs 0.05}
set quarter_bases {
    tt {27 0.3 0.04 0.05}
    fs {70 0 0.04 0.3}
    ff {70 0 0.04 0.3}
    sf {-30 0.55 0.04 0.3}
}

proc quarter {section axis} {
    global quarter_steps quarter_bases
    set point [lrange [dict get $quarter_bases $section] 1 end]
    set index [lsearch {vgs vds vbs} $axis]
    lset point $index [format %.6g [expr {[lindex $point $index] + [dict get $quarter_steps $axis] / 4}]]
    return $point
}

set quarter_reference [dict create]
dict for {section setting} $quarter_bases {
    set quarter_points {}
    foreach kind {nfet pfet} {
        foreach axis {vgs vds vbs} {
            lappend quarter_points [string index $kind 0]$axis $kind 2 {*}[quarter $section $axis]
        }
    }
    dict set quarter_reference $section [direct $section [lindex $setting 0] $quarter_points]
}

# Table values a quarter step along one axis that miss ngspice by more than
# the limit, as a ratio or as a difference
proc quarter_misses {axis column measure limit} {
    global quarter_bases quarter_reference
    set result {}
    dict for {section setting} $quarter_bases {
        set temp [lindex $setting 0]
        set point [quarter $section $axis]
        foreach kind {nfet pfet} {
            set table_value [value $section $kind $temp 2 {*}$point $column]
            set reference [dict get $quarter_reference $section [string index $kind 0]${axis}_$column]
            set miss [expr {$measure eq "ratio" ? $table_value / $reference - 1 : $table_value - $reference}]
            if {abs($miss) > $limit} {
                lappend result "$section $kind at $point: table $table_value, ngspice $reference"
            }
        }
    }
    return $result
}

# Swapped weights would read the value three quarters of a step along, so each
# axis is checked with a quantity that moves well beyond its limit over that
# half step. We use id along VGS, gds along VDS below 50 mV where it falls
# about exponentially, and vth along VBS, which is interpolated linearly.
test tables-1.5 {id a quarter step along VGS agrees with a direct operating point within 2 %} -body {
    quarter_misses vgs id ratio 0.02
} -result {}

test tables-1.6 {gds a quarter step along VDS agrees with a direct operating point within 2 %} -body {
    quarter_misses vds gds ratio 0.02
} -result {}

test tables-1.7 {vth a quarter step along VBS agrees with a direct operating point within 1 mV} -body {
    quarter_misses vbs vth difference 0.001
} -result {}

test tables-2.1 {a point just inside each edge of the grid is read} -body {
    lmap args {
        {nfet 27 1 0 0.1 0.1} {nfet 27 1 0.65 0.1 0.1} {nfet 27 1 0.3 0.01 0.1}
        {nfet 27 1 0.3 0.65 0.1} {nfet 27 1 0.3 0.1 0} {nfet 27 1 0.3 0.1 0.15}
    } {refusal [table tt] {*}$args}
} -result {read read read read read read}

test tables-2.2 {a point just past each edge of the grid is refused with its own code} -body {
    lmap args {
        {nfet 27 1 -0.001 0.1 0.1} {nfet 27 1 0.651 0.1 0.1} {nfet 27 1 0.3 0.0099 0.1}
        {nfet 27 1 0.3 0.651 0.1} {nfet 27 1 0.3 0.1 -0.001} {nfet 27 1 0.3 0.1 0.151}
        {nfet 28 1 0.3 0.1 0.1} {nfet 27 1.5 0.3 0.1 0.1}
    } {refusal [table tt] {*}$args}
} -result [lrepeat 8 {LATHE TABLE OUTSIDE}]

test tables-2.3 {the refusal names the device, section, temperature, L and coordinate} -body {
    catch {lathe::tables::point [table tt] sky130A pfet 27 2 0.3 0.7 0.1} message
    set message
} -result {pfet of section tt at 27 C, L = 2 um: vds = 0.7 lies outside the table (0.01 to 0.65)}

test tables-3.1 {a missing table fails} -body {
    refusal [file join $scratch none.tbl] nfet 27 1 0.3 0.1 0.1
} -result {LATHE TABLE FILE}

test tables-3.2 {a truncated table fails and names its last line} -body {
    set path [edited truncated {lrange $lines 0 [expr {[llength $lines] / 2}]}]
    catch {lathe::tables::point $path sky130A nfet 27 1 0.3 0.1 0.1} message
    list [lrange $::errorCode 0 2] [string match "$path*line*" $message]
} -result {{LATHE TABLE FILE} 1}

test tables-3.3 {a garbled row fails and names its file and line} -body {
    set path [edited garbled {
        set index [lsearch -glob $lines {block nfet 27 1 0.1 *}]
        lset lines [expr {$index + 10}] [string map {e- x-} [lindex $lines [expr {$index + 10}]]]
        return $lines
    }]
    catch {lathe::tables::point $path sky130A nfet 27 1 0.3 0.1 0.1} message
    list [lrange $::errorCode 0 2] [regexp "^[string map {. \\.} $path] line \[0-9\]+: " $message]
} -result {{LATHE TABLE FILE} 1}

test tables-3.4 {a table written for the kit nokit is refused} -body {
    set path [edited nokit {lmap line $lines {expr {$line eq "kit sky130A" ? "kit nokit" : $line}}}]
    refusal $path nfet 27 1 0.3 0.1 0.1
} -result {LATHE TABLE KIT}

test tables-3.5 {a block run at another temperature than its label is refused} -body {
    set path [edited warm {
        lmap line $lines {expr {[string match {block nfet 27 1 0.1 recorded *} $line] ? "block nfet 27 1 0.1 recorded 30.00" : $line}}
    }]
    list [refusal $path nfet 27 1 0.3 0.1 0.1] [refusal $path nfet 27 1 0.3 0.1 0.05]
} -result {{LATHE TABLE TEMPERATURE} read}

test tables-3.6 {a grid whose VGS axis is not a range is refused} -body {
    set config [shipped]
    dict set config table_grid {vgs {0 0.1 0.2}}
    catch {lathe::tables::grid_of $config}
    lrange $::errorCode 0 1
} -result {LATHE CONFIG}

test tables-3.7 {a section that the configuration does not name is refused} -body {
    catch {lathe::tables::section [shipped] $scratch xx}
    lrange $::errorCode 0 1
} -result {LATHE CONFIG}

# A copy of the tt table whose block at VBS = 0.1 records another temperature
proc recorded {name temperature} {
    global scratch
    set text [lathe::read_file [table tt]]
    if {![regsub -line {^block nfet 27 1 0.1 recorded \S+$} $text "block nfet 27 1 0.1 recorded $temperature" text]} {
        error "the tt table has no block nfet 27 1 0.1"
    }
    set path [file join $scratch edited $name.tbl]
    lathe::write_file $path $text
    return $path
}

test tables-3.8 {a block recorded just inside 0.5 C of its label on either side is read} -body {
    lmap temperature {27.49 26.51} {
        refusal [recorded inside_$temperature $temperature] nfet 27 1 0.3 0.1 0.1
    }
} -result {read read}

test tables-3.9 {a block recorded just past 0.5 C from its label on either side is refused} -body {
    lmap temperature {27.51 26.49} {
        refusal [recorded past_$temperature $temperature] nfet 27 1 0.3 0.1 0.1
    }
} -result [lrepeat 2 {LATHE TABLE TEMPERATURE}]

# A wrdata file of three vectors: its header, then the given lines
proc sweep {name lines} {
    global scratch
    set path [file join $scratch sweeps $name.txt]
    lathe::write_file $path [join [list "v-sweep v(tsense) id gm" {*}$lines] \n]\n
    return $path
}

# The error code of reading a sweep file of three vectors, and whether the
# message names the file
proc sweep_refusal {path} {
    if {![catch {lathe::tables::read_sweep $path 3} message]} {
        return read
    }
    list [lrange $::errorCode 0 2] [expr {[string first $path $message] >= 0}]
}

test tables-4.1 {a sweep file is read row by row} -body {
    lathe::tables::read_sweep [sweep good {{0.01 1.0 2e-9 3e-9} {0.02 1.0 4e-9 6e-9} {}}] 3
} -result {{0.01 1.0 2e-9 3e-9} {0.02 1.0 4e-9 6e-9}}

test tables-4.2 {a sweep file that ngspice did not write fails and names the file} -body {
    sweep_refusal [file join $scratch sweeps none.txt]
} -result {{LATHE TABLE FILE} 1}

test tables-4.3 {a sweep file with a short line fails and names the file} -body {
    sweep_refusal [sweep short {{0.01 1.0 2e-9 3e-9} {0.02 1.0 4e-9}}]
} -result {{LATHE TABLE FILE} 1}

test tables-4.4 {a sweep file with a header and no rows, or empty, fails and names the file} -body {
    set empty [file join $scratch sweeps empty.txt]
    lathe::write_file $empty ""
    list [sweep_refusal [sweep header {}]] [sweep_refusal $empty]
} -result [lrepeat 2 {{LATHE TABLE FILE} 1}]

test tables-4.5 {a sweep file with a garbled value fails and names the file} -body {
    list [sweep_refusal [sweep letter {{0.01 1.0 2e-9 3e-9} {0.02 1.0 4e-9x 6e-9}}]] \
        [sweep_refusal [sweep brace {{0.01 1.0 2e-9 3e-9} "0.02 1.0 \{4e-9 6e-9"}]]
} -result [lrepeat 2 {{LATHE TABLE FILE} 1}]

cleanupTests
