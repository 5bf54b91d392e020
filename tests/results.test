source [file join [file dirname [file normalize [info script]]] common.tcl]

set runs [case results_runs]
set sample_folder tt_27_iip3_floor_dbm=-3.0_vdd=1.35_sample

proc results_script {args} {
    run_program tclsh [file join $::root doc results.tcl] {*}$args
}

# the tables of a written file, by caption, each a list of rows of cells
proc read_tables {path} {
    set tables [dict create]
    set caption ""
    foreach line [split [lesfa::read_file $path "no output $path"] \n] {
        if {[regexp {^\.\. list-table:: (.*)$} $line -> caption]} {
            dict set tables $caption {}
        } elseif {$caption ne "" && [regexp {^   \* - (.*)$} $line -> cell]} {
            dict lappend tables $caption [list $cell]
        } elseif {$caption ne "" && [regexp {^     - (.*)$} $line -> cell]} {
            set rows [dict get $tables $caption]
            lset rows end [linsert [lindex $rows end] end $cell]
            dict set tables $caption $rows
        } elseif {![string match "   :header-rows: 1" $line] && [string trim $line] ne ""} {
            set caption ""
        }
    }
    return $tables
}

# one row of a table as pairs of heading and cell, found by its first cell
proc table_row {tables caption first} {
    set rows [dict get $tables $caption]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] eq $first} {
            set pairs {}
            foreach heading [lrange [lindex $rows 0] 1 end] cell [lrange $row 1 end] {
                lappend pairs $heading $cell
            }
            return $pairs
        }
    }
    error "no row $first in the table $caption"
}

# a copy of the fixed run folders that a test may change
proc runs_copy {name} {
    set copy [file join [temporaryDirectory] results $name]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy $::runs $copy
    return $copy
}

# the exit status and the first line that a run on a broken copy printed
proc results_failure {folder} {
    lassign [results_script 1234abc $folder [file join [temporaryDirectory] results [file tail $folder].rst]] status message
    list $status [lindex [split $message \n] 0]
}

proc write_results {folder} {
    set output [file join [temporaryDirectory] results [file tail $folder].rst]
    file delete $output
    lassign [results_script 1234abc $folder $output] status message
    if {$status != 0} {
        error $message
    }
    read_tables $output
}

set caption_binding "Binding rows at every corner"
set caption_stretch "Rows that gate nothing, at their five corners"
set caption_mismatch "Mismatch at tt_27 and 1.35 V"
set caption_operating "Operating point of smallsig at 1.5 V"

test results-binding-columns {each binding figure and each limit stands under its own heading} -body {
    set tables [write_results $runs]
    list [table_row $tables $caption_binding tt_27] [table_row $tables $caption_binding limit]
} -result {{{gain (dB)} 14.10 {IIP3 100 MHz (dBm)} 4.10 {IDD (mA)} 3.205 {NF (dB)} 6.10 {S11 (dB)} -9.90} {{gain (dB)} {at least 6.0} {IIP3 100 MHz (dBm)} {at least 0.0} {IDD (mA)} {at most 3.5} {NF (dB)} {at most 10.0} {S11 (dB)} {at most -6.0}}}

test results-stretch-columns {each figure of the rows that gate nothing stands under its own heading} -body {
    set tables [write_results $runs]
    list [table_row $tables $caption_stretch ss_85] [table_row $tables $caption_stretch limit]
} -result {{{IIP3 250 MHz (dBm)} 6.10 {IIP3 10 MHz (dBm)} 9.11 {IIP3 over lesfa_amp_cs (dB)} 3.11} {{IIP3 250 MHz (dBm)} {at least 0.0} {IIP3 10 MHz (dBm)} none {IIP3 over lesfa_amp_cs (dB)} {at least 10.0}}}

test results-operating-columns {each figure of smallsig's operating point stands under its own heading} -body {
    table_row [write_results $runs] $caption_operating tt_27
} -result {{input common mode (V)} 0.253 {VDD - VC (mV)} 360 {least Vds - Vdsat (mV)} {61, MREF} {worst current error (%)} {-1.1, M2} {output common mode at 1 MHz (ohm)} 335}

# Three samples of -3.52, 5.31 and 5.12 dBm, of which the first misses the
# floor of -3 dBm. The mean is 2.30 dBm.
test results-mismatch-least-first {the least IIP3 of the samples is taken where it is the first sample} -body {
    dict get [write_results $runs] $caption_mismatch
} -result {{samples {share at -3.0 dBm or more} {least IIP3 (dBm)} {mean IIP3 (dBm)}} {3 0.667 -3.52 2.30}}

test results-mismatch-least-last {the least IIP3 of the samples is taken where it is the last sample} -body {
    set copy [runs_copy least_last]
    set mc100 [file join $copy mc100]
    file rename [file join $mc100 ${sample_folder}_1] [file join $mc100 swap]
    file rename [file join $mc100 ${sample_folder}_3] [file join $mc100 ${sample_folder}_1]
    file rename [file join $mc100 swap] [file join $mc100 ${sample_folder}_3]
    list [string trim [lesfa::read_file [file join $mc100 ${sample_folder}_3 run.log] ""]] \
        [dict get [write_results $copy] $caption_mismatch]
} -result {{iip3_dbm = -3.5236
iip3_ok = 0} {{samples {share at -3.0 dBm or more} {least IIP3 (dBm)} {mean IIP3 (dBm)}} {3 0.667 -3.52 2.30}}}

# The script reads the paths from its own folder, so a tree with the script,
# the package, the limits file and the run folders in place stands in for
# the project.
test results-default-paths {without the run folder and the output the script reads build/signoff/lesfa_amp/spec and writes doc/results.rst} -body {
    set tree [file join [temporaryDirectory] results tree]
    file delete -force $tree
    file mkdir [file join $tree doc] [file join $tree build signoff lesfa_amp]
    file copy [file join $::root doc results.tcl] [file join $tree doc results.tcl]
    file link -symbolic [file join $tree lesfa] [file join $::root lesfa]
    file link -symbolic [file join $tree signoff] [file join $::root signoff]
    file copy $runs [file join $tree build signoff lesfa_amp spec]
    lassign [run_program tclsh [file join $tree doc results.tcl] 1234abc] status message
    set named [file join [temporaryDirectory] results named.rst]
    results_script 1234abc $runs $named
    list $status $message [expr {[lesfa::read_file [file join $tree doc results.rst] ""] eq [lesfa::read_file $named ""]}]
} -result {0 {results: wrote doc/results.rst} 1}

test results-usage {more than a commit, a run folder and an output is refused} -body {
    results_script 1234abc $runs out.rst more
} -result {2 {usage: tclsh doc/results.tcl COMMIT ?RUN_FOLDER? ?OUTPUT?}}

test results-no-arguments {a run without the commit is refused} -body {
    results_script
} -result {2 {usage: tclsh doc/results.tcl COMMIT ?RUN_FOLDER? ?OUTPUT?}}

# a copy of the fixed run folders whose values.csv has each line that matches
# a pattern replaced
proc values_copy {name pattern replacement} {
    set copy [runs_copy $name]
    set path [file join $copy values.csv]
    set text [lesfa::read_file $path "no values.csv in $copy"]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "no line of values.csv matches $pattern"
    }
    lesfa::write_file $path $text
    return $copy
}

test results-values-header {a values.csv whose header lacks the netlist column fails} -body {
    results_failure [values_copy values_header {^row,where,value,unit,netlist$} row,where,value,unit]
} -match glob -result {1 {results: */values.csv has the header 'row,where,value,unit'}}

test results-values-layout {a row of values.csv judged on the layout fails} -body {
    results_failure [values_copy values_layout {^(gain,tt_27,.*),schematic$} {\1,layout}]
} -result {1 {results: gain at tt_27 was judged on the layout, which these tables do not expect}}

test results-values-twice {a row of values.csv given twice at a corner fails} -body {
    results_failure [values_copy values_twice {^gain,tt_27,.*$} "&\n&"]
} -result {1 {results: values.csv holds gain at tt_27 twice}}

test results-values-missing {a binding row that values.csv lacks at a corner fails} -body {
    results_failure [values_copy values_missing {^gain,ff_85,.*\n} {}]
} -result {1 {results: values.csv holds no gain at ff_85}}

test results-values-text {a binding figure that is no number fails} -body {
    results_failure [values_copy values_text {^gain,tt_27,[^,]*,} {gain,tt_27,high,}]
} -result {1 {results: gain at tt_27 in values.csv is 'high', not a number}}

test results-values-no-stretch {a values.csv without the rows of IIP3 at 250 MHz fails} -body {
    results_failure [values_copy values_no_stretch {^iip3_250,.*\n} {}]
} -result {1 {results: values.csv holds no iip3_250}}

test results-values-stretch-missing {a stretch row that values.csv lacks at a corner of iip3_250 fails} -body {
    results_failure [values_copy values_stretch_missing {^iip3_gain_cg,ss_85,.*\n} {}]
} -result {1 {results: values.csv holds no iip3_gain_cg at ss_85}}

test results-values-no-mismatch {a values.csv without the mismatch row fails} -body {
    results_failure [values_copy values_no_mismatch {^iip3_mc,.*\n} {}]
} -result {1 {results: values.csv holds 0 figures of iip3_mc, not one}}

test results-values-two-mismatch {a values.csv with two mismatch rows fails} -body {
    results_failure [values_copy values_two_mismatch {^iip3_mc,"tt_27(.*)$} "&\niip3_mc,\"tt_85\\1"]
} -result {1 {results: values.csv holds 2 figures of iip3_mc, not one}}

test results-values-no-floor {a mismatch row that names no floor fails} -body {
    results_failure [values_copy values_no_floor {iip3_floor_dbm=} {floor=}]
} -result {1 {results: the mismatch row of values.csv names no iip3_floor_dbm: "tt_27 floor=-3.0 vdd=1.35, mean of 3 samples"}}

test results-values-share-text {a mismatch share that is no number fails} -body {
    results_failure [values_copy values_share_text {^(iip3_mc,"[^"]*"),[^,]*,} {\1,most,}]
} -result {1 {results: iip3_mc at "tt_27 iip3_floor_dbm=-3.0 vdd=1.35, mean of 3 samples" in values.csv is 'most', not a number}}

test results-no-values {a run folder without values.csv fails} -body {
    set copy [runs_copy no_values]
    file delete [file join $copy values.csv]
    results_failure $copy
} -match glob -result {1 {results: no values.csv in *}}

test results-garbled-values {a line of values.csv that cannot be parsed fails} -body {
    set copy [runs_copy garbled_values]
    set handle [open [file join $copy values.csv] a]
    puts $handle "gain,tt_27,15.0"
    close $handle
    results_failure $copy
} -match glob -result {1 {results: a line of values.csv cannot be parsed: gain,tt_27,15.0*}}

test results-no-samples {a run folder without mismatch samples fails} -body {
    set copy [runs_copy no_samples]
    file delete -force {*}[glob -directory [file join $copy mc100] *]
    results_failure $copy
} -match glob -result {1 {results: no mismatch sample in *}}

test results-garbled-sample {a sample log whose IIP3 is not a number fails} -body {
    set copy [runs_copy garbled_sample]
    lesfa::write_file [file join $copy mc100 ${sample_folder}_2 run.log] "iip3_dbm = nan\niip3_ok = 1\n"
    results_failure $copy
} -match glob -result {1 {ngspice: *sample_2/run.log: line 1 cannot be parsed: iip3_dbm = nan*}}

test results-share-disagrees {a share in values.csv that the sample logs do not give fails} -body {
    set copy [runs_copy share_disagrees]
    lesfa::write_file [file join $copy mc100 ${sample_folder}_1 run.log] "iip3_dbm = -3.5236\niip3_ok = 1\n"
    results_failure $copy
} -match glob -result {1 {results: values.csv gives a share of 0.6666666666666666, but 3 of 3 sample logs pass*}}

test results-no-corner-log {a corner without smallsig's log fails} -body {
    set copy [runs_copy no_corner_log]
    file delete -force [file join $copy smallsig ff_85]
    results_failure $copy
} -match glob -result {1 {ngspice: no log *smallsig/ff_85/run.log*}}

file delete -force [file join [temporaryDirectory] results]
cleanupTests
