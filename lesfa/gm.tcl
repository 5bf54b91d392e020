namespace eval lesfa::gm {
    variable corners {tt_27 ss_m40 ff_85}
    variable limit_percent 15.0
    variable frequency 100e6
}

# eq. (1) of Lim and Long for each path
proc lesfa::gm::common_source {gm resistance} {
    expr {$gm / (1.0 + $resistance * $gm)}
}

proc lesfa::gm::common_gate {gm resistance} {
    expr {1.0 / ($resistance + 1.0 / $gm)}
}

# The bias point of one path at a corner, from the tables: the device's gm and
# gate-source voltage and the degeneration of the path.
proc lesfa::gm::bias {tables corner sizing path} {
    set length [dict get $sizing length_um]
    set unit [lesfa::tables::unit_ohm $tables $corner]
    set summing [dict get $sizing summing_node_v]
    switch -- $path {
        cs {
            set device M1
            set current [expr {[dict get $sizing ics_ma] * 1e-3}]
            set units [dict get $sizing r1_units]
            set resistance [expr {$unit / $units}]
            set source [expr {$current * $resistance}]
        }
        cg {
            set device M4
            set current [expr {[dict get $sizing icg_ma] * 1e-3}]
            set units [dict get $sizing r3_units]
            set resistance [expr {$unit / $units}]
            set source [dict get $sizing input_cm_v]
        }
        default {error "gm: unknown path '$path' (known: cs cg)"}
    }
    set width [lesfa::sizing::width $sizing $device]
    set drain [expr {$summing - $source}]
    set point [lesfa::tables::lookup $tables $corner $length $drain id_per_w \
        [expr {$current / ($width * 1e-6)}] {vgs_v gm_per_id}]
    dict create device $device current $current width_um $width resistor_units $units \
        resistance $resistance source $source drain $summing \
        gm [expr {[dict get $point gm_per_id] * $current}] vgs [dict get $point vgs_v]
}

proc lesfa::gm::predict {point path} {
    set gm [dict get $point gm]
    set resistance [dict get $point resistance]
    expr {$path eq "cs" ? [common_source $gm $resistance] : [common_gate $gm $resistance]}
}

# One path alone with real devices and resistor units. The bias is ideal: a
# current sink fixes the drain current and a 1 F capacitor grounds the sink
# for the signal.
proc lesfa::gm::deck {kit corner sizing point path cells} {
    variable frequency
    set text "$path path of lesfa_amp alone at [dict get $corner name]\n"
    append text [lesfa::ngspice::header $kit $corner]
    foreach cell {lesfa_lvt_unit lesfa_res_unit} {
        append text ".include [file join $cells $cell.spice]\n"
    }
    append text "vdrain d 0 [dict get $point drain]\n"
    set device_units [lesfa::sizing::units $sizing [dict get $point device]]
    set current [dict get $point current]
    set gate [expr {[dict get $point vgs] + [dict get $point source]}]
    if {$path eq "cs"} {
        append text "vgate g 0 dc $gate ac 1\n"
        for {set unit 1} {$unit <= $device_units} {incr unit} {
            append text "xm1_u$unit d g s lesfa_lvt_unit\n"
        }
        for {set unit 1} {$unit <= [dict get $point resistor_units]} {incr unit} {
            append text "xr1_u$unit s sink 0 lesfa_res_unit\n"
        }
        append text "isink sink 0 $current\nchold sink 0 1\n"
    } else {
        append text "vgate g 0 $gate\n"
        for {set unit 1} {$unit <= $device_units} {incr unit} {
            append text "xm4_u$unit d g s lesfa_lvt_unit\n"
        }
        append text "isink s 0 $current\n"
        for {set unit 1} {$unit <= [dict get $point resistor_units]} {incr unit} {
            append text "xr3_u$unit s in 0 lesfa_res_unit\n"
        }
        append text "cblock in source 1\nvsignal source 0 dc 0 ac 1\n"
    }
    append text ".control\nop\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "let gm_ac = abs(i(vdrain))\nprint gm_ac\n.endc\n.end\n"
}

# Predict and simulate both paths at each corner. Returns one row a path and
# corner: corner, path, predicted and simulated Gm in siemens, and the error
# of the prediction in percent of the simulation.
proc lesfa::gm::compare {kit limits tables sizing cells out {names {}}} {
    variable corners
    if {$names eq ""} {
        set names $corners
    }
    set all [lesfa::limits::corners $limits]
    set cells [file normalize $cells]
    set jobs {}
    set rows {}
    foreach name $names {
        set corner [lesfa::limits::corner $all $name]
        foreach path {cs cg} {
            set point [bias $tables $name $sizing $path]
            lappend jobs [dict create folder [file join $out $name-$path] \
                deck [deck $kit $corner $sizing $point $path $cells] expect gm_ac]
            lappend rows [dict create corner $name path $path predicted [predict $point $path]]
        }
    }
    set results [lesfa::ngspice::run $jobs]
    set compared {}
    foreach row $rows result $results {
        set simulated [dict get $result gm_ac]
        dict set row simulated $simulated
        dict set row error_percent [error_percent [dict get $row predicted] $simulated]
        lappend compared $row
    }
    return $compared
}

# Tcl reads inf and nan as doubles, and a comparison with nan is always false.
proc lesfa::gm::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

# The error of the prediction in percent of the simulation. A simulated Gm
# that is not positive means a path that did not conduct, and fails.
proc lesfa::gm::error_percent {predicted simulated} {
    if {![finite $predicted]} {
        error "gm: a predicted Gm of '$predicted' S cannot be compared"
    }
    if {![finite $simulated] || $simulated <= 0} {
        error "gm: a simulated Gm of '$simulated' S cannot be compared"
    }
    expr {100.0 * ($predicted - $simulated) / $simulated}
}

# The row with the largest error decides. The rows must hold each path at
# each corner of eq. (1) once, so that a comparison that left one out fails.
proc lesfa::gm::judge {rows {limit ""}} {
    variable limit_percent
    variable corners
    if {$limit eq ""} {
        set limit $limit_percent
    }
    if {![finite $limit] || $limit <= 0} {
        error "gm: the limit must be a positive number of percent, not '$limit'"
    }
    if {[llength $rows] == 0} {
        error "gm: no rows to judge"
    }
    set sized {}
    set seen {}
    foreach row $rows {
        foreach key {corner path error_percent} {
            if {![dict exists $row $key]} {
                error "gm: a row without $key: $row"
            }
        }
        set case [list [dict get $row corner] [dict get $row path]]
        if {[lindex $case 0] ni $corners || [lindex $case 1] ni {cs cg}} {
            error "gm: a row of [join $case] is outside the paths cs and cg at $corners"
        }
        if {$case in $seen} {
            error "gm: two rows of [join $case]"
        }
        lappend seen $case
        set error [dict get $row error_percent]
        if {![finite $error]} {
            error "gm: the error of [join $case] is not a number: $error"
        }
        lappend sized [dict replace $row size [expr {abs($error)}]]
    }
    foreach corner $corners {
        foreach path {cs cg} {
            if {[list $corner $path] ni $seen} {
                error "gm: no row of $corner $path to judge"
            }
        }
    }
    set worst [lesfa::ngspice::extreme greatest $sized size]
    set verdict [expr {[dict get $worst size] <= $limit ? "pass" : "fail"}]
    dict create verdict $verdict worst [dict remove $worst size] limit $limit
}

proc lesfa::gm::table {rows} {
    set text [format "%-8s %-4s %12s %12s %8s\n" corner path "eq. (1) mS" ".ac mS" "error %"]
    foreach row $rows {
        append text [format "%-8s %-4s %12.3f %12.3f %+8.1f\n" [dict get $row corner] \
            [dict get $row path] [expr {1e3 * [dict get $row predicted]}] \
            [expr {1e3 * [dict get $row simulated]}] [dict get $row error_percent]]
    }
    return $text
}
