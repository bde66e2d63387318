# Tests of the guard-ring check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

set scratch [file join $root build tests rings]
set checker [file join $root lib lathe rings.tcl]
set drawing [file join $root tests cases rings_pairs.tcl]
file delete -force $scratch

# Batch Magic on one script in a new folder, with settings put into its
# environment. Returns the exit status and the lines of the check.
proc run_magic {name script settings} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set rcfile [file join [lathe::pdk_root] {*}$lathe::magic::rcfile]
    set status [catch {
        exec sh -c {cd "$1" && shift && exec env "$@" < /dev/null > magic.log 2>&1} sh $folder \
            {*}$settings magic -dnull -noconsole -rcfile $rcfile $script
    }]
    set text [lathe::read_file [file join $folder magic.log]]
    return [list $status [regexp -all -inline -line {^(?:rings|Error): .*$} $text]]
}

proc check {name layout cell pairs} {
    global checker
    return [run_magic $name $checker [list RINGS_LAYOUT=$layout RINGS_CELL=$cell RINGS_PAIRS=$pairs]]
}

# The fake pairs of tests/cases/rings_pairs.tcl, drawn once
proc cases {} {
    global scratch drawing
    set folder [file join $scratch cases]
    if {![file exists [file join $folder stacked.gds]]} {
        lassign [run_magic cases $drawing {}] status
        if {$status} {
            error "Magic failed on $drawing: see [file join $folder magic.log]"
        }
    }
    return $folder
}

proc case {name} {
    return [file join [cases] $name.gds]
}

# The input pairs of the starting sizing, drawn once
proc real {cell} {
    global root scratch
    set build [file join $scratch real]
    set path [file join $build integrator_ota $cell.gds]
    if {![file exists $path]} {
        set config [lathe::config::load [file join $root tests cases starting_sizing.tcl]]
        lathe::layout::write $config $build
        lathe::magic::draw $config $build
    }
    return $path
}

# Pair and verdict of every line that judges a pair
proc verdicts {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^rings: (\S+) (pass|fail)} $line -> pair verdict]} {
            lappend result $pair $verdict
        }
    }
    return $result
}

proc errors {lines} {
    return [lsearch -all -inline $lines {Error: *}]
}

# Contact, side and width in um of the gap that a line names
proc gap {line} {
    if {![regexp {the (\S+) row on the (\S+) side has a gap from [xy] = (\S+) to (\S+) um} $line \
            -> contact side from to]} {
        return {}
    }
    return [list $contact $side [format %.3f [expr {$to - $from}]]]
}

test rings-1.1 {a whole ring passes} -body {
    lassign [check whole [case whole] whole {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [regexp {pass: 2 devices in } [lindex $lines 0]]
} -result {0 {input_pair_1 pass} 1}

test rings-1.2 {a gap of one contact in the substrate contacts of a side fails} -body {
    lassign [check contact_gap [case contact_gap] contact_gap {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [regexp {the psc row on the bottom side has a gap} [lindex $lines 0]] \
        [errors $lines]
} -result {1 {input_pair_1 fail} 1 {{Error: rings: no whole guard ring around input_pair_1}}}

test rings-1.3 {a gap of one contact in the mcon of a side fails} -body {
    lassign [check mcon_gap [case mcon_gap] mcon_gap {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [regexp {the mcon row on the right side has a gap} [lindex $lines 0]]
} -result {1 {input_pair_1 fail} 1}

test rings-1.4 {a missing ring fails} -body {
    lassign [check bare [case bare] bare {input_pair_1 M1}] status lines
    list $status $lines
} -result {1 {{rings: input_pair_1 fail: no guard ring within 2.0 um of the devices} {Error: rings: no whole guard ring around input_pair_1}}}

test rings-1.5 {of two pairs in subcells, the one without a ring fails and the other passes} -body {
    lassign [check two_pairs [case integrator_ota] integrator_ota {input_pair_1 M1 input_pair_2 M2}] status lines
    list $status [verdicts $lines] [errors $lines]
} -result {1 {input_pair_1 pass input_pair_2 fail} {{Error: rings: no whole guard ring around input_pair_2}}}

test rings-1.6 {a pair whose devices are not found fails} -body {
    lassign [check not_found [case whole] whole {input_pair_1 M1 input_pair_2 M2}] status lines
    list $status [verdicts $lines] [lindex $lines 1]
} -result {1 {input_pair_1 pass input_pair_2 fail} {rings: input_pair_2 fail: no instance whose name starts with M2 under whole}}

test rings-1.7 {a gap next to the whole ring of a neighbour fails} -body {
    lassign [check stacked [case stacked] stacked {stage_1 M1 stage_2 M2}] status lines
    list $status [verdicts $lines] [regexp {the psc row on the bottom side has a gap} [lindex $lines 1]]
} -result {1 {stage_1 pass stage_2 fail} 1}

test rings-2.1 {a missing layout fails} -body {
    set path [file join $scratch nothing.gds]
    check missing $path whole {input_pair_1 M1}
} -result [list 1 [list "Error: rings: cannot read layout [file join $scratch nothing.gds]"]]

test rings-2.2 {a layout that is not GDS fails} -body {
    set path [file join $scratch garbled.gds]
    lathe::write_file $path "input_pair_1 as plain text\n"
    lassign [check garbled $path input_pair_1 {input_pair_1 M1}] status lines
    list $status [regexp {^Error: rings: Magic could not read .*garbled.gds} [lindex $lines 0]] [verdicts $lines]
} -result {1 1 {}}

test rings-2.3 {a GDS file cut short fails although Magic reads its first cells} -body {
    set channel [open [real input_pair_1] rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    lassign [check truncated $path input_pair_1 {input_pair_1 M1}] status lines
    list $status [regexp {^Error: rings: Magic could not read .*truncated.gds: error in cell} [lindex $lines 0]] \
        [verdicts $lines]
} -result {1 1 {}}

test rings-2.4 {a top cell that the layout does not hold fails} -body {
    check no_cell [case whole] integrator_ota {input_pair_1 M1}
} -result [list 1 [list "Error: rings: layout [file join $scratch cases whole.gds] has no cell integrator_ota"]]

test rings-2.5 {a pair name without a prefix fails} -body {
    check odd_pairs [case whole] whole {input_pair_1 M1 input_pair_2}
} -result {1 {{Error: rings: RINGS_PAIRS is not a list of distinct pair names, each with an instance prefix: input_pair_1 M1 input_pair_2}}}

test rings-2.6 {a repeated pair name fails} -body {
    check repeated_pair [case whole] whole {input_pair_1 M1 input_pair_1 M2}
} -result {1 {{Error: rings: RINGS_PAIRS is not a list of distinct pair names, each with an instance prefix: input_pair_1 M1 input_pair_1 M2}}}

test rings-2.7 {an empty list of pairs fails} -body {
    check no_pairs [case whole] whole {}
} -result {1 {{Error: rings: RINGS_PAIRS is not set}}}

test rings-2.8 {a list of pairs that is not a Tcl list fails} -body {
    check garbled_pairs [case whole] whole "input_pair_1 \{M1"
} -result [list 1 [list "Error: rings: RINGS_PAIRS is not a list of distinct pair names, each with an instance prefix: input_pair_1 \{M1"]]

test rings-3.1 {today's input pairs have whole rings} -body {
    set result {}
    foreach number {1 2} {
        set cell input_pair_$number
        lassign [check $cell [real $cell] $cell [list $cell M$number]] status lines
        lappend result $status [verdicts $lines] [regexp {pass: 6 devices in } [lindex $lines 0]]
    }
    set result
} -result {0 {input_pair_1 pass} 1 0 {input_pair_2 pass} 1}

test rings-4.1 {a ring whose outer edge is just inside the reach passes} -body {
    lassign [check reach_inside [case reach_inside] reach_inside {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [errors $lines]
} -result {0 {input_pair_1 pass} {}}

test rings-4.2 {a ring whose inner edge is just past the reach fails} -body {
    check reach_past [case reach_past] reach_past {input_pair_1 M1}
} -result {1 {{rings: input_pair_1 fail: no guard ring within 2.0 um of the devices} {Error: rings: no whole guard ring around input_pair_1}}}

test rings-4.3 {a band that crosses the reach with its cuts inside passes} -body {
    lassign [check reach_band_right [case reach_band_right] reach_band_right {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [errors $lines]
} -result {0 {input_pair_1 pass} {}}

test rings-4.4 {cuts that cross the reach on the right side fail} -body {
    check reach_cuts_right [case reach_cuts_right] reach_cuts_right {input_pair_1 M1}
} -result {1 {{rings: input_pair_1 fail: no psc row on the right side, no mcon row on the right side} {Error: rings: no whole guard ring around input_pair_1}}}

test rings-4.5 {cuts that cross the reach on the bottom side fail} -body {
    check reach_cuts_bottom [case reach_cuts_bottom] reach_cuts_bottom {input_pair_1 M1}
} -result {1 {{rings: input_pair_1 fail: no psc row on the bottom side, no mcon row on the bottom side} {Error: rings: no whole guard ring around input_pair_1}}}

test rings-4.6 {cuts past the reach on the top side fail although the band crosses it} -body {
    check reach_cuts_beyond_top [case reach_cuts_beyond_top] reach_cuts_beyond_top {input_pair_1 M1}
} -result {1 {{rings: input_pair_1 fail: no psc row on the top side, no mcon row on the top side} {Error: rings: no whole guard ring around input_pair_1}}}

test rings-5.1 {a space between psc cuts just inside the contact gap passes} -body {
    lassign [check psc_space_inside [case psc_space_inside] psc_space_inside {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [errors $lines]
} -result {0 {input_pair_1 pass} {}}

test rings-5.2 {a space between psc cuts just past the contact gap fails} -body {
    lassign [check psc_space_past [case psc_space_past] psc_space_past {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {psc bottom 0.255}}

test rings-5.3 {of two psc spaces, the wider one before the other fails} -body {
    lassign [check psc_spaces_wider_first [case psc_spaces_wider_first] psc_spaces_wider_first \
        {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {psc bottom 0.255}}

test rings-5.4 {of two psc spaces, the wider one after the other fails} -body {
    lassign [check psc_spaces_wider_last [case psc_spaces_wider_last] psc_spaces_wider_last \
        {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {psc bottom 0.255}}

test rings-5.5 {a space between mcon cuts just inside the contact gap passes} -body {
    lassign [check mcon_space_inside [case mcon_space_inside] mcon_space_inside {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [errors $lines]
} -result {0 {input_pair_1 pass} {}}

test rings-5.6 {a space between mcon cuts just past the contact gap fails} -body {
    lassign [check mcon_space_past [case mcon_space_past] mcon_space_past {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {mcon right 0.255}}

test rings-5.7 {of two mcon spaces, the wider one before the other fails} -body {
    lassign [check mcon_spaces_wider_first [case mcon_spaces_wider_first] mcon_spaces_wider_first \
        {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {mcon right 0.255}}

test rings-5.8 {of two mcon spaces, the wider one after the other fails} -body {
    lassign [check mcon_spaces_wider_last [case mcon_spaces_wider_last] mcon_spaces_wider_last \
        {input_pair_1 M1}] status lines
    list $status [verdicts $lines] [gap [lindex $lines 0]]
} -result {1 {input_pair_1 fail} {mcon right 0.255}}

cleanupTests
