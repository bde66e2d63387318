# The magic step: batch Magic runs draw.tcl and writes the drawn cells

namespace eval lathe::magic {
    variable rcfile {sky130A libs.tech magic sky130A.magicrc}
}

proc lathe::magic::outputs {} {
    set files {}
    foreach cell [lathe::netlist::pair_cells] {
        lappend files $cell.gds $cell.lef
    }
    return $files
}

# Run one Magic script in folder and return its log. A non-zero exit, an error
# line or a missing output fails.
proc lathe::magic::run {folder script outputs} {
    variable rcfile
    set rc [file join [lathe::pdk_root] {*}$rcfile]
    if {![file readable $rc]} {
        lathe::fail [list MAGIC $rc] "no Magic startup file at $rc"
    }
    set log [file join $folder magic.log]
    foreach file $outputs {
        file delete -force [file join $folder $file]
    }
    set status [catch {
        exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > magic.log 2>&1} \
            sh $folder $rc [file tail $script]
    }]
    set text [lathe::read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|error parsing|couldn't|can't} $line]} {
            lathe::fail [list MAGIC $script] "Magic reported '[string trim $line]' on $script: see $log"
        }
    }
    if {$status} {
        lathe::fail [list MAGIC $script] "Magic failed on $script: see $log"
    }
    foreach file $outputs {
        if {![file exists [file join $folder $file]] || [file size [file join $folder $file]] == 0} {
            lathe::fail [list MAGIC $script $file] "Magic wrote no $file from $script: see $log"
        }
    }
    return $text
}

proc lathe::magic::draw {config build} {
    set folder [file join $build [dict get $config name]]
    set script [file join $folder draw.tcl]
    if {![file readable $script]} {
        lathe::fail [list FILE $script] "no $script: run the layout step first"
    }
    run $folder $script [outputs]
    return [lmap file [outputs] {file join $folder $file}]
}
