# Predicted figures of lathe-body size beside those of a sign-off run, as an rst table
#
#   tclsh benches/predicted.tcl build/integrator_ota/sizing.tcl build/signoff/integrator_ota/spec/values.csv
#
# In place of a sizing file it takes a configuration that carries its own
# sizing, such as tests/cases/starting_sizing.tcl, and predicts its figures
# from the tables in build/.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lathe

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/predicted.tcl SIZING|CONFIGURATION VALUES"
    exit 2
}
lassign $argv sizing_path values_path

# Rows of the sign-off and the predicted figure of each
set rows {
    gain_db gain_db 2
    ugf_khz ugf_khz 1
    phase_margin_deg pm_deg 1
    supply_current_ua current_ua 2
}

set names [lmap {name figure digits} $rows {set name}]
if {[file tail $sizing_path] eq "sizing.tcl"} {
    set predicted [dict get [lathe::size::read_sizing $sizing_path] predicted]
} else {
    set config [lathe::config::load $sizing_path]
    set judged [lathe::size::evaluate $config [file join $root build] [dict get $config sizing]]
    set predicted [lathe::size::figures $config $judged]
}

# Simulated figures at the nominal output, by row and point
set simulated {}
set channel [open $values_path r]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "$values_path: unexpected header '$header'"
    exit 1
}
while {[gets $channel line] >= 0} {
    lassign [split $line ,] row where value
    if {$row ni $names} {
        continue
    }
    if {![regexp {^(\S+) cload=\S+ temp=(\S+) vdd=(\S+)$} $where -> section temp vdd]} {
        continue
    }
    dict set simulated $row [list $section [format %g $temp] [format %g $vdd]] $value
}
close $channel

set lines [list ".. list-table::" "   :header-rows: 1" ""]
set header {Section {Temperature (C)} {Supply (V)} {Gain (dB)} {UGF (kHz)} {PM (deg)} {Current (uA)}}
set table [list $header]
set differences {}
dict for {where figures} $predicted {
    lassign $where section temp vdd
    set key [list $section [format %g $temp] [format %g $vdd]]
    set row [list $section $temp $vdd]
    foreach {name figure digits} $rows {
        if {![dict exists $simulated $name $key]} {
            puts stderr "$values_path has no $name at $key"
            exit 1
        }
        set value [dict get $simulated $name $key]
        set guess [dict get $figures $figure]
        lappend row "[format %.${digits}f $guess] / [format %.${digits}f $value]"
        dict lappend differences $name [expr {$name in {gain_db phase_margin_deg} ? $guess - $value : ($guess / $value - 1) * 100}]
    }
    lappend table $row
}
foreach row $table {
    set first 1
    foreach cell $row {
        lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
puts [join $lines \n]
puts ""
dict for {name values} $differences {
    set values [lsort -real $values]
    puts "$name: predicted less simulated from [format %.2f [lindex $values 0]] to [format %.2f [lindex $values end]][expr {$name in {gain_db phase_margin_deg} ? {} : { %}}]"
}
