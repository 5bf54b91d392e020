source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set limits [file join $root signoff lesfa_amp.limits.toml]
set targets_path [file join $root designs lesfa_amp targets.tcl]

proc targets_with {name args} {
    set targets [lesfa::first::targets $::targets_path]
    foreach {key value} $args {
        dict set targets $key $value
    }
    makeFile [list set targets $targets] $name
}

proc cut {targets_path} {
    lesfa::first::cut sky130A $targets_path $::limits $::tables [file join $::root cells] \
        [file join [temporaryDirectory] first]
}

# The scan's runs are read back from the committed scan record, which must
# hold the decks that the present targets, tables and stage give. The runs
# of the null run as they do in lesfa size --first.
proc recorded_cut {} {
    set ::scan_jobs {}
    lesfa::first::cut sky130A [file join designs lesfa_amp targets.tcl] [file join signoff lesfa_amp.limits.toml] \
        [file join build tables] cells [file join [temporaryDirectory] first] [list apply {{jobs} {
            set ::scan_jobs $jobs
            lesfa::first::recorded_runner sky130A [file join signoff lesfa_amp.limits.toml] \
                [file join designs lesfa_amp scan.json] $jobs
        }}]
}

test first-committed {the committed first cut is what lesfa size --first writes from the tables and the committed scan record} -body {
    set out [file join [temporaryDirectory] first_sizing.tcl]
    lesfa::first::write [dict get [recorded_cut] sizing] $out \
        [list [file join designs lesfa_amp targets.tcl] "the tables of [file join build tables]" [file join signoff lesfa_amp.limits.toml]]
    expr {[lesfa::read_file $out "no fresh first cut"] eq [lesfa::read_file [file join $root designs lesfa_amp first_cut.tcl] "no first cut"]}
} -result 1

# One smallsig run of the scan at the scan's first current, run again, must
# give the noise figure of the committed record, which checks the plumbing
# of the record. The twotone100 runs of the scan are of the kind that
# stage_search.test runs.
test first-scan-run {a smallsig run of the scan gives the noise figure that the committed scan record holds} -body {
    set job [lindex $::scan_jobs 1]
    set recorded [lindex [lesfa::first::recorded_runner sky130A $limits [file join $root designs lesfa_amp scan.json] $::scan_jobs] 1]
    set fresh [lindex [lesfa::ngspice::run [list [dict replace $job folder [file join [temporaryDirectory] scan_run]]]] 0]
    list [lesfa::first::run_name $job] [expr {abs([dict get $fresh nf_db] - [dict get $recorded nf_db]) < 0.01}]
} -result {ics_0.750/smallsig 1}

# two runs of the divider deck, with the ratio each one expects
proc divider_jobs {values} {
    set deck [lesfa::read_file [case ngspice_divider.sp] "no divider deck"]
    set jobs {}
    foreach {name value} $values {
        lappend jobs [dict create folder [file join [temporaryDirectory] scan_record $name smallsig] \
            deck [string map [list "r2 b 0 1k" "r2 b 0 $value"] $deck] expect ratio]
    }
    return $jobs
}

test first-scan-record-round-trip {a scan record written by its runner is read back with the same figures} -body {
    set path [file join [temporaryDirectory] scan_record.json]
    set jobs [divider_jobs {ics_0.300 1k ics_0.350 3k}]
    set ran [lesfa::first::recording_runner sky130A $limits $path $jobs]
    set read [lesfa::first::recorded_runner sky130A $limits $path $jobs]
    list [lmap result $read {dict get $result ratio}] [expr {$ran eq $read}]
} -result {{0.25 0.5} 1}

# a scan record dict written back as JSON
proc scan_record_text {record} {
    package require json::write
    set runs {}
    foreach run [dict get $record runs] {
        set values {}
        dict for {name value} [dict get $run values] {
            lappend values $name $value
        }
        lappend runs [json::write object run [json::write string [dict get $run run]] values [json::write object {*}$values]]
    }
    set fields {}
    dict for {key value} $record {
        lappend fields $key [expr {$key eq "runs" ? [json::write array {*}$runs] : [json::write string $value]}]
    }
    json::write object {*}$fields
}

test first-scan-record-refused {a scan record of other decks, with a run less, with its runs swapped, without a figure or its digest, or missing, is refused} -body {
    set path [file join [temporaryDirectory] scan_record.json]
    set jobs [divider_jobs {ics_0.300 1k ics_0.350 3k}]
    lesfa::first::recording_runner sky130A $limits $path $jobs
    set record [lesfa::search::read_json $path ""]
    set runs [dict get $record runs]
    set broken [file join [temporaryDirectory] scan_broken.json]
    set messages {}
    catch {lesfa::first::recorded_runner sky130A $limits $path [divider_jobs {ics_0.300 1k ics_0.350 2k}]} message
    lappend messages $message
    foreach change [list [dict replace $record runs [lrange $runs 0 0]] [dict replace $record runs [lreverse $runs]] \
            [dict replace $record runs [list [lindex $runs 0] [dict replace [lindex $runs 1] values {share 0.5}]]] \
            [dict remove $record digest]] {
        lesfa::write_file $broken [scan_record_text $change]
        catch {lesfa::first::recorded_runner sky130A $limits $broken $jobs} message
        lappend messages $message
    }
    catch {lesfa::first::recorded_runner sky130A $limits [file join [temporaryDirectory] no_scan.json] $jobs} message
    lappend messages $message
    join [lmap message $messages {string map [list [temporaryDirectory]/ {}] $message}] \n
} -result {first cut: the scan record scan_record.json is stale: its decks or models differ, so run lesfa size --first again
first cut: the scan record scan_broken.json holds 1 runs for 2 decks
first cut: the scan record scan_broken.json holds no run ics_0.300/smallsig in its place
first cut: the run ics_0.350/smallsig of scan_broken.json gives no figure for ratio
first cut: the scan record scan_broken.json has no digest
first cut: no scan record no_scan.json: run lesfa size --first}

test first-searched {the committed sizing is the first cut at the optimum of the committed search record} -body {
    set first [lesfa::sizing::load [file join $root designs lesfa_amp first_cut.tcl]]
    set record [lesfa::search::read_record [file join $root designs lesfa_amp search.json]]
    set optimum [dict get $record optimum]
    set expected [dict replace $first status searched ics_ma [dict get $optimum ics_ma] r1_units [dict get $optimum r1_units]]
    set committed [design_sizing]
    expr {[lsort -stride 2 -index 0 $committed] eq [lsort -stride 2 -index 0 $expected]}
} -result 1

test first-budgets-hold {the committed sizing sets W5 and W6 to W1 + W4 and puts R1 on its search grid} -body {
    set sizing [design_sizing]
    set sum [expr {[lesfa::sizing::width $sizing M1] + [lesfa::sizing::width $sizing M4]}]
    list [expr {[lesfa::sizing::width $sizing M5] == $sum}] [expr {[lesfa::sizing::width $sizing M6] == $sum}] \
        [expr {[dict get $sizing r1_units] in [dict get $sizing search_r1_units]}]
} -result {1 1 1}

test first-zin-second-simulation {the first cut's Zin at tt 27 C agrees with 1/Gm of the common-gate .ac within 2%} -body {
    set sizing [design_sizing]
    set design [dict create length_um [dict get $sizing length_um] ics [expr {[dict get $sizing ics_ma] * 1e-3}] \
        icg [expr {[dict get $sizing icg_ma] * 1e-3}] r1_units [dict get $sizing r1_units] \
        r3_units [dict get $sizing r3_units] rcm_units [dict get $sizing rcm_units] \
        width_um [lesfa::sizing::width $sizing M1] summing [dict get $sizing summing_node_v] \
        input_cm [dict get $sizing input_cm_v]]
    set zin [dict get [lesfa::first::figures $tables [lesfa::first::targets $targets_path] $design tt_27] zin]
    set rows [lesfa::gm::compare sky130A $limits $tables $sizing [file join $root cells] \
        [file join [temporaryDirectory] zin] tt_27]
    set simulated [expr {1.0 / [dict get [lindex $rows 1] simulated]}]
    expr {abs($zin / $simulated - 1.0) < 0.02}
} -result 1

test first-gain-hand {two paths of 10 mS into 1 kohm beside 2 x 1 kohm give 16.48 dB} -body {
    format %.2f [lesfa::first::gain_db 10e-3 10e-3 1000.0 1000.0]
} -result 16.48

test first-match-band {an S11 limit of -6 dB with 1.5 dB of margin keeps Zin from 25 to 122.9 ohm} -body {
    set band [lesfa::first::match_band [lesfa::first::targets $targets_path] -6.0]
    format "%.1f %.1f" {*}$band
} -result {25.0 122.9}

test first-current-refused {a supply budget with no room for a mirror unit is refused} -body {
    cut [targets_with small_supply.tcl supply_budget_ma 0.2]
} -returnCodes error -result {first cut: the current budget of 0.2 mA leaves no mirror unit for the signal devices}

test first-match-refused {a match band that no width reaches is refused} -body {
    cut [targets_with tight_match.tcl zin_ohm {25 60}]
} -returnCodes error -match glob -result {first cut: no width up to 12 units a pocket meets the budgets: at 300.0 um, the input match budget is broken: Zin of * ohm at *, outside 25.0 to 60.0 ohm}

test first-headroom-refused {a headroom of 400 mV is refused} -body {
    cut [targets_with deep_headroom.tcl headroom_mv 400]
} -returnCodes error -match glob -result {first cut: no width up to 12 units a pocket meets the budgets: at 300.0 um, the headroom budget is broken: *}

test first-common-mode-refused {a common-mode bound under half a unit is refused} -body {
    cut [targets_with low_common_mode.tcl common_mode_ohm 50]
} -returnCodes error -match glob -result {first cut: one resistor unit of * ohm already holds the common-mode impedance over 50 ohm}

test first-gain-refused {a gain margin of 20 dB is refused with the corner that breaks it} -body {
    cut [targets_with high_gain.tcl gain_margin_db 20]
} -returnCodes error -match glob -result {first cut: the gain budget is broken: * dB at *, under 26.0 dB}

test first-targets-unknown {a target the first cut does not know fails} -body {
    lesfa::first::targets [targets_with unknown_target.tcl noise_db 5]
} -returnCodes error -match glob -result {first cut: * names an unknown target noise_db}

test first-targets-missing {targets without r3_ohm fail} -body {
    set targets [dict remove [lesfa::first::targets $targets_path] r3_ohm]
    lesfa::first::targets [makeFile [list set targets $targets] no_r3.tcl]
} -returnCodes error -match glob -result {first cut: * has no r3_ohm}

test first-targets-text {a target that is not a number fails} -body {
    lesfa::first::targets [targets_with text_target.tcl load_ohm 1k]
} -returnCodes error -match glob -result {first cut: load_ohm in * must be a positive number, not '1k'}

test first-targets-odd-pockets {an odd pocket count fails} -body {
    lesfa::first::targets [targets_with odd_pockets.tcl pockets 3]
} -returnCodes error -match glob -result {first cut: pockets in * must be even, *}

test first-targets-garbled {a targets file that is not Tcl fails} -body {
    lesfa::first::targets [case sizing_garbled.tcl]
} -returnCodes error -match glob -result {first cut: * cannot be read: *}

test first-targets-extension {a grid extension without a side, with an unknown side, or with a step count under zero or as a word fails} -body {
    set messages {}
    foreach {name extension} {
        extension_no_side.tcl {ics_below 0 ics_above 0 r1_below 0}
        extension_unknown.tcl {ics_below 0 ics_above 0 r1_below 0 r1_above 0 r2_above 1}
        extension_negative.tcl {ics_below 0 ics_above 0 r1_below -1 r1_above 0}
        extension_word.tcl {ics_below 0 ics_above two r1_below 0 r1_above 0}
        extension_odd.tcl {ics_below 0 ics_above}
    } {
        catch {lesfa::first::targets [targets_with $name grid_extension $extension]} message
        lappend messages [regsub {in \S+ } $message {}]
    }
    join $messages \n
} -result {first cut: grid_extension has no r1_above
first cut: grid_extension names an unknown side r2_above
first cut: r1_below of grid_extension must be a whole number of steps, not '-1'
first cut: ics_above of grid_extension must be a whole number of steps, not 'two'
first cut: grid_extension is not a list of sides and steps}

test first-targets-extension-kept {the committed targets extend the R1 axis by three steps above} -body {
    dict get [lesfa::first::targets $targets_path] grid_extension
} -result {ics_below 0 ics_above 0 r1_below 0 r1_above 3}

test first-targets-missing-file {a missing targets file fails} -body {
    lesfa::first::targets [case no_such_targets.tcl]
} -returnCodes error -match glob -result {first cut: no file *}

# headroom of every device at one corner, in volts, with the given changes
proc room {args} {
    dict merge {MB 0.1 M1 0.1 M4 0.1 M5 0.1 VC 0.2 cascode_gate 1.2} $args
}

test first-headroom-m5-only {a sizing where only M5 keeps 49 mV over Vdsat is refused} -body {
    lesfa::first::check_headroom [lesfa::first::targets $targets_path] tt_27 1.5 [room M5 0.049]
} -returnCodes error -result {first cut: the headroom budget is broken: M5 at tt_27 and 1.50 V keeps 49 mV over Vdsat, under 50 mV}

test first-headroom-each-device {MB, M1 and M4 alone just under 50 mV are each refused by name} -body {
    set targets [lesfa::first::targets $targets_path]
    set named {}
    foreach device {MB M1 M4} {
        catch {lesfa::first::check_headroom $targets ss_85 1.5 [room $device 0.049]} message
        lappend named [lindex [regexp -inline {broken: (\S+) at ss_85} $message] 1]
    }
    set named
} -result {MB M1 M4}

test first-headroom-cascode-gate {a cascode gate 149 mV under VDD is refused} -body {
    lesfa::first::check_headroom [lesfa::first::targets $targets_path] tt_27 1.35 [room VC 0.149]
} -returnCodes error -result {first cut: the headroom budget is broken: the cascode gate at tt_27 and 1.35 V stands 149 mV under VDD, under 150 mV}

test first-headroom-at-limits {50 mV over Vdsat on every device and 150 mV above the cascode gate pass} -body {
    lesfa::first::check_headroom [lesfa::first::targets $targets_path] tt_27 1.5 \
        [room MB 0.05 M1 0.05 M4 0.05 M5 0.05 VC 0.15]
} -result {}

test first-headroom-missing {a corner whose headroom lacks M5 fails} -body {
    lesfa::first::check_headroom [lesfa::first::targets $targets_path] tt_27 1.5 [dict remove [room] M5]
} -returnCodes error -result {key "M5" not known in dictionary}

test first-r1-drop-fewest {the R1 drop is the greatest ICS through the fewest units, whatever the order of the grids} -body {
    list [format %.6f [lesfa::first::r1_drop {0.450 1.000 0.700} {27 34 42} 215.5]] \
        [format %.6f [lesfa::first::r1_drop {1.000 0.700 0.450} {42 34 27} 215.5]]
} -result {0.007981 0.007981}

test first-null-two-at-a-corner {a corner with nulls at 10 and 30 units keeps 30 beside another corner's 20} -body {
    list [lesfa::first::null_middle {tt_27 {10.0 30.0} ss_m40 20.0}] \
        [lesfa::first::null_middle {tt_27 {30.0 10.0} ss_m40 20.0}]
} -result {25.0 25.0}

test first-null-spread {the middle lies between the least and the greatest corner, in either order} -body {
    list [lesfa::first::null_middle {tt_27 40.0 ss_m40 20.0 ff_85 30.0}] \
        [lesfa::first::null_middle {tt_27 20.0 ss_m40 40.0 ff_85 30.0}]
} -result {30.0 30.0}

test first-null-corner-without {a corner with no null is left out of the middle} -body {
    lesfa::first::null_middle {tt_27 {} ss_m40 20.0 ff_85 30.0}
} -result 25.0

test first-null-none {no null at any corner fails} -body {
    lesfa::first::null_middle {tt_27 {} ss_m40 {}}
} -returnCodes error -result {first cut: the quasi-static core has no IM3 null at tt_27, ss_m40 between 1 and 64 units of R1}

test first-null-garbled {a null that is not a number fails} -body {
    lesfa::first::null_middle {tt_27 20.0 ss_m40 x}
} -returnCodes error -match glob -result {expected floating-point number but got "x"}

test first-fit-cubic {the odd fit returns a1 and a3 of a known cubic with an even part} -body {
    set rows {}
    for {set index -10} {$index <= 10} {incr index} {
        set x [expr {$index * 0.002}]
        lappend rows [list $x [expr {0.5 + 2.0 * $x + 3.0 * $x * $x - 5.0 * $x ** 3}]]
    }
    lassign [lesfa::null::odd_fit $rows] first third fifth
    list [format "%.6f %.6f" $first $third] [expr {abs($fifth) < 1e-3}]
} -result {{2.000000 -5.000000} 1}

test first-fit-asymmetric {a transfer that is not symmetric about zero fails} -body {
    set rows {}
    for {set index 1} {$index <= 9} {incr index} {
        lappend rows [list [expr {$index * 0.001}] $index]
    }
    lesfa::null::odd_fit $rows
} -returnCodes error -match glob -result {null: the transfer is not symmetric about zero at x = *}

test first-fit-short {a transfer of five rows fails} -body {
    lesfa::null::odd_fit {{-2 0} {-1 0} {0 0} {1 0} {2 0}}
} -returnCodes error -result {null: a transfer of 5 rows cannot be fitted; it needs an odd count of at least 7}

test first-solve-singular {a singular fit fails} -body {
    lesfa::null::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {null: the fit is singular}

test first-r1-axis {twelve counts in steps of 3 about 35 run from 17 to 50} -body {
    lesfa::first::r1_axis 35 12 3
} -result {17 20 23 26 29 32 35 38 41 44 47 50}

test first-r1-axis-low {a centre near one keeps the first count at 1, and one unit more moves it} -body {
    list [lesfa::first::r1_axis 1 12 3] [lesfa::first::r1_axis 19 12 3] [lesfa::first::r1_axis 20 12 3]
} -result {{1 4 7 10 13 16 19 22 25 28 31 34} {1 4 7 10 13 16 19 22 25 28 31 34} {2 5 8 11 14 17 20 23 26 29 32 35}}

test first-ics-axis {ten points about 0.352 mA in units of 0.05 mA} -body {
    lesfa::first::ics_axis 0.352 10 50
} -result {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}

test first-ics-axis-low {an axis about a low crossing starts at one mirror unit, never under} -body {
    list [lesfa::first::ics_axis 0.1 10 50] [lesfa::first::ics_axis 0.01 10 50]
} -result {{0.050 0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500} {0.050 0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500}}

# Products of 0.4 and 0.6 uA against 0.5 uA: the log ratio runs from
# ln 0.8 to ln 1.2, so it crosses zero 0.5503 of the way.
test first-crossing-hand {a crossing between two points is interpolated on the log ratio, in either order} -body {
    list [format %.4f [dict get [lesfa::first::crossing {{0.40 0.4 0.5} {0.30 0.6 0.5}}] ics_ma]] \
        [format %.4f [dict get [lesfa::first::crossing {{0.30 0.6 0.5} {0.40 0.4 0.5}}] ics_ma]] \
        [dict get [lesfa::first::crossing {{0.40 0.4 0.5} {0.30 0.6 0.5}}] crossed]
} -result {0.3450 0.3450 1}

test first-crossing-highest {of two crossings the one of highest ICS is taken, in any order} -body {
    set points {{0.6 0.4 0.5} {0.5 0.6 0.5} {0.4 0.6 0.5} {0.3 0.4 0.5}}
    list [format %.4f [dict get [lesfa::first::crossing $points] ics_ma]] \
        [format %.4f [dict get [lesfa::first::crossing [lreverse $points]] ics_ma]] \
        [format %.4f [dict get [lesfa::first::crossing {{0.4 0.6 0.5} {0.6 0.4 0.5} {0.3 0.4 0.5} {0.5 0.6 0.5}}] ics_ma]]
} -result {0.5450 0.5450 0.5450}

test first-crossing-none {a scan that never crosses gives the point nearest one, with crossed 0, in either order} -body {
    set points {{0.6 0.2 0.5} {0.5 0.3 0.5} {0.4 0.45 0.5}}
    list [lesfa::first::crossing $points] [lesfa::first::crossing [lreverse $points]] \
        [lesfa::first::crossing {{0.6 0.45 0.5} {0.5 0.3 0.5} {0.4 0.2 0.5}}]
} -result {{ics_ma 0.4 crossed 0} {ics_ma 0.4 crossed 0} {ics_ma 0.6 crossed 0}}

test first-crossing-at-point {products equal at a point of the scan cross there, whichever end it lies at} -body {
    list [lesfa::first::crossing {{0.6 0.4 0.5} {0.5 0.5 0.5} {0.4 0.6 0.5}}] \
        [lesfa::first::crossing {{0.6 0.5 0.5} {0.5 0.4 0.5}}] \
        [lesfa::first::crossing {{0.6 0.4 0.5} {0.5 0.5 0.5}}]
} -result {{ics_ma 0.5 crossed 1} {ics_ma 0.6 crossed 1} {ics_ma 0.5 crossed 1}}

test first-crossing-none-tie {of two points that lie equally near one without a crossing, the one of higher ICS is taken, in either order} -body {
    list [lesfa::first::crossing {{0.6 0.4 0.5} {0.5 0.4 0.5}}] [lesfa::first::crossing {{0.5 0.4 0.5} {0.6 0.4 0.5}}]
} -result {{ics_ma 0.6 crossed 0} {ics_ma 0.6 crossed 0}}

test first-with-scan {the scan's keys of a sizing keep the points, the crossing and whether the products crossed} -body {
    set crossing {{0.40 0.4 0.5} {0.30 0.6 0.5}}
    set apart {{0.6 0.2 0.5} {0.5 0.3 0.5}}
    list [lesfa::first::with_scan {status first_cut} $crossing [lesfa::first::crossing $crossing]] \
        [lesfa::first::with_scan {status first_cut} $apart [lesfa::first::crossing $apart]]
} -result {{status first_cut search_scan {{0.40 0.4 0.5} {0.30 0.6 0.5}} search_crossing_ma 0.345 search_crossed 1} {status first_cut search_scan {{0.6 0.2 0.5} {0.5 0.3 0.5}} search_crossing_ma 0.500 search_crossed 0}}

test first-crossing-zero {a product of zero fails} -body {
    lesfa::first::crossing {{0.6 0.4 0.5} {0.5 0 0.5}}
} -returnCodes error -result {first cut: the scan point at 0.5 mA has a product that is not positive}

test first-crossing-garbled {a point without its common-gate product or with a word for a product fails} -body {
    set messages {}
    foreach points {{{0.6 0.4 0.5} {0.5 0.6}} {{0.6 0.4 0.5} {0.5 high 0.5}}} {
        catch {lesfa::first::crossing $points} message
        lappend messages $message
    }
    join $messages \n
} -result {first cut: the scan point at 0.5 mA has a product that is not positive
first cut: the scan point at 0.5 mA has a product that is not positive}

test first-crossing-garbled-current {a point whose current is a word fails} -body {
    lesfa::first::crossing {{0.6 0.4 0.5} {low 0.6 0.5}}
} -returnCodes error -match glob -result {*expected floating-point number but got "low"*}

test first-crossing-empty {a scan of no points fails} -body {
    lesfa::first::crossing {}
} -returnCodes error -result {first cut: the scan holds no point}

proc point_budgets {ics_ma r1_units {folder ""}} {
    if {$folder eq ""} {
        set folder $::tables
    }
    lesfa::first::point_budgets $folder [lesfa::first::targets $::targets_path] $::limits \
        [lesfa::sizing::load [case search_first_cut.tcl]] $ics_ma $r1_units
}

test first-point-current {0.75 mA keeps 3.30 mA of supply and 0.76 mA breaks the current budget} -body {
    list [point_budgets 0.75 35] [point_budgets 0.76 35]
} -result {{} {the current budget: 3.32 mA over 3.3 mA}}

test first-point-gain {0.01 mA breaks the gain budget and 0.02 mA keeps it} -body {
    list [point_budgets 0.01 35] [point_budgets 0.02 35]
} -result {{the gain budget: 8.95 dB at tt_85} {}}

# The stage's own resistor unit leaves M1 room to spare at any count, so the
# drop is raised by a resistor table of twice the unit beside the device tables.
test first-point-headroom {one unit of twice the resistance at 0.75 mA breaks the headroom of M1 and two units keep it} -setup {
    set folder [file join [temporaryDirectory] doubled_tables]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder nfet_01v8_lvt] [file join $tables nfet_01v8_lvt]
    set lines [split [string trim [lesfa::read_file [file join $tables res_high_po.tbl] "no resistor table"]] \n]
    set text "[lindex $lines 0]\n"
    foreach line [lrange $lines 1 end] {
        append text "[lindex $line 0] [expr {2.0 * [lindex $line 1]}]\n"
    }
    lesfa::write_file [file join $folder res_high_po.tbl] $text
} -body {
    list [point_budgets 0.75 1 $folder] [point_budgets 0.75 2 $folder] [point_budgets 0.75 1]
} -cleanup {
    file delete -force $folder
} -result {{the headroom budget is broken: M1 at tt_85 and 1.50 V keeps 26 mV over Vdsat, under 50 mV} {} {}}

test first-point-good {the first cut's own point keeps every budget} -body {
    point_budgets 0.35 35
} -result {}

# A stand-in of the tables at tt_27 and ss_85, alike but for the resistor
# unit of 300 and 350 ohm. Every device has a Vdsat of 0.1 V, gm/ID of 10 and
# gds/ID of 1, and its VGS is 0.4 V + VDS / 10 + ID/W / (1000 A/m).
set standin [case first_tables]

proc standin_targets {args} {
    set targets [lesfa::first::targets $::targets_path]
    dict set targets headroom_corners {tt_27 1.5 ss_85 1.5}
    dict merge $targets $args
}

# 1 mA in each path, whose drains stand at 0.49, 0.25 and 1.01 V
proc standin_design {} {
    dict create length_um 0.15 summing 0.49 input_cm 0.24 ics 1e-3 icg 1e-3 width_um 10 cascode_width_um 20
}

# At 100 A/m each VGS is 0.5 V + VDS / 10, from which the drains are read back.
test first-core-bias-drains {the core bias looks up M1 at the summing node, M4 at the summing node less the input common mode and M5 at VDD less the summing node} -body {
    set bias [lesfa::first::core_bias $standin [standin_design] {name tt_27 vdd 1.5}]
    list [format %.3f [expr {10 * ([dict get $bias vgs_cs] - 0.5)}]] \
        [format %.3f [expr {10 * ([dict get $bias gate_cg] - [dict get $bias input_cm] - 0.5)}]] \
        [format %.3f [expr {10 * ([dict get $bias gate_cascode] - 0.49 - 0.5)}]] [dict get $bias unit_ohm]
} -result {0.490 0.250 1.010 300}

proc standin_room {ics_grid {names {tt_27 ss_85}}} {
    lesfa::first::room $::standin [standin_targets] [standin_design] $names $ics_grid {3 1}
}

# M1 keeps 0.49 V less the R1 drop and 0.1 V of Vdsat, so the drop may reach
# 340 mV: 0.97 mA through one unit of 350 ohm keeps it and 0.98 mA breaks it,
# where 300 ohm would keep both.
test first-room-largest-unit {the R1 drop of the greatest ICS through the fewest units of the largest resistor unit breaks M1 just past 50 mV, in either order of the corners} -body {
    set kept [standin_room {0.97 0.5}]
    list [format %.1f [expr {1e3 * [dict get $kept {ss_85 1.5} M1]}]] [dict keys $kept] \
        [catch {standin_room {0.5 0.98}} first] $first \
        [catch {standin_room {0.98 0.5} {ss_85 tt_27}} second] $second
} -result {50.5 {{tt_27 1.5} {ss_85 1.5}} 1 {first cut: the headroom budget is broken: M1 at tt_27 and 1.50 V keeps 47 mV over Vdsat, under 50 mV} 1 {first cut: the headroom budget is broken: M1 at tt_27 and 1.50 V keeps 47 mV over Vdsat, under 50 mV}}

test first-room-negative {an R1 drop that leaves M1's drain under its Vdsat is refused with the negative headroom} -body {
    standin_room {1.2}
} -returnCodes error -result {first cut: the headroom budget is broken: M1 at tt_27 and 1.50 V keeps -30 mV over Vdsat, under 50 mV}

test first-room-outside {an R1 drop that takes M1's drain below the tables fails} -body {
    standin_room {2.0}
} -returnCodes error -match glob -result {tables: outside the table: drain voltage -0.21* V lies beyond 0.05 to 1.5}

test first-room-no-corner {the largest resistor unit of no corner fails, and so does a corner the tables lack} -body {
    list [catch {lesfa::first::largest_unit $standin {}} first] $first \
        [catch {lesfa::first::largest_unit $standin {tt_27 ff_27}} second] [string map [list $standin/ {}] $second]
} -result {1 {first cut: no corner to take the largest resistor unit from} 1 {tables: res_high_po.tbl has no corner ff_27}}

proc standin_width {band {names {tt_27 ss_85}} args} {
    lesfa::first::width $::standin [standin_targets {*}$args] \
        {length_um 0.15 ics 1e-3 icg 1e-3 r3_units 10 rcm_units 4 r1_units 16 r1_drop 0.0} $names $band 0.25
}

# Units of 0.25 um in two pockets at 1 mA: 0.5 and 1.0 um lie outside the
# tables, 1.5 um leaves the cascode gate too little room, and 2.0 um fits.
test first-width-refusals {the narrowest width that fits is taken after widths outside the tables and widths that break the headroom budget} -body {
    set fitted [standin_width {25 150}]
    set design [dict get $fitted design]
    list [dict get $design units_per_pocket] [dict get $design width_um] [dict get $design cascode_width_um] \
        [dict get $design input_cm] [dict get $design summing] {*}[dict get $fitted refused]
} -result {4 2.0 4.0 0.15 0.32 {at 0.5 um, its bias lies outside the table} {at 1.0 um, its bias lies outside the table} {at 1.5 um, the headroom budget is broken: the summing node needs 0.300 V for M1 and M4 but M5 and the cascode gate allow 0.156 V}}

test first-width-none {no width up to the largest count is refused with the last width's reason} -body {
    standin_width {25 150} {tt_27 ss_85} largest_units 3
} -returnCodes error -result {first cut: no width up to 3 units a pocket meets the budgets: at 1.5 um, the headroom budget is broken: the summing node needs 0.300 V for M1 and M4 but M5 and the cascode gate allow 0.156 V}

# Zin is R3 + 1 / (11 mS), 120.909 ohm at tt_27 and 125.909 ohm at ss_85.
test first-width-match-edges {Zin just inside the band fits and just outside it is refused at either edge, naming the farther corner in either order of the corners} -body {
    set results {}
    foreach band {{25 125.91} {120.9 150}} {
        lappend results [dict get [standin_width $band] design units_per_pocket]
    }
    foreach band {{25 125.9} {120.91 150}} {
        foreach names {{tt_27 ss_85} {ss_85 tt_27}} {
            catch {standin_width $band $names largest_units 4} message
            lappend results $message
        }
    }
    join $results \n
} -result {4
4
first cut: no width up to 4 units a pocket meets the budgets: at 2.0 um, the input match budget is broken: Zin of 125.9 ohm at ss_85, outside 25.0 to 125.9 ohm
first cut: no width up to 4 units a pocket meets the budgets: at 2.0 um, the input match budget is broken: Zin of 125.9 ohm at ss_85, outside 25.0 to 125.9 ohm
first cut: no width up to 4 units a pocket meets the budgets: at 2.0 um, the input match budget is broken: Zin of 120.9 ohm at tt_27, outside 120.9 to 150.0 ohm
first cut: no width up to 4 units a pocket meets the budgets: at 2.0 um, the input match budget is broken: Zin of 120.9 ohm at tt_27, outside 120.9 to 150.0 ohm}

test first-width-other-error {an error other than the tables' range or the headroom budget is not taken for a refused width} -body {
    lesfa::first::width $standin [standin_targets] \
        {length_um 0.15 ics 1e-3 icg 1e-3 r3_units 10 rcm_units 4 r1_units 16 r1_drop 0.0} {tt_27 ff_27} {25 150} 0.25
} -returnCodes error -match glob -result {tables: *first_tables/res_high_po.tbl has no corner ff_27}

# A stand-in of the tt_27 table whose VGS is 3.0 V - 2 VDS + ID/W / (1000 A/m),
# so that the cascode gate falls 2 V for each volt that the summing node
# rises. The summing node then swings between 0.36 and 0.42 V.
test first-levels-unsettled {levels that still move after six passes are refused} -body {
    lesfa::first::levels [case first_tables_swinging] [standin_targets headroom_corners {tt_27 1.5}] \
        {length_um 0.15 ics 1e-3 icg 1e-3 width_um 10 cascode_width_um 20 r1_drop 0.0}
} -returnCodes error -result {first cut: the input common mode and the summing node did not settle in six passes}

foreach folder {first zin first_sizing.tcl scan_run scan_record scan_record.json scan_broken.json} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
