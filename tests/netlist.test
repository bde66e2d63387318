# Tests of the netlist writer

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set cases [file join $root tests cases]
set build [file join $root build tests netlist]
set starting [file join $root tests cases starting_sizing.tcl]

# A configuration file as a dict, without its comment lines
proc entries {path} {
    set body {}
    foreach line [split [lathe::read_file $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    return [dict create {*}$body]
}

# A case is the starting configuration with the entries of tests/cases/NAME.tcl
# put over it, so that the cases follow the roles of the starting sizing. The entry remove
# lists the paths to take out.
proc case {name} {
    global starting cases build
    set config [entries $starting]
    set change [entries [file join $cases $name.tcl]]
    if {[dict exists $change remove]} {
        foreach path [dict get $change remove] {
            dict unset config {*}$path
        }
    }
    dict for {key value} [dict remove $change remove] {
        if {$key eq "sizing"} {
            dict for {role sizes} $value {
                dict set config sizing $role [dict merge [dict get $config sizing $role] $sizes]
            }
        } else {
            dict set config $key $value
        }
    }
    set path [file join $build tests cases $name.tcl]
    lathe::write_file $path [join [lmap {key value} $config {list $key $value}] \n]\n
    return $path
}

# The error code of writing the netlist of one case, without the case's path
proc refusal {name} {
    if {![catch {lathe::netlist::ota [lathe::config::load [case $name]]} message options]} {
        return "written"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 1] eq "CONFIG" && [string match *.tcl [lindex $code 2]]} {
        set code [lreplace $code 2 2]
    }
    return $code
}

# Instances of a netlist as {name model parameters}
proc instances {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([*.]|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words =]
        if {$first < 0} {
            set first [llength $words]
        }
        set parameters {}
        foreach word [lrange $words $first end] {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        }
        lappend result [list [lindex $words 0] [lindex $words $first-1] $parameters]
    }
    return $result
}

# Instances of one of our own subcircuits that carry m=
proc own_multipliers {texts} {
    set own {}
    foreach text $texts {
        foreach {-> name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $text] {
            lappend own $name
        }
    }
    set result {}
    foreach text $texts {
        foreach instance [instances $text] {
            lassign $instance name model parameters
            if {$model in $own && [dict exists $parameters m]} {
                lappend result $name
            }
        }
    }
    return $result
}

proc netlist {} {
    global starting build
    set config [lathe::config::load $starting]
    lathe::netlist::write $config $build
    return [lathe::read_file [file join $build [dict get $config name] [dict get $config name].spice]]
}

# refused configurations
test netlist-refuse-1 {a missing top-level entry} -body {
    refusal missing_load
} -result {LATHE CONFIG load_pf}

test netlist-refuse-2 {a missing sizing entry} -body {
    refusal missing_sizing_l
} -result {LATHE CONFIG sizing m5 l}

test netlist-refuse-3 {a top-level entry that is a word} -body {
    refusal text_ibias
} -result {LATHE CONFIG ibias_ua}

test netlist-refuse-4 {a sizing entry that is a word} -body {
    refusal text_sizing_l
} -result {LATHE CONFIG sizing m2 l}

test netlist-refuse-5 {a top-level entry of NaN} -body {
    refusal nan_load
} -result {LATHE CONFIG load_pf}

test netlist-refuse-6 {a kit that is not installed} -body {
    refusal nokit
} -result {LATHE KIT nokit}

test netlist-refuse-7 {no fingers is refused, and one finger is written} -body {
    list [refusal zero_fingers] [refusal one_finger]
} -result {{LATHE CONFIG sizing m5 fingers} written}

test netlist-refuse-8 {a negative length is refused} -body {
    refusal negative_length
} -result {LATHE CONFIG sizing rc l}

test netlist-refuse-9 {a fractional finger or unit count is refused} -body {
    list [refusal fractional_fingers] [refusal fractional_units]
} -result {{LATHE CONFIG sizing m7 fingers} {LATHE CONFIG sizing cc units}}

test netlist-refuse-10 {a length one grid step under the minimum is refused, and the minimum is written} -body {
    list [refusal short_length] [refusal minimum_length]
} -result {{LATHE CONFIG sizing m5 l} written}

test netlist-refuse-11 {a configuration that is not a Tcl dict is refused with its name} -body {
    set path [file join $cases not_a_dict.tcl]
    catch {lathe::config::load $path} message options
    list [dict get $options -errorcode] [string match "$path is not a Tcl dict" $message]
} -result [list [list LATHE CONFIG [file join $cases not_a_dict.tcl]] 1]

# the written netlist
test netlist-file-1 {the first line names lathe-body and the configuration} -body {
    lindex [split [netlist] \n] 0
} -result {* integrator_ota written by lathe-body from configuration starting_sizing}

test netlist-file-2 {the ports come in the architecture's order} -body {
    regexp -inline -line {^\.subckt integrator_ota .*$} [netlist]
} -result {{.subckt integrator_ota vdd vss inp inn outp outn vcm ibias}}

test netlist-file-3 {every instance is a kit device} -body {
    set instances [instances [netlist]]
    set foreign {}
    foreach instance $instances {
        lassign $instance name model
        if {![string match X* $name] || ![string match sky130_fd_pr__* $model]} {
            lappend foreign $name
        }
    }
    list [expr {[llength $instances] > 0}] $foreign
} -result {1 {}}

test netlist-file-4 {every transistor has L of at least 0.35 um} -body {
    set transistors 0
    set short {}
    foreach instance [instances [netlist]] {
        lassign $instance name model parameters
        if {[regexp {__[np]fet_} $model]} {
            incr transistors
            if {![dict exists $parameters l]
                    || ![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} [dict get $parameters l]]
                    || [dict get $parameters l] < 0.35} {
                lappend short $name
            }
        }
    }
    list [expr {$transistors > 0}] $short
} -result {1 {}}

# The words of one instance line
proc line_of {text name} {
    return [regexp -all -inline {\S+} [lindex [regexp -inline -line "^$name .*$" $text] 0]]
}

# The feedforward replica of each stage copies the stage's input device and
# sums both halves into its diode, so that only the common mode reaches the
# feedforward sinks
test netlist-feedforward {each replica has its stage's gate, L and bodies, and both halves drain into its diode} -body {
    set text [netlist]
    set result {}
    foreach {stage diode diodes} {1 q1 XMQ1_1 2 q2 {XMQ2a_1 XMQ2b_1}} {
        foreach half {a b} {
            set device [line_of $text XM${stage}${half}_1]
            set replica [line_of $text XMF${stage}${half}_1]
            lappend result [expr {[lindex $replica 1] eq $diode && [lindex $replica 2] eq [lindex $device 2]
                && [lrange $replica 3 5] eq [lrange $device 3 5] && [lindex $replica 7] eq [lindex $device 7]}]
        }
        foreach name $diodes {
            lappend result [lrange [line_of $text $name] 1 4]
        }
    }
    set result
} -result {1 1 {q1 q1 vss vss} 1 1 {q2 q2 vss vss} {q2 q2 vss vss}}

test netlist-file-5 {no subcircuit of our own carries m=} -body {
    set config [lathe::config::load $starting]
    set texts [lmap path [lathe::netlist::write $config $build] {lathe::read_file $path}]
    list [expr {[llength $texts] > 1}] [own_multipliers $texts]
} -result {1 {}}

test netlist-file-6 {the m= scan finds an instance of our own subcircuit with m=} -body {
    own_multipliers [list [join {
        ".subckt half a b"
        "XR1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=10"
        ".ends half"
    } \n] [join {
        "XH1 p q half m=2"
        "XK1 p q sky130_fd_pr__res_xhigh_po w=0.35 l=10 m=2"
    } \n]]
} -result {XH1}

# The bench view differs from the OTA in its name and its four added ports,
# and in the gate of each finger of MN1 and MN2
test netlist-open-view {the open-loop view moves only the gates of MN1 and MN2} -body {
    set config [lathe::config::load $starting]
    set closed [split [lathe::netlist::ota $config] \n]
    set open [split [lathe::netlist::ota $config 1] \n]
    set gates {}
    set other 0
    foreach a $closed b $open {
        if {$a eq $b} {
            continue
        }
        lassign [regexp -all -inline {\S+} $a] name drain gate
        if {[regexp {^XMN([12])_} $name -> loop] && $gate eq "err$loop"
                && [lreplace [regexp -all -inline {\S+} $b] 2 2] eq [lreplace [regexp -all -inline {\S+} $a] 2 2]} {
            dict incr gates [lindex [regexp -all -inline {\S+} $b] 2]
        } else {
            incr other
        }
    }
    list [expr {[llength $closed] == [llength $open]}] $other $gates \
        [regexp -inline -line {^\.subckt .*$} [join $open \n]]
} -result [list 1 3 [list gate1 [dict get [lathe::config::load $starting] sizing mn1 fingers] \
    gate2 [dict get [lathe::config::load $starting] sizing mn2 fingers]] \
    {{.subckt integrator_ota_cm_open vdd vss inp inn outp outn vcm ibias err1 gate1 err2 gate2}}]

cleanupTests
