# The netlist step: the integrator OTA and its drawn cells as kit instances

namespace eval lathe::netlist {
    variable ports {vdd vss inp inn outp outn vcm ibias}
    variable pair_ports {vdd vss gate well_a well_b drain_a drain_b}

    # Kit subcircuit of each kind
    variable models {
        pfet sky130_fd_pr__pfet_01v8_lvt
        nfet sky130_fd_pr__nfet_01v8_lvt
        cap sky130_fd_pr__cap_mim_m3_1
        res sky130_fd_pr__res_xhigh_po
    }

    # Role, kind, and for each half the instance name and its nodes (d g s b, or
    # the two plates, or the two ends). A role with one entry has no halves.
    variable circuit {
        m1  pfet {M1a {n1a vbp1 vdd inp}   M1b {n1b vbp1 vdd inn}}
        m3  nfet {M3a {n1a ibias vss vss}  M3b {n1b ibias vss vss}}
        mf1 pfet {MF1a {q1 vbp1 vdd inp}   MF1b {q1 vbp1 vdd inn}}
        mq1 nfet {MQ1 {q1 q1 vss vss}}
        m3f nfet {M3Fa {n1a q1 vss vss}    M3Fb {n1b q1 vss vss}}
        m7  pfet {M7a {x1a vbp1 vdd vcm}   M7b {x1b vbp1 vdd vcm}}
        m5  pfet {M5a {n1a vbp1 x1a n1b}   M5b {n1b vbp1 x1b n1a}}
        m2  pfet {M2a {outp vbp2 vdd n1a}  M2b {outn vbp2 vdd n1b}}
        m4  nfet {M4a {outp ibias vss vss} M4b {outn ibias vss vss}}
        mf2 pfet {MF2a {q2 vbp2 vdd n1a}   MF2b {q2 vbp2 vdd n1b}}
        mq2 nfet {MQ2a {q2 q2 vss vss}     MQ2b {q2 q2 vss vss}}
        m4f nfet {M4Fa {outp q2 vss vss}   M4Fb {outn q2 vss vss}}
        m8  pfet {M8a {x2a vbp2 vdd vcm}   M8b {x2b vbp2 vdd vcm}}
        m6  pfet {M6a {outp vbp2 x2a outn} M6b {outn vbp2 x2b outp}}
        rc  res  {RCa {n1a cca vss}        RCb {n1b ccb vss}}
        cc  cap  {CCa {cca outp}           CCb {ccb outn}}
        mb  nfet {MB {ibias ibias vss vss}}
        mrp pfet {MRP {vbc vbc vdd vcm}}
        mrn nfet {MRN {vbc ibias vss vss}}
        mr  pfet {MR {ref vbc vdd vcm}}
        md  nfet {MD {ref ref vss vss}}
        ms1 pfet {MS1a {err1 vbc vdd n1a}  MS1b {err1 vbc vdd n1b}}
        mo1 nfet {MO1 {err1 ref vss vss}}
        mn1 nfet {MN1 {vbp1 err1 vss vss}}
        mp1 pfet {MP1 {vbp1 vbp1 vdd vcm}}
        cm1 cap  {CM1 {zm1 vss}}
        rm1 res  {RM1 {err1 zm1 vss}}
        ms2 pfet {MS2a {err2 vbc vdd outp} MS2b {err2 vbc vdd outn}}
        mo2 nfet {MO2 {err2 ref vss vss}}
        mn2 nfet {MN2 {vbp2 err2 vss vss}}
        mp2 pfet {MP2 {vbp2 vbp2 vdd vcm}}
        cm2 cap  {CM2 {zm2 vss}}
        rm2 res  {RM2 {err2 zm2 vss}}
    }

    # The common-mode loops of the bench view: each loop opens at the gate of
    # its MN, and the view brings both sides of the break out as ports
    variable loop_breaks {
        mn1 {err1 gate1}
        mn2 {err2 gate2}
    }

    # The drawn input pairs: role, gate net, and the nets of the well and drain of each half
    variable pairs {
        input_pair_1 {role m1 gate vbp1 well_a inp well_b inn drain_a n1a drain_b n1b}
        input_pair_2 {role m2 gate vbp2 well_a n1a well_b n1b drain_a outp drain_b outn}
    }

    # Junction geometry that Magic's generator draws on a 2 um finger
    variable end_diffusion {area 0.58 perimeter 4.58}
    variable shared_diffusion {area 0.29 perimeter 2.29}
}

proc lathe::netlist::roles {} {
    variable circuit
    set result {}
    foreach {role kind halves} $circuit {
        lappend result $role
    }
    return $result
}

proc lathe::netlist::role_kind {role} {
    variable circuit
    foreach {name kind halves} $circuit {
        if {$name eq $role} {
            return $kind
        }
    }
    lathe::fail [list CONFIG role $role] "unknown device role '$role'"
}

# Halves of a role as a dict of instance name and nodes. With open set, the
# bench view's loop break replaces the gate of the role that it opens.
proc lathe::netlist::halves {role {open 0}} {
    variable circuit
    variable loop_breaks
    set index [lsearch -exact $circuit $role]
    if {$index < 0 || $index % 3} {
        lathe::fail [list CONFIG role $role] "unknown device role '$role'"
    }
    set halves [lindex $circuit [expr {$index + 2}]]
    if {$open && [dict exists $loop_breaks $role]} {
        dict for {name nodes} $halves {
            dict set halves $name [lreplace $nodes 1 1 [lindex [dict get $loop_breaks $role] 1]]
        }
    }
    return $halves
}

proc lathe::netlist::pair_cells {} {
    variable pairs
    return [dict keys $pairs]
}

proc lathe::netlist::number {value} {
    return [format %.6g $value]
}

# Instance lines of one drawn transistor of n fingers. Each finger is its own
# instance, as Magic extracts it, with the diffusion it shares with its neighbours.
proc lathe::netlist::fingers {name kind nodes fingers l width {first 1}} {
    variable models
    variable end_diffusion
    variable shared_diffusion
    set model [dict get $models $kind]
    set lines {}
    for {set i 1} {$i <= $fingers} {incr i} {
        set left [expr {$i == 1 ? $end_diffusion : $shared_diffusion}]
        set right [expr {$i == $fingers ? $end_diffusion : $shared_diffusion}]
        if {$i % 2} {
            set source $left
            set drain $right
        } else {
            set source $right
            set drain $left
        }
        set index [expr {$first + $i - 1}]
        lappend lines [format "X%s_%d %s %s w=%s l=%s nf=1 ad=%s as=%s pd=%s ps=%s" \
            $name $index [join $nodes] $model [number $width] [number $l] \
            [dict get $drain area] [dict get $source area] \
            [dict get $drain perimeter] [dict get $source perimeter]]
    }
    return $lines
}

proc lathe::netlist::check_device {config role} {
    set sizes [dict get $config sizing $role]
    set kind [role_kind $role]
    if {$kind in {pfet nfet}} {
        set l [dict get $sizes l]
        if {$l < [dict get $config l_min_um]} {
            lathe::fail [list CONFIG sizing $role l] "sizing of '$role' has l = $l um, under the minimum of [dict get $config l_min_um] um"
        }
    }
}

# Lines of one input pair: each device in two halves, outer A B B A inner, and
# a one-finger dummy at each end with every terminal on vdd
proc lathe::netlist::pair_lines {config role nets} {
    variable circuit
    set sizes [dict get $config sizing $role]
    set fingers [dict get $sizes fingers]
    if {$fingers % 2} {
        lathe::fail [list CONFIG sizing $role fingers] "sizing of '$role' has $fingers fingers, which do not split into two halves"
    }
    set half [expr {$fingers / 2}]
    set l [dict get $sizes l]
    set width [dict get $config finger_width_um]
    set halves [halves $role]
    set lines {}
    set dummy [string toupper $role]D
    lappend lines {*}[fingers ${dummy}1 pfet [lrepeat 4 [dict get $nets vdd]] 1 $l $width]
    foreach {name nodes} $halves {
        set mapped [lmap node $nodes {dict get $nets $node}]
        lappend lines {*}[fingers $name pfet $mapped $half $l $width 1]
        lappend lines {*}[fingers $name pfet $mapped $half $l $width [expr {$half + 1}]]
    }
    lappend lines {*}[fingers ${dummy}2 pfet [lrepeat 4 [dict get $nets vdd]] 1 $l $width]
    return $lines
}

proc lathe::netlist::header {config cell} {
    return "* $cell written by lathe-body from configuration [dict get $config source]"
}

# The whole OTA as one subcircuit. With open set, it is the bench view with
# the common-mode loops opened at the gates of MN1 and MN2.
proc lathe::netlist::ota {config {open 0}} {
    variable circuit
    variable ports
    variable pairs
    variable loop_breaks
    foreach role [roles] {
        check_device $config $role
    }
    set cell [dict get $config name]
    set cell_ports $ports
    if {$open} {
        append cell _cm_open
        foreach {role nets} $loop_breaks {
            lappend cell_ports {*}$nets
        }
    }
    set lines [list [header $config $cell] ".subckt $cell [join $cell_ports]"]
    set width [dict get $config finger_width_um]
    set drawn_pairs [dict create]
    dict for {pair spec} $pairs {
        dict set drawn_pairs [dict get $spec role] $pair
    }
    foreach {role kind halves} $circuit {
        set sizes [dict get $config sizing $role]
        lappend lines "* $role"
        if {[dict exists $drawn_pairs $role]} {
            set nets [dict create]
            foreach node [lsort -unique [concat {*}[dict values $halves]]] {
                dict set nets $node $node
            }
            lappend lines {*}[pair_lines $config $role $nets]
            continue
        }
        foreach {name nodes} [halves $role $open] {
            switch -- $kind {
                pfet - nfet {
                    lappend lines {*}[fingers $name $kind $nodes \
                        [dict get $sizes fingers] [dict get $sizes l] $width]
                }
                cap {
                    for {set i 1} {$i <= [dict get $sizes units]} {incr i} {
                        lappend lines [format "X%s_%d %s %s w=%s l=%s" $name $i \
                            [join $nodes] [lathe::netlist::model cap] \
                            [number [dict get $sizes w]] [number [dict get $sizes l]]]
                    }
                }
                res {
                    lappend lines [format "X%s %s %s w=%s l=%s" $name [join $nodes] \
                        [lathe::netlist::model res] \
                        [number [dict get $sizes w]] [number [dict get $sizes l]]]
                }
            }
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc lathe::netlist::model {kind} {
    variable models
    return [dict get $models $kind]
}

# One drawn input pair as its own subcircuit
proc lathe::netlist::pair {config pair} {
    variable pairs
    variable pair_ports
    if {![dict exists $pairs $pair]} {
        lathe::fail [list CELL $pair] "no drawn cell '$pair'"
    }
    set spec [dict get $pairs $pair]
    set role [dict get $spec role]
    check_device $config $role
    set nets [dict create vdd vdd vss vss]
    foreach {port net} [dict remove $spec role] {
        dict set nets $net $port
    }
    set lines [list [header $config $pair] ".subckt $pair [join $pair_ports]"]
    lappend lines {*}[pair_lines $config $role $nets]
    lappend lines ".ends $pair"
    return "[join $lines \n]\n"
}

# Write the OTA and each drawn cell into the build folder
proc lathe::netlist::write {config build} {
    set cell [dict get $config name]
    set folder [file join $build $cell]
    set written {}
    set path [file join $folder $cell.spice]
    lathe::write_file $path [ota $config]
    lappend written $path
    set path [file join $folder ${cell}_cm_open.spice]
    lathe::write_file $path [ota $config 1]
    lappend written $path
    foreach pair [pair_cells] {
        set path [file join $folder $pair.spice]
        lathe::write_file $path [pair $config $pair]
        lappend written $path
    }
    return $written
}
