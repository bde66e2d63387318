# Times one run of benches/ac.sp on the schematic and on the schematic with
# the extracted input-pair cells, at tt, 27 C, 0.6 V

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lathe
cd $root

set build [file join $root build]
set folder [file join $build timing]
file mkdir $folder
set schematic [file join $build integrator_ota integrator_ota.spice]
exec signoff extract signoff/integrator_ota.toml input_pair_1 input_pair_2

# the OTA with each pair's devices replaced by an instance of its extracted cell
set pairs {
    input_pair_1 {M1 {vdd vss vbp1 inp inn n1a n1b}}
    input_pair_2 {M2 {vdd vss vbp2 n1a n1b outp outn}}
}
set lines {}
foreach line [split [lathe::read_file $schematic] \n] {
    if {[regexp {^X(M1|M2)(a|b|D)} $line]} {
        continue
    }
    if {[string match ".ends*" $line]} {
        dict for {cell spec} $pairs {
            lappend lines "X$cell [lindex $spec 1] $cell"
        }
    }
    lappend lines $line
}
set variant [file join $folder integrator_ota_extracted_pairs.spice]
lathe::write_file $variant [join $lines \n]

set cases [list schematic [list $schematic] \
    extracted_pairs [list $variant build/extracted/input_pair_1.spice build/extracted/input_pair_2.spice]]
foreach {name cells} $cases {
    set start [clock milliseconds]
    set figures [lathe::simulate::bench benches/ac.sp $cells tt 27 0.6 5p [file join $folder $name]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "%-16s %6.1f s  gain_db %s  ugf_khz %s  pm_deg %s" $name $seconds \
        [dict get $figures gain_db] [dict get $figures ugf_khz] [dict get $figures pm_deg]]
}
