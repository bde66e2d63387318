# Running a bench deck outside signoff, as signoff assembles it

namespace eval lathe::simulate {}

# The names that a deck prints with echo "NAME = ..."
proc lathe::simulate::printed {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*echo\s+"?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# The deck that signoff would run: title line, models, temperature and
# parameters, the cells, then the bench body. The bench's own .lib and
# .include lines are dropped, as signoff drops them.
proc lathe::simulate::assemble {deck cells section temp vdd cload} {
    set lines [split [lathe::read_file $deck] \n]
    set result [list [lindex $lines 0]]
    if {$section ne ""} {
        lappend result ".lib [lathe::model_library sky130A] $section"
    }
    lappend result ".temp $temp" ".param vdd=$vdd" ".param cload=$cload"
    foreach cell $cells {
        lappend result "* cell [file tail $cell]" [string trimright [lathe::read_file $cell] \n]
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.(lib|include|inc)\s} $line]} {
            lappend result $line
        }
    }
    return "[join $result \n]\n"
}

# Run a bench on cells at one point and return what it prints as a dict.
# A failed run, a printed name that is missing from the log, or a value
# that is not a finite number fails.
proc lathe::simulate::bench {deck cells section temp vdd cload folder} {
    set path [file join $folder run.sp]
    lathe::write_file $path [assemble $deck $cells $section $temp $vdd $cload]
    set log [lathe::ngspice $folder $path]

    set figures [lathe::figures $log]
    foreach name [printed [lathe::read_file $deck]] {
        set values [regexp -all -inline -line "^\\s*$name\\s*=(.*)\$" $log]
        if {[llength $values] == 0} {
            lathe::fail [list FIGURE $name] "$deck printed no $name: see $folder/run.log"
        }
        set value [string trim [lindex $values end]]
        if {![lathe::config::is_number $value]
                || ![dict exists $figures $name] || [dict get $figures $name] ne $value} {
            lathe::fail [list FIGURE $name] "$deck printed $name = '$value', not a number: see $folder/run.log"
        }
    }
    return $figures
}
