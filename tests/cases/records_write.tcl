# Writes the records_*.json cases of tests/search.test, each a search or
# sweep record of the 10 by 12 grid that differs from the sweep's in one
# field. Run from the project's root as tclsh tests/cases/records_write.tcl
package require json::write
json::write indented 1
set out [file dirname [file normalize [info script]]]

proc numbers {values} {
    json::write array {*}$values
}

proc strings {values} {
    set items {}
    foreach value $values {
        lappend items [json::write string $value]
    }
    json::write array {*}$items
}

proc edges {ics_low ics_high r1_low r1_high} {
    json::write object ics_low [json::write string $ics_low] ics_high [json::write string $ics_high] \
        r1_low [json::write string $r1_low] r1_high [json::write string $r1_high]
}

# A record as a dict of fields already in JSON, in the writer's order. Its
# one point carries the objective at every corner of the grid, and a search
# record carries the fields of the search's path.
proc record {command ics r1 objective runs args} {
    set corners {tt_27 ss_m40 fs_m40 ff_85}
    if {[dict exists $args corners]} {
        set corners [dict get $args corners]
        dict unset args corners
    }
    set figures {}
    foreach corner $corners {
        lappend figures $corner $objective
    }
    set fields [dict create \
        command [json::write string $command] status [json::write string converged] \
        optimum [json::write object ics_ma $ics r1_units $r1 objective_dbm $objective] \
        runs $runs reused 0 wall_s 0 digest [json::write string d1] inputs [strings {designs/lesfa_amp/targets.tcl}] \
        error_db 0.3000 \
        grid [json::write object \
            ics_ma [numbers {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}] \
            r1_units [numbers {17 20 23 26 29 32 35 38 41 44 47 50}] \
            corners [strings $corners] cap 160] \
        scan [json::write array]]
    if {$command eq "lesfa size"} {
        dict set fields nulls [json::write array [json::write object ics_ma $ics brackets [json::write array [numbers {32 35}]]]]
        dict set fields climb [json::write array]
        dict set fields starts [json::write array [numbers [list $ics $r1]]]
        dict set fields reached [json::write array [numbers [list $ics $r1]]]
        dict set fields sequence [json::write array [json::write array $ics $r1 [json::write string [lindex $corners 0]]]]
    }
    dict set fields edges [edges open open open open]
    dict set fields screen [json::write object corners [strings $corners] points [json::write array]]
    dict set fields check [json::write object ics_ma $ics r1_units $r1 least_corner [json::write string ss_m40] \
        least_dbm $objective runs 11 iip3_dbm [json::write object ss_m40 $objective]]
    dict set fields points [json::write array [json::write object ics_ma $ics r1_units $r1 \
        iip3_dbm [json::write object {*}$figures] objective_dbm $objective]]
    dict set fields refused [json::write array]
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset fields $key
        } else {
            dict set fields $key $value
        }
    }
    json::write object {*}$fields
}

proc write {name text} {
    set handle [open [file join $::out records_$name.json] w]
    puts $handle $text
    close $handle
}

write sweep [record "lesfa sweep" 0.350 35 20.0000 480 grid [json::write object \
    ics_ma [numbers {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}] \
    r1_units [numbers {17 20 23 26 29 32 35 38 41 44 47 50}] \
    corners [strings {tt_27 ss_m40 fs_m40 ff_85}] cap null]]
write search_one_step [record "lesfa size" 0.400 38 19.5000 160]
write search_two_steps_ics [record "lesfa size" 0.450 35 19.5000 120]
write search_two_steps_r1 [record "lesfa size" 0.350 41 19.5000 120]
write search_under_101 [record "lesfa size" 0.350 35 18.9900 120]
write search_under_099 [record "lesfa size" 0.350 35 19.0100 120]
write search_under_100 [record "lesfa size" 0.350 35 19.0000 120]
write search_runs [record "lesfa size" 0.350 35 20.0000 161]
write search_stale [record "lesfa size" 0.350 35 20.0000 120 digest [json::write string d2]]
write search_grid [record "lesfa size" 0.350 35 20.0000 120 grid [json::write object \
    ics_ma [numbers {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}] \
    r1_units [numbers {18 21 24 27 30 33 35 39 42 45 48 51}] \
    corners [strings {tt_27 ss_m40 fs_m40 ff_85}] cap 160]]
write search_grid_ics [record "lesfa size" 0.350 35 20.0000 120 grid [json::write object \
    ics_ma [numbers {0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550}] \
    r1_units [numbers {17 20 23 26 29 32 35 38 41 44 47 50}] \
    corners [strings {tt_27 ss_m40 fs_m40 ff_85}] cap 160]]
write search_grid_corners [record "lesfa size" 0.350 35 20.0000 120 corners {tt_27 ss_m40 fs_m40 ff_m40}]
write search_error [record "lesfa size" 0.350 35 20.0000 120 error_db 0.2000]
write search_infeasible [record "lesfa size" 0.350 35 20.0000 120 status [json::write string infeasible] optimum null]
write search_no_digest [record "lesfa size" 0.350 35 20.0000 120 digest -]
write search_no_corners [record "lesfa size" 0.350 35 20.0000 120 grid [json::write object \
    ics_ma [numbers {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}] \
    r1_units [numbers {17 20 23 26 29 32 35 38 41 44 47 50}] cap 160]]
write search_text_objective [record "lesfa size" 0.350 35 20.0000 120 \
    optimum [json::write object ics_ma 0.350 r1_units 35 objective_dbm [json::write string high]]]
set whole [record "lesfa size" 0.350 35 20.0000 120]
write search_garbled [string range $whole 0 [expr {[string length $whole] / 2}]]
write search_capped [record "lesfa size" 0.350 35 20.0000 120 status [json::write string capped]]
write search_corners_open [record "lesfa size" 0.350 35 20.0000 120 status [json::write string "corners open"] \
    check [json::write object ics_ma 0.350 r1_units 35 least_corner [json::write string ss_85] \
        least_dbm 19.0000 runs 11 iip3_dbm [json::write object ss_85 19.0000]]]
write search_no_check [record "lesfa size" 0.350 35 20.0000 120 check -]
write sweep_no_edges [record "lesfa sweep" 0.350 35 20.0000 480 edges -]
write sweep_edge_open [record "lesfa sweep" 0.350 50 20.0000 480]
write search_beside_edge [record "lesfa size" 0.350 47 20.0000 120]
write sweep_edge_budget [record "lesfa sweep" 0.600 35 20.0000 480 \
    edges [edges open "the current budget: 3.40 mA over 3.3 mA" open open]]
write search_below_edge [record "lesfa size" 0.550 35 20.0000 120]
