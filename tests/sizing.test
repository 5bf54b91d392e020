source [file join [file dirname [file normalize [info script]]] common.tcl]

test sizing-starting-widths {the plan's sizing gives the widths of the plan} -body {
    set sizing [plan_sizing]
    list [lesfa::sizing::width $sizing M1] [lesfa::sizing::width $sizing M4] [lesfa::sizing::width $sizing M5]
} -result {75.0 75.0 150.0}

test sizing-cascode-budget {the plan's sizing keeps W5 and W6 at least W1 + W4} -body {
    set sizing [plan_sizing]
    set cs [expr {[lesfa::sizing::width $sizing M1] + [lesfa::sizing::width $sizing M4]}]
    expr {[lesfa::sizing::width $sizing M5] >= $cs && [lesfa::sizing::width $sizing M6] >= $cs}
} -result 1

test sizing-missing-file {a missing sizing file fails} -body {
    lesfa::sizing::load [case no_such_sizing.tcl]
} -returnCodes error -match glob -result {sizing: no file *}

test sizing-garbled {a sizing file that is not valid Tcl fails} -body {
    lesfa::sizing::load [case sizing_garbled.tcl]
} -returnCodes error -match glob -result {sizing: * cannot be read: *}

test sizing-unsafe {a sizing file that runs a command outside the safe interpreter fails} -body {
    lesfa::sizing::load [case sizing_unsafe.tcl]
} -returnCodes error -match glob -result {sizing: * cannot be read: *}

test sizing-endless {a sizing file that loops forever is refused} -body {
    lesfa::sizing::load [case sizing_endless.tcl]
} -returnCodes error -match glob -result {sizing: * cannot be read: invalid command name "while"}

test sizing-unset {a file that does not set sizing fails} -body {
    lesfa::sizing::load [case sizing_unset.tcl]
} -returnCodes error -match glob -result {sizing: * does not set the variable sizing}

test sizing-missing-key {a sizing without r3_units fails and names the key} -body {
    lesfa::sizing::load [sizing_file no_r3.tcl [dict remove [plan_sizing] r3_units]]
} -returnCodes error -match glob -result {sizing: * has no r3_units}

test sizing-missing-device {a sizing without M6 fails and names the device} -body {
    set sizing [plan_sizing]
    dict set sizing devices [dict remove [dict get $sizing devices] M6]
    lesfa::sizing::load [sizing_file no_m6.tcl $sizing]
} -returnCodes error -match glob -result {sizing: * has no device M6}

test sizing-unknown-device {a sizing with a device the stage does not have fails} -body {
    set sizing [plan_sizing]
    dict set sizing devices M7 {pockets 1 units_per_pocket 1}
    lesfa::sizing::load [sizing_file m7.tcl $sizing]
} -returnCodes error -match glob -result {sizing: * names an unknown device M7}

test sizing-zero-pockets {zero pockets, one below the least count, fail} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 pockets 0
    lesfa::sizing::load [sizing_file zero.tcl $sizing]
} -returnCodes error -match glob -result {sizing: pockets of M3 in * must be a whole number of at least 1, not '0'}

test sizing-one-pocket {one pocket, the least count, is read} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 pockets 1
    lesfa::sizing::width [lesfa::sizing::load [sizing_file one.tcl $sizing]] M3
} -result 37.5

test sizing-fractional-units {a fractional unit count fails} -body {
    set sizing [plan_sizing]
    dict set sizing devices M2 units_per_pocket 1.5
    lesfa::sizing::load [sizing_file fraction.tcl $sizing]
} -returnCodes error -match glob -result {sizing: units_per_pocket of M2 in * must be a whole number*}

test sizing-negative-length {a length that is not positive fails} -body {
    set sizing [plan_sizing]
    dict set sizing length_um -0.15
    lesfa::sizing::load [sizing_file negative.tcl $sizing]
} -returnCodes error -match glob -result {sizing: length_um in * must be a positive number, not '-0.15'}

test sizing-text-width {a finger width that is not a number fails} -body {
    set sizing [plan_sizing]
    dict set sizing finger_width_um wide
    lesfa::sizing::load [sizing_file text.tcl $sizing]
} -returnCodes error -match glob -result {sizing: finger_width_um in * must be a positive number, not 'wide'}

cleanupTests
