source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $::root signoff lesfa_amp.limits.toml]

# The stand-in decks run an operating point only, so they do not use the
# stand-in stage that the floor includes.
proc floor_rows {deck} {
    set rows [lesfa::bench::floor sky130A $::limits [case $deck] [case standin_divider.spice] \
        [file join [temporaryDirectory] floor_rows [file rootname $deck]] tt_27]
    set row [lindex $rows 0]
    list [format %.2f [dict get $row floor_db]] [format %.2f [dict get $row settling_db]] \
        [format %.3g [dict get $row smallest_v]]
}

# run bin/lesfa floor on a stand-in and return its exit status, the floor
# and settling columns of each corner, and the verdict's words
proc floor_command {standin} {
    set out [file join [temporaryDirectory] floor_command [file rootname $standin]]
    lassign [lesfa_command floor -netlist [case $standin] -out $out] status output
    set columns {}
    foreach corner {tt_27 ss_m40} {
        if {![regexp -line "^$corner\\s+\\S+\\s+\\S+\\s+(\\S+)\\s+\\S+\\s+(\\S+)\$" $output -> floor settling]} {
            error "bin/lesfa floor printed no row of $corner: $output"
        }
        lappend columns $corner [column $floor] [column $settling]
    }
    if {![regexp -line {^lesfa: floor of \S+ (\w+): worst (\S+) dB, the (.+) at (\S+), limit (\S+) dB under the least product$} \
            $output -> verdict worst what corner limit]} {
        error "bin/lesfa floor printed no verdict: $output"
    }
    list $status $columns $verdict [column $worst] $what $corner $limit
}

# The stand-ins set their figures in half dB with the cubic's own floor and
# settling on the deck counted in, and are read to the half dB. The own
# figures, 60 and 70 dB under the product at 50 ps and 7 us, print as under.
proc column {value} {
    if {$value < -50} {
        return under
    }
    format %.1f [expr {round(2.0 * $value) / 2.0}]
}

test floor-settling-deck {a deck whose products move most with the settling time gives the settling as the larger figure} -body {
    floor_rows floor_settling.sp
} -result {-60.00 -20.00 0.0001}

test floor-fine-deck {a deck whose products move most with the fine run gives the floor as the larger figure} -body {
    floor_rows floor_fine.sp
} -result {-20.00 -60.00 0.0001}

# The settings of each run of the floor, and the number of distinct decks
# once the settings are put back as the deck has them.
proc floor_settings {deck} {
    set jobs [lesfa::bench::floor_jobs sky130A $::limits $deck \
        [case standin_divider.spice] [file join [temporaryDirectory] floor_jobs] tt_27]
    set settings {}
    set decks {}
    foreach job $jobs {
        set text [dict get $job deck]
        regexp {step=([0-9.]+)p\y} $text -> step
        regexp {settle=([0-9.]+)u\y} $text -> settle
        regexp {reltol=(\S+)} $text -> reltol
        lappend settings [file tail [dict get $job folder]] [format %g $step] [format %g $settle] $reltol
        if {[file tail [dict get $job folder]] eq "coarse"} {
            set coarse [list $step $settle $reltol]
        }
        lappend decks [list $step $settle $reltol $text]
    }
    lassign $coarse step settle reltol
    set restored {}
    foreach entry $decks {
        lassign $entry run_step run_settle run_reltol text
        lappend restored [string map [list step=${run_step}p step=${step}p settle=${run_settle}u settle=${settle}u \
            reltol=$run_reltol reltol=$reltol] $text]
    }
    list $settings [llength [lsort -unique $restored]]
}

# a copy of floor_settling.sp with its tolerance line replaced
proc tolerance_deck {name line} {
    set text [lesfa::read_file [case floor_settling.sp] "no floor_settling.sp"]
    makeFile [string map [list ".options reltol=1e-6" $line] $text] $name
}

test floor-jobs {on twotone100 the fine run takes a tenth of the deck's reltol and halves the step, the long run doubles the settling time, and nothing else changes} -body {
    floor_settings [file join $::root benches lesfa_amp twotone100.sp]
} -result {{coarse 50 7 1e-6 fine 25 7 1e-7 long 50 14 1e-6} 1}

test floor-jobs-tight {a deck at reltol 1e-6 gets 1e-7 in its fine run} -body {
    floor_settings [case floor_settling.sp]
} -result {{coarse 20 3 1e-6 fine 10 3 1e-7 long 20 6 1e-6} 1}

test floor-jobs-loose {a deck at reltol 1e-5 gets 1e-6 in its fine run} -body {
    floor_settings [tolerance_deck floor_loose.sp ".options reltol=1e-5"]
} -result {{coarse 20 3 1e-5 fine 10 3 1e-6 long 20 6 1e-5} 1}

test floor-jobs-mantissa {a deck at reltol 2.5e-6 gets 2.5e-7 in its fine run} -body {
    lindex [floor_settings [tolerance_deck floor_mantissa.sp ".options reltol=2.5e-6"]] 0
} -result {coarse 20 3 2.5e-6 fine 10 3 2.5e-7 long 20 6 2.5e-6}

test floor-jobs-no-tolerance {a deck that sets no reltol fails} -body {
    floor_settings [tolerance_deck floor_no_tolerance.sp ".options method=gear"]
} -returnCodes error -match glob -result {bench: *floor_no_tolerance.sp sets reltol 0 times, not once}

test floor-jobs-two-tolerances {a deck that sets reltol twice fails} -body {
    floor_settings [tolerance_deck floor_two_tolerances.sp ".options reltol=1e-6\n.options reltol=1e-5"]
} -returnCodes error -match glob -result {bench: *floor_two_tolerances.sp sets reltol 2 times, not once}

test floor-jobs-garbled-tolerance {a deck whose reltol is no number fails} -body {
    floor_settings [tolerance_deck floor_garbled_tolerance.sp ".options reltol=1e-6x"]
} -returnCodes error -match glob -result {bench: *floor_garbled_tolerance.sp sets reltol to '1e-6x', no positive number}

test floor-jobs-zero-tolerance {a deck at reltol 0 fails} -body {
    floor_settings [tolerance_deck floor_zero_tolerance.sp ".options reltol=0"]
} -returnCodes error -match glob -result {bench: *floor_zero_tolerance.sp sets reltol to '0', no positive number}

# a copy of floor_settling.sp with its line of settling time and step replaced
proc settings_deck {name line} {
    set text [lesfa::read_file [case floor_settling.sp] "no floor_settling.sp"]
    makeFile [string map [list ".param settle=3u step=20p" $line] $text] $name
}

test floor-jobs-step-ns {a deck whose step is not in ps fails} -body {
    floor_settings [settings_deck floor_step_ns.sp ".param settle=3u step=0.02n"]
} -returnCodes error -match glob -result {bench: *floor_step_ns.sp sets no step in ps or no settling time in us}

test floor-jobs-settle-ns {a deck whose settling time is not in us fails} -body {
    floor_settings [settings_deck floor_settle_ns.sp ".param settle=3000n step=20p"]
} -returnCodes error -match glob -result {bench: *floor_settle_ns.sp sets no step in ps or no settling time in us}

test floor-jobs-two-steps {a deck that sets its step twice fails} -body {
    floor_settings [settings_deck floor_two_steps.sp ".param settle=3u step=20p\n.param step=20p"]
} -returnCodes error -result {bench: 'step=20p' appears 2 times in the deck, not once}

test floor-jobs-two-settling-times {a deck that sets its settling time twice fails} -body {
    floor_settings [settings_deck floor_two_settling_times.sp ".param settle=3u step=20p\n.param settle=3u"]
} -returnCodes error -result {bench: 'settle=3u' appears 2 times in the deck, not once}

test floor-jobs-corner {a corner that the limits file does not hold fails} -body {
    lesfa::bench::floor_jobs sky130A $::limits [case floor_settling.sp] [case standin_divider.spice] \
        [file join [temporaryDirectory] floor_jobs] {tt_27 tt_99}
} -returnCodes error -result {limits: no corner tt_99}

test floor-jobs-corners {each corner gets its coarse, fine and long runs in a folder of its own} -body {
    lmap job [lesfa::bench::floor_jobs sky130A $::limits [case floor_settling.sp] [case standin_divider.spice] \
        [file join [temporaryDirectory] floor_jobs] {tt_27 ss_m40}] {
        file join {*}[lrange [file split [dict get $job folder]] end-1 end]
    }
} -result {tt_27/coarse tt_27/fine tt_27/long ss_m40/coarse ss_m40/fine ss_m40/long}

test floor-command-first-worse {bin/lesfa floor fails on the first corner's floor just over the limit, the second corner within} -body {
    floor_command floor_fine_tt.spice
} -result {1 {tt_27 -29.5 under ss_m40 -33.0 under} fail -29.5 {numerical floor} tt_27 -30}

test floor-command-second-worse {bin/lesfa floor fails on the second corner's settling just over the limit, the first corner within} -body {
    floor_command floor_settling_ss.spice
} -result {1 {tt_27 under -33.0 ss_m40 under -29.5} fail -29.5 settling ss_m40 -30}

test floor-command-within {bin/lesfa floor passes a floor and a settling just under the limit} -body {
    floor_command floor_within.spice
} -result {0 {tt_27 -30.5 under ss_m40 under -31.5} pass -30.5 {numerical floor} tt_27 -30}

# bin/lesfa floor on another deck, with the stand-in decks that run an
# operating point only
proc floor_deck {deck} {
    set out [file join [temporaryDirectory] floor_command deck_[file rootname [file tail $deck]]]
    lassign [lesfa_command floor -deck $deck -netlist [case standin_divider.spice] -out $out] status output
    if {![regexp -line {^lesfa: floor of (\S+) (\w+): worst (\S+) dB, the (.+) at (\S+), limit} $output -> path verdict worst what corner]} {
        return [list $status $output]
    }
    list $status [file tail $path] $verdict [column $worst] $what $corner
}

test floor-command-deck {bin/lesfa floor -deck runs the deck it is given} -body {
    list [floor_deck [case floor_fine.sp]] [floor_deck [case floor_settling.sp]]
} -result {{1 floor_fine.sp fail -20.0 {numerical floor} tt_27} {1 floor_settling.sp fail -20.0 settling tt_27}}

test floor-command-deck-missing {bin/lesfa floor -deck fails on a deck that does not exist} -body {
    floor_deck [file join [temporaryDirectory] nodeck.sp]
} -returnCodes ok -match glob -result {1 {lesfa: bench: no deck *nodeck.sp*}}

foreach name {floor_loose.sp floor_mantissa.sp floor_no_tolerance.sp floor_two_tolerances.sp floor_garbled_tolerance.sp \
        floor_zero_tolerance.sp floor_step_ns.sp floor_settle_ns.sp floor_two_steps.sp floor_two_settling_times.sp} {
    removeFile $name
}
foreach folder {floor_rows floor_command floor_jobs} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
