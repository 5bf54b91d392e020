namespace eval lesfa::null {
    variable counts {1 2 4 8 16 32 64}
    variable sweep {-0.02 0.02 0.001}
    variable source_ohm 50
    variable load_ohm 1000
    variable passes 40
    variable settled_v 1e-6
    variable output_limit_v 1e-3
    # About 57 uV between the pins and the sources' common mode moved the
    # prototype's null by 0.1 to 0.2 units of R1, so the pins are held
    # within 10 uV.
    variable input_limit_v 1e-5
}

proc lesfa::null::repeat {count pattern} {
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        append text [string map [list @ $index] $pattern]\n
    }
    return $text
}

# The stage's two paths and cascodes with ideal bias, swept at DC. The
# bench's feeds are open at the tone spacing and at the tones, so they are
# drawn as current sources that carry the quiescent current of each cascode;
# a hold of 1 milliohm fixes the outputs at VDD while that current is read. The
# inputs are DC-coupled through voltage-controlled sources that add the
# signal to the pins' own common mode, which stands in for the DC blocks.
proc lesfa::null::deck {kit corner sizing bias r1_units cells} {
    variable sweep
    variable source_ohm
    variable load_ohm
    variable passes
    variable settled_v
    set text "quasi-static core of lesfa_amp at [dict get $corner name], R1 of $r1_units units\n"
    append text [lesfa::ngspice::header $kit $corner]
    foreach cell {lesfa_lvt_unit lesfa_res_unit} {
        append text ".include [file join $cells $cell.spice]\n"
    }
    set cm [dict get $bias input_cm]
    append text "vsweep e 0 0\nvcm cm 0 $cm\n"
    append text "egp gp 0 vol='v(cm)+v(e)'\negn gn 0 vol='v(cm)-v(e)'\n"
    append text "rsp gp inp $source_ohm\nrsn gn inn $source_ohm\n"
    # the common-source gates follow R1, so that M1 and M2 keep their current
    set gate [expr {[dict get $bias vgs_cs] + [dict get $bias ics] * [dict get $bias unit_ohm] / $r1_units}]
    append text "egate1 g1 0 vol='$gate+v(inp)-v(cm)'\n"
    append text "egate2 g2 0 vol='$gate+v(inn)-v(cm)'\n"
    append text "vgate_cg gcg 0 [dict get $bias gate_cg]\nvc c 0 [dict get $bias gate_cascode]\n"
    append text "vdd vdd 0 [dict get $corner vdd]\n"
    foreach {index drain gate source} {1 a g1 s1 2 b g2 s2 3 b gcg s3 4 a gcg s4 5 o5 c a 6 o6 c b} {
        append text [repeat [lesfa::sizing::units $sizing M$index] "xm${index}_u@ $drain $gate $source lesfa_lvt_unit"]
    }
    append text [repeat $r1_units "xr1_u@ s1 0 0 lesfa_res_unit"]
    append text [repeat $r1_units "xr2_u@ s2 0 0 lesfa_res_unit"]
    append text [repeat [dict get $sizing r3_units] "xr3_u@ s3 inp 0 lesfa_res_unit"]
    append text [repeat [dict get $sizing r3_units] "xr4_u@ s4 inn 0 lesfa_res_unit"]
    set current [expr {[dict get $sizing icg_ma] * 1e-3}]
    append text "isink3 s3 0 $current\nisink4 s4 0 $current\n"
    foreach {side out} {5 outp 6 outn} {
        append text "vm$side o$side $out 0\nrhold$side $out vdd 1e-3\nifeed$side vdd $out 0\n"
        append text [lesfa::stage::chain rcm$side $out vdd [dict get $sizing rcm_units] "0 lesfa_res_unit"]
    }
    append text "rload outp outn $load_ohm\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    # Each pass moves the generators' level onto the pins' own but leaves
    # about half of the error, since the pins load the 50 ohm sources, so the
    # passes go on until the pins stand within settled_v of the sources.
    append text "repeat $passes\nop\nlet gap = abs(v(inp) - v(cm))\nif gap lt $settled_v\nbreak\nend\n"
    append text "let pin = v(inp)\nalter vcm dc = \$&pin\nend\n"
    append text "op\nlet feed5 = -i(vm5)\nlet feed6 = -i(vm6)\n"
    append text "alter ifeed5 dc = \$&feed5\nalter ifeed6 dc = \$&feed6\n"
    append text "alter rhold5 = 1e12\nalter rhold6 = 1e12\n"
    append text "op\nlet output_offset = abs(v(outp) - v(vdd)) + abs(v(outn) - v(vdd))\nprint output_offset\n"
    append text "let input_offset = abs(v(inp) - v(cm))\nprint input_offset\n"
    append text "dc vsweep [join $sweep]\nlet out = v(outp) - v(outn)\nwrdata transfer.txt out\n"
    append text ".endc\n.end\n"
}

# The outputs must sit at VDD once the hold is opened, and the pins at the
# sources' common mode once it has settled.
proc lesfa::null::settled {result log} {
    variable output_limit_v
    variable input_limit_v
    if {[dict get $result output_offset] > $output_limit_v} {
        error "null: $log: the outputs stand [dict get $result output_offset] V off VDD once the hold is opened"
    }
    if {[dict get $result input_offset] > $input_limit_v} {
        error "null: $log: the inputs stand [dict get $result input_offset] V off the sources' common mode once settled"
    }
}

# Least squares of the odd part of y(x) on x, x^3 and x^5. The rows must be
# symmetric about x = 0.
proc lesfa::null::odd_fit {rows} {
    set count [llength $rows]
    if {$count < 7 || $count % 2 == 0} {
        error "null: a transfer of $count rows cannot be fitted; it needs an odd count of at least 7"
    }
    # x is scaled to its largest value so that the normal equations stay well conditioned
    set span [expr {abs([lindex $rows 0 0])}]
    if {$span == 0.0} {
        error "null: the transfer spans no input"
    }
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] x y
        lassign [lindex $rows end-$index] mirror y_mirror
        if {abs($x + $mirror) > 1e-9 * $span} {
            error "null: the transfer is not symmetric about zero at x = $x"
        }
        set odd [expr {($y - $y_mirror) / 2.0}]
        set u [expr {$x / $span}]
        set powers [list $u [expr {$u ** 3}] [expr {$u ** 5}]]
        for {set row 0} {$row < 3} {incr row} {
            lset right $row [expr {[lindex $right $row] + [lindex $powers $row] * $odd}]
            for {set column 0} {$column < 3} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }
    lassign [solve $normal $right] first third fifth
    list [expr {$first / $span}] [expr {$third / $span ** 3}] [expr {$fifth / $span ** 5}]
}

# Gaussian elimination with partial pivoting
proc lesfa::null::solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "null: the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {double($sum) / [lindex $matrix $row $row]}]
    }
    return $result
}

# Third-order coefficient over the first-order one, for each R1 count, at
# one corner. Jobs of all counts run at once.
proc lesfa::null::ratios {kit corner sizing bias cells out counts} {
    set jobs {}
    foreach count $counts {
        lappend jobs [dict create folder [file join $out [dict get $corner name] r1_$count] \
            deck [deck $kit $corner $sizing $bias $count $cells] expect {output_offset input_offset}]
    }
    set results [lesfa::ngspice::run $jobs]
    set ratios [dict create]
    foreach count $counts job $jobs result $results {
        set folder [dict get $job folder]
        settled $result [file join $folder run.log]
        lassign [odd_fit [lesfa::ngspice::read_table [file join $folder transfer.txt] {v-sweep out}]] first third
        dict set ratios $count [expr {$third / $first}]
    }
    return $ratios
}

# Where the ratio changes sign between two counts of the coarse list, bisect
# the whole counts in between. Returns each null as the fractional count
# where the ratio crosses zero, found by linear interpolation between the two
# neighbouring whole counts.
proc lesfa::null::find {kit corner sizing bias cells out} {
    variable counts
    set ratios [ratios $kit $corner $sizing $bias $cells $out $counts]
    set nulls {}
    foreach low [lrange $counts 0 end-1] high [lrange $counts 1 end] {
        if {[dict get $ratios $low] * [dict get $ratios $high] > 0} {
            continue
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            dict set ratios $middle [dict get [ratios $kit $corner $sizing $bias $cells $out $middle] $middle]
            if {[dict get $ratios $low] * [dict get $ratios $middle] <= 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set below [dict get $ratios $low]
        set above [dict get $ratios $high]
        set share [expr {$below == $above ? 0.0 : $below / ($below - $above)}]
        lappend nulls [expr {$low + $share * ($high - $low)}]
    }
    return $nulls
}
