namespace eval lesfa::search {
    variable state
    # columns of the R1 axis that one step of the walk passes over
    variable stride 2
    variable moves 12
}

# A search over the grid of ICS by R1 unit counts. The grid dict holds the
# axes ics and r1, the corners of the objective (the first of them is the
# phase corner), the tie error in dB and the cap on runs. The evaluate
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
    set state [dict create grid $grid evaluate $evaluate results {} runs 0 budgets {} nulls {} \
        candidates {} climb {}]
    set rows [llength [dict get $grid ics]]
    set columns [llength [dict get $grid r1]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set state budgets "$row $column" [uplevel #0 [list {*}$feasible $row $column]]
        }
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
    variable state
    set requests {}
    foreach point $points {
        if {![feasible $point]} {
            error "search: asked for point $point, which is off the grid or breaks a budget"
        }
        foreach corner $corners {
            if {![dict exists $state results $point $corner] && [list {*}$point $corner] ni $requests} {
                lappend requests [list {*}$point $corner]
            }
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
    variable state
    set top -Inf
    dict for {point corners} [dict get $state results] {
        if {[llength [dict keys $corners]] == [llength [dict get $state grid corners]]} {
            set top [expr {max($top, [objective $point])}]
        }
    }
    return $top
}

# Points measured corner by corner, the given point's worst corner first. A
# point whose IIP3 at one corner lies more than the tie error under the best
# objective measured cannot be chosen, so its other corners are not run.
proc lesfa::search::contenders {points reference} {
    variable state
    set corners [lsort -command [list apply {{reference a b} {
        set figures [dict get $lesfa::search::state results $reference]
        expr {[dict get $figures $a iip3_dbm] < [dict get $figures $b iip3_dbm] ? -1 : 1}
    }} $reference] [dict get $state grid corners]]
    set floor [expr {[top] - [dict get $state grid error_db]}]
    set live $points
    foreach corner $corners {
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

# The whole search from one start point. Returns the optimum, the status
# (converged, capped or infeasible), the nulls of each row, the candidates,
# the climb and the runs.
proc lesfa::search::run {grid evaluate feasible start} {
    variable state
    variable moves
    begin $grid $evaluate $feasible
    lassign $start start_row start_column
    set rows [llength [dict get $grid ics]]
    set status converged
    set optimum $start
    try {
        # phase-test stage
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
        set candidates {}
        foreach result [lsort -command [list apply {{a b} {
            expr {[dict get $a row] - [dict get $b row]}
        }}] $results] {
            dict set state nulls [dict get $result row] [dict get $result nulls]
            lappend candidates {*}[dict get $result candidates]
        }
        dict set state candidates $candidates
        if {[llength $candidates] == 0} {
            set status infeasible
        } else {
            # objective at each row's candidates
            measure $candidates [dict get $grid corners]
            set current [best_of $candidates]
            set optimum $current
            # climb over the eight neighbours
            set status capped
            for {set move 0} {$move <= $moves} {incr move} {
                set around [contenders [neighbours $current] $current]
                set chosen [best_of [concat [list $current] $around] [top]]
                if {$chosen eq $current} {
                    set status converged
                    break
                }
                if {$move == $moves} {
                    break
                }
                dict lappend state climb $chosen
                set current $chosen
                set optimum $current
            }
        }
    } trap {LESFA SEARCH CAPPED} {} {
        set status capped
        set optimum [best_measured $optimum]
    }
    dict create optimum $optimum status $status runs [dict get $state runs] \
        nulls [dict get $state nulls] candidates [dict get $state candidates] climb [dict get $state climb] \
        results [dict get $state results] budgets [dict get $state budgets]
}

# the best point with every corner measured, or the given one if none is
proc lesfa::search::best_measured {fallback} {
    variable state
    set points {}
    dict for {point corners} [dict get $state results] {
        if {[llength [dict keys $corners]] == [llength [dict get $state grid corners]]} {
            lappend points $point
        }
    }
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
    if {[llength $points] == 0} {
        set status infeasible
    } else {
        measure $points [dict get $grid corners]
        set optimum [best_of $points]
    }
    dict create optimum $optimum status $status runs [dict get $state runs] \
        results [dict get $state results] budgets [dict get $state budgets]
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
    lesfa::ngspice::run $jobs
}

# The grid of a first-cut sizing, for the search and the sweep.
proc lesfa::search::grid {sizing targets error_db} {
    foreach key {search_ics_ma search_r1_units} {
        if {![dict exists $sizing $key]} {
            error "search: the sizing has no $key, so no grid"
        }
    }
    set points [expr {[llength [dict get $sizing search_ics_ma]] * [llength [dict get $sizing search_r1_units]]}]
    set corners [dict get $targets objective_corners]
    dict create ics [dict get $sizing search_ics_ma] r1 [dict get $sizing search_r1_units] \
        corners $corners error_db $error_db cap [expr {$points * [llength $corners] / 3}]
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
        set worst [expr {max($worst, [dict get $row floor_db], [dict get $row settling_db])}]
    }
    if {$worst >= 0} {
        error "search: the deck's error is as large as the product"
    }
    expr {-10.0 * log10(1.0 - 10.0 ** ($worst / 20.0))}
}

# Files whose contents the records digest: the targets, the first cut, the
# stage's writer, the decks and every model file of the objective's corners.
proc lesfa::search::inputs {kit limits targets_path first_path corners} {
    set files [list $targets_path $first_path [file join lesfa stage.tcl] \
        [file join benches lesfa_amp twotone100.sp] [file join benches lesfa_amp twotone.spice] \
        [file join benches lesfa_amp conditions.spice]]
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
    concat $files [lsort $seen]
}

proc lesfa::search::digest {files} {
    package require sha256
    set lines {}
    foreach path $files {
        if {![file isfile $path]} {
            error "search: no input $path to digest"
        }
        lappend lines "[sha2::sha256 -hex -filename $path] [file tail $path]"
    }
    sha2::sha256 -hex [join $lines \n]
}

# A record of a search or sweep as JSON: every point run, the optimum, the
# runs, the wall time and the digest of the inputs.
proc lesfa::search::record {command result grid sizing inputs digest wall} {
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
        optimum $optimum runs [dict get $result runs] wall_s [format %.0f $wall] \
        digest [json::write string $digest] inputs [strings [kit_relative $inputs]] \
        error_db [number [dict get $grid error_db]] \
        grid [json::write object ics_ma [json::write array {*}$ics] r1_units [json::write array {*}$r1] \
            corners [strings $corners] cap [expr {[dict get $grid cap] eq "Inf" ? "null" : [dict get $grid cap]}]] \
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
    lappend fields points [json::write array {*}$points] refused [json::write array {*}$refused]
    return "[json::write object {*}$fields]\n"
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

# A record read back, failing on a missing file or a missing field.
proc lesfa::search::read_record {path} {
    package require json
    set text [lesfa::read_file $path "search: no record $path"]
    if {[catch {json::json2dict $text} record]} {
        error "search: $path is not JSON: $record"
    }
    foreach key {command status optimum runs digest error_db grid points} {
        if {![dict exists $record $key]} {
            error "search: $path has no $key"
        }
    }
    foreach key {ics_ma r1_units corners} {
        if {![dict exists $record grid $key]} {
            error "search: $path has no grid $key"
        }
    }
    return $record
}

# The acceptance of the search against the sweep. Both records must carry
# the current digest, the same grid and the same tie error. The search's
# optimum must lie within one grid step of the sweep's on each axis and
# within 1 dB of its objective, after at most a third of its runs.
proc lesfa::search::accept {search sweep digest} {
    set failures {}
    foreach {name record} [list search $search sweep $sweep] {
        if {[dict get $record digest] ne $digest} {
            lappend failures "the $name record is stale: its inputs' digest is not that of the current inputs"
        }
        if {[dict get $record optimum] in {null {}}} {
            lappend failures "the $name record has no optimum"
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

# The floor and settling of twotone100 at the search's start, the point of
# the grid nearest the scan's crossing, which fix the tie error.
proc lesfa::search::centre_floor {kit limits sizing source grid out} {
    lassign [start $sizing $grid] row column
    set point [dict replace $sizing ics_ma [lindex [dict get $grid ics] $row] \
        r1_units [lindex [dict get $grid r1] $column]]
    set netlist [file join $out lesfa_amp.spice]
    lesfa::write_file $netlist [lesfa::stage::netlist $point $source]
    set rows [lesfa::bench::floor $kit $limits [file join benches lesfa_amp twotone100.sp] $netlist $out {tt_27 ss_m40}]
    dict create rows $rows error_db [tie_error $rows] ics_ma [dict get $point ics_ma] r1_units [dict get $point r1_units]
}

proc lesfa::search::floor_record {floor digest} {
    package require json::write
    json::write indented 1
    set rows {}
    foreach row [dict get $floor rows] {
        set fields [list corner [json::write string [dict get $row corner]]]
        foreach key {smallest_v change_v floor_db settling_v settling_db} {
            lappend fields $key [format %.6g [dict get $row $key]]
        }
        lappend rows [json::write object {*}$fields]
    }
    set text [json::write object command [json::write string "lesfa floor -centre"] \
        ics_ma [dict get $floor ics_ma] r1_units [dict get $floor r1_units] \
        error_db [number [dict get $floor error_db]] digest [json::write string $digest] \
        rows [json::write array {*}$rows]]
    return "$text\n"
}

proc lesfa::search::read_floor {path} {
    package require json
    set text [lesfa::read_file $path "search: no floor record $path: run lesfa floor -centre first"]
    if {[catch {json::json2dict $text} record]} {
        error "search: $path is not JSON: $record"
    }
    foreach key {error_db digest} {
        if {![dict exists $record $key]} {
            error "search: $path has no $key"
        }
    }
    if {![string is double -strict [dict get $record error_db]] || [dict get $record error_db] < 0} {
        error "search: the tie error of $path is not a number of dB"
    }
    return $record
}
