# Runs every tcltest file and ends with one line: tests: N passed, N failed
#
# A failed case that signoff/pending lists as lathe-body:test:NAME is a known
# miss. It is still run and counted, but it does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc known_misses {path} {
    set misses {}
    if {![file readable $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^lathe-body:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

set misses [known_misses [file join $root signoff pending]]
set passed 0
set failed 0
set unlisted {}

# Every file starts at once, and the output is read in order. Each writes
# under its own folder of build/tests.
set channels {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    lappend channels $file [open "|[list [info nameofexecutable] $file] 2>@1" r]
}

foreach {file channel} $channels {
    set output [read $channel]
    set status [catch {close $channel}]
    puts -nonewline $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        incr failed
        lappend unlisted "[file tail $file]: no tcltest summary (crash or exit status $status)"
        continue
    }
    incr passed $p
    incr failed [expr {$f + $s}]
    if {$s > 0} {
        lappend unlisted "[file tail $file]: $s skipped, and a skip is a failure here"
    }
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$name in $misses} {
            puts "known miss: $name (listed in signoff/pending)"
        } else {
            lappend unlisted "[file tail $file]: $name failed"
        }
    }
}

foreach line $unlisted {
    puts "failure: $line"
}
puts "tests: $passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
