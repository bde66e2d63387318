# The magic step: batch Magic runs draw.tcl and writes the drawn cells

namespace eval lathe::magic {
    variable rcfile {sky130A libs.tech magic sky130A.magicrc}
}

# Magic runs: the folder, the cells drawn, and the cells written
proc lathe::magic::runs {config} {
    set pairs [lathe::netlist::pair_cells]
    set cell [dict get $config name]
    return [list . [list {*}$pairs $cell] [list {*}$pairs $cell] \
        cm_open [list {*}$pairs ${cell}_cm_open] [list ${cell}_cm_open]]
}

# Run draw.tcl in folder for cells and return its log. A non-zero exit, an
# error line or a missing output fails.
proc lathe::magic::run {folder script cells outputs} {
    variable rcfile
    set rc [file join [lathe::pdk_root] {*}$rcfile]
    if {![file readable $rc]} {
        lathe::fail [list MAGIC $rc] "no Magic startup file at $rc"
    }
    file mkdir $folder
    set log [file join $folder magic.log]
    foreach file $outputs {
        file delete -force [file join $folder $file]
    }
    set status [catch {
        exec env LATHE_CELLS=$cells sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > magic.log 2>&1} \
            sh $folder $rc [file normalize $script]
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
    set written {}
    foreach {place drawn cells} [runs $config] {
        set outputs {}
        foreach cell $cells {
            lappend outputs $cell.gds $cell.lef
        }
        set run_folder [file normalize [file join $folder $place]]
        run $run_folder $script $drawn $outputs
        lappend written {*}[lmap file $outputs {file join $run_folder $file}]
    }
    return $written
}
