source [file join [file dirname [file normalize [info script]]] common.tcl]

proc deck_job {name {deck ""} {expect {}}} {
    if {$deck eq ""} {
        set handle [open [case $name.sp]]
        set deck [read $handle]
        close $handle
    }
    dict create folder [file join [temporaryDirectory] ngspice $name] deck $deck expect $expect
}

proc limits_corners {} {
    lesfa::limits::corners [file join $::root signoff lesfa_amp.limits.toml]
}

test ngspice-values {values named in expect are read from the log} -body {
    set result [lesfa::ngspice::run [list [deck_job ngspice_divider "" ratio]]]
    format %.4f [dict get [lindex $result 0] ratio]
} -result 0.2500

test ngspice-order {parallel jobs come back in the order they were given} -body {
    set jobs {}
    foreach ratio {3 1 7} {
        set deck "divider $ratio\nv1 a 0 1\nr1 a b ${ratio}k\nr2 b 0 1k\n.control\nop\nlet ratio = v(b)\nprint ratio\n.endc\n.end\n"
        lappend jobs [deck_job divider_$ratio $deck ratio]
    }
    set values {}
    foreach result [lesfa::ngspice::run $jobs 2] {
        lappend values [format %.4f [dict get $result ratio]]
    }
    set values
} -result {0.2500 0.5000 0.1250}

test ngspice-one-thread {every run folder holds a .spiceinit with one thread} -body {
    lesfa::ngspice::run [list [deck_job ngspice_divider "" ratio]]
    set handle [open [file join [temporaryDirectory] ngspice ngspice_divider .spiceinit]]
    set text [read $handle]
    close $handle
    regexp -line {^set num_threads=1$} $text
} -result 1

test ngspice-shared-folder {two jobs in one run folder fail before either runs} -body {
    set job [deck_job ngspice_divider "" ratio]
    lesfa::ngspice::run [list $job $job]
} -returnCodes error -match glob -result {ngspice: two jobs share the run folder */ngspice_divider}

test ngspice-failed-measure {a failed measure stops the step with the log's path} -body {
    lesfa::ngspice::run [list [deck_job ngspice_measure_failed "" corner]]
} -returnCodes error -match glob -result {ngspice: */ngspice_measure_failed/run.log: measure corner failed}

test ngspice-no-model {a device whose model cannot be found stops the step} -body {
    lesfa::ngspice::run [list [deck_job ngspice_no_model "" current]]
} -returnCodes error -match glob -result {ngspice: */ngspice_no_model/run.log: the run failed: *}

test ngspice-wrong-kit-header {a kit that is not under PDK_ROOT fails before any run} -body {
    lesfa::ngspice::header nokit [lesfa::limits::corner [limits_corners] tt_27]
} -returnCodes error -match glob -result {ngspice: no kit nokit under *}

test ngspice-wrong-kit-deck {a deck whose library lies in a kit that is not there fails} -body {
    set deck "wrong kit\n.lib $::env(PDK_ROOT)/nokit/libs.tech/combined/sky130.lib.spice tt\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current = i(v1)\nprint current\n.endc\n.end\n"
    lesfa::ngspice::run [list [deck_job wrong_kit $deck current]]
} -returnCodes error -match glob -result {ngspice: */wrong_kit/run.log: the run failed: *nokit*}

test ngspice-missing-value {a value that the log does not print fails} -body {
    lesfa::ngspice::run [list [deck_job ngspice_divider "" {ratio gain}]]
} -returnCodes error -match glob -result {ngspice: */run.log: no value of gain}

test ngspice-garbled-log {a value line that is not a number fails with its line} -body {
    lesfa::ngspice::read_log [case ngspice_garbled.log] gm_ac
} -returnCodes error -match glob -result {ngspice: *ngspice_garbled.log: line 5 cannot be parsed: gm_ac = 1.2.3e-03}

test ngspice-nan-log {a value of nan fails} -body {
    lesfa::ngspice::read_log [case ngspice_nan.log] gm_ac
} -returnCodes error -match glob -result {ngspice: *ngspice_nan.log: line 4 cannot be parsed: gm_ac = nan}

test ngspice-missing-log {a missing log fails} -body {
    lesfa::ngspice::read_log [case no_such_run.log] gm_ac
} -returnCodes error -match glob -result {ngspice: no log *no_such_run.log}

test ngspice-status {a run that ended with a failing status fails even with a clean log} -body {
    lesfa::ngspice::read_log [case ngspice_garbled.log] {} 1
} -returnCodes error -match glob -result {ngspice: *: ngspice ended with status 1}

test ngspice-no-binary {a PATH without ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    lesfa::ngspice::run [list [deck_job ngspice_divider "" ratio]]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {ngspice: no ngspice on the PATH}

test ngspice-garbled-table {a table row that is not all numbers fails} -body {
    lesfa::ngspice::read_table [case table_garbled.txt] {v-sweep y}
} -returnCodes error -match glob -result {ngspice: *table_garbled.txt line 3 cannot be parsed: *}

test ngspice-table-names {a table whose column is not the one asked for fails} -body {
    lesfa::ngspice::read_table [case table_garbled.txt] [list v-sweep {*\[id\]}]
} -returnCodes error -match glob -result {ngspice: *table_garbled.txt has a column 'y' where '*' belongs}

test ngspice-greatest-both-orders {the greatest is picked whichever comes first} -body {
    list [dict get [lesfa::ngspice::extreme greatest {{v 1.0} {v 2.0}} v] v] \
        [dict get [lesfa::ngspice::extreme greatest {{v 2.0} {v 1.0}} v] v]
} -result {2.0 2.0}

test ngspice-least-both-orders {the least is picked whichever comes first} -body {
    list [dict get [lesfa::ngspice::extreme least {{v 1.0} {v 2.0}} v] v] \
        [dict get [lesfa::ngspice::extreme least {{v 2.0} {v 1.0}} v] v]
} -result {1.0 1.0}

test ngspice-extreme-empty {picking from no entries fails} -body {
    lesfa::ngspice::extreme least {} v
} -returnCodes error -result {ngspice: no entries to pick the least of v from}

test limits-corners {the limits file holds the 15 corners} -body {
    set names {}
    foreach corner [limits_corners] {
        lappend names [dict get $corner name]
    }
    list [llength $names] [lindex $names 0] [lindex $names end]
} -result {15 tt_m40 fs_85}

test limits-passives {a slow corner carries high passives and a typical one typical} -body {
    set corners [limits_corners]
    list [dict get [lesfa::limits::corner $corners ss_m40] res] [dict get [lesfa::limits::corner $corners tt_27] res]
} -result {high typ}

test limits-swap {the models of ss_m40 load the high resistor corner and not the nominal one} -body {
    set text [lesfa::ngspice::models sky130A [lesfa::limits::corner [limits_corners] ss_m40]]
    list [string match *parameters_res_high.spice* $text] [string match *res_nom* $text] [string match *parameters_fet_ss.spice* $text]
} -result {1 0 1}

test limits-garbled {a line that is not a key and value fails} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nname = \"tt_27\"\nprocess tt\n" garbled_limits.toml]
} -returnCodes error -match glob -result {limits: * line 3 is not understood: process tt}

test limits-unknown-process {a corner of an unknown process fails} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nname = \"xx\"\nprocess = \"nokit\"\nvdd = 1.5\ntemp = 27\n" unknown_process.toml]
} -returnCodes error -result {limits: corner xx has process 'nokit', not one of tt ss ff sf fs}

test limits-mixed-passives {a corner that moves res without cap fails} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.5\ntemp = 85\nres = \"high\"\n" mixed_passives.toml]
} -returnCodes error -result {limits: corner ss_hot moves only one of res and cap, and the kit moves them together}

test limits-missing {a missing limits file fails} -body {
    lesfa::limits::corners [case no_such_limits.toml]
} -returnCodes error -match glob -result {limits: no limits file *}

test limits-bound {the gain row's least bound is read} -body {
    lesfa::limits::bound [file join $::root signoff lesfa_amp.limits.toml] gain min
} -result 6.0

cleanupTests
