source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff lesfa_amp.limits.toml]
set first_path [file join $root designs lesfa_amp first_cut.tcl]
set sweep [lesfa::search::read_record [file join $root designs lesfa_amp sweep.json]]

# The record gives each figure to six digits, which a run on the same inputs
# repeats. A tolerance of 1% and 1 degree leaves room for another build of
# ngspice, while every other point of the record lies farther off in the
# magnitude of at least one path, as test stage-evaluator-unique checks.
set magnitude_tolerance 0.01
set angle_tolerance 1.0

# A short real search on a row of two counts of the committed grid at the
# phase corner, 0.35 mA and 26 and 29 units, both of which keep the budgets
# and whose two runs share one batch. It is made once for all tests, in a
# cleared run folder, so that no earlier run is read back. A failed search is
# kept as well, so that each test fails on it without running it again.
set short_grid [dict create ics {0.350} r1 {26 29} corners [lrange [dict get $sweep grid corners] 0 0] \
    error_db [dict get $sweep error_db] cap 2]

proc short_search {} {
    if {![info exists ::short_search]} {
        set code [catch {
            set out [file join [temporaryDirectory] stage_search]
            file delete -force $out
            set evaluate [list lesfa::search::stage_evaluator sky130A $::limits [lesfa::sizing::load $::first_path] \
                $::first_path $::short_grid $out]
            lesfa::search::run $::short_grid $evaluate [list apply {{row column} {}}] {0 1}
        } result]
        set ::short_search [list $code $result]
    }
    lassign $::short_search code result
    if {$code} {
        error $result
    }
    return $result
}

# the figures of the short search's run at a column of its row
proc short_run {column} {
    dict get [short_search] results "0 $column" [lindex [dict get $::short_grid corners] 0]
}

proc recorded {ics units} {
    foreach point [dict get $::sweep points] {
        if {[dict get $point ics_ma] == $ics && [dict get $point r1_units] == $units} {
            return $point
        }
    }
    error "the sweep record has no point at $ics mA and $units units"
}

# what of the path figures lies outside the tolerance, or nothing
proc path_misses {figures point} {
    set misses {}
    foreach path {cs cg} {
        if {![dict exists $figures ${path}_a] || ![dict exists $figures ${path}_deg]} {
            lappend misses "no figures of the $path path"
            continue
        }
        set run [dict get $figures ${path}_a]
        set kept [dict get $point ${path}_a]
        if {abs($run - $kept) > $::magnitude_tolerance * abs($kept)} {
            lappend misses [format "%s_a %.6g against %.6g" $path $run $kept]
        }
        set angle [expr {[dict get $figures ${path}_deg] - [dict get $point ${path}_deg]}]
        set angle [expr {$angle - 360.0 * floor(($angle + 180.0) / 360.0)}]
        if {abs($angle) > $::angle_tolerance} {
            lappend misses [format "%s_deg %.6g against %.6g" $path [dict get $figures ${path}_deg] \
                [dict get $point ${path}_deg]]
        }
    }
    return $misses
}

test stage-search-short {the short search on the stage ends converged at 29 units, the better of its two points by the sweep record, in two runs} -body {
    set result [short_search]
    set phase [lindex [dict get $short_grid corners] 0]
    set better [expr {[dict get [recorded 0.350 29] iip3_dbm $phase] > [dict get [recorded 0.350 26] iip3_dbm $phase] ? 1 : 0}]
    list [dict get $result status] [dict get $result optimum] [dict get $result runs] $better
} -result {converged {0 1} 2 1}

test stage-evaluator-iip3 {each run of the short search gives the record's IIP3 at the phase corner within the record's error} -body {
    set phase [lindex [dict get $short_grid corners] 0]
    set misses {}
    foreach column {0 1} units {26 29} {
        set run [dict get [short_run $column] iip3_dbm]
        set kept [dict get [recorded 0.350 $units] iip3_dbm $phase]
        puts [format "stage evaluator at 0.35 mA, %d units and %s: IIP3 %.4f dBm, the sweep record %.4f dBm" $units $phase $run $kept]
        if {abs($run - $kept) > [dict get $sweep error_db]} {
            lappend misses "$units units: $run dBm against $kept dBm"
        }
    }
    set misses
} -result {}

test stage-evaluator-paths {each run gives the record's products of both paths within the path tolerance} -body {
    concat [path_misses [short_run 0] [recorded 0.350 26]] [path_misses [short_run 1] [recorded 0.350 29]]
} -result {}

# A run at a neighbouring point or at another corner would match the record
# elsewhere, or nowhere. Path figures are kept at the phase corner alone, so
# a point's other corners are matched on IIP3.
test stage-evaluator-unique {each run matches the record at its own point and the phase corner and at no other point or corner} -body {
    set phase [lindex [dict get $sweep grid corners] 0]
    set error_db [dict get $sweep error_db]
    set found {}
    foreach column {0 1} units {26 29} {
        set figures [short_run $column]
        set matches {}
        foreach point [dict get $sweep points] {
            if {abs([dict get $figures iip3_dbm] - [dict get $point iip3_dbm $phase]) <= $error_db
                    && [path_misses $figures $point] eq ""} {
                lappend matches [list [format %.3f [dict get $point ics_ma]] [dict get $point r1_units] $phase]
            }
            if {[dict get $point ics_ma] == 0.35 && [dict get $point r1_units] == $units} {
                foreach corner [lrange [dict get $sweep grid corners] 1 end] {
                    if {abs([dict get $figures iip3_dbm] - [dict get $point iip3_dbm $corner]) <= $error_db} {
                        lappend matches [list 0.350 $units $corner]
                    }
                }
            }
        }
        lappend found $matches
    }
    set found
} -result {{{0.350 26 tt_27}} {{0.350 29 tt_27}}}

file delete -force [file join [temporaryDirectory] stage_search]
cleanupTests
