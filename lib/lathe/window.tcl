# The window step, which measures the pfet gate window with one-device probes

namespace eval lathe::window {
    variable lengths {0.35 0.5 1 2}

    # The probe deck draws one finger of this width in um
    variable width 2
    variable offset 0.05

    # Each corner: kit section, the ends of the configuration's temperature and
    # supply ranges, and the gate rail
    variable corners {
        floor_fs {section fs temperature max supply max gate vdd}
        floor_ff {section ff temperature max supply max gate vdd}
        ceiling_sf {section sf temperature min supply min gate vss}
    }

    # Figures of the probe deck, one for each forward bias
    variable biases {
        nominal current
        less current_less_bias
        more current_more_bias
    }
}

proc lathe::window::deck {name} {
    return [file join $lathe::root benches window $name]
}

# The operating conditions of one corner of a configuration
proc lathe::window::conditions {config corner} {
    variable corners
    set spec [dict get $corners $corner]
    set temperatures [lsort -real [dict get $config temperatures]]
    set celsius [expr {[dict get $spec temperature] eq "min"
        ? [lindex $temperatures 0] : [lindex $temperatures end]}]
    set supply [dict get $config supply [dict get $spec supply]]
    set gate [expr {[dict get $spec gate] eq "vdd" ? $supply : 0.0}]
    set vcm [expr {$supply * [dict get $config vcm_ratio]}]
    return [dict create section [dict get $spec section] celsius $celsius \
        supply $supply gate $gate vcm $vcm forward [expr {$supply - $vcm}]]
}

# Strict reading of a probe log. Each name must appear once with a finite
# number, and every analysis must report the labelled temperature.
proc lathe::window::parse {text names celsius {where "ngspice log"}} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set figures {}
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
        if {[llength $lines] == 0} {
            lathe::fail [list WINDOW FIGURE $name] "$where has no figure '$name'"
        }
        if {[llength $lines] > 1} {
            lathe::fail [list WINDOW FIGURE $name] "$where has figure '$name' [llength $lines] times"
        }
        set line [string trim [lindex $lines 0]]
        if {![regexp "^$name\\s*=\\s*($number)\$" $line -> value]} {
            lathe::fail [list WINDOW PARSE $name] "$where has an unparsed line '$line'"
        }
        dict set figures $name $value
    }

    set reported [regexp -all -inline -line {^\s*Doing analysis at TEMP\s*=.*$} $text]
    if {[llength $reported] == 0} {
        lathe::fail {WINDOW TEMPERATURE} "$where reports no analysis temperature"
    }
    foreach line $reported {
        if {![regexp "TEMP\\s*=\\s*($number)\\s+and" $line -> value]} {
            lathe::fail {WINDOW PARSE temperature} "$where has an unparsed line '[string trim $line]'"
        }
        if {abs($value - $celsius) > 1e-6} {
            lathe::fail {WINDOW TEMPERATURE} "$where ran at $value C, not at its label of $celsius C"
        }
    }
    dict set figures temperature $value
    return $figures
}

# One ngspice run of a window deck in its own folder. The point file sets the
# kit section and the deck's parameters.
proc lathe::window::run {folder deck kit section celsius parameters names} {
    set library [lathe::model_library $kit]
    set lines [list "* point written by lathe-body window" ".lib \"$library\" $section"]
    set values {}
    dict for {name value} $parameters {
        lappend values "$name=[format %.6g $value]"
    }
    lappend lines ".param [join $values]"
    lappend lines ".csparam [join $values] celsius=$celsius"
    lathe::write_file [file join $folder point.spice] "[join $lines \n]\n"
    set text [lathe::ngspice $folder $deck]
    return [parse $text $names $celsius [file join $folder run.log]]
}

# The current per square in nA at each forward bias of one corner and one L
proc lathe::window::probe {config build corner l} {
    variable width
    variable offset
    variable biases
    if {[dict get $config finger_width_um] != $width} {
        lathe::fail {WINDOW WIDTH} "the window probe draws a finger of $width um, and the configuration uses [dict get $config finger_width_um] um"
    }
    set point [conditions $config $corner]
    dict with point {}
    set parameters [dict create supply $supply gate $gate drain $vcm body $vcm \
        body_less_bias [expr {$vcm + $offset}] body_more_bias [expr {$vcm - $offset}] \
        length $l]
    set folder [file join $build window ${corner}_l$l]
    set figures [run $folder [deck probe.sp] [dict get $config kit] $section $celsius \
        $parameters [dict values $biases]]
    set result [dict merge $point [dict create folder $folder l $l \
        reported [dict get $figures temperature]]]
    dict for {bias name} $biases {
        set current [dict get $figures $name]
        if {$current <= 0} {
            lathe::fail [list WINDOW CURRENT $corner] "$folder: the drain current at $bias forward bias is $current A, not positive"
        }
        dict set result $bias [expr {$current * $l / $width * 1e9}]
    }
    return $result
}

# Floor, ceiling and ratio from the three densities of one forward bias
proc lathe::window::judge {floor_fs floor_ff ceiling} {
    set worse [expr {$floor_ff > $floor_fs ? "ff" : "fs"}]
    set floor [expr {max($floor_fs, $floor_ff)}]
    return [dict create floor_fs $floor_fs floor_ff $floor_ff floor $floor worse $worse \
        ceiling $ceiling ratio [expr {double($ceiling) / $floor}] open [expr {$floor < $ceiling}]]
}

# The window of one L: the probe of each corner, and the judgement at each forward bias
proc lathe::window::length {config build l} {
    variable corners
    variable biases
    set result [dict create l $l]
    foreach corner [dict keys $corners] {
        dict set result probes $corner [probe $config $build $corner $l]
    }
    foreach bias [dict keys $biases] {
        set densities [lmap corner [dict keys $corners] {
            dict get $result probes $corner $bias
        }]
        dict set result $bias [judge {*}$densities]
    }
    return $result
}

proc lathe::window::figure {value} {
    return [format %.3g $value]
}

proc lathe::window::volts {value} {
    return [format %.3f $value]
}

proc lathe::window::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc lathe::window::verdict {judgement} {
    return [expr {[dict get $judgement open] ? "open" : "shut"}]
}

proc lathe::window::report {config windows} {
    variable corners
    variable offset
    set source [dict get $config source]
    set floor [conditions $config floor_fs]
    set ceiling [conditions $config ceiling_sf]
    set millivolts [format %.0f [expr {$offset * 1e3}]]
    set text {}
    lappend text ".. Generated by lathe-body window (lathe::window::study) from configuration $source. Do not edit."
    lappend text "" "pfet_01v8_lvt gate window" "=========================" ""
    lappend text [join {
        "The pfets of each gain stage of the integrator OTA take their gate from the stage's common-mode loop, which may drive it anywhere between vss and vdd."
        "Such a pfet can hold its current at every corner only if its current per square with the gate at vdd at the fast hot corner, the floor, is below its current per square with the gate at vss at the slow cold corner, the ceiling."
        "This report gives that window for one finger of pfet_01v8_lvt at each channel length that the tool considers."
    } \n]
    lappend text "" "Probe" "-----" ""
    lappend text [join {
        "Each figure is one ngspice operating point of one finger, W = 2 um and nf = 1, with the junction geometry of Magic's generator (as = ad = 0.58 um2, ps = pd = 4.58 um)."
        "The source is at vdd."
        "The body and the drain are at vcm, so the forward body bias and the source-drain voltage are both vdd - vcm."
        "The current per square is the drain current times L/W."
        "The deck is benches/window/probe.sp, and the tool writes its operating point beside it in each run's folder under build/window."
    } \n]
    lappend text ""
    set rows {}
    foreach corner [dict keys $corners] {
        set point [conditions $config $corner]
        lappend rows [list [expr {[string match floor* $corner] ? "floor" : "ceiling"}] \
            [dict get $point section] "[dict get $point celsius] C" "[dict get $point supply] V" \
            [expr {[dict get $point gate] > 0 ? "vdd" : "vss"}] "[volts [dict get $point forward]] V"]
    }
    lappend text [list_table {Figure {Kit section} Temperature Supply Gate {Forward bias}} $rows]
    lappend text ""
    lappend text [join {
        "The kit's section sf makes pfet_01v8_lvt slow, although the comment at the top of the kit's combined model library says that it is fast."
        "The floor is the higher of the figures at fs and ff."
        "The window is open when the floor is below the ceiling, and the ratio is ceiling/floor."
    } \n]

    lappend text "" "Results" "-------" ""
    set rows {}
    set open 0
    foreach window $windows {
        set nominal [dict get $window nominal]
        lappend rows [list "[dict get $window l] um" [figure [dict get $nominal floor_fs]] \
            [figure [dict get $nominal floor_ff]] [figure [dict get $nominal ceiling]] \
            [figure [dict get $nominal ratio]] [verdict $nominal]]
        incr open [dict get $nominal open]
    }
    lappend text "The currents per square are in nA, at the nominal forward bias."
    lappend text ""
    lappend text [list_table {L {Floor at fs} {Floor at ff} {Ceiling at sf} Ratio Window} $rows]
    lappend text ""
    if {$open == 0} {
        lappend text "Every window is shut. No L from [dict get [lindex $windows 0] l] to [dict get [lindex $windows end] l] um lets a gate between vss and vdd hold one current per square at both corners."
    } elseif {$open == [llength $windows]} {
        lappend text "Every window is open."
    } else {
        set shut {}
        foreach window $windows {
            if {![dict get $window nominal open]} {
                lappend shut "[dict get $window l] um"
            }
        }
        lappend text "The window is shut at L = [join $shut {, }] and open at the other lengths."
    }
    set narrowest [lindex [lsort -real -index 1 [lmap window $windows {
        list [dict get $window l] [dict get $window nominal ratio]
    }]] 0]
    set worse [lsort -unique [lmap window $windows {dict get $window nominal worse}]]
    if {[llength $worse] == 1} {
        lappend text "The floor is set by $worse at every length."
    }
    lappend text "The narrowest window is at L = [lindex $narrowest 0] um, where the ceiling is [figure [lindex $narrowest 1]] times the floor."
    lappend text ""
    lappend text [join [list \
        "The tables below add the sensitivity to the forward bias." \
        "The stage-1 outputs are held at vcm by their common-mode loop, so the stage-2 inputs, whose bodies are those outputs, see the same forward bias as the stage-1 inputs and their row refers to the vcm row." \
        "The last two rows move the body by $millivolts mV at both corners."] \n]
    foreach window $windows {
        set l [dict get $window l]
        set title "L = $l um"
        lappend text "" $title [string repeat ~ [string length $title]] ""
        set rows {}
        foreach {bias label} [list nominal "at vcm" less "$millivolts mV less" more "$millivolts mV more"] {
            set judgement [dict get $window $bias]
            set step [expr {$bias eq "less" ? -$offset : ($bias eq "more" ? $offset : 0)}]
            set row [list $label "[volts [expr {[dict get $floor forward] + $step}]] V" \
                "[volts [expr {[dict get $ceiling forward] + $step}]] V" \
                [figure [dict get $judgement floor_fs]] [figure [dict get $judgement floor_ff]] \
                [figure [dict get $judgement ceiling]] [figure [dict get $judgement ratio]] \
                [verdict $judgement]]
            lappend rows $row
            if {$bias eq "nominal"} {
                lappend rows [list "stage-1 output common mode" "as vcm" "as vcm" \
                    "as vcm" "as vcm" "as vcm" "as vcm" "as vcm"]
            }
        }
        set header [list {Forward bias} "At [dict get $floor supply] V" "At [dict get $ceiling supply] V" \
            {Floor at fs} {Floor at ff} {Ceiling at sf} Ratio Window]
        lappend text [list_table $header $rows]
    }

    lappend text "" "Runs" "----" ""
    lappend text "Each run is one ngspice process with one thread, and each checks the temperature that ngspice reports against its label."
    lappend text ""
    set rows {}
    foreach window $windows {
        dict for {corner probe} [dict get $window probes] {
            lappend rows [list [file tail [dict get $probe folder]] [dict get $probe section] \
                "[dict get $probe celsius] C" "[figure [dict get $probe reported]] C" \
                "[dict get $probe supply] V" "[dict get $probe l] um"]
        }
    }
    lappend text [list_table {Folder {Kit section} Label {Reported by ngspice} Supply L} $rows]
    lappend text "" "Reproduction" "------------" ""
    lappend text [join {
        "The command below writes this report to build/window/window.rst in about a minute."
        "The committed copy in doc/reports/pfet_window.rst is that file unchanged."
    } \n]
    lappend text "" "::" "" "   tclsh bin/lathe-body window configs/$source.tcl" ""
    return [join $text \n]
}

proc lathe::window::study {config build} {
    variable lengths
    set windows [lmap l $lengths {length $config $build $l}]
    set path [file join $build window window.rst]
    lathe::write_file $path [report $config $windows]
    return [list $path]
}
