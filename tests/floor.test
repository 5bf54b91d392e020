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

# The stand-ins set their figures in half dB, which the cubic's own floor,
# some 77 dB under the product, moves by up to 0.1 dB. Their own settling and
# floor print as under.
proc column {value} {
    if {$value < -60} {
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

test floor-jobs {the fine run halves the step at reltol 1e-7, the long run doubles the settling time, and nothing else changes} -body {
    set jobs [lesfa::bench::floor_jobs sky130A $::limits [file join $::root benches lesfa_amp twotone100.sp] \
        [case standin_divider.spice] [file join [temporaryDirectory] floor_jobs] tt_27]
    set settings {}
    set decks {}
    foreach job $jobs {
        set deck [dict get $job deck]
        regexp {step=([0-9.]+)p\y} $deck -> step
        regexp {settle=([0-9.]+)u\y} $deck -> settle
        regexp {reltol=(\S+)} $deck -> reltol
        lappend settings [file tail [dict get $job folder]] [format %g $step] [format %g $settle] $reltol
        lappend decks [string map [list step=${step}p step=20p settle=${settle}u settle=3u reltol=$reltol reltol=1e-6] $deck]
    }
    list $settings [llength [lsort -unique $decks]]
} -result {{coarse 20 3 1e-6 fine 10 3 1e-7 long 20 6 1e-6} 1}

test floor-command-first-worse {bin/lesfa floor fails on the first corner's floor just over the limit, the second corner within} -body {
    floor_command floor_fine_tt.spice
} -result {1 {tt_27 -29.5 under ss_m40 -33.0 under} fail -29.5 {numerical floor} tt_27 -30}

test floor-command-second-worse {bin/lesfa floor fails on the second corner's settling just over the limit, the first corner within} -body {
    floor_command floor_settling_ss.spice
} -result {1 {tt_27 under -33.0 ss_m40 under -29.5} fail -29.5 settling ss_m40 -30}

test floor-command-within {bin/lesfa floor passes a floor and a settling just under the limit} -body {
    floor_command floor_within.spice
} -result {0 {tt_27 -30.5 under ss_m40 under -31.5} pass -30.5 {numerical floor} tt_27 -30}

foreach folder {floor_rows floor_command floor_jobs} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
