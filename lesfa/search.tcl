namespace eval lesfa::search {
    variable state
    # columns of the R1 axis that one step of the walk passes over
    variable stride 2
    variable moves 12
    # runs that the stage's evaluator read back from an unchanged run folder
    variable reused 0
}

# A search over the grid of ICS by R1 unit counts. The grid dict holds the
# axes ics and r1, the corners of the objective (the first of them is the
# phase corner), the tie error in dB and the cap on runs, and may hold a
# progress command, which is called after every batch of runs. The evaluate
# command takes a list of requests {row column corner} and returns a dict of
# figures for each: iip3_dbm at every corner, and at the phase corner also
# each path's product phasor cs_a, cs_deg, cg_a and cg_deg. feasible takes a
# row and a column and returns the broken budget, or nothing.
proc lesfa::search::begin {grid evaluate feasible} {
    variable state
    foreach key {ics r1 corners error_db cap} {
        if {![dict exists $grid $key]} {
            error "search: the grid has no $key"
        }
    }
    if {[llength [dict get $grid ics]] < 1 || [llength [dict get $grid r1]] < 1} {
        error "search: the grid has an empty axis"
    }
    foreach count [dict get $grid r1] {
        if {![string is entier -strict $count] || $count < 1} {
            error "search: the R1 axis holds '$count', not a count of at least 1"
        }
    }
    set progress [expr {[dict exists $grid progress] ? [dict get $grid progress] : ""}]
    set state [dict create grid $grid evaluate $evaluate results {} runs 0 budgets {} nulls {} \
        candidates {} starts {} reached {} climb {} sequence {} stage "" progress $progress]
    set rows [llength [dict get $grid ics]]
    set columns [llength [dict get $grid r1]]
    set open 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set broken [uplevel #0 [list {*}$feasible $row $column]]
            dict set state budgets "$row $column" $broken
            if {$broken eq ""} {
                incr open
            }
        }
    }
    # A cap of third is a third of the runs that the sweep makes, which are
    # those of the feasible points alone.
    if {[dict get $grid cap] eq "third"} {
        dict set state grid cap [expr {$open * [llength [dict get $grid corners]] / 3}]
    }
}

proc lesfa::search::feasible {point} {
    variable state
    if {![dict exists $state budgets $point]} {
        return 0
    }
    expr {[dict get $state budgets $point] eq ""}
}

proc lesfa::search::phase_corner {} {
    variable state
    lindex [dict get $state grid corners] 0
}

# Run what the requests need and is not yet known. Every request lies on
# the grid and inside the budgets, and the runs never pass the cap.
proc lesfa::search::measure {points corners} {
    set pairs {}
    foreach point $points {
        foreach corner $corners {
            lappend pairs [list $point $corner]
        }
    }
    measure_pairs $pairs
}

# The same for a list of {point corner} pairs, each point with its own corner.
proc lesfa::search::measure_pairs {pairs} {
    variable state
    set requests {}
    foreach pair $pairs {
        lassign $pair point corner
        if {![feasible $point]} {
            error "search: asked for point $point, which is off the grid or breaks a budget"
        }
        if {![dict exists $state results $point $corner] && [list {*}$point $corner] ni $requests} {
            lappend requests [list {*}$point $corner]
        }
    }
    if {[llength $requests] == 0} {
        return
    }
    if {[dict get $state runs] + [llength $requests] > [dict get $state grid cap]} {
        return -code error -errorcode {LESFA SEARCH CAPPED} \
            "search: [llength $requests] more runs would pass the cap of [dict get $state grid cap]"
    }
    set answers [uplevel #0 [list {*}[dict get $state evaluate] $requests]]
    if {[llength $answers] != [llength $requests]} {
        error "search: [llength $requests] runs asked for and [llength $answers] answered"
    }
    foreach request $requests answer $answers {
        lassign $request row column corner
        dict set state results "$row $column" $corner $answer
    }
    dict incr state runs [llength $requests]
    dict set state sequence [concat [dict get $state sequence] $requests]
    report
}

# Hand the progress command the runs so far, the stage and the best point
# measured at every corner.
proc lesfa::search::report {} {
    variable state
    if {[dict get $state progress] eq ""} {
        return
    }
    set best {}
    set points [complete]
    if {[llength $points]} {
        set point [best_of $points]
        set best [list $point [objective $point]]
    }
    uplevel #0 [list {*}[dict get $state progress] [dict create runs [dict get $state runs] \
        cap [dict get $state grid cap] stage [dict get $state stage] best $best]]
}

# the points measured at every corner of the objective
proc lesfa::search::complete {} {
    variable state
    set points {}
    dict for {point corners} [dict get $state results] {
        set whole 1
        foreach corner [dict get $state grid corners] {
            if {![dict exists $corners $corner]} {
                set whole 0
                break
            }
        }
        if {$whole} {
            lappend points $point
        }
    }
    return $points
}

# The phase test: the total product projected on the common-gate path's
# phasor. It is positive where the common-gate product is the larger.
proc lesfa::search::projection {point} {
    variable state
    signed_projection [dict get $state results $point [phase_corner]]
}

proc lesfa::search::signed_projection {figures} {
    set angle [expr {([dict get $figures cs_deg] - [dict get $figures cg_deg]) * acos(-1) / 180.0}]
    expr {[dict get $figures cg_a] + [dict get $figures cs_a] * cos($angle)}
}

proc lesfa::search::sign {point} {
    expr {[projection $point] > 0 ? 1 : -1}
}

proc lesfa::search::total {point} {
    variable state
    set figures [dict get $state results $point [phase_corner]]
    set angle [expr {([dict get $figures cs_deg] - [dict get $figures cg_deg]) * acos(-1) / 180.0}]
    set cs [dict get $figures cs_a]
    set cg [dict get $figures cg_a]
    expr {sqrt($cs ** 2 + $cg ** 2 + 2.0 * $cs * $cg * cos($angle))}
}

proc lesfa::search::product {point} {
    variable state
    dict get $state results $point [phase_corner] cs_a
}

# the worst IIP3 over the corners of the objective
proc lesfa::search::objective {point} {
    variable state
    set worst Inf
    foreach corner [dict get $state grid corners] {
        set worst [expr {min($worst, [dict get $state results $point $corner iip3_dbm])}]
    }
    return $worst
}

# The tie rule that search and sweep share. Points whose objectives lie
# within error_db of the best are ties, and fewer R1 units and then lower
# ICS decide among them.
proc lesfa::search::best {grid points objectives {top ""}} {
    if {[llength $points] == 0} {
        error "search: no points to choose the best from"
    }
    if {$top eq ""} {
        set top [tcl::mathfunc::max {*}$objectives]
    }
    set chosen ""
    foreach point $points value $objectives {
        if {$value < $top - [dict get $grid error_db]} {
            continue
        }
        if {$chosen eq "" || [earlier $grid $point $chosen]} {
            set chosen $point
        }
    }
    return $chosen
}

proc lesfa::search::earlier {grid point other} {
    lassign $point row column
    lassign $other other_row other_column
    set units [lindex [dict get $grid r1] $column]
    set other_units [lindex [dict get $grid r1] $other_column]
    if {$units != $other_units} {
        return [expr {$units < $other_units}]
    }
    set current [lindex [dict get $grid ics] $row]
    set other_current [lindex [dict get $grid ics] $other_row]
    if {$current != $other_current} {
        return [expr {$current < $other_current}]
    }
    return 0
}

proc lesfa::search::best_of {points {top ""}} {
    variable state
    set values {}
    foreach point $points {
        lappend values [objective $point]
    }
    best [dict get $state grid] $points $values $top
}

# the greatest objective of the points measured at every corner
proc lesfa::search::top {} {
    set top -Inf
    foreach point [complete] {
        set top [expr {max($top, [objective $point])}]
    }
    return $top
}

# the corners of the objective, worst first at a point measured at all of them
proc lesfa::search::worst_first {point} {
    variable state
    lsort -command [list apply {{figures a b} {
        expr {[dict get $figures $a iip3_dbm] < [dict get $figures $b iip3_dbm] ? -1 : 1}
    }} [dict get $state results $point]] [dict get $state grid corners]
}

# Points measured corner by corner, the given point's worst corner first. A
# point whose IIP3 at one corner lies more than the tie error under the best
# objective measured cannot be chosen, so its other corners are not run.
proc lesfa::search::contenders {points reference} {
    variable state
    set floor [expr {[top] - [dict get $state grid error_db]}]
    set live $points
    foreach corner [worst_first $reference] {
        measure $live [list $corner]
        set kept {}
        foreach point $live {
            if {[dict get $state results $point $corner iip3_dbm] >= $floor} {
                lappend kept $point
            }
        }
        set live $kept
    }
    return $live
}

# Line searches of the objective along R1, run in lockstep. Each line is a
# point measured at every corner and a direction. The next count is measured
# corner by corner, the point's worst corner first, and the line ends as soon
# as a corner there lies no more than the tie error over the point's
# objective, or where the next count is off the grid or breaks a budget.
# Otherwise the line steps on. Returns every point that a line reached.
proc lesfa::search::line_search {lines} {
    variable state
    set reached {}
    set live {}
    foreach line $lines {
        lassign $line point direction
        if {$point ni $reached} {
            lappend reached $point
        }
        lappend live {*}[line_next $point $direction]
    }
    while {[llength $live]} {
        set pairs {}
        set still {}
        foreach line $live {
            lassign $line point direction next order
            set verdict [line_judge $point $next $order]
            switch -- [lindex $verdict 0] {
                stop {}
                rise {
                    if {$next ni $reached} {
                        lappend reached $next
                    }
                    lappend still {*}[line_next $next $direction]
                }
                need {
                    lappend still [lreplace $line 3 3 [lindex $verdict 1]]
                    lappend pairs [list $next [lindex $verdict 1 0]]
                }
            }
        }
        measure_pairs $pairs
        set live $still
    }
    return $reached
}

# the next count of a line, with its corners to run, or nothing at an end
proc lesfa::search::line_next {point direction} {
    lassign $point row column
    set next [list $row [expr {$column + $direction}]]
    if {![feasible $next]} {
        return {}
    }
    list [list $point $direction $next [worst_first $point]]
}

# Whether a line ends at its next count (stop), steps on (rise) or needs a
# run at the first of its remaining corners (need, with those corners).
proc lesfa::search::line_judge {point next order} {
    variable state
    set floor [expr {[objective $point] + [dict get $state grid error_db]}]
    while {[llength $order]} {
        set corner [lindex $order 0]
        if {![dict exists $state results $next $corner]} {
            return [list need $order]
        }
        if {[dict get $state results $next $corner iip3_dbm] <= $floor} {
            return [list stop {}]
        }
        set order [lrange $order 1 end]
    }
    list rise {}
}

# The feasible columns of a row, in order.
proc lesfa::search::columns {row} {
    variable state
    set found {}
    for {set column 0} {$column < [llength [dict get $state grid r1]]} {incr column} {
        if {[feasible [list $row $column]]} {
            lappend found $column
        }
    }
    return $found
}

# Inside a walk, which runs as a coroutine: hand the points to the driver,
# which runs them at the phase corner with those of the other walks.
proc lesfa::search::need {row columns} {
    set points {}
    foreach column $columns {
        lappend points [list $row $column]
    }
    yield [list need $points]
}

# One row of the phase-test stage. From the start column the walk reads the
# products at two neighbouring counts, steps toward the sign change that the
# phase test points to, and bisects the bracket down to two neighbouring
# counts. The products at those two say on which side of the null the
# common-source product rises, which is the only side where a second null,
# beyond a peak, can lie, so the far end of that side is read and bisected as
# well when its sign differs. Returns the nulls as pairs of columns and the
# row's candidates.
proc lesfa::search::walk {row start} {
    variable stride
    set open [columns $row]
    if {[llength $open] == 0} {
        return [dict create row $row nulls {} candidates {}]
    }
    # positions in the list of open columns
    set here 0
    foreach column $open {
        if {abs($column - $start) < abs([lindex $open $here] - $start)} {
            set here [lsearch $open $column]
        }
    }
    set visited [list $here]
    set brackets {}
    if {[llength $open] == 1} {
        need $row $open
    } else {
        set other [expr {$here + 1 < [llength $open] ? $here + 1 : $here - 1}]
        lappend visited $other
        need $row [list [lindex $open $here] [lindex $open $other]]
        set low [expr {min($here, $other)}]
        set high [expr {max($here, $other)}]
        if {[sign_at $row $open $low] != [sign_at $row $open $high]} {
            lappend brackets [list $low $high]
        } else {
            set rise [expr {[product [list $row [lindex $open $high]]] >= [product [list $row [lindex $open $low]]] ? 1 : -1}]
            set direction [expr {[sign_at $row $open $low] * $rise}]
            set current [expr {$direction > 0 ? $high : $low}]
            while 1 {
                set next [expr {$current + $direction * $stride}]
                set next [expr {max(0, min([llength $open] - 1, $next))}]
                if {$next == $current} {
                    break
                }
                lappend visited $next
                need $row [list [lindex $open $next]]
                if {[sign_at $row $open $next] != [sign_at $row $open $current]} {
                    lappend brackets [lsort -integer [list $current $next]]
                    break
                }
                set current $next
            }
        }
    }
    set nulls {}
    if {[llength $brackets]} {
        lassign [bisect $row $open {*}[lindex $brackets 0]] low high more
        lappend visited {*}$more
        lappend nulls [list $low $high]
        # far side, where the common-source product rises away from the null
        set rise [expr {[product [list $row [lindex $open $high]]] >= [product [list $row [lindex $open $low]]]}]
        set far [expr {$rise ? [llength $open] - 1 : 0}]
        set near [expr {$rise ? $high : $low}]
        if {$far != $near} {
            lappend visited $far
            need $row [list [lindex $open $far]]
            if {[sign_at $row $open $far] != [sign_at $row $open $near]} {
                lassign [bisect $row $open {*}[lsort -integer [list $near $far]]] second_low second_high more
                lappend visited {*}$more
                lappend nulls [list $second_low $second_high]
            }
        }
    }
    set candidates {}
    foreach pair $nulls {
        lassign $pair low high
        set below [list $row [lindex $open $low]]
        set above [list $row [lindex $open $high]]
        lappend candidates [expr {[total $above] < [total $below] ? $above : $below}]
    }
    if {[llength $nulls] == 0} {
        set least ""
        foreach position [lsort -integer -unique $visited] {
            set point [list $row [lindex $open $position]]
            if {$least eq "" || [total $point] < [total $least]} {
                set least $point
            }
        }
        lappend candidates $least
    }
    set columns_of {}
    foreach pair $nulls {
        lappend columns_of [list [lindex $open [lindex $pair 0]] [lindex $open [lindex $pair 1]]]
    }
    dict create row $row nulls $columns_of candidates $candidates
}

proc lesfa::search::sign_at {row open position} {
    sign [list $row [lindex $open $position]]
}

# Bisect a bracket of positions whose ends differ in sign down to two
# neighbours. Returns the two and the positions read on the way.
proc lesfa::search::bisect {row open low high} {
    set more {}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        lappend more $middle
        need $row [list [lindex $open $middle]]
        if {[sign_at $row $open $middle] == [sign_at $row $open $low]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low $high $more
}

# Walks run as coroutines, and the points that all of them need at one time
# run together, so that the cores stay busy.
proc lesfa::search::drive {walks} {
    variable state
    set live {}
    set waiting {}
    set done {}
    set index 0
    foreach walk $walks {
        set name [namespace current]::walk[incr index]
        set answer [coroutine $name {*}$walk]
        if {[lindex $answer 0] eq "need"} {
            lappend live $name
            dict set waiting $name [lindex $answer 1]
        } else {
            lappend done $answer
        }
    }
    try {
        while {[llength $live]} {
            set points {}
            foreach name $live {
                lappend points {*}[dict get $waiting $name]
            }
            measure $points [list [phase_corner]]
            set still {}
            foreach name $live {
                set answer [$name]
                if {[info commands $name] ne "" && [lindex $answer 0] eq "need"} {
                    lappend still $name
                    dict set waiting $name [lindex $answer 1]
                } else {
                    lappend done $answer
                }
            }
            set live $still
        }
    } finally {
        foreach name $live {
            if {[info commands $name] ne ""} {
                rename $name {}
            }
        }
    }
    return $done
}

# Rows from the start row outward, each walk starting at the first null of
# the row before it, or at its candidate where it found none.
proc lesfa::search::rows {rows start_column} {
    set found {}
    set column $start_column
    foreach row $rows {
        set result [walk $row $column]
        lappend found $result
        if {[llength [dict get $result nulls]]} {
            set column [lindex [dict get $result nulls] 0 0]
        } elseif {[llength [dict get $result candidates]]} {
            set column [lindex [dict get $result candidates] 0 1]
        }
    }
    return [list done $found]
}

# The phase-test stage: the start row first, then the rows above and below
# it, each walk starting at the first null of the row before it. Returns each
# row's nulls and candidates, in row order.
proc lesfa::search::phase_stage {start} {
    variable state
    dict set state stage "phase test"
    lassign $start start_row start_column
    set rows [llength [dict get $state grid ics]]
    set first [drive [list [list [namespace current]::rows [list $start_row] $start_column]]]
    set results [lindex $first 0 1]
    set next_column $start_column
    set row_result [lindex $results 0]
    if {[llength [dict get $row_result nulls]]} {
        set next_column [lindex [dict get $row_result nulls] 0 0]
    } elseif {[llength [dict get $row_result candidates]]} {
        set next_column [lindex [dict get $row_result candidates] 0 1]
    }
    set up {}
    for {set row [expr {$start_row + 1}]} {$row < $rows} {incr row} {
        lappend up $row
    }
    set down {}
    for {set row [expr {$start_row - 1}]} {$row >= 0} {incr row -1} {
        lappend down $row
    }
    set walks {}
    foreach side [list $up $down] {
        if {[llength $side]} {
            lappend walks [list [namespace current]::rows $side $next_column]
        }
    }
    foreach answer [drive $walks] {
        lappend results {*}[lindex $answer 1]
    }
    set sorted [lsort -command [list apply {{a b} {
        expr {[dict get $a row] - [dict get $b row]}
    }}] $results]
    set candidates {}
    foreach result $sorted {
        dict set state nulls [dict get $result row] [dict get $result nulls]
        lappend candidates {*}[dict get $result candidates]
    }
    dict set state candidates $candidates
    return $sorted
}

# The corner screen. After the phase-test stage, the start point, which is
# the scan's centre, and the better end of every null bracket run at every
# corner given. The objective's corners are then the phase corner and each
# corner that is least, or within the tie error of the least, at any of those
# points, in the order given. The grid's own corners name the phase corner.
proc lesfa::search::screen {grid evaluate feasible start corners} {
    variable state
    set phase [lindex [dict get $grid corners] 0]
    if {$phase ni $corners} {
        error "search: the phase corner $phase is not among the corners of the screen"
    }
    dict set grid corners [list $phase]
    dict set grid cap Inf
    begin $grid $evaluate $feasible
    set points [list $start]
    foreach result [phase_stage $start] {
        if {[llength [dict get $result nulls]]} {
            foreach point [dict get $result candidates] {
                if {$point ni $points} {
                    lappend points $point
                }
            }
        }
    }
    dict set state stage screen
    set before [dict get $state runs]
    measure $points $corners
    set figures {}
    foreach point $points {
        set row {}
        foreach corner $corners {
            dict set row $corner [dict get $state results $point $corner iip3_dbm]
        }
        lappend figures $row
    }
    lassign [corner_set $phase $corners $figures [dict get $grid error_db]] set least
    dict create corners $set points $points least $least results [dict get $state results] \
        nulls [dict get $state nulls] phase_runs $before runs [dict get $state runs] budgets [dict get $state budgets]
}

# The screen's rule. figures holds one dict of corners and IIP3 a point.
# Returns the set, the phase corner first and the others in the order given,
# and each point's least corner.
proc lesfa::search::corner_set {phase corners figures error_db} {
    set chosen [list $phase]
    set least {}
    foreach row $figures {
        set entries {}
        foreach corner $corners {
            lappend entries [dict create corner $corner iip3_dbm [dict get $row $corner]]
        }
        set worst [lesfa::ngspice::extreme least $entries iip3_dbm]
        lappend least [dict get $worst corner]
        foreach entry $entries {
            if {[dict get $entry iip3_dbm] <= [dict get $worst iip3_dbm] + $error_db} {
                lappend chosen [dict get $entry corner]
            }
        }
    }
    set set [list $phase]
    foreach corner $corners {
        if {$corner in $chosen && $corner ne $phase} {
            lappend set $corner
        }
    }
    list $set $least
}

# A screen grown by the optimum of a record whose check opened the corners.
# The optimum's figures at every corner come from that check, so the screen
# grows without a run, and the set is taken again over all its points. A
# point that the screen already holds leaves it as it is.
proc lesfa::search::grow_screen {record opened corners} {
    set points [dict get $record screen points]
    foreach point $points {
        if {[dict get $point ics_ma] == [dict get $opened check ics_ma] && [dict get $point r1_units] == [dict get $opened check r1_units]} {
            return $record
        }
    }
    foreach corner $corners {
        if {![dict exists $opened check iip3_dbm $corner]} {
            error "search: the check of [dict get $opened command] has no figure at $corner"
        }
    }
    lappend points [dict create ics_ma [dict get $opened check ics_ma] r1_units [dict get $opened check r1_units] \
        least_corner [dict get $opened check least_corner] iip3_dbm [dict get $opened check iip3_dbm] \
        source "the check of [dict get $opened command]"]
    set figures {}
    foreach point $points {
        lappend figures [dict get $point iip3_dbm]
    }
    set phase [lindex [dict get $record screen corners] 0]
    lassign [corner_set $phase $corners $figures [dict get $record error_db]] set least
    set updated {}
    foreach point $points corner $least {
        lappend updated [dict replace $point least_corner $corner]
    }
    dict set record screen corners $set
    dict set record screen points $updated
    return $record
}

# The whole search from one start point. After the phase-test stage, a line
# search of the objective runs along R1 from both ends of every null bracket,
# and the climb starts from the best point that the lines reached. A row
# without a bracket gives its candidate, which runs lazily against the best
# so far and starts lines of its own only where it stays in contention.
# Returns the optimum, the status (converged, capped or infeasible), the
# nulls of each row, the candidates, the line starts, the points the lines
# reached, the climb, the runs and every request in the order it ran.
proc lesfa::search::run {grid evaluate feasible start} {
    variable state
    begin $grid $evaluate $feasible
    set status converged
    set optimum $start
    try {
        set starts {}
        set others {}
        foreach result [phase_stage $start] {
            set row [dict get $result row]
            if {[llength [dict get $result nulls]]} {
                foreach pair [dict get $result nulls] {
                    foreach column $pair {
                        if {[list $row $column] ni $starts} {
                            lappend starts [list $row $column]
                        }
                    }
                }
            } else {
                lappend others {*}[dict get $result candidates]
            }
        }
        if {[llength $starts] + [llength $others] == 0} {
            set status infeasible
        } else {
            dict set state stage "line search"
            if {[llength $starts]} {
                measure $starts [dict get $grid corners]
                set others [contenders $others [best_of $starts]]
            } else {
                measure $others [dict get $grid corners]
            }
            set starts [concat $starts $others]
            dict set state starts $starts
            set lines {}
            foreach point $starts {
                lappend lines [list $point -1] [list $point 1]
            }
            set reached [line_search $lines]
            dict set state reached $reached
            set optimum [best_of $reached]
            dict set state stage climb
            lassign [climb $optimum] optimum status
        }
    } trap {LESFA SEARCH CAPPED} {} {
        set status capped
        set optimum [best_measured $optimum]
    }
    dict create optimum $optimum status $status runs [dict get $state runs] cap [dict get $state grid cap] \
        nulls [dict get $state nulls] candidates [dict get $state candidates] starts [dict get $state starts] \
        reached [dict get $state reached] climb [dict get $state climb] sequence [dict get $state sequence] \
        results [dict get $state results] budgets [dict get $state budgets]
}

# The climb over the eight neighbours from a point measured at every corner.
# A neighbour runs lazily and counts only while it stays in contention with
# the best objective measured, and the tie rule against that objective picks
# among the point and those neighbours. Returns where the climb ends and its
# status: converged where the point itself is picked, capped where the bound
# of moves is spent first.
proc lesfa::search::climb {current} {
    variable state
    variable moves
    for {set move 0} {$move <= $moves} {incr move} {
        set local [concat [list $current] [contenders [neighbours $current] $current]]
        set chosen [best_of $local [top]]
        # On a grid of one corner the phase-test stage measures points in full
        # that no line reached, and one of them can lie more than the tie
        # error over every point here. The climb then takes the best point
        # here under its own tie rule.
        if {$chosen eq ""} {
            set chosen [best_of $local]
        }
        if {$chosen eq $current} {
            return [list $current converged]
        }
        if {$move == $moves} {
            return [list $current capped]
        }
        dict lappend state climb $chosen
        set current $chosen
    }
}

# the best point with every corner measured, or the given one if none is
proc lesfa::search::best_measured {fallback} {
    set points [complete]
    if {[llength $points] == 0} {
        return $fallback
    }
    best_of $points
}

proc lesfa::search::neighbours {point} {
    lassign $point row column
    set found {}
    foreach step_row {-1 0 1} {
        foreach step_column {-1 0 1} {
            if {$step_row == 0 && $step_column == 0} {
                continue
            }
            set other [list [expr {$row + $step_row}] [expr {$column + $step_column}]]
            if {[feasible $other]} {
                lappend found $other
            }
        }
    }
    return $found
}

# Every feasible point of the grid at every corner, under the same tie rule.
proc lesfa::search::sweep {grid evaluate feasible} {
    variable state
    dict set grid cap Inf
    begin $grid $evaluate $feasible
    set points {}
    dict for {point broken} [dict get $state budgets] {
        if {$broken eq ""} {
            lappend points $point
        }
    }
    set status converged
    set optimum ""
    dict set state stage sweep
    if {[llength $points] == 0} {
        set status infeasible
    } else {
        # one batch a row, so that progress is told row by row
        for {set row 0} {$row < [llength [dict get $grid ics]]} {incr row} {
            set batch {}
            foreach point $points {
                if {[lindex $point 0] == $row} {
                    lappend batch $point
                }
            }
            measure $batch [dict get $grid corners]
        }
        set optimum [best_of $points]
    }
    dict create optimum $optimum status $status runs [dict get $state runs] \
        results [dict get $state results] budgets [dict get $state budgets]
}

# The optimum of a search or sweep run at every corner given. The least
# corner must lie in the objective's set, or the status becomes corners
# open. The check's runs are counted apart from the result's.
proc lesfa::search::check {result grid evaluate corners} {
    if {[dict get $result status] eq "infeasible"} {
        return $result
    }
    set point [dict get $result optimum]
    set known [dict get $result results $point]
    set requests {}
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            lappend requests [list {*}$point $corner]
        }
    }
    set answers {}
    if {[llength $requests]} {
        set answers [uplevel #0 [list {*}$evaluate $requests]]
    }
    if {[llength $answers] != [llength $requests]} {
        error "search: [llength $requests] runs asked for and [llength $answers] answered"
    }
    foreach request $requests answer $answers {
        dict set known [lindex $request 2] $answer
    }
    # the objective's corners first, so that an equal figure outside the set does not open it
    set entries {}
    foreach corner [concat [dict get $grid corners] $corners] {
        if {[dict exists $known $corner]} {
            lappend entries [dict create corner $corner iip3_dbm [dict get $known $corner iip3_dbm]]
        }
    }
    set least [lesfa::ngspice::extreme least $entries iip3_dbm]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [dict get $known $corner iip3_dbm]
    }
    if {[dict get $least corner] ni [dict get $grid corners] && [dict get $result status] eq "converged"} {
        dict set result status "corners open"
    }
    dict set result check [dict create point $point figures $figures least_corner [dict get $least corner] \
        least_dbm [dict get $least iip3_dbm] runs [llength $requests]]
    return $result
}

# The limit at each edge of the grid: what one step past it breaks, or
# nothing where the axis could go on. beyond takes an ICS and an R1 count
# off the grid and returns the broken budget or nothing. An edge is a limit
# where every point one step past it breaks a budget.
proc lesfa::search::edges {grid ics_step r1_step beyond} {
    set ics [dict get $grid ics]
    set r1 [dict get $grid r1]
    set found [dict create]
    foreach {edge axis value} [list \
            ics_low ics [format %.3f [expr {[lindex $ics 0] - $ics_step}]] \
            ics_high ics [format %.3f [expr {[lindex $ics end] + $ics_step}]] \
            r1_low r1 [expr {[lindex $r1 0] - $r1_step}] \
            r1_high r1 [expr {[lindex $r1 end] + $r1_step}]] {
        if {$axis eq "ics" && $value <= 0} {
            dict set found $edge "ICS cannot fall to $value mA"
            continue
        }
        if {$axis eq "r1" && $value < 1} {
            dict set found $edge "R1 cannot fall under one unit"
            continue
        }
        set limit ""
        foreach other [expr {$axis eq "ics" ? $r1 : $ics}] {
            set broken [uplevel #0 [list {*}$beyond {*}[expr {$axis eq "ics" ? [list $value $other] : [list $other $value]}]]]
            if {$broken eq ""} {
                set limit ""
                break
            }
            if {$limit eq ""} {
                set limit $broken
            }
        }
        dict set found $edge $limit
    }
    return $found
}

# The lower product of each path is read from the drain currents of M1 and
# M4, its phase against 2 phi1 - phi2 of that current's own fundamentals.
proc lesfa::search::paths_control {} {
    set text ".control\nfourier \$&spacing i(v.xdut.vprobe1) i(v.xdut.vprobe4)\n"
    foreach {path vector} {cs fourier21 cg fourier22} {
        append text "let ${path}_a = ${vector}\[1\]\[lower\]\n"
        append text "let ${path}_deg = ${vector}\[2\]\[lower\] - 2 * ${vector}\[2\]\[first\] + ${vector}\[2\]\[second\]\n"
        append text "let ${path}_deg = ${path}_deg - 360 * floor((${path}_deg + 180) / 360)\n"
        append text "print ${path}_a ${path}_deg\n"
    }
    append text ".endc\n"
}

# One twotone100 run of a probed stage. With paths set, the run also reads
# each path's product.
proc lesfa::search::stage_job {folder header netlist paths} {
    set deck [file join benches lesfa_amp twotone100.sp]
    set expect {iip3_dbm im3_lower_v im3_upper_v}
    set cells $netlist
    if {$paths} {
        append cells ".control\nsave i(v.xdut.vprobe1) i(v.xdut.vprobe4)\n.endc\n"
        lappend expect cs_a cs_deg cg_a cg_deg
    }
    set text [lesfa::bench::compose $deck $header $cells]
    if {$paths} {
        set end [string last "\n.end" $text]
        set text "[string range $text 0 $end][paths_control].end\n"
    }
    dict create folder $folder deck $text expect $expect
}

# The evaluator of the stage: each request runs twotone100 on the probed
# stage at its point and corner, all of them at once.
proc lesfa::search::stage_evaluator {kit limits sizing source grid out requests} {
    set corners [lesfa::limits::corners $limits]
    set jobs {}
    foreach request $requests {
        lassign $request row column name
        if {$row < 0 || $row >= [llength [dict get $grid ics]] || $column < 0 || $column >= [llength [dict get $grid r1]]} {
            error "search: the point $row $column lies off the grid"
        }
        set current [lindex [dict get $grid ics] $row]
        set units [lindex [dict get $grid r1] $column]
        set point [dict replace $sizing ics_ma $current r1_units $units]
        set header [lesfa::ngspice::header $kit [lesfa::limits::corner $corners $name]]
        set netlist [lesfa::stage::netlist $point $source probes 1]
        lappend jobs [stage_job [file join $out ics_${current}_r1_$units $name] $header $netlist \
            [expr {$name eq [lindex [dict get $grid corners] 0]}]]
    }
    lassign [lesfa::ngspice::run_reusing $jobs] results kept
    variable reused
    incr reused $kept
    return $results
}

# The budgets that only a run shows. smallsig runs at every corner of the
# limits on the stage at the point, with its own operating-point prints, and
# the point fails where a device keeps less headroom or a signal current
# stands farther from its ratio to IBIAS than the targets allow, as
# bin/lesfa budgets asks of the signed-off stage. Returns the first breach,
# or nothing.
proc lesfa::search::operating_budgets {kit limits sizing source targets out ics_ma r1_units} {
    set point [dict replace $sizing ics_ma $ics_ma r1_units $r1_units]
    set cells "[lesfa::stage::netlist $point $source][lesfa::stage::operating $point $source]"
    set folder [file join $out ics_${ics_ma}_r1_$r1_units]
    set expect {}
    foreach {name path} [lesfa::stage::devices] {
        lappend expect headroom_${name}_mv
    }
    foreach index {1 2 3 4} {
        lappend expect ratio_error_m${index}_pct
    }
    set jobs {}
    set names {}
    foreach corner [lesfa::limits::corners $limits] {
        set deck [lesfa::bench::compose [file join benches lesfa_amp smallsig.sp] [lesfa::ngspice::header $kit $corner] \
            $cells {*lesfa_amp_operating.spice}]
        lappend jobs [dict create folder [file join $folder [dict get $corner name]] deck $deck expect $expect]
        lappend names [dict get $corner name]
    }
    lesfa::ngspice::run_reusing $jobs
    set rows [lesfa::stage::budgets $folder $names]
    lindex [lesfa::stage::breaches $rows [dict get $targets headroom_mv] [dict get $targets mirror_error_pct]] 0
}

# The grid of a first-cut sizing, for the search and the sweep, with the
# targets' extension of each axis in whole steps, on the given corners.
proc lesfa::search::grid {sizing targets error_db corners} {
    foreach key {search_ics_ma search_r1_units} {
        if {![dict exists $sizing $key]} {
            error "search: the sizing has no $key, so no grid"
        }
    }
    set extension [dict get $targets grid_extension]
    set ics [dict get $sizing search_ics_ma]
    set unit [expr {[dict get $targets mirror_unit_ua] * 1e-3}]
    for {set step 1} {$step <= [dict get $extension ics_below]} {incr step} {
        set ics [linsert $ics 0 [format %.3f [expr {[lindex $ics 0] - $unit}]]]
    }
    for {set step 1} {$step <= [dict get $extension ics_above]} {incr step} {
        lappend ics [format %.3f [expr {[lindex $ics end] + $unit}]]
    }
    set r1 [dict get $sizing search_r1_units]
    set stride [dict get $targets r1_step_units]
    for {set step 1} {$step <= [dict get $extension r1_below]} {incr step} {
        set r1 [linsert $r1 0 [expr {[lindex $r1 0] - $stride}]]
    }
    for {set step 1} {$step <= [dict get $extension r1_above]} {incr step} {
        lappend r1 [expr {[lindex $r1 end] + $stride}]
    }
    if {[lindex $ics 0] <= 0 || [lindex $r1 0] < 1} {
        error "search: the grid's extension reaches ICS [lindex $ics 0] mA or [lindex $r1 0] units of R1"
    }
    dict create ics $ics r1 $r1 corners $corners error_db $error_db cap third
}

# The start of the search: the ICS nearest the scan's crossing and the first
# cut's R1 count.
proc lesfa::search::start {sizing grid} {
    set row 0
    set axis [dict get $grid ics]
    for {set index 1} {$index < [llength $axis]} {incr index} {
        if {abs([lindex $axis $index] - [dict get $sizing search_crossing_ma]) \
                < abs([lindex $axis $row] - [dict get $sizing search_crossing_ma])} {
            set row $index
        }
    }
    set column [lsearch -exact [dict get $grid r1] [dict get $sizing r1_units]]
    if {$column < 0} {
        error "search: the first cut's [dict get $sizing r1_units] units lie off the R1 axis"
    }
    list $row $column
}

# The error of the decks in dB of IIP3, from the larger change of the floor
# and settling runs over the least product.
proc lesfa::search::tie_error {rows} {
    if {[llength $rows] == 0} {
        error "search: no floor rows to fix the tie error from"
    }
    set worst -Inf
    foreach row $rows {
        foreach key {floor_db settling_db} {
            if {![dict exists $row $key]} {
                error "search: a floor row has no $key"
            }
            if {![string is double -strict [dict get $row $key]]} {
                error "search: a floor row gives $key '[dict get $row $key]', not a figure in dB"
            }
            set worst [expr {max($worst, [dict get $row $key])}]
        }
    }
    if {$worst >= 0} {
        error "search: the deck's error is as large as the product"
    }
    expr {-10.0 * log10(1.0 - 10.0 ** ($worst / 20.0))}
}

# Files whose contents the records digest: the targets, the first cut, the
# stage's writer, the decks and every model file of the given corners, which
# are every corner of the limits, since the screen and the check run at all.
proc lesfa::search::inputs {kit limits targets_path first_path corners} {
    set files [list $targets_path $first_path [file join lesfa stage.tcl] \
        [file join benches lesfa_amp twotone100.sp] [file join benches lesfa_amp twotone.spice] \
        [file join benches lesfa_amp conditions.spice]]
    concat $files [model_files $kit $limits $corners]
}

# Every model file that the given corners read, with those that the files
# include, sorted.
proc lesfa::search::model_files {kit limits corners} {
    set known [lesfa::limits::corners $limits]
    set models {}
    foreach name $corners {
        foreach line [split [lesfa::ngspice::models $kit [lesfa::limits::corner $known $name]] \n] {
            if {[regexp {^\.include\s+(\S+)} $line -> path]} {
                lappend models $path
            }
        }
    }
    set seen {}
    while {[llength $models]} {
        set models [lassign $models path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        foreach line [split [lesfa::read_file $path "search: no model file $path"] \n] {
            if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
                lappend models [file normalize [file join [file dirname $path] $name]]
            }
        }
    }
    lsort $seen
}

# Each file is hashed by sha256sum, since tcllib's own hash takes about 100
# times as long over the model files, and the digest is that of the lines of
# hash and file name.
proc lesfa::search::digest {files} {
    package require sha256
    if {[llength $files] == 0} {
        error "search: no inputs to digest"
    }
    foreach path $files {
        if {![file isfile $path]} {
            error "search: no input $path to digest"
        }
    }
    if {[catch {exec sha256sum -- {*}$files} output]} {
        error "search: sha256sum failed on the inputs: $output"
    }
    set found [split [string trim $output] \n]
    if {[llength $found] != [llength $files]} {
        error "search: sha256sum gave [llength $found] lines for [llength $files] inputs"
    }
    set lines {}
    foreach path $files line $found {
        if {![regexp {^([0-9a-f]{64}) [ *](.*)$} $line -> hash named] || $named ne $path} {
            error "search: sha256sum line '$line' does not hash $path"
        }
        lappend lines "$hash [file tail $path]"
    }
    sha2::sha256 -hex [join $lines \n]
}

# A record of a search or sweep as JSON: every point run, the optimum, the
# runs, the wall time and the digest of the inputs, with the screen that
# fixed the objective's corners, the limit at each edge of the grid and the
# optimum's check at every corner where they are given.
proc lesfa::search::record {command result grid sizing inputs digest wall {screen {}} {edges {}}} {
    package require json::write
    json::write indented 1
    set ics [dict get $grid ics]
    set r1 [dict get $grid r1]
    set corners [dict get $grid corners]
    set points {}
    foreach point [lsort -dictionary [dict keys [dict get $result results]]] {
        lassign $point row column
        set figures [dict get $result results $point]
        set fields [list ics_ma [lindex $ics $row] r1_units [lindex $r1 $column]]
        set iip3 {}
        set complete 1
        foreach corner $corners {
            if {[dict exists $figures $corner]} {
                lappend iip3 $corner [number [dict get $figures $corner iip3_dbm]]
            } else {
                set complete 0
            }
        }
        lappend fields iip3_dbm [json::write object {*}$iip3]
        if {$complete} {
            set worst Inf
            foreach corner $corners {
                set worst [expr {min($worst, [dict get $figures $corner iip3_dbm])}]
            }
            lappend fields objective_dbm [number $worst]
        }
        set phase [lindex $corners 0]
        if {[dict exists $figures $phase cs_a]} {
            foreach key {cs_a cs_deg cg_a cg_deg} {
                lappend fields $key [format %.6g [dict get $figures $phase $key]]
            }
        }
        lappend points [json::write object {*}$fields]
    }
    set refused {}
    dict for {point broken} [dict get $result budgets] {
        if {$broken ne ""} {
            lassign $point row column
            lappend refused [json::write object ics_ma [lindex $ics $row] r1_units [lindex $r1 $column] \
                budget [json::write string $broken]]
        }
    }
    set optimum null
    if {[dict get $result optimum] ne "" && [dict get $result status] ne "infeasible"} {
        lassign [dict get $result optimum] row column
        set value null
        if {![catch {best_value $result $corners} worst]} {
            set value [number $worst]
        }
        set optimum [json::write object ics_ma [lindex $ics $row] r1_units [lindex $r1 $column] objective_dbm $value]
    }
    set fields [list command [json::write string $command] status [json::write string [dict get $result status]] \
        optimum $optimum runs [dict get $result runs] \
        reused [expr {[dict exists $result reused] ? [dict get $result reused] : 0}] wall_s [format %.0f $wall] \
        digest [json::write string $digest] inputs [strings [kit_relative $inputs]] \
        error_db [number [dict get $grid error_db]] \
        grid [json::write object ics_ma [json::write array {*}$ics] r1_units [json::write array {*}$r1] \
            corners [strings $corners] cap [record_cap $result $grid]] \
        scan [scan_points $sizing]]
    if {[dict exists $result nulls]} {
        set rows {}
        dict for {row pairs} [dict get $result nulls] {
            set brackets {}
            foreach pair $pairs {
                lappend brackets [json::write array [lindex $r1 [lindex $pair 0]] [lindex $r1 [lindex $pair 1]]]
            }
            lappend rows [json::write object ics_ma [lindex $ics $row] brackets [json::write array {*}$brackets]]
        }
        lappend fields nulls [json::write array {*}$rows] climb [point_list [dict get $result climb] $grid]
    }
    if {[dict exists $result starts]} {
        set requests {}
        foreach request [dict get $result sequence] {
            lassign $request row column corner
            lappend requests [json::write array [lindex $ics $row] [lindex $r1 $column] [json::write string $corner]]
        }
        lappend fields starts [point_list [dict get $result starts] $grid] \
            reached [point_list [dict get $result reached] $grid] sequence [json::write array {*}$requests]
    }
    if {[dict size $edges]} {
        set items {}
        dict for {edge limit} $edges {
            lappend items $edge [json::write string [expr {$limit eq "" ? "open" : $limit}]]
        }
        lappend fields edges [json::write object {*}$items]
    }
    if {[dict size $screen]} {
        lappend fields screen [screen_json $screen]
    }
    if {[dict exists $result check]} {
        set check [dict get $result check]
        lassign [dict get $check point] row column
        set figures {}
        dict for {corner value} [dict get $check figures] {
            lappend figures $corner [number $value]
        }
        lappend fields check [json::write object ics_ma [lindex $ics $row] r1_units [lindex $r1 $column] \
            least_corner [json::write string [dict get $check least_corner]] \
            least_dbm [number [dict get $check least_dbm]] runs [dict get $check runs] \
            iip3_dbm [json::write object {*}$figures]]
    }
    lappend fields points [json::write array {*}$points] refused [json::write array {*}$refused]
    return "[json::write object {*}$fields]\n"
}

# A screen as JSON: the objective's corners it fixed, and each point's
# figures at every corner with its least corner. The screen dict holds
# corners, and points as dicts of ics_ma, r1_units, least_corner and
# iip3_dbm, the last a dict of corners and figures.
proc lesfa::search::screen_json {screen} {
    set points {}
    foreach point [dict get $screen points] {
        set figures {}
        dict for {corner value} [dict get $point iip3_dbm] {
            lappend figures $corner [number $value]
        }
        set fields [list ics_ma [dict get $point ics_ma] r1_units [dict get $point r1_units] \
            least_corner [json::write string [dict get $point least_corner]] iip3_dbm [json::write object {*}$figures]]
        if {[dict exists $point source]} {
            lappend fields source [json::write string [dict get $point source]]
        }
        lappend points [json::write object {*}$fields]
    }
    json::write object corners [strings [dict get $screen corners]] points [json::write array {*}$points]
}

# The screen dict of a result of lesfa::search::screen, on the given grid.
proc lesfa::search::screen_summary {result grid corners} {
    set points {}
    foreach point [dict get $result points] least [dict get $result least] {
        lassign $point row column
        set figures {}
        foreach corner $corners {
            dict set figures $corner [dict get $result results $point $corner iip3_dbm]
        }
        lappend points [dict create ics_ma [lindex [dict get $grid ics] $row] \
            r1_units [lindex [dict get $grid r1] $column] least_corner $least iip3_dbm $figures]
    }
    dict create corners [dict get $result corners] points $points
}

# The record of a screen: the screen itself, the phase-test stage's nulls,
# its runs, the tie error and the digest of the inputs.
proc lesfa::search::screen_record {result grid corners inputs digest wall} {
    set nulls {}
    dict for {row pairs} [dict get $result nulls] {
        set brackets {}
        foreach pair $pairs {
            lappend brackets [list [lindex [dict get $grid r1] [lindex $pair 0]] [lindex [dict get $grid r1] [lindex $pair 1]]]
        }
        lappend nulls [dict create ics_ma [lindex [dict get $grid ics] $row] brackets $brackets]
    }
    screen_text [dict create command "lesfa screen" phase_runs [dict get $result phase_runs] \
        runs [dict get $result runs] wall_s [format %.0f $wall] digest $digest inputs [kit_relative $inputs] \
        error_db [dict get $grid error_db] \
        grid [dict create ics_ma [dict get $grid ics] r1_units [dict get $grid r1] phase_corner [lindex [dict get $grid corners] 0]] \
        nulls $nulls screen [screen_summary $result $grid $corners]]
}

# A screen record as JSON, from the dict that read_screen gives.
proc lesfa::search::screen_text {record} {
    package require json::write
    json::write indented 1
    set rows {}
    foreach row [dict get $record nulls] {
        set brackets {}
        foreach pair [dict get $row brackets] {
            lappend brackets [json::write array {*}$pair]
        }
        lappend rows [json::write object ics_ma [dict get $row ics_ma] brackets [json::write array {*}$brackets]]
    }
    set text [json::write object command [json::write string [dict get $record command]] \
        phase_runs [dict get $record phase_runs] runs [dict get $record runs] wall_s [dict get $record wall_s] \
        digest [json::write string [dict get $record digest]] inputs [strings [dict get $record inputs]] \
        error_db [number [dict get $record error_db]] \
        grid [json::write object ics_ma [json::write array {*}[dict get $record grid ics_ma]] \
            r1_units [json::write array {*}[dict get $record grid r1_units]] \
            phase_corner [json::write string [dict get $record grid phase_corner]]] \
        nulls [json::write array {*}$rows] \
        screen [screen_json [dict get $record screen]]]
    return "$text\n"
}

# A screen record read back: its corners must be a list of corners with the
# phase corner first, and each point must hold a figure at every corner.
proc lesfa::search::read_screen {path} {
    set record [read_json $path "search: no screen record $path: run lesfa screen first"]
    foreach key {command phase_runs runs wall_s digest inputs error_db grid nulls screen} {
        if {![dict exists $record $key]} {
            error "search: $path has no $key"
        }
    }
    foreach key {ics_ma r1_units phase_corner} {
        if {![dict exists $record grid $key]} {
            error "search: $path has no grid $key"
        }
    }
    foreach key {corners points} {
        if {![dict exists $record screen $key]} {
            error "search: $path has no screen $key"
        }
    }
    if {[llength [dict get $record screen corners]] == 0} {
        error "search: the screen of $path names no corner"
    }
    foreach point [dict get $record screen points] {
        foreach key {ics_ma r1_units least_corner iip3_dbm} {
            if {![dict exists $point $key]} {
                error "search: a point of the screen of $path has no $key"
            }
        }
        dict for {corner value} [dict get $point iip3_dbm] {
            if {![string is double -strict $value]} {
                error "search: the screen of $path gives '$value' at $corner, not a figure in dBm"
            }
        }
    }
    return $record
}

# the cap that the search ran under, or null for a sweep
proc lesfa::search::record_cap {result grid} {
    set cap [expr {[dict exists $result cap] ? [dict get $result cap] : [dict get $grid cap]}]
    expr {[string is entier -strict $cap] ? $cap : "null"}
}

# Model files are named from PDK_ROOT, so that a record reads the same on
# every machine.
proc lesfa::search::kit_relative {paths} {
    set named {}
    set root [expr {[info exists ::env(PDK_ROOT)] ? [file normalize $::env(PDK_ROOT)] : ""}]
    foreach path $paths {
        if {$root ne "" && [string first $root/ $path] == 0} {
            set path "\$PDK_ROOT[string range $path [string length $root] end]"
        }
        lappend named $path
    }
    return $named
}

proc lesfa::search::best_value {result corners} {
    set worst Inf
    foreach corner $corners {
        set worst [expr {min($worst, [dict get $result results [dict get $result optimum] $corner iip3_dbm])}]
    }
    return $worst
}

proc lesfa::search::number {value} {
    format %.4f $value
}

proc lesfa::search::strings {values} {
    set items {}
    foreach value $values {
        lappend items [json::write string $value]
    }
    json::write array {*}$items
}

proc lesfa::search::point_list {points grid} {
    set items {}
    foreach point $points {
        lassign $point row column
        lappend items [json::write array [lindex [dict get $grid ics] $row] [lindex [dict get $grid r1] $column]]
    }
    json::write array {*}$items
}

proc lesfa::search::scan_points {sizing} {
    set items {}
    if {[dict exists $sizing search_scan]} {
        foreach point [dict get $sizing search_scan] {
            lassign $point ics cs cg
            lappend items [json::write object ics_ma $ics cs_ua $cs cg_ua $cg]
        }
    }
    json::write array {*}$items
}

# A JSON record as a dict, failing on a missing file or one that is not JSON.
proc lesfa::search::read_json {path missing} {
    package require json
    set text [lesfa::read_file $path $missing]
    if {[catch {json::json2dict $text} record]} {
        error "search: $path is not JSON: $record"
    }
    return $record
}

# A record read back. A missing file, a missing field or a garbled one
# fails with a message of its own.
proc lesfa::search::read_record {path} {
    check_record [read_json $path "search: no record $path"] $path
}

# The fields that the writer gives a record, each checked for its kind. A
# point measured at every corner of the grid must carry its objective, the
# least of its figures, and the optimum must be such a point with the same
# objective. A search record also carries its nulls, its line starts, the
# points its lines reached, its climb and every request in order.
proc lesfa::search::check_record {record path} {
    set command [field $record $path command name]
    if {$command ni {{lesfa size} {lesfa sweep}}} {
        error "search: the command of $path is '$command', not lesfa size or lesfa sweep"
    }
    set status [field $record $path status name]
    if {$status ni {converged capped infeasible {corners open}}} {
        error "search: the status of $path is '$status', not converged, capped, infeasible or corners open"
    }
    foreach key {runs reused} {
        field $record $path $key count
    }
    field $record $path wall_s seconds
    field $record $path digest name
    field $record $path inputs list
    field $record $path error_db decibels
    set ics [field $record $path {grid ics_ma} currents]
    set r1 [field $record $path {grid r1_units} counts]
    set corners [field $record $path {grid corners} names]
    if {[field $record $path {grid cap} any] ne "null"} {
        field $record $path {grid cap} count
    }
    field $record $path scan list
    set objectives [dict create]
    foreach point [field $record $path points list] {
        set where [point_on $point $path "a point" $ics $r1]
        foreach corner [dict keys [field $point $path iip3_dbm list]] {
            if {$corner ni $corners} {
                error "search: the point $where of $path gives a figure at $corner, outside the grid's corners"
            }
            field $point $path [list iip3_dbm $corner] figure
        }
        set whole 1
        set least Inf
        foreach corner $corners {
            if {![dict exists $point iip3_dbm $corner]} {
                set whole 0
                break
            }
            set least [expr {min($least, [dict get $point iip3_dbm $corner])}]
        }
        if {$whole} {
            if {![dict exists $point objective_dbm]} {
                error "search: the point $where of $path is measured at every corner and has no objective_dbm"
            }
            set objective [field $point $path objective_dbm figure]
            if {abs($objective - $least) > 1e-4} {
                error "search: the point $where of $path has the objective $objective dBm, not its least figure $least dBm"
            }
            dict set objectives $where $objective
        }
    }
    foreach point [field $record $path refused list] {
        point_on $point $path "a refused point" $ics $r1
        field $point $path budget name
    }
    field $record $path edges list
    foreach edge {ics_low ics_high r1_low r1_high} {
        field $record $path [list edges $edge] name
    }
    field $record $path screen list
    field $record $path {screen corners} names
    field $record $path {screen points} list
    set optimum [field $record $path optimum any]
    if {$optimum eq "null"} {
        if {$status ne "infeasible"} {
            error "search: $path has no optimum with status $status"
        }
    } else {
        set where [point_on $optimum $path "the optimum" $ics $r1]
        set objective [field $record $path {optimum objective_dbm} any]
        if {$objective eq "null"} {
            if {$status ne "capped"} {
                error "search: the optimum of $path has no objective with status $status"
            }
        } elseif {![dict exists $objectives $where]} {
            error "search: the optimum $where of $path is not a point measured at every corner"
        } elseif {abs([field $record $path {optimum objective_dbm} figure] - [dict get $objectives $where]) > 1e-4} {
            error "search: the optimum of $path has the objective $objective dBm, not that of its point, [dict get $objectives $where] dBm"
        }
        field $record $path check any
        if {[point_on [dict get $record check] $path "the check" $ics $r1] ne $where} {
            error "search: the check of $path ran at another point than the optimum"
        }
        field $record $path {check least_corner} name
        field $record $path {check least_dbm} figure
        field $record $path {check runs} count
        dict for {corner value} [field $record $path {check iip3_dbm} list] {
            field $record $path [list check iip3_dbm $corner] figure
        }
    }
    if {$command eq "lesfa size"} {
        foreach row [field $record $path nulls list] {
            field $row $path ics_ma current
            foreach pair [field $row $path brackets list] {
                if {[llength $pair] != 2 || ![string is entier -strict [lindex $pair 0]] || ![string is entier -strict [lindex $pair 1]]} {
                    error "search: a null bracket of $path is '$pair', not two counts of R1"
                }
            }
        }
        foreach key {climb starts reached} {
            foreach pair [field $record $path $key list] {
                if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is entier -strict [lindex $pair 1]]} {
                    error "search: the $key of $path hold '$pair', not an ICS and a count of R1"
                }
            }
        }
        foreach request [field $record $path sequence list] {
            if {[llength $request] != 3 || ![string is double -strict [lindex $request 0]]
                    || ![string is entier -strict [lindex $request 1]] || [lindex $request 2] ni $corners} {
                error "search: the sequence of $path holds '$request', not an ICS, a count of R1 and a corner of the grid"
            }
        }
    }
    return $record
}

# One field of a record, which must exist and be of its kind.
proc lesfa::search::field {record path keys kind} {
    if {![dict exists $record {*}$keys]} {
        error "search: $path has no [join $keys { }]"
    }
    set value [dict get $record {*}$keys]
    set number [string is double -strict $value]
    switch -- $kind {
        any {
            set good 1
        }
        name {
            lassign [list [expr {$value ne ""}] "a name"] good what
        }
        list {
            lassign [list [string is list $value] "a list"] good what
        }
        names {
            lassign [list [expr {[string is list $value] && [llength $value] > 0}] "a list of names"] good what
        }
        count {
            lassign [list [expr {[string is entier -strict $value] && $value >= 0}] "a count"] good what
        }
        seconds {
            lassign [list [expr {$number && $value >= 0}] "a time in s"] good what
        }
        decibels {
            lassign [list [expr {$number && $value >= 0}] "a figure of at least 0 dB"] good what
        }
        figure {
            lassign [list $number "a figure in dBm"] good what
        }
        number {
            lassign [list $number "a number"] good what
        }
        current {
            lassign [list [expr {$number && $value > 0}] "a current in mA"] good what
        }
        currents - counts {
            set good [expr {[string is list $value] && [llength $value] > 0}]
            foreach item [expr {$good ? $value : {}}] {
                if {$kind eq "currents" && (![string is double -strict $item] || $item <= 0)} {
                    set good 0
                }
                if {$kind eq "counts" && (![string is entier -strict $item] || $item < 1)} {
                    set good 0
                }
            }
            set what [expr {$kind eq "currents" ? "a list of currents in mA" : "a list of counts of at least 1"}]
        }
        default {
            error "search: no kind of field $kind"
        }
    }
    if {!$good} {
        error "search: [join $keys { }] of $path is '$value', not $what"
    }
    return $value
}

# A point of a record that must lie on the grid, named as {ICS count}.
proc lesfa::search::point_on {point path what ics r1} {
    set current [field $point $path ics_ma current]
    set units [field $point $path r1_units count]
    if {[lsearch -exact -real $ics $current] < 0 || [lsearch -exact -integer $r1 $units] < 0} {
        error "search: $what of $path, at $current mA and $units units, lies off the grid"
    }
    list $current $units
}

# The acceptance of the search against the sweep. Both records must carry
# the current digest, the same grid and the same tie error, and both must
# have converged with the least corner of their optimum's check inside the
# objective's corners. The sweep's optimum must not lie on an edge of the
# grid that its record names open. The search's optimum must lie within one
# grid step of the sweep's on each axis and within 1 dB of its objective,
# after at most a third of its runs.
proc lesfa::search::accept {search sweep digest} {
    set failures {}
    foreach {name record} [list search $search sweep $sweep] {
        if {[dict get $record digest] ne $digest} {
            lappend failures "the $name record is stale: its inputs' digest is not that of the current inputs"
        }
        if {[dict get $record optimum] in {null {}}} {
            lappend failures "the $name record has no optimum"
            continue
        }
        if {[dict get $record status] ni {converged {corners open}}} {
            lappend failures "the $name record ended with status [dict get $record status]"
        }
        if {![dict exists $record check least_corner]} {
            lappend failures "the $name record has no check of its optimum at every corner"
        } elseif {[dict get $record check least_corner] ni [dict get $record grid corners]} {
            lappend failures [format "the %s optimum's least corner %s (%+.2f dBm) lies outside the objective's corners" \
                $name [dict get $record check least_corner] [dict get $record check least_dbm]]
        }
    }
    if {![dict exists $sweep edges]} {
        lappend failures "the sweep record names no limit at the grid's edges"
    } elseif {[dict get $sweep optimum] ni {null {}}} {
        set best [dict get $sweep optimum]
        foreach {edge axis key end} {ics_low ics_ma ics_ma 0 ics_high ics_ma ics_ma end r1_low r1_units r1_units 0 r1_high r1_units r1_units end} {
            if {[dict get $best $key] == [lindex [dict get $sweep grid $axis] $end] && [dict get $sweep edges $edge] eq "open"} {
                lappend failures "the sweep's optimum lies on the grid's $edge edge at [dict get $best $key], which no budget or drawing limit sets"
            }
        }
    }
    if {[dict get $search grid ics_ma] ne [dict get $sweep grid ics_ma] || [dict get $search grid r1_units] ne [dict get $sweep grid r1_units] \
            || [dict get $search grid corners] ne [dict get $sweep grid corners]} {
        lappend failures "the search and the sweep ran on different grids"
    }
    if {[dict get $search error_db] != [dict get $sweep error_db]} {
        lappend failures "the search and the sweep used different tie errors"
    }
    if {[llength $failures]} {
        return [dict create verdict fail failures $failures]
    }
    set found [dict get $search optimum]
    set best [dict get $sweep optimum]
    set row_steps [expr {abs([axis_index [dict get $search grid ics_ma] [dict get $found ics_ma]] \
        - [axis_index [dict get $sweep grid ics_ma] [dict get $best ics_ma]])}]
    set column_steps [expr {abs([axis_index [dict get $search grid r1_units] [dict get $found r1_units]] \
        - [axis_index [dict get $sweep grid r1_units] [dict get $best r1_units]])}]
    set shortfall [expr {[dict get $best objective_dbm] - [dict get $found objective_dbm]}]
    if {$row_steps > 1} {
        lappend failures "the search's ICS lies $row_steps grid steps from the sweep's"
    }
    if {$column_steps > 1} {
        lappend failures "the search's R1 count lies $column_steps grid steps from the sweep's"
    }
    if {$shortfall > 1.0} {
        lappend failures [format "the search's objective lies %.2f dB under the sweep's" $shortfall]
    }
    if {3 * [dict get $search runs] > [dict get $sweep runs]} {
        lappend failures "the search used [dict get $search runs] runs, over a third of the sweep's [dict get $sweep runs]"
    }
    dict create verdict [expr {[llength $failures] ? "fail" : "pass"}] failures $failures \
        row_steps $row_steps column_steps $column_steps shortfall_db $shortfall \
        search_runs [dict get $search runs] sweep_runs [dict get $sweep runs]
}

proc lesfa::search::axis_index {axis value} {
    set index [lsearch -exact -real $axis $value]
    if {$index < 0} {
        error "search: $value does not lie on the axis $axis"
    }
    return $index
}

# The floor and settling of a two-tone deck at the search's start, the point
# of the grid nearest the scan's crossing, which fix the tie error.
proc lesfa::search::centre_floor {kit limits sizing source grid deck out} {
    lassign [start $sizing $grid] row column
    set point [dict replace $sizing ics_ma [lindex [dict get $grid ics] $row] \
        r1_units [lindex [dict get $grid r1] $column]]
    set netlist [file join $out lesfa_amp.spice]
    lesfa::write_file $netlist [lesfa::stage::netlist $point $source]
    set rows [lesfa::bench::floor $kit $limits $deck $netlist $out {tt_27 ss_m40}]
    dict create rows $rows error_db [tie_error $rows] ics_ma [dict get $point ics_ma] r1_units [dict get $point r1_units]
}

proc lesfa::search::floor_record {floor digest} {
    package require json::write
    json::write indented 1
    set text [json::write object command [json::write string "lesfa floor -centre"] \
        ics_ma [dict get $floor ics_ma] r1_units [dict get $floor r1_units] \
        error_db [number [dict get $floor error_db]] digest [json::write string $digest] \
        rows [lesfa::bench::rows_json [dict get $floor rows]]]
    return "$text\n"
}

proc lesfa::search::read_floor {path} {
    set record [read_json $path "search: no floor record $path: run lesfa floor -centre first"]
    field $record $path command name
    field $record $path ics_ma current
    field $record $path r1_units count
    set error_db [field $record $path error_db decibels]
    field $record $path digest name
    set rows [field $record $path rows names]
    foreach row $rows {
        field $row $path corner name
        foreach key {smallest_v change_v floor_db settling_v settling_db} {
            field $row $path $key number
        }
    }
    set rows_error [tie_error $rows]
    if {abs($rows_error - $error_db) > 1e-4} {
        error [format "search: the tie error of %s is %s dB, not the %.4f dB that its rows give" $path $error_db $rows_error]
    }
    return $record
}
