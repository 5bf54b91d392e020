# Writes the run folders of tests/cases/results_runs, which tests/results.test
# hands to doc/results.tcl. Run from the project's root as
# tclsh tests/cases/write_results_runs.tcl ?FOLDER?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa

set out [file join $root tests cases results_runs]
if {[llength $argv] == 1} {
    set out [file normalize [lindex $argv 0]]
}
foreach part {values.csv mc100 smallsig} {
    file delete -force [file join $out $part]
}
file mkdir $out
set corners {}
foreach corner [lesfa::limits::corners [file join $root signoff lesfa_amp.limits.toml]] {
    lappend corners [dict get $corner name]
}

# values of the binding and stretch rows
set stretch {tt_27 ss_m40 ss_85 ff_m40 ff_85}
set csv "row,where,value,unit,netlist\n"
foreach {row base unit} {gain 14.004 dB iip3_100 4.003 dBm idd 3.2004 mA nf 6.002 dB s11 -10.001 dB} {
    set index 0
    foreach corner $corners {
        set step [expr {$row eq "idd" ? 0.005 : 0.1}]
        append csv "$row,$corner,[expr {round(($base + $step * $index) * 1e4) / 1e4}],$unit,schematic\n"
        incr index
    }
}
foreach {row base unit} {iip3_250 5.504 dBm iip3_10 8.506 dBm iip3_gain_cg 2.508 dB} {
    set index 0
    foreach corner $stretch {
        append csv "$row,$corner,[expr {round(($base + 0.3 * $index) * 1e4) / 1e4}],$unit,schematic\n"
        incr index
    }
}
append csv "iip3_mc,\"tt_27 iip3_floor_dbm=-3.0 vdd=1.35, mean of 3 samples\",0.6666666666666666,,schematic\n"
lesfa::write_file [file join $out values.csv] $csv

# mismatch samples, the least first
foreach number {1 2 3} iip3 {-3.5236 5.3114 5.1207} passed {0 1 1} {
    set folder [file join $out mc100 tt_27_iip3_floor_dbm=-3.0_vdd=1.35_sample_$number]
    file mkdir $folder
    lesfa::write_file [file join $folder run.log] "iip3_dbm = $iip3\niip3_ok = $passed\n"
}

# Each corner's tightest device and farthest current move through the device
# list, so that a column read from the wrong device or corner shows.
set names {}
foreach {name path} [lesfa::stage::devices] {
    lappend names $name
}
set index 0
foreach corner $corners {
    set folder [file join $out smallsig $corner]
    file mkdir $folder
    set text "input_cm_v = [format %.4f [expr {0.2504 + 0.003 * $index}]]\n"
    append text "vdd_minus_vc_mv = [format %.1f [expr {350.4 + 10 * $index}]]\n"
    set tightest [lindex $names [expr {(3 * $index + 5) % [llength $names]}]]
    set position 0
    foreach name $names {
        if {$name eq $tightest} {
            set value [format %.2f [expr {60.2 + $index}]]
        } else {
            set value [format %.2f [expr {150.0 + 3 * $position + $index}]]
        }
        append text "headroom_${name}_mv = $value\n"
        incr position
    }
    set farthest [expr {$index % 4 + 1}]
    foreach device {1 2 3 4} {
        if {$device == $farthest} {
            set value [format %.3f [expr {($index % 2 ? -1 : 1) * (1.04 + 0.1 * $index)}]]
        } else {
            set value [format %.3f [expr {($device % 2 ? 1 : -1) * (0.11 * $device)}]]
        }
        append text "ratio_error_m${device}_pct = $value\n"
    }
    append text "output_cm_ohm = [format %.1f [expr {330.3 + 5 * $index}]]\n"
    lesfa::write_file [file join $folder run.log] $text
    incr index
}
