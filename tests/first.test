source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set limits [file join $root signoff lesfa_amp.limits.toml]
set targets_path [file join $root designs lesfa_amp targets.tcl]

proc targets_with {name args} {
    set targets [lesfa::first::targets $::targets_path]
    foreach {key value} $args {
        dict set targets $key $value
    }
    makeFile [list set targets $targets] $name
}

proc cut {targets_path} {
    lesfa::first::cut sky130A $targets_path $::limits $::tables [file join $::root cells] \
        [file join [temporaryDirectory] first]
}

test first-committed {the committed sizing is what lesfa size --first writes from the tables} -body {
    set out [file join [temporaryDirectory] first_sizing.tcl]
    exec tclsh bin/lesfa size --first -out $out
    set fresh [open $out]
    set committed [open [file join $root designs lesfa_amp sizing.tcl]]
    set same [expr {[lrange [split [read $fresh] \n] 2 end] eq [lrange [split [read $committed] \n] 2 end]}]
    close $fresh
    close $committed
    set same
} -result 1

test first-budgets-hold {the committed sizing sets W5 and W6 to W1 + W4 and puts R1 on its search grid} -body {
    set sizing [design_sizing]
    set sum [expr {[lesfa::sizing::width $sizing M1] + [lesfa::sizing::width $sizing M4]}]
    list [expr {[lesfa::sizing::width $sizing M5] == $sum}] [expr {[lesfa::sizing::width $sizing M6] == $sum}] \
        [expr {[dict get $sizing r1_units] in [dict get $sizing search_r1_units]}]
} -result {1 1 1}

test first-zin-second-simulation {the first cut's Zin at tt 27 C agrees with 1/Gm of the common-gate .ac within 2%} -body {
    set sizing [design_sizing]
    set design [dict create length_um [dict get $sizing length_um] ics [expr {[dict get $sizing ics_ma] * 1e-3}] \
        icg [expr {[dict get $sizing icg_ma] * 1e-3}] r1_units [dict get $sizing r1_units] \
        r3_units [dict get $sizing r3_units] rcm_units [dict get $sizing rcm_units] \
        width_um [lesfa::sizing::width $sizing M1] summing [dict get $sizing summing_node_v] \
        input_cm [dict get $sizing input_cm_v]]
    set zin [dict get [lesfa::first::figures $tables [lesfa::first::targets $targets_path] $design tt_27] zin]
    set rows [lesfa::gm::compare sky130A $limits $tables $sizing [file join $root cells] \
        [file join [temporaryDirectory] zin] tt_27]
    set simulated [expr {1.0 / [dict get [lindex $rows 1] simulated]}]
    expr {abs($zin / $simulated - 1.0) < 0.02}
} -result 1

test first-gain-hand {two paths of 10 mS into 1 kohm beside 2 x 1 kohm give 16.48 dB} -body {
    format %.2f [lesfa::first::gain_db 10e-3 10e-3 1000.0 1000.0]
} -result 16.48

test first-match-band {an S11 limit of -6 dB with 1.5 dB of margin keeps Zin from 25 to 122.9 ohm} -body {
    set band [lesfa::first::match_band [lesfa::first::targets $targets_path] -6.0]
    format "%.1f %.1f" {*}$band
} -result {25.0 122.9}

test first-current-refused {a supply budget with no room for a mirror unit is refused} -body {
    cut [targets_with small_supply.tcl supply_budget_ma 0.2]
} -returnCodes error -result {first cut: the current budget of 0.2 mA leaves no mirror unit for the signal devices}

test first-match-refused {a match band that no width reaches is refused} -body {
    cut [targets_with tight_match.tcl zin_ohm {25 60}]
} -returnCodes error -match glob -result {first cut: no width up to 12 units a pocket meets the budgets: at 300.0 um, the input match budget is broken: Zin of * ohm at *, outside 25.0 to 60.0 ohm}

test first-headroom-refused {a headroom of 400 mV is refused} -body {
    cut [targets_with deep_headroom.tcl headroom_mv 400]
} -returnCodes error -match glob -result {first cut: no width up to 12 units a pocket meets the budgets: at 300.0 um, the headroom budget is broken: *}

test first-common-mode-refused {a common-mode bound under half a unit is refused} -body {
    cut [targets_with low_common_mode.tcl common_mode_ohm 50]
} -returnCodes error -match glob -result {first cut: one resistor unit of * ohm already holds the common-mode impedance over 50 ohm}

test first-gain-refused {a gain margin of 20 dB is refused with the corner that breaks it} -body {
    cut [targets_with high_gain.tcl gain_margin_db 20]
} -returnCodes error -match glob -result {first cut: the gain budget is broken: * dB at *, under 26.0 dB}

test first-targets-unknown {a target the first cut does not know fails} -body {
    lesfa::first::targets [targets_with unknown_target.tcl noise_db 5]
} -returnCodes error -match glob -result {first cut: * names an unknown target noise_db}

test first-targets-missing {targets without r3_ohm fail} -body {
    set targets [dict remove [lesfa::first::targets $targets_path] r3_ohm]
    lesfa::first::targets [makeFile [list set targets $targets] no_r3.tcl]
} -returnCodes error -match glob -result {first cut: * has no r3_ohm}

test first-targets-text {a target that is not a number fails} -body {
    lesfa::first::targets [targets_with text_target.tcl load_ohm 1k]
} -returnCodes error -match glob -result {first cut: load_ohm in * must be a positive number, not '1k'}

test first-targets-odd-pockets {an odd pocket count fails} -body {
    lesfa::first::targets [targets_with odd_pockets.tcl pockets 3]
} -returnCodes error -match glob -result {first cut: pockets in * must be even, *}

test first-targets-garbled {a targets file that is not Tcl fails} -body {
    lesfa::first::targets [case sizing_garbled.tcl]
} -returnCodes error -match glob -result {first cut: * cannot be read: *}

test first-targets-missing-file {a missing targets file fails} -body {
    lesfa::first::targets [case no_such_targets.tcl]
} -returnCodes error -match glob -result {first cut: no file *}

test first-fit-cubic {the odd fit returns a1 and a3 of a known cubic with an even part} -body {
    set rows {}
    for {set index -10} {$index <= 10} {incr index} {
        set x [expr {$index * 0.002}]
        lappend rows [list $x [expr {0.5 + 2.0 * $x + 3.0 * $x * $x - 5.0 * $x ** 3}]]
    }
    lassign [lesfa::null::odd_fit $rows] first third fifth
    list [format "%.6f %.6f" $first $third] [expr {abs($fifth) < 1e-3}]
} -result {{2.000000 -5.000000} 1}

test first-fit-asymmetric {a transfer that is not symmetric about zero fails} -body {
    set rows {}
    for {set index 1} {$index <= 9} {incr index} {
        lappend rows [list [expr {$index * 0.001}] $index]
    }
    lesfa::null::odd_fit $rows
} -returnCodes error -match glob -result {null: the transfer is not symmetric about zero at x = *}

test first-fit-short {a transfer of five rows fails} -body {
    lesfa::null::odd_fit {{-2 0} {-1 0} {0 0} {1 0} {2 0}}
} -returnCodes error -result {null: a transfer of 5 rows cannot be fitted; it needs an odd count of at least 7}

test first-solve-singular {a singular fit fails} -body {
    lesfa::null::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {null: the fit is singular}

cleanupTests
