# Each path's lower product is a phasor in uA at each corner. The
# common-gate product is nearly flat, the common-source product grows as ICS
# falls and follows the R1 count by the case's shape, and IIP3 is a constant
# less 10 log10 of the total's magnitude.
namespace eval standin {
    variable ics {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}
    variable r1 {17 20 23 26 29 32 35 38 41 44 47 50}
    variable corners {tt_27 ss_m40 fs_m40 ff_85}
    variable case {}
    variable runs 0
    variable calls 0
    variable refused {}
    variable asked {}

    # The fast hot corner moves the null to lower ICS and the slow cold one
    # to higher ICS, since they scale the common-source product.
    variable defaults {
        cg_ua 0.5 cg_deg 20.0 cg_spread {tt_27 1.0 ss_m40 1.01 fs_m40 0.99 ff_85 1.02}
        cs_spread {tt_27 1.0 ss_m40 1.15 fs_m40 1.06 ff_85 0.88}
        null_ma 0.35 power 1.5 shape rise exponent 0.5 peak_units 35 peak_width 8 peak_base 0.6
        spread_taper 0.0 mismatch_deg 4.0 mismatch_slope 0.0 iip3_dbm 10.0 ripple_db 0.0
        error_db 0.1 current_ma Inf drop 0 none 0 lobes {} lobe_split 10
    }

    # the cases of tests/search.test
    variable cases {
        interior {}
        valley {
            exponent 0.03 spread_taper 0.2 error_db 0.3
            cs_spread {tt_27 1.0 ss_m40 1.55 fs_m40 1.10 ff_85 0.95}
        }
        valley_ripple {
            exponent 0.03 spread_taper 0.2 error_db 0.3 ripple_db 0.25
            cs_spread {tt_27 1.0 ss_m40 1.55 fs_m40 1.10 ff_85 0.95}
        }
        valley_steeper {
            exponent 0.03 spread_taper 0.3 error_db 0.3
            cs_spread {tt_27 1.0 ss_m40 1.55 fs_m40 1.10 ff_85 0.95}
        }
        edge {null_ma 0.58 shape fall exponent 0.4}
        budget {null_ma 0.415 shape fall exponent 0.5 current_ma 0.40 drop 0.0125}
        falling {shape fall exponent 0.6}
        rising {shape rise exponent 0.6}
        two_nulls {
            shape peak null_ma 0.33 peak_units 32 peak_width 8 peak_base 0.75
            mismatch_deg 6.0 mismatch_slope -0.12
            cs_spread {tt_27 1.0 ss_m40 1.05 fs_m40 1.02 ff_85 0.96}
        }
        infeasible {none 1}
        lobes {
            null_ma 0.3194 iip3_dbm 14.0
            lobes {{3 4 9.6 0.4 0.2} {4 11 9.8 0.6 0.25}}
        }
    }

    # The optimum of each case, as row and column, and its objective in dBm.
    # They were found by a brute force over the formulas below written apart
    # from this file, and standin::optimum finds them again with its own tie
    # rule. In the interior case ss_m40 binds at the null: 0.575 uA of the
    # common-source product at 184 degrees to 0.505 uA leave 0.0795 uA, and
    # 10 dBm less 10 log10 of that is 20.998 dBm.
    variable optima {
        interior       {{4 6} 20.9982}
        valley         {{5 6} 18.6894}
        valley_ripple  {{5 9} 18.8797}
        valley_steeper {{5 8} 18.9194}
        edge           {{9 5} 20.7940}
        budget         {{5 7} 20.6118}
        falling        {{4 6} 20.9982}
        rising         {{4 6} 20.9982}
        two_nulls      {{3 7} 22.0412}
        infeasible     {{} {}}
        lobes          {{4 11} 9.8000}
    }
}

# Start a case with fresh counts. Extra keys and values change the case.
proc standin::use {name args} {
    variable defaults
    variable cases
    variable case
    if {![dict exists $cases $name]} {
        error "stand-in: no case $name"
    }
    set case [dict merge $defaults [dict get $cases $name] $args]
    reset
}

proc standin::reset {} {
    variable runs 0
    variable calls 0
    variable refused {}
    variable asked {}
}

proc standin::grid {{cap ""}} {
    variable ics
    variable r1
    variable corners
    variable case
    if {$cap eq ""} {
        set cap third
    }
    dict create ics $ics r1 $r1 corners $corners error_db [dict get $case error_db] cap $cap
}

proc standin::value {axis index} {
    if {![string is entier -strict $index] || $index < 0 || $index >= [llength $axis]} {
        return ""
    }
    lindex $axis $index
}

# the budgets: the supply current caps ICS, and the R1 drop caps ICS over the count
proc standin::feasible {row column} {
    variable ics
    variable r1
    variable case
    set current [value $ics $row]
    set count [value $r1 $column]
    if {$current eq "" || $count eq ""} {
        return "the grid"
    }
    if {[dict get $case none]} {
        return "the current budget"
    }
    if {$current > [dict get $case current_ma] + 1e-9} {
        return "the current budget"
    }
    if {[dict get $case drop] > 0 && $current / $count > [dict get $case drop] + 1e-12} {
        return "the headroom budget"
    }
    return ""
}

proc standin::shape {count} {
    variable case
    set centre [dict get $case peak_units]
    switch -- [dict get $case shape] {
        rise {
            expr {($count / 35.0) ** [dict get $case exponent]}
        }
        fall {
            expr {(35.0 / $count) ** [dict get $case exponent]}
        }
        peak {
            set distance [expr {($count - $centre) / double([dict get $case peak_width])}]
            expr {[dict get $case peak_base] + (1.0 - [dict get $case peak_base]) * exp(-$distance * $distance)}
        }
    }
}

# both paths' products at one point and corner
proc standin::paths {row column corner} {
    variable ics
    variable r1
    variable case
    set current [lindex $ics $row]
    set count [lindex $r1 $column]
    set taper [expr {(35.0 / $count) ** [dict get $case spread_taper]}]
    set cg [expr {[dict get $case cg_ua] * (1.0 + ([dict get $case cg_spread $corner] - 1.0) * $taper)}]
    set cs [expr {[dict get $case cg_ua] * ([dict get $case null_ma] / $current) ** [dict get $case power] \
        * [shape $count] * (1.0 + ([dict get $case cs_spread $corner] - 1.0) * $taper)}]
    set cg_deg [dict get $case cg_deg]
    set cs_deg [expr {$cg_deg + 180.0 + [dict get $case mismatch_deg] + [dict get $case mismatch_slope] * ($count - 35)}]
    dict create cs_a $cs cs_deg $cs_deg cg_a $cg cg_deg $cg_deg
}

proc standin::magnitude {paths} {
    set angle [expr {([dict get $paths cs_deg] - [dict get $paths cg_deg]) * acos(-1) / 180.0}]
    set real [expr {[dict get $paths cg_a] + [dict get $paths cs_a] * cos($angle)}]
    set imaginary [expr {[dict get $paths cs_a] * sin($angle)}]
    expr {hypot($real, $imaginary)}
}

# a fixed ripple between 0 and ripple_db, the same at every call
proc standin::ripple {row column corner} {
    variable case
    variable corners
    set seed [expr {$row * 131 + $column * 17 + [lsearch $corners $corner] * 7 + 3}]
    expr {[dict get $case ripple_db] * (($seed * 7919) % 101) / 100.0}
}

# In the lobes case every corner but the phase corner follows two cones,
# each falling by a set slope a step of ICS and of R1 from its peak, and takes
# the greater. The slow cold corner binds up to lobe_split columns and the
# fast hot corner past them, so the worst corner moves across the grid.
proc standin::iip3 {row column corner} {
    variable case
    variable corners
    if {[llength [dict get $case lobes]] && $corner ne [lindex $corners 0]} {
        return [expr {[lobe_figure $row $column] + [lobe_offset $column $corner]}]
    }
    expr {[dict get $case iip3_dbm] - 10.0 * log10([magnitude [paths $row $column $corner]]) \
        + [ripple $row $column $corner]}
}

proc standin::lobe_figure {row column} {
    variable case
    set best -Inf
    foreach lobe [dict get $case lobes] {
        lassign $lobe peak_row peak_column peak row_slope column_slope
        set best [expr {max($best, $peak - $row_slope * abs($row - $peak_row) - $column_slope * abs($column - $peak_column))}]
    }
    return $best
}

proc standin::lobe_offset {column corner} {
    variable case
    set past [expr {$column > [dict get $case lobe_split]}]
    switch -- $corner {
        ss_m40 {expr {$past ? 0.5 : 0.0}}
        ff_85 {expr {$past ? 0.0 : 0.5}}
        default {expr {1.0}}
    }
}

# The evaluator. A request off the grid, of a count under one or of a point
# that breaks a budget is refused and kept, so that a test can name it.
proc standin::evaluate {requests} {
    variable r1
    variable corners
    variable runs
    variable calls
    variable refused
    variable asked
    incr calls
    set answers {}
    foreach request $requests {
        lassign $request row column corner
        set count [value $r1 $column]
        if {[llength $request] != 3 || $corner ni $corners || $count eq "" || $count < 1} {
            lappend refused $request
            error "stand-in: the request $request lies off the grid"
        }
        set broken [feasible $row $column]
        if {$broken ne ""} {
            lappend refused $request
            error "stand-in: the request $request breaks $broken"
        }
        lappend asked $request
        incr runs
        set answer [dict create iip3_dbm [iip3 $row $column $corner]]
        if {$corner eq [lindex $corners 0]} {
            set answer [dict merge $answer [paths $row $column $corner]]
        }
        lappend answers $answer
    }
    return $answers
}

proc standin::projection {row column} {
    variable corners
    set paths [paths $row $column [lindex $corners 0]]
    expr {[dict get $paths cg_a] + [dict get $paths cs_a] \
        * cos(([dict get $paths cs_deg] - [dict get $paths cg_deg]) * acos(-1) / 180.0)}
}

# The stand-in's own null brackets: in each row, the neighbouring feasible
# columns between which the phase test changes sign.
proc standin::nulls {} {
    variable ics
    variable r1
    set found [dict create]
    for {set row 0} {$row < [llength $ics]} {incr row} {
        set open {}
        for {set column 0} {$column < [llength $r1]} {incr column} {
            if {[feasible $row $column] eq ""} {
                lappend open $column
            }
        }
        set pairs {}
        foreach low [lrange $open 0 end-1] high [lrange $open 1 end] {
            if {([projection $row $low] > 0) != ([projection $row $high] > 0)} {
                lappend pairs [list $low $high]
            }
        }
        dict set found $row $pairs
    }
    return $found
}

proc standin::objective {row column} {
    variable corners
    set worst Inf
    foreach corner $corners {
        set worst [expr {min($worst, [iip3 $row $column $corner])}]
    }
    return $worst
}

# The stand-in's own optimum by brute force, with its objective and the
# runs that a sweep takes. The tie rule is written out here rather than
# taken from the search: of the points within the tie error of the greatest
# objective, the one of fewest R1 units, and then of least ICS.
proc standin::optimum {} {
    variable ics
    variable r1
    variable corners
    variable case
    set values [dict create]
    for {set row 0} {$row < [llength $ics]} {incr row} {
        for {set column 0} {$column < [llength $r1]} {incr column} {
            if {[feasible $row $column] eq ""} {
                dict set values [list $row $column] [objective $row $column]
            }
        }
    }
    if {[dict size $values] == 0} {
        return [dict create point "" objective_dbm -Inf runs 0]
    }
    set top [tcl::mathfunc::max {*}[dict values $values]]
    set point ""
    dict for {candidate value} $values {
        if {$value < $top - [dict get $case error_db]} {
            continue
        }
        lassign $candidate row column
        if {$point eq ""} {
            set point $candidate
            continue
        }
        lassign $point best_row best_column
        if {[lindex $r1 $column] < [lindex $r1 $best_column]
                || ([lindex $r1 $column] == [lindex $r1 $best_column] && [lindex $ics $row] < [lindex $ics $best_row])} {
            set point $candidate
        }
    }
    dict create point $point objective_dbm [dict get $values $point] runs [expr {[dict size $values] * [llength $corners]}]
}

# the optimum that the case names
proc standin::named {name} {
    variable optima
    lassign [dict get $optima $name] point value
    dict create point $point objective_dbm $value
}
