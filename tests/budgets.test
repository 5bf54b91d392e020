source [file join [file dirname [file normalize [info script]]] common.tcl]

# A smallsig log of one corner, with every device at 100 mV over Vdsat and
# every current on its ratio, but for the figures given.
proc budget_logs {name corners {changes {}}} {
    set folder [file join [temporaryDirectory] budgets $name]
    file delete -force $folder
    foreach corner $corners {
        set figures [dict create]
        foreach {device path} [lesfa::stage::devices] {
            dict set figures headroom_${device}_mv 100.0
        }
        foreach index {1 2 3 4} {
            dict set figures ratio_error_m${index}_pct 0.0
        }
        if {[dict exists $changes $corner]} {
            set figures [dict merge $figures [dict get $changes $corner]]
        }
        set text "Circuit: smallsig\n"
        dict for {key value} $figures {
            append text "$key = $value\n"
        }
        lesfa::write_file [file join $folder $corner run.log] $text
    }
    return $folder
}

proc budget_breaches {folder corners} {
    lesfa::stage::breaches [lesfa::stage::budgets $folder $corners] 50 5
}

test budgets-kept {a stage within both budgets breaks none} -body {
    budget_breaches [budget_logs kept {tt_27 ff_85}] {tt_27 ff_85}
} -result {}

test budgets-headroom-just-under {49.9 mV over Vdsat breaks the headroom budget} -body {
    budget_breaches [budget_logs under {tt_27 ff_85} {ff_85 {headroom_mb3_mv 49.9}}] {tt_27 ff_85}
} -result {{MB3 keeps 49.9 mV over Vdsat at ff_85, under 50 mV}}

test budgets-headroom-at-limit {50 mV over Vdsat keeps the budget} -body {
    budget_breaches [budget_logs limit tt_27 {tt_27 {headroom_mpc_mv 50.0}}] tt_27
} -result {}

test budgets-current-over {a current 5.01% over its ratio breaks the mirror budget} -body {
    budget_breaches [budget_logs over tt_27 {tt_27 {ratio_error_m1_pct 5.01}}] tt_27
} -result {{M1 stands +5.01% off its ratio to IBIAS at tt_27, beyond 5%}}

test budgets-current-under {a current 5.01% under its ratio breaks the mirror budget} -body {
    budget_breaches [budget_logs below tt_27 {tt_27 {ratio_error_m3_pct -5.01}}] tt_27
} -result {{M3 stands -5.01% off its ratio to IBIAS at tt_27, beyond 5%}}

test budgets-current-within {a current 4.99% off its ratio keeps the budget} -body {
    budget_breaches [budget_logs within tt_27 {tt_27 {ratio_error_m4_pct -4.99}}] tt_27
} -result {}

test budgets-current-at-limit {a current 5% off its ratio keeps the budget} -body {
    budget_breaches [budget_logs edge tt_27 {tt_27 {ratio_error_m2_pct -5.0}}] tt_27
} -result {}

test budgets-tightest-either-order {the tightest device is named whichever comes first} -body {
    set first [lesfa::stage::budgets [budget_logs order_a tt_27 {tt_27 {headroom_m1_mv 60 headroom_mshift_mv 70}}] tt_27]
    set second [lesfa::stage::budgets [budget_logs order_b tt_27 {tt_27 {headroom_m1_mv 70 headroom_mshift_mv 60}}] tt_27]
    list [dict get [lindex $first 0] tightest device] [dict get [lindex $second 0] tightest device]
} -result {M1 MSHIFT}

test budgets-farthest-either-order {the farthest current is named whichever comes first} -body {
    set first [lesfa::stage::budgets [budget_logs far_a tt_27 {tt_27 {ratio_error_m1_pct 3 ratio_error_m4_pct -4}}] tt_27]
    set second [lesfa::stage::budgets [budget_logs far_b tt_27 {tt_27 {ratio_error_m1_pct -4 ratio_error_m4_pct 3}}] tt_27]
    list [dict get [lindex $first 0] farthest device] [dict get [lindex $second 0] farthest device]
} -result {M4 M1}

test budgets-missing-log {a corner without a log fails} -body {
    budget_breaches [budget_logs missing tt_27] {tt_27 ss_m40}
} -returnCodes error -match glob -result {ngspice: no log *ss_m40/run.log}

test budgets-garbled {a figure that is no number fails} -body {
    budget_breaches [budget_logs garbled tt_27 {tt_27 {headroom_m2_mv abc}}] tt_27
} -returnCodes error -match glob -result {ngspice: *run.log: line * cannot be parsed: headroom_m2_mv = abc}

test budgets-absent-figure {a log without a device's figure fails} -body {
    set folder [budget_logs absent tt_27]
    set log [file join $folder tt_27 run.log]
    set text [lesfa::read_file $log "no log"]
    regsub -line {^headroom_m5_mv = .*$} $text "" text
    lesfa::write_file $log $text
    budget_breaches $folder tt_27
} -returnCodes error -match glob -result {ngspice: *run.log: no value of headroom_m5_mv}

# A folder of smallsig logs, one a corner of the limits file, each the log of
# tests/cases/budgets_kept.log but the given corner's, which is the log given.
proc budget_runs {name log corner} {
    set folder [file join [temporaryDirectory] budget_runs $name]
    file delete -force $folder
    foreach entry [lesfa::limits::corners [file join $::root signoff lesfa_amp.limits.toml]] {
        set path [file join $folder [dict get $entry name] run.log]
        file mkdir [file dirname $path]
        file copy [case [expr {[dict get $entry name] eq $corner ? $log : "budgets_kept.log"}]] $path
    }
    return $folder
}

# run bin/lesfa budgets on a folder of logs and return its exit status and
# its last line
proc budgets_command {folder} {
    lassign [lesfa_command budgets -runs $folder] status output
    list $status [lindex [split [string trimright $output \n] \n] end]
}

# budgets_kept.log holds MPC at 50 mV over Vdsat and M4 at -4.99% of its ratio
test budgets-command-kept {bin/lesfa budgets passes logs at the edge of both budgets} -body {
    budgets_command [budget_runs kept budgets_kept.log tt_27]
} -result {0 {lesfa: smallsig keeps the headroom and mirror budgets at every corner}}

test budgets-command-headroom {bin/lesfa budgets fails a device 49.9 mV over Vdsat against the headroom budget} -body {
    budgets_command [budget_runs headroom budgets_headroom_under.log ff_85]
} -result {1 {lesfa: budget broken: MB3 keeps 49.9 mV over Vdsat at ff_85, under 50 mV}}

test budgets-command-current {bin/lesfa budgets fails a current 5.01% over its ratio against the mirror budget} -body {
    budgets_command [budget_runs current budgets_current_over.log ss_m40]
} -result {1 {lesfa: budget broken: M1 stands +5.01% off its ratio to IBIAS at ss_m40, beyond 5%}}

test budgets-command-missing {bin/lesfa budgets fails a folder without one corner's log} -body {
    set folder [budget_runs missing budgets_kept.log tt_27]
    file delete -force [file join $folder fs_85]
    budgets_command $folder
} -match glob -result {1 {lesfa: ngspice: no log *fs_85/run.log}}

foreach folder {budgets budget_runs} {
    file delete -force [file join [temporaryDirectory] $folder]
}
# The signoff run of the committed sizing of 0.25 mA and 20 units found M1
# 7.25% under its ratio at sf_m40 in bin/lesfa budgets, and the run of
# commit 0f5c418 held every current within 4.7% at 0.30 mA and 29 units.
test budgets-search-point {the search's run budgets refuse 0.25 mA and 20 units on M1's ratio and keep 0.30 mA and 29 units} -body {
    set first_path [file join $root designs lesfa_amp first_cut.tcl]
    set first [lesfa::sizing::load $first_path]
    set targets [lesfa::first::targets [file join $root designs lesfa_amp targets.tcl]]
    set out [file join [temporaryDirectory] operating]
    set limits [file join $root signoff lesfa_amp.limits.toml]
    list [lesfa::search::operating_budgets sky130A $limits $first $first_path $targets $out 0.250 20] \
        [lesfa::search::operating_budgets sky130A $limits $first $first_path $targets $out 0.300 29]
} -cleanup {
    file delete -force [file join [temporaryDirectory] operating]
} -result {{M1 stands -7.25% off its ratio to IBIAS at sf_m40, beyond 5%} {}}

cleanupTests
