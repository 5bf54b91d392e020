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

# the keys of a corner as they are written in a limits file
proc tt_corner {} {
    dict create name {"tt_27"} process {"tt"} vdd 1.5 temp 27
}

# the message of a limits file holding one corner, with its path as FILE
proc corner_message {name corner} {
    set text "\[\[corner\]\]\n"
    dict for {key value} $corner {
        append text "$key = $value\n"
    }
    set path [makeFile $text $name]
    catch {lesfa::limits::corners $path} message
    string map [list $path FILE] $message
}

# names of the included files whose names match a pattern
proc included {text pattern} {
    set names {}
    foreach {line path} [regexp -all -inline -line {^\.include (.*)$} $text] {
        if {[string match $pattern [file tail $path]]} {
            lappend names [file tail $path]
        }
    }
    return $names
}

# what reading a log of the given text returns or fails with, its path as LOG
proc log_message {name text expect} {
    set log [makeFile $text $name]
    catch {lesfa::ngspice::read_log $log $expect} message
    string map [list $log LOG] $message
}

# the same for a table
proc table_message {name text columns} {
    set path [makeFile $text $name]
    catch {lesfa::ngspice::read_table $path $columns} message
    string map [list $path FILE] $message
}

# the same for a limits file, read for its corners or for one bound
proc limits_message {name text args} {
    set path [makeFile $text $name]
    if {[llength $args]} {
        catch {lesfa::limits::bound $path {*}$args} message
    } else {
        catch {lesfa::limits::corners $path} message
    }
    string map [list $path FILE] $message
}

proc missing_includes {text} {
    set missing {}
    foreach {line path} [regexp -all -inline -line {^\.include (.*)$} $text] {
        if {![file isfile $path]} {
            lappend missing $path
        }
    }
    return $missing
}

test ngspice-values {values named in expect are read from the log} -body {
    set result [lesfa::ngspice::run [list [deck_job ngspice_divider "" ratio]]]
    format %.4f [dict get [lindex $result 0] ratio]
} -result 0.2500

test ngspice-reuse {a job whose folder holds the same deck and a good log is read back, and a changed deck runs again} -body {
    set jobs {}
    foreach ratio {3 1} {
        set deck "divider $ratio\nv1 a 0 1\nr1 a b ${ratio}k\nr2 b 0 1k\n.control\nop\nlet ratio = v(b)\nprint ratio\n.endc\n.end\n"
        lappend jobs [deck_job reuse_$ratio $deck ratio]
    }
    lassign [lesfa::ngspice::run_reusing $jobs] first first_kept
    set log [file join [dict get [lindex $jobs 0] folder] run.log]
    lesfa::write_file $log "[lesfa::read_file $log ""]\nratio = 0.5\n"
    set changed [deck_job reuse_1 [string map {"r1 a b 1k" "r1 a b 7k"} [dict get [lindex $jobs 1] deck]] ratio]
    lassign [lesfa::ngspice::run_reusing [list [lindex $jobs 0] $changed]] second second_kept
    list $first_kept [format %.4f [dict get [lindex $first 0] ratio]] [format %.4f [dict get [lindex $first 1] ratio]] \
        $second_kept [format %.4f [dict get [lindex $second 0] ratio]] [format %.4f [dict get [lindex $second 1] ratio]]
} -result {0 0.2500 0.5000 1 0.5000 0.1250}

test ngspice-reuse-bad-log {a kept log that fails to read runs again} -body {
    set job [deck_job reuse_bad "divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet ratio = v(b)\nprint ratio\n.endc\n.end\n" ratio]
    lesfa::ngspice::run_reusing [list $job]
    lesfa::write_file [file join [dict get $job folder] run.log] "Error: the run failed\n"
    lassign [lesfa::ngspice::run_reusing [list $job]] values kept
    list $kept [format %.4f [dict get [lindex $values 0] ratio]]
} -result {0 0.2500}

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

test ngspice-header {the header of a corner sets its temperature and supply once each} -body {
    set text [lesfa::ngspice::header sky130A [lesfa::limits::corner [limits_corners] ss_m40]]
    list [regexp -all -line -inline {^\.temp .*$} $text] [regexp -all -line -inline {^\.param vdd=.*$} $text]
} -result {{{.temp -40}} {{.param vdd=1.5}}}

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

foreach value {inf -inf Inf} {
    test ngspice-value-$value "a value of $value fails" -body {
        log_message value_$value.log "\nCircuit: value that is not a number\n\ngm_ac = $value" gm_ac
    } -result "ngspice: LOG: line 4 cannot be parsed: gm_ac = $value"
}

test ngspice-value-words {a value followed by words that are not a measure's tail fails} -body {
    log_message value_words.log "\nCircuit: value with a unit\n\ngm_ac = 1.0e-03 siemens" gm_ac
} -result {ngspice: LOG: line 4 cannot be parsed: gm_ac = 1.0e-03 siemens}

test ngspice-value-empty {a name with no value fails} -body {
    log_message value_empty.log "\nCircuit: value left out\n\ngm_ac = " gm_ac
} -result {ngspice: LOG: line 4 cannot be parsed: gm_ac =}

test ngspice-measure-tails {the values of measures that print an at, a from and to, or a targ and trig tail are read} -body {
    set values [lesfa::ngspice::read_log [case ngspice_measures.log] {delay vmax vavg vb}]
    lmap name {delay vmax vavg vb} {format %.4e [dict get $values $name]}
} -result {7.3543e-10 9.9576e-01 3.0075e-01 9.6855e-01}

test ngspice-unasked-values {lines of names not asked for are passed over} -body {
    dict keys [lesfa::ngspice::read_log [case ngspice_measures.log] vb]
} -result vb

test ngspice-error-named-value {a value whose name begins with error is read and not taken for a failure} -body {
    log_message error_named.log "\nCircuit: error as a name\n\nerror_db = -9.3" error_db
} -result {error_db -9.3}

# ngspice 45 prints both lines below for a failed measure, the second with a
# dot for a .meas card and without one for meas in a control block.
foreach {name line} {
    error {Error: measure  corner  when(WHEN) : out of interval}
    card { .meas tran corner when v(b)=5 failed!}
    card-spelled-out { .measure tran corner when v(b)=5 failed!}
    control { meas ac corner when vdb(b)=-3.000000e+02 failed!}
} {
    test ngspice-measure-$name "a log whose only failed measure line is '[string trim $line]' names the measure" -body {
        log_message measure_$name.log "\nCircuit: failed measure\n\ngain = 2.000000e+00\n$line" gain
    } -result {ngspice: LOG: measure corner failed}
}

test ngspice-measure-first {a failed measure is named even after an earlier failure line} -body {
    log_message measure_first.log "\nCircuit: failed measure\nTRAN:  Timestep too small\nError: measure  corner  when(WHEN) : out of interval\n" {}
} -result {ngspice: LOG: measure corner failed}

test ngspice-missing-log {a missing log fails} -body {
    lesfa::ngspice::read_log [case no_such_run.log] gm_ac
} -returnCodes error -match glob -result {ngspice: no log *no_such_run.log}

test ngspice-status {a run that ended with a failing status fails even with a clean log} -body {
    lesfa::ngspice::read_log [case ngspice_garbled.log] {} 1
} -returnCodes error -match glob -result {ngspice: *: ngspice ended with status 1}

test ngspice-timestep {a log that ends in a timestep too small fails and names it} -body {
    lesfa::ngspice::read_log [case ngspice_timestep.log] gain
} -returnCodes error -result "ngspice: [case ngspice_timestep.log]: the run failed: TRAN:  Timestep too small; time = 1.5e-09, timestep = 1.25e-22: trouble with node \"out\""

# Each line below is caught by one alternative of the failure pattern alone,
# so that an alternative dropped from the pattern fails its own test.
foreach {name line} {
    error {Error on line 3 of the deck}
    indented-error {  Error on line 3 of the deck}
    fatal {Fatal in the device setup}
    indented-fatal {  Fatal in the device setup}
    error-colon {xres: error: the instance has no model}
    aborted {tran simulation(s) aborted}
    interrupted {Simulation interrupted due to error!}
    no-simulations {No simulations run}
    modelname {could not find a valid modelname}
    cannot-find-model {xm1: can't find model nfet_wrong}
    unknown-subckt {unknown subckt: x1 a b wrong_cell}
    unable-to-open {Unable to open wrong.lib}
    cannot-open {cannot open wrong.lib}
    fatal-error {ngspice: fatal error in the matrix}
    analyses {doAnalyses: iteration limit reached}
    not-valid {vdd2 is not a valid parameter}
    undefined-parameter {undefined parameter vdd2}
    indented-undefined-parameter {  undefined parameter vdd2}
    no-such-command {measure: no such command available in ngspice}
} {
    test ngspice-failure-$name "a log with the line '$line' after its values fails" -body {
        set log [makeFile "\nCircuit: failure case\n\ngain = 2.000000e+00\n$line" failure_$name.log]
        catch {lesfa::ngspice::read_log $log gain} message
        string map [list $log LOG] $message
    } -result "ngspice: LOG: the run failed: [string trim $line]"
}

test ngspice-no-binary {a PATH without ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    lesfa::ngspice::run [list [deck_job ngspice_divider "" ratio]]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {ngspice: no ngspice on the PATH}

test ngspice-section {a section is read from its own header, past a twin listed first, with its nested section and its includes made whole} -body {
    lesfa::ngspice::section [case ngspice_sections.lib] tt
} -result [list {.param mismatch_factor=0} ".include [case ngspice_models.spice]" {.param nested=1}]

test ngspice-section-no-end {a section without its .endl fails} -body {
    lesfa::ngspice::section [case ngspice_sections.lib] open
} -returnCodes error -result "ngspice: section open of [case ngspice_sections.lib] has no .endl"

test ngspice-section-missing {a section that the library does not hold fails} -body {
    lesfa::ngspice::section [case ngspice_sections.lib] ff
} -returnCodes error -result "ngspice: [case ngspice_sections.lib] has no section ff"

test ngspice-section-no-library {a missing library fails} -body {
    lesfa::ngspice::section [case no_such.lib] tt
} -returnCodes error -result "ngspice: no library [case no_such.lib]"

test ngspice-garbled-table {a table row that is not all numbers fails} -body {
    lesfa::ngspice::read_table [case table_garbled.txt] {v-sweep y}
} -returnCodes error -match glob -result {ngspice: *table_garbled.txt line 3 cannot be parsed: *}

test ngspice-table-names {a table whose column is not the one asked for fails} -body {
    lesfa::ngspice::read_table [case table_garbled.txt] [list v-sweep {*\[id\]}]
} -returnCodes error -match glob -result {ngspice: *table_garbled.txt has a column 'y' where '*' belongs}

test ngspice-table {the rows of numbers of a table are read} -body {
    table_message table.txt " v-sweep           out\n 0.0000000000e+00  1.0e-03\n 1.0000000000e-01  2.0e-03\n" {v-sweep out}
} -result {{0.0000000000e+00 1.0e-03} {1.0000000000e-01 2.0e-03}}

test ngspice-table-names-only {a table holding only its row of names fails} -body {
    table_message table_names_only.txt " v-sweep           out\n" {v-sweep out}
} -result {ngspice: FILE holds no rows}

test ngspice-table-empty {an empty table fails} -body {
    table_message table_empty.txt "" {v-sweep out}
} -result {ngspice: FILE holds no rows}

test ngspice-table-missing {a missing table fails} -body {
    lesfa::ngspice::read_table [case no_such_table.txt] {v-sweep out}
} -returnCodes error -result "ngspice: no table [case no_such_table.txt]"

foreach {name names} {more {v-sweep out spare} fewer v-sweep} {
    test ngspice-table-$name-columns "a table with $name columns than asked for fails" -body {
        table_message table_$name.txt " $names\n 0.0 1.0\n" {v-sweep out}
    } -result "ngspice: FILE has columns '$names', not 2 columns"
}

foreach {name row} {short {0.0} long {0.0 1.0 2.0} nan {0.0 nan} inf {0.0 inf} brace "0.0 \{"} {
    test ngspice-table-row-$name "a table row '$row' fails with its line" -body {
        table_message table_row_$name.txt " v-sweep out\n 0.0 1.0\n$row\n" {v-sweep out}
    } -result "ngspice: FILE line 3 cannot be parsed: $row"
}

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

test limits-high-passives {the models of ss_m40 load the kit's high resistor and capacitor files and no typical one} -body {
    set text [lesfa::ngspice::models sky130A [lesfa::limits::corner [limits_corners] ss_m40]]
    list [included $text parameters_res_*] [included $text parameters_cap_*] [included $text res_*__cap_*] \
        [regexp {nom|typical} $text] [missing_includes $text]
} -result {parameters_res_high.spice parameters_cap_high.spice {res_high__cap_high.spice res_high__cap_high__lin.spice} 0 {}}

test limits-low-passives {the models of ff_m40 load the kit's low resistor and capacitor files and no typical one} -body {
    set text [lesfa::ngspice::models sky130A [lesfa::limits::corner [limits_corners] ff_m40]]
    list [included $text parameters_res_*] [included $text parameters_cap_*] [included $text res_*__cap_*] \
        [regexp {nom|typical} $text] [missing_includes $text]
} -result {parameters_res_low.spice parameters_cap_low.spice {res_low__cap_low.spice res_low__cap_low__lin.spice} 0 {}}

test limits-typical-passives {the models of tt_27 load the kit's typical resistor and capacitor files} -body {
    set text [lesfa::ngspice::models sky130A [lesfa::limits::corner [limits_corners] tt_27]]
    list [included $text parameters_res_*] [included $text parameters_cap_*] [included $text res_*__cap_*] \
        [missing_includes $text]
} -result {parameters_res_nom.spice parameters_cap_nom.spice {res_typical__cap_typical.spice res_typical__cap_typical__lin.spice} {}}

foreach key {vdd temp} {
    test limits-text-$key "a corner whose $key is not a number fails and names $key" -body {
        corner_message text_$key.toml [dict replace [tt_corner] $key {"high"}]
    } -result "limits: the corner at FILE line 1 has a $key that is not a number"
}

foreach key {name process vdd temp} {
    test limits-no-$key "a corner without $key fails and names $key" -body {
        corner_message no_$key.toml [dict remove [tt_corner] $key]
    } -result "limits: the corner at FILE line 1 has no $key"
}

test limits-garbled {a line that is not a key and value fails} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nname = \"tt_27\"\nprocess tt\n" garbled_limits.toml]
} -returnCodes error -match glob -result {limits: * line 3 is not understood: process tt}

test limits-key-twice {a key given twice in one block fails and names its line} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.8\nvdd = 1.6\ntemp = 27\n" twice_key_limits.toml]
} -returnCodes error -match glob -result {limits: * line 5 sets vdd a second time}

test limits-key-line {a key named line, which the reader keeps for itself, fails} -body {
    lesfa::limits::corners [makeFile "\[\[corner\]\]\nline = 9\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n" line_key_limits.toml]
} -returnCodes error -match glob -result {limits: * line 2 sets line a second time}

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

test limits-no-corner {a limits file with no corner fails} -body {
    limits_message no_corner.toml "kind = \"analog\"\n\n\[\[spec\]\]\nname = \"gain\"\nmin = 6.0\n"
} -result {limits: FILE holds no corner}

test limits-corner-keys {a corner without res and cap reads both as typ, and its other keys are kept} -body {
    limits_message corner_keys.toml "\[\[corner\]\]\nname = \"tt_27\" # typical\nprocess = \"tt\"\nvdd = 1.5 # supply\ntemp = 27\nspare = false\nlist = \[\"a\", \"b\"\] # kept as text\n"
} -result {{name tt_27 process tt vdd 1.5 temp 27 spare false list {["a", "b"]} res typ cap typ}}

test limits-table-ends-corner {a table header ends the corner before it} -body {
    limits_message table_ends_corner.toml "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.5\ntemp = 27\n\[notes\]\nres = \"mid\"\n"
} -result {{name tt_27 process tt vdd 1.5 temp 27 res typ cap typ}}

foreach {name header} {open {[[corner]} close {[corner]]}} {
    test limits-header-$name "a header '$header' with unmatched brackets fails" -body {
        limits_message header_$name.toml "$header\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.5\ntemp = 27\n"
    } -result "limits: FILE line 1 is not understood: $header"
}

foreach {name value} {word high points 1.2.3 sign 1.5- unquoted tt} {
    test limits-value-$name "a value '$value' that is neither a string, a number nor a boolean fails" -body {
        limits_message value_$name.toml "\[\[corner\]\]\nname = \"tt_27\"\nvdd = $value\n"
    } -result "limits: FILE line 3 is not understood: vdd = $value"
}

foreach {key value} {vdd inf temp nan vdd 0x1} {
    test limits-text-$key-$value "a corner whose $key is the string $value fails and names $key" -body {
        corner_message text_${key}_$value.toml [dict replace [tt_corner] $key "\"$value\""]
    } -result "limits: the corner at FILE line 1 has a $key that is not a number"
}

foreach {name res cap} {res mid mid cap high mid} {
    test limits-unknown-$name "a corner whose $name is mid fails and names $name" -body {
        corner_message unknown_$name.toml [dict replace [tt_corner] res "\"$res\"" cap "\"$cap\""]
    } -result "limits: corner tt_27 has $name 'mid', not one of typ low high"
}

test limits-mixed-passives-cap {a corner that moves cap without res fails} -body {
    corner_message mixed_cap.toml [dict replace [tt_corner] cap {"low"}]
} -result {limits: corner tt_27 moves only one of res and cap, and the kit moves them together}

test limits-twice {a limits file that holds two corners of one name fails} -body {
    set corner "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.5\ntemp = 27\n"
    limits_message twice.toml "$corner\n$corner"
} -result {limits: FILE holds two corners named tt_27}

test limits-no-such-corner {a corner that the limits file does not hold fails} -body {
    lesfa::limits::corner [limits_corners] xx_27
} -returnCodes error -result {limits: no corner xx_27}

# a limits file with one corner and the given text after it
proc spec_text {text} {
    return "\[\[corner\]\]\nname = \"gain\"\nprocess = \"tt\"\nvdd = 1.5\ntemp = 27\nmin = 1.0\n\n$text"
}

test limits-bound-passes-over {a spec row with no name and a corner of the row's name are passed over} -body {
    limits_message bound_passes_over.toml [spec_text "\[\[spec\]\]\nmin = 2.0\n\n\[\[spec\]\]\nname = \"gain\"\nmin = 6.0\n"] gain min
} -result 6.0

foreach {name value} {word {"high"} inf {"inf"} nan {"nan"} hex {"0x6"}} {
    test limits-bound-$name "a spec row whose min is $value fails" -body {
        limits_message bound_$name.toml [spec_text "\[\[spec\]\]\nname = \"gain\"\nmin = $value\n"] gain min
    } -result {limits: row gain of FILE has no numeric min}
}

test limits-bound-no-key {a spec row without the bound asked for fails} -body {
    limits_message bound_no_key.toml [spec_text "\[\[spec\]\]\nname = \"gain\"\nmin = 6.0\n"] gain max
} -result {limits: row gain of FILE has no numeric max}

test limits-bound-no-row {a spec row that the limits file does not hold fails} -body {
    limits_message bound_no_row.toml [spec_text "\[\[spec\]\]\nname = \"nf\"\nmax = 10.0\n"] gain min
} -result {limits: FILE has no row gain}

file delete -force [file join [temporaryDirectory] ngspice]
cleanupTests
