source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff lesfa_amp.limits.toml]
set first_path [file join $root designs lesfa_amp first_cut.tcl]

# Two currents by three counts of R1 about the null of the scan, at tt_27
# alone, so that every point costs one twotone100 run.
proc short_grid {} {
    dict create ics {0.300 0.350} r1 {29 35 41} corners tt_27 error_db 0.2 cap 6
}

proc short_search {} {
    set first [lesfa::sizing::load $::first_path]
    set targets [lesfa::first::targets [file join $::root designs lesfa_amp targets.tcl]]
    set grid [short_grid]
    set evaluate [list lesfa::search::stage_evaluator sky130A $::limits $first $::first_path $grid \
        [file join [temporaryDirectory] short_search]]
    set feasible [list apply {{targets limits sizing grid row column} {
        lesfa::first::point_budgets [file join $::root build tables] $targets $limits $sizing \
            [lindex [dict get $grid ics] $row] [lindex [dict get $grid r1] $column]
    }} $targets $::limits $first $grid]
    lesfa::search::run $grid $evaluate $feasible {1 1}
}

set short [short_search]

test stage-search-status {the short search on the stage converges within its six runs} -body {
    list [dict get $short status] [expr {[dict get $short runs] <= 6}]
} -result {converged 1}

# Each row's null lies where the phase test of the points read changes sign
# between two neighbouring counts, and nowhere else among them.
test stage-search-nulls {the nulls that the phase-test stage finds agree with the signs of the points it read} -body {
    set wrong {}
    dict for {row pairs} [dict get $short nulls] {
        set read {}
        foreach column {0 1 2} {
            if {[dict exists $short results "$row $column" tt_27]} {
                lappend read $column
            }
        }
        set changes {}
        foreach low [lrange $read 0 end-1] high [lrange $read 1 end] {
            set state [dict get $short results]
            set one [lesfa::search::signed_projection [dict get $state "$row $low" tt_27]]
            set two [lesfa::search::signed_projection [dict get $state "$row $high" tt_27]]
            if {($one > 0) != ($two > 0) && $high - $low == 1} {
                lappend changes [list $low $high]
            }
        }
        if {$changes ne $pairs} {
            lappend wrong "row $row: found {$pairs}, signs give {$changes}"
        }
    }
    set wrong
} -result {}

test stage-search-optimum {the short search ends at the best point it read under the tie rule} -body {
    set points {}
    set values {}
    dict for {point corners} [dict get $short results] {
        lappend points $point
        lappend values [dict get $corners tt_27 iip3_dbm]
    }
    expr {[lesfa::search::best [short_grid] $points $values] eq [dict get $short optimum]}
} -result 1

cleanupTests
