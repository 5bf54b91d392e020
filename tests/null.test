source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set limits [file join $root signoff lesfa_amp.limits.toml]

# the quasi-static core's bias at tt 27 C for the committed sizing, with the
# sources' common mode started the given step away from the first cut's
proc core_bias {step} {
    set sizing [design_sizing]
    set design [dict create length_um [dict get $sizing length_um] \
        ics [expr {[dict get $sizing ics_ma] * 1e-3}] icg [expr {[dict get $sizing icg_ma] * 1e-3}] \
        width_um [lesfa::sizing::width $sizing M1] cascode_width_um [lesfa::sizing::width $sizing M5] \
        summing [dict get $sizing summing_node_v] input_cm [dict get $sizing input_cm_v]]
    set bias [lesfa::first::core_bias $::tables $design [tt_27]]
    dict set bias input_cm [expr {[dict get $bias input_cm] + $step}]
    return $bias
}

proc tt_27 {} {
    lesfa::limits::corner [lesfa::limits::corners $::limits] tt_27
}

# the ratio of third to first order at 35 units of R1
proc ratio {step name} {
    set ratios [lesfa::null::ratios sky130A [tt_27] [design_sizing] [core_bias $step] \
        [file join $::root cells] [file join [temporaryDirectory] null $name] 35]
    dict get $ratios 35
}

test null-settled-at-limits {outputs 1 mV off VDD and inputs 10 uV off the sources pass} -body {
    lesfa::null::settled {output_offset 1e-3 input_offset 1e-5} run.log
} -result {}

test null-output-just-over {outputs 1.001 mV off VDD fail} -body {
    lesfa::null::settled {output_offset 1.001e-3 input_offset 0.0} run.log
} -returnCodes error -result {null: run.log: the outputs stand 1.001e-3 V off VDD once the hold is opened}

test null-input-just-over {inputs 10.01 uV off the sources fail} -body {
    lesfa::null::settled {output_offset 0.0 input_offset 1.001e-5} run.log
} -returnCodes error -result {null: run.log: the inputs stand 1.001e-5 V off the sources' common mode once settled}

test null-input-missing {a run that reports no input offset fails} -body {
    lesfa::null::settled {output_offset 0.0} run.log
} -returnCodes error -result {key "input_offset" not known in dictionary}

test null-deck-offsets-first {the deck prints the offsets after settling and before the sweep} -body {
    set deck [lesfa::null::deck sky130A [tt_27] [design_sizing] [core_bias 0.0] 35 [file join $root cells]]
    set control [string range $deck [string first .control $deck] end]
    set sweep [string first "dc vsweep" $control]
    list [expr {[string first "print output_offset" $control] < $sweep}] \
        [expr {[string first "print input_offset" $control] < $sweep}]
} -result {1 1}

# The sources start 50 mV from the pins' own level, so one pass leaves about
# 11 mV and the settling has to converge over many.
test null-settle-both-sides {a common mode started 50 mV low or high settles to the ratio of one started at the pins} -body {
    set level [ratio 0.0 level]
    set under [ratio -0.05 under]
    set over [ratio 0.05 over]
    list [expr {abs($under / $level - 1.0) < 0.01}] [expr {abs($over / $level - 1.0) < 0.01}]
} -result {1 1}

test null-settle-one-pass {one pass from 50 mV low leaves the inputs off the sources, which fails} -setup {
    set passes $lesfa::null::passes
    set lesfa::null::passes 1
} -body {
    ratio -0.05 one_pass
} -cleanup {
    set lesfa::null::passes $passes
} -returnCodes error -match glob -result {null: *run.log: the inputs stand 0.01* V off the sources' common mode once settled}

file delete -force [file join [temporaryDirectory] null]
cleanupTests
