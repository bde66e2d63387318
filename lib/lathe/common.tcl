# Paths, errors and the ngspice runner shared by every step

namespace eval lathe {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kits {sky130A}

    # Start-up file of every run, with the compatibility mode that signoff
    # runs the kit in. Without it ngspice took 9.6 s to set up 800 fingers
    # against 2.2 s for 400.
    variable spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

proc lathe::fail {code message} {
    return -code error -errorcode [list LATHE {*}$code] $message
}

proc lathe::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        lathe::fail {ENV PDK_ROOT} "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# The kit's combined model library, refusing a kit that is not installed
proc lathe::model_library {kit} {
    variable kits
    if {$kit ni $kits} {
        lathe::fail [list KIT $kit] "kit '$kit' is not supported (supported: $kits)"
    }
    set path [file join [lathe::pdk_root] $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        lathe::fail [list KIT $kit] "kit '$kit' has no model library at $path"
    }
    return $path
}

proc lathe::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc lathe::read_file {path} {
    if {![file readable $path]} {
        lathe::fail [list FILE $path] "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run one ngspice deck in its own folder and return what it printed.
# A non-zero exit, an error line or a missing log fails.
proc lathe::ngspice {folder deck} {
    variable spiceinit
    file mkdir $folder
    lathe::write_file [file join $folder .spiceinit] $spiceinit
    set path [file join $folder [file tail $deck]]
    if {[file normalize $deck] ne [file normalize $path]} {
        file copy -force $deck $path
    }
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > run.log 2>&1} sh $folder [file tail $path]
    }]
    set log [file join $folder run.log]
    set text [lathe::read_file $log]
    if {$status} {
        lathe::fail [list NGSPICE $path] "ngspice failed on $path: see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            lathe::fail [list NGSPICE $path] "ngspice reported '$line' on $path"
        }
    }
    return $text
}

# Every "name = number" line of an ngspice log, as a dict
proc lathe::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc lathe::steps {} {
    return {tables size netlist layout magic window run}
}

# Run one step. sections narrows the tables step to some kit sections.
proc lathe::run_step {step path build {sections {}}} {
    set config [lathe::config::load $path]
    switch -- $step {
        tables { set written [lathe::tables::write $config $build $sections] }
        size { set written [lathe::size::write $config $build] }
        netlist { set written [lathe::netlist::write [lathe::config::sized $config $build] $build] }
        layout { set written [lathe::layout::write [lathe::config::sized $config $build] $build] }
        magic { set written [lathe::magic::draw [lathe::config::sized $config $build] $build] }
        window { set written [lathe::window::study $config $build] }
        run {
            set written {}
            foreach part {tables size netlist layout magic} {
                lappend written {*}[lathe::run_step $part $path $build]
            }
        }
    }
    foreach file $written {
        puts "lathe-body $step: wrote $file"
    }
    return $written
}
