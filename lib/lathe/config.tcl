# Loading and checking a configuration

namespace eval lathe::config {
    # Entries every configuration must carry, with their kinds
    variable required {
        name word
        kit word
        supply {min number nom number max number}
        temperatures numbers
        sections words
        load_pf number
        ugf_min_khz number
        pm_min_deg number
        gain_min_db number
        current_max_ua number
        area_max_um2 number
        beta_target number
        beta_worst_max number
        vcm_ratio number
        ibias_ua number
        finger_width_um number
        l_min_um number
    }
}

# A finite decimal number; Tcl's own test also takes NaN and Inf
proc lathe::config::is_number {value} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# The text of a file without the lines that start with #
proc lathe::config::uncommented {path} {
    set body {}
    foreach line [split [lathe::read_file $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    return $body
}

# Read a configuration file: one Tcl dict, where lines that start with # are comments
proc lathe::config::load {path} {
    set body [lathe::config::uncommented $path]
    if {[catch {dict size $body}]} {
        lathe::fail [list CONFIG $path] "$path is not a Tcl dict"
    }
    set config [dict create {*}$body]
    dict set config source [file tail [file rootname $path]]
    lathe::config::check $config $path
    return $config
}

proc lathe::config::check {config path} {
    variable required
    lathe::config::check_entries $config $required {} $path
    lathe::model_library [dict get $config kit]
    if {[dict exists $config sizing]} {
        lathe::config::check_entries $config {sizing dict} {} $path
        lathe::config::check_roles [dict get $config sizing] $path
    }
    return $config
}

# Every role of the circuit with its sizes
proc lathe::config::check_roles {sizing path} {
    dict for {role sizes} $sizing {
        lathe::config::check_sizing $role $sizes $path
    }
    foreach role [lathe::netlist::roles] {
        if {![dict exists $sizing $role]} {
            lathe::fail [list CONFIG $path sizing $role] "$path: sizing has no entry '$role'"
        }
    }
}

# The configuration with the sizing that lathe-body size wrote into the build,
# unless the configuration carries its own
proc lathe::config::sized {config build} {
    if {[dict exists $config sizing]} {
        return $config
    }
    set path [file join $build [dict get $config name] sizing.tcl]
    if {![file readable $path]} {
        lathe::fail [list SIZING $path] "no sizing at $path: run the size step"
    }
    set sizing [dict get [lathe::size::read_sizing $path] sizing]
    if {[catch {dict size $sizing}] || [dict size $sizing] == 0} {
        lathe::fail [list SIZING $path] "$path holds no sizing"
    }
    lathe::config::check_roles $sizing $path
    dict set config sizing $sizing
    return $config
}

proc lathe::config::check_entries {config schema prefix path} {
    dict for {key kind} $schema {
        set where [string trim "$prefix $key"]
        if {![dict exists $config $key]} {
            lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is missing"
        }
        set value [dict get $config $key]
        switch -- $kind {
            number {
                if {![lathe::config::is_number $value]} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is '$value', not a number"
                }
            }
            numbers {
                if {[llength $value] == 0} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is empty"
                }
                foreach item $value {
                    if {![lathe::config::is_number $item]} {
                        lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' holds '$item', not a number"
                    }
                }
            }
            word {
                if {[llength $value] != 1 || $value eq ""} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is '$value', not one word"
                }
            }
            words {
                if {[llength $value] == 0} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is empty"
                }
            }
            dict {
                if {[catch {dict size $value}] || [dict size $value] == 0} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is not a dict"
                }
            }
            default {
                if {[catch {dict size $value}]} {
                    lathe::fail [list CONFIG $path {*}$where] "$path: entry '$where' is not a dict"
                }
                lathe::config::check_entries $value $kind $where $path
            }
        }
    }
}

# A device takes fingers and l; a capacitor w, l and units; a resistor w and l
proc lathe::config::check_sizing {role sizes path} {
    set kind [lathe::netlist::role_kind $role]
    switch -- $kind {
        pfet - nfet { set keys {fingers l} }
        cap { set keys {w l units} }
        res { set keys {w l} }
    }
    if {[catch {dict size $sizes}]} {
        lathe::fail [list CONFIG $path sizing $role] "$path: sizing of '$role' is not a dict"
    }
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            lathe::fail [list CONFIG $path sizing $role $key] "$path: sizing of '$role' has no '$key'"
        }
        set value [dict get $sizes $key]
        if {![lathe::config::is_number $value] || $value <= 0} {
            lathe::fail [list CONFIG $path sizing $role $key] "$path: sizing of '$role' has $key '$value', not a positive number"
        }
    }
    foreach key {fingers units} {
        if {[dict exists $sizes $key] && ![string is integer -strict [dict get $sizes $key]]} {
            lathe::fail [list CONFIG $path sizing $role $key] "$path: sizing of '$role' has $key '[dict get $sizes $key]', not a whole number"
        }
    }
}
