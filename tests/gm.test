source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set limits [file join $root signoff lesfa_amp.limits.toml]

proc row {corner path error} {
    dict create corner $corner path $path predicted 0.0 simulated 0.0 error_percent $error
}

test gm-common-source-hand {eq. (1) for 10 mS and 20 ohm gives 10/1.2 mS} -body {
    format %.4f [expr {1e3 * [lesfa::gm::common_source 10e-3 20.0]}]
} -result 8.3333

test gm-common-gate-hand {the common-gate path of 10 mS behind 20 ohm gives 1/120 S} -body {
    format %.4f [expr {1e3 * [lesfa::gm::common_gate 10e-3 20.0]}]
} -result 8.3333

test gm-acceptance {eq. (1) lies within 15% of .ac at tt 27 C, ss -40 C and ff 85 C} -body {
    set rows [lesfa::gm::compare sky130A $limits $tables [design_sizing] [file join $root cells] \
        [file join [temporaryDirectory] gm]]
    puts -nonewline [lesfa::gm::table $rows]
    set verdict [lesfa::gm::judge $rows]
    puts [format "eq. (1) worst error %+.1f%% at %s %s" [dict get $verdict worst error_percent] \
        [dict get $verdict worst corner] [dict get $verdict worst path]]
    list [llength $rows] [dict get $verdict verdict]
} -result {6 pass}

test gm-limit-under {an error of 14.9% passes} -body {
    dict get [lesfa::gm::judge [list [row tt_27 cs 14.9]]] verdict
} -result pass

test gm-limit-over {an error of 15.1% fails} -body {
    dict get [lesfa::gm::judge [list [row tt_27 cs 15.1]]] verdict
} -result fail

test gm-limit-under-negative {an error of -14.9% passes} -body {
    dict get [lesfa::gm::judge [list [row tt_27 cg -14.9]]] verdict
} -result pass

test gm-limit-over-negative {an error of -15.1% fails} -body {
    dict get [lesfa::gm::judge [list [row tt_27 cg -15.1]]] verdict
} -result fail

test gm-worst-first {the larger error decides when it comes first} -body {
    set verdict [lesfa::gm::judge [list [row ss_m40 cg -15.1] [row tt_27 cs 2.0]]]
    list [dict get $verdict verdict] [dict get $verdict worst corner]
} -result {fail ss_m40}

test gm-worst-last {the larger error decides when it comes last} -body {
    set verdict [lesfa::gm::judge [list [row tt_27 cs 2.0] [row ss_m40 cg -15.1]]]
    list [dict get $verdict verdict] [dict get $verdict worst corner]
} -result {fail ss_m40}

test gm-no-rows {a comparison with no rows fails} -body {
    lesfa::gm::judge {}
} -returnCodes error -result {gm: no rows to judge}

test gm-garbled-row {an error that is not a number fails} -body {
    lesfa::gm::judge [list [row tt_27 cs nan%]]
} -returnCodes error -result {gm: the error of tt_27 cs is not a number: nan%}

test gm-unknown-path {a path that the stage does not have fails} -body {
    lesfa::gm::bias $tables tt_27 [design_sizing] cascode
} -returnCodes error -result {gm: unknown path 'cascode' (known: cs cg)}

test gm-command-wrong-kit {bin/lesfa tables with a kit that is not there fails} -body {
    exec tclsh bin/lesfa tables -kit nokit -out [file join [temporaryDirectory] nokit_tables]
} -returnCodes error -match glob -result {lesfa: ngspice: no kit nokit under *}

cleanupTests
