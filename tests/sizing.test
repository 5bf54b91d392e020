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
} -returnCodes error -result "sizing: no file [case no_such_sizing.tcl]"

test sizing-garbled {a sizing file that is not valid Tcl fails} -body {
    lesfa::sizing::load [case sizing_garbled.tcl]
} -returnCodes error -result "sizing: [case sizing_garbled.tcl] cannot be read: missing close-brace"

test sizing-unsafe {a sizing file that runs a command outside the safe interpreter fails} -body {
    lesfa::sizing::load [case sizing_unsafe.tcl]
} -returnCodes error -result "sizing: [case sizing_unsafe.tcl] cannot be read: invalid command name \"exec\""

test sizing-endless {a sizing file that loops forever is refused} -body {
    lesfa::sizing::load [case sizing_endless.tcl]
} -returnCodes error -result "sizing: [case sizing_endless.tcl] cannot be read: invalid command name \"while\""

test sizing-command-limit {a file of as many commands as the reader's limit is read} -body {
    set fillers [string repeat "set filler 0\n" [expr {$lesfa::sizing::command_limit - 1}]]
    set path [makeFile "$fillers[list set sizing [plan_sizing]]" at_limit.tcl]
    lesfa::sizing::width [lesfa::sizing::load $path] M1
} -result 75.0

test sizing-past-command-limit {a file of one command more than the reader's limit fails and names the limit} -body {
    set fillers [string repeat "set filler 0\n" $lesfa::sizing::command_limit]
    set path [makeFile "$fillers[list set sizing [plan_sizing]]" past_limit.tcl]
    lesfa::sizing::load $path
} -returnCodes error -result "sizing: [file join [temporaryDirectory] past_limit.tcl] runs more than 5000 commands, the reader's limit"

test sizing-missing-keys {a sizing without any one of the keys it needs fails and names the key} -body {
    set messages {}
    foreach key {status length_um finger_width_um unit_fingers devices ics_ma icg_ma ibias_ua
                 resistor_width_um resistor_length_um r1_units r3_units rcm_units input_cm_v summing_node_v} {
        set path [sizing_file no_$key.tcl [dict remove [plan_sizing] $key]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: FILE has no status
sizing: FILE has no length_um
sizing: FILE has no finger_width_um
sizing: FILE has no unit_fingers
sizing: FILE has no devices
sizing: FILE has no ics_ma
sizing: FILE has no icg_ma
sizing: FILE has no ibias_ua
sizing: FILE has no resistor_width_um
sizing: FILE has no resistor_length_um
sizing: FILE has no r1_units
sizing: FILE has no r3_units
sizing: FILE has no rcm_units
sizing: FILE has no input_cm_v
sizing: FILE has no summing_node_v}

test sizing-zero-numbers {a size, current or level of 0 or of a word fails and names the key} -body {
    set messages {}
    foreach key {length_um finger_width_um ics_ma icg_ma ibias_ua resistor_width_um resistor_length_um input_cm_v summing_node_v} {
        foreach value {0 high} {
            set path [sizing_file zero_$key.tcl [dict replace [plan_sizing] $key $value]]
            catch {lesfa::sizing::load $path} message
            lappend messages [string map [list $path FILE] $message]
        }
    }
    join $messages \n
} -result {sizing: length_um in FILE must be a positive number, not '0'
sizing: length_um in FILE must be a positive number, not 'high'
sizing: finger_width_um in FILE must be a positive number, not '0'
sizing: finger_width_um in FILE must be a positive number, not 'high'
sizing: ics_ma in FILE must be a positive number, not '0'
sizing: ics_ma in FILE must be a positive number, not 'high'
sizing: icg_ma in FILE must be a positive number, not '0'
sizing: icg_ma in FILE must be a positive number, not 'high'
sizing: ibias_ua in FILE must be a positive number, not '0'
sizing: ibias_ua in FILE must be a positive number, not 'high'
sizing: resistor_width_um in FILE must be a positive number, not '0'
sizing: resistor_width_um in FILE must be a positive number, not 'high'
sizing: resistor_length_um in FILE must be a positive number, not '0'
sizing: resistor_length_um in FILE must be a positive number, not 'high'
sizing: input_cm_v in FILE must be a positive number, not '0'
sizing: input_cm_v in FILE must be a positive number, not 'high'
sizing: summing_node_v in FILE must be a positive number, not '0'
sizing: summing_node_v in FILE must be a positive number, not 'high'}

test sizing-infinite-numbers {a number of inf, nan or 1e400 fails and names the key} -body {
    set messages {}
    foreach {key value} {input_cm_v inf length_um nan ics_ma 1e400 search_ics_ma {0.3 inf} null_centre_units nan
                         search_scan {{0.750 nan 0.5271}} search_crossing_ma inf} {
        set path [sizing_file infinite_$key.tcl [dict replace [plan_sizing] $key $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: input_cm_v in FILE must be a positive number, not 'inf'
sizing: length_um in FILE must be a positive number, not 'nan'
sizing: ics_ma in FILE must be a positive number, not '1e400'
sizing: search_ics_ma in FILE must hold positive numbers, not 'inf'
sizing: null_centre_units in FILE must hold positive numbers, not 'nan'
sizing: search_scan in FILE must hold positive numbers, not 'nan'
sizing: search_crossing_ma in FILE must be a positive number, not 'inf'}

test sizing-least-level {an input common mode of 1 mV, just over 0, is read} -body {
    set path [sizing_file least_level.tcl [dict replace [plan_sizing] input_cm_v 0.001]]
    dict get [lesfa::sizing::load $path] input_cm_v
} -result 0.001

test sizing-zero-counts {a count of 0, one below the least, fails and names the key} -body {
    set messages {}
    foreach {key value} {unit_fingers 0 r1_units 0 r3_units 0 rcm_units 0 search_r1_units {12 0}} {
        set path [sizing_file zero_$key.tcl [dict replace [plan_sizing] $key $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: unit_fingers in FILE must be a whole number of at least 1, not '0'
sizing: r1_units in FILE must be a whole number of at least 1, not '0'
sizing: r3_units in FILE must be a whole number of at least 1, not '0'
sizing: rcm_units in FILE must be a whole number of at least 1, not '0'
sizing: search_r1_units in FILE must be a whole number of at least 1, not '0'}

test sizing-fractional-counts {a count of 2.5 fails and names the key} -body {
    set messages {}
    foreach {key value} {unit_fingers 2.5 r1_units 2.5 r3_units 2.5 rcm_units 2.5 search_r1_units {12 2.5}} {
        set path [sizing_file fraction_$key.tcl [dict replace [plan_sizing] $key $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: unit_fingers in FILE must be a whole number of at least 1, not '2.5'
sizing: r1_units in FILE must be a whole number of at least 1, not '2.5'
sizing: r3_units in FILE must be a whole number of at least 1, not '2.5'
sizing: rcm_units in FILE must be a whole number of at least 1, not '2.5'
sizing: search_r1_units in FILE must be a whole number of at least 1, not '2.5'}

test sizing-optional-keys {the search grids and the null centre may be given} -body {
    set sizing [dict replace [plan_sizing] search_ics_ma {0.7 0.75 0.8} search_r1_units {11 12 13} null_centre_units 12.2]
    dict get [lesfa::sizing::load [sizing_file optional.tcl $sizing]] search_r1_units
} -result {11 12 13}

test sizing-scan-keys {the scan's points, its crossing and whether it crossed may be given} -body {
    set sizing [dict replace [plan_sizing] search_scan {{0.750 0.2529 0.5271} {0.650 0.3098 0.5283}} \
        search_crossing_ma 0.550 search_crossed 0]
    set loaded [lesfa::sizing::load [sizing_file scan.tcl $sizing]]
    list [llength [dict get $loaded search_scan]] [dict get $loaded search_crossing_ma] [dict get $loaded search_crossed]
} -result {2 0.550 0}

test sizing-scan-garbled {a scan point of two values, a word, a zero or an unclosed brace fails and names the key} -body {
    set messages {}
    foreach value {{{0.750 0.2529}} {{0.750 high 0.5271}} {{0.750 0 0.5271}} {{0.750 -0.25 0.5271}} {{0.750 0.2529 0.5271} {0.650 0.3098 0.5283 0.1}}} {
        set path [sizing_file garbled_scan.tcl [dict replace [plan_sizing] search_scan $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: search_scan in FILE must hold points of ICS and two products, not '0.750 0.2529'
sizing: search_scan in FILE must hold positive numbers, not 'high'
sizing: search_scan in FILE must hold positive numbers, not '0'
sizing: search_scan in FILE must hold positive numbers, not '-0.25'
sizing: search_scan in FILE must hold points of ICS and two products, not '0.650 0.3098 0.5283 0.1'}

test sizing-scan-unparsed {a scan point that is not a list fails} -body {
    set path [makeFile "set sizing {[plan_sizing] search_scan {{0.750 \"0.2529 0.5271}}}" unparsed_scan.tcl]
    catch {lesfa::sizing::load $path} message
    string map [list $path FILE] $message
} -result {sizing: search_scan in FILE must hold points of ICS and two products, not '0.750 "0.2529 0.5271'}

test sizing-crossing-garbled {a crossing that is a word, zero or negative fails} -body {
    set messages {}
    foreach value {high 0 -0.1 {0.5 0.6}} {
        set path [sizing_file garbled_crossing.tcl [dict replace [plan_sizing] search_crossing_ma $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: search_crossing_ma in FILE must be a positive number, not 'high'
sizing: search_crossing_ma in FILE must be a positive number, not '0'
sizing: search_crossing_ma in FILE must be a positive number, not '-0.1'
sizing: search_crossing_ma in FILE must be a positive number, not '0.5 0.6'}

test sizing-crossed-garbled {crossed other than 0 or 1 fails} -body {
    set messages {}
    foreach value {2 yes -1 {}} {
        set path [sizing_file garbled_crossed.tcl [dict replace [plan_sizing] search_crossed $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: search_crossed in FILE must be 0 or 1, not '2'
sizing: search_crossed in FILE must be 0 or 1, not 'yes'
sizing: search_crossed in FILE must be 0 or 1, not '-1'
sizing: search_crossed in FILE must be 0 or 1, not ''}

test sizing-odd {a sizing that is not a list of keys and values fails} -body {
    lesfa::sizing::load [case sizing_odd.tcl]
} -returnCodes error -result "sizing: [case sizing_odd.tcl] is not a list of keys and values"

test sizing-odd-devices {devices that are not a list of keys and values fail} -body {
    lesfa::sizing::load [case sizing_odd_devices.tcl]
} -returnCodes error -result "sizing: devices in [case sizing_odd_devices.tcl] is not a list of keys and values"

test sizing-odd-device {a device whose sizes are not a list of keys and values fails and names the device} -body {
    set sizing [plan_sizing]
    dict set sizing devices M5 {pockets 4 units_per_pocket}
    set path [sizing_file odd_m5.tcl $sizing]
    catch {lesfa::sizing::load $path} message
    string map [list $path FILE] $message
} -result {sizing: M5 in FILE is not a list of keys and values}

test sizing-unknown-key {an unknown key fails and is named} -body {
    lesfa::sizing::load [case sizing_unknown_key.tcl]
} -returnCodes error -result "sizing: [case sizing_unknown_key.tcl] names an unknown key r2_units"

test sizing-unknown-device-key {an unknown key inside a device fails and is named} -body {
    lesfa::sizing::load [case sizing_unknown_device_key.tcl]
} -returnCodes error -result "sizing: M3 in [case sizing_unknown_device_key.tcl] names an unknown key fingers"

test sizing-repeated-key {a key given twice fails and is named, rather than the last one kept} -body {
    lesfa::sizing::load [case sizing_repeated_key.tcl]
} -returnCodes error -result "sizing: [case sizing_repeated_key.tcl] gives the key r1_units twice"

test sizing-repeated-device-key {a key given twice inside a device fails and is named} -body {
    lesfa::sizing::load [case sizing_repeated_device_key.tcl]
} -returnCodes error -result "sizing: M2 in [case sizing_repeated_device_key.tcl] gives the key pockets twice"

test sizing-repeated-device {a device given twice fails and is named} -body {
    lesfa::sizing::load [case sizing_repeated_device.tcl]
} -returnCodes error -result "sizing: devices in [case sizing_repeated_device.tcl] gives the device M4 twice"

test sizing-unparsed {a sizing or a devices table that is not a list fails} -body {
    set messages {}
    set sizing [plan_sizing]
    set path [makeFile "set sizing {status \"starting}" unparsed_sizing.tcl]
    catch {lesfa::sizing::load $path} message
    lappend messages [string map [list $path FILE] $message]
    dict set sizing devices "M1 \"{pockets 2 units_per_pocket 3}"
    set path [sizing_file unparsed_devices.tcl $sizing]
    catch {lesfa::sizing::load $path} message
    lappend messages [string map [list $path FILE] $message]
    join $messages \n
} -result {sizing: FILE is not a list of keys and values
sizing: devices in FILE is not a list of keys and values}

test sizing-missing-device-key {a device without its pockets or its units a pocket fails and names both} -body {
    set messages {}
    foreach key {pockets units_per_pocket} {
        set sizing [plan_sizing]
        dict set sizing devices M2 [dict remove [dict get $sizing devices M2] $key]
        set path [sizing_file no_m2_$key.tcl $sizing]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: M2 in FILE has no pockets
sizing: M2 in FILE has no units_per_pocket}

test sizing-unset {a file that does not set sizing fails} -body {
    lesfa::sizing::load [case sizing_unset.tcl]
} -returnCodes error -result "sizing: [case sizing_unset.tcl] does not set the variable sizing"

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

test sizing-zero-device-counts {a count of 0 in any key of any device fails and names them} -body {
    set messages {}
    foreach device {M1 M2 M3 M4 M5 M6} {
        foreach key {pockets units_per_pocket} {
            set sizing [plan_sizing]
            dict set sizing devices $device $key 0
            set path [sizing_file zero_${device}_$key.tcl $sizing]
            catch {lesfa::sizing::load $path} message
            lappend messages [string map [list $path FILE] $message]
        }
    }
    join $messages \n
} -result {sizing: pockets of M1 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M1 in FILE must be a whole number of at least 1, not '0'
sizing: pockets of M2 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M2 in FILE must be a whole number of at least 1, not '0'
sizing: pockets of M3 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M3 in FILE must be a whole number of at least 1, not '0'
sizing: pockets of M4 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M4 in FILE must be a whole number of at least 1, not '0'
sizing: pockets of M5 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M5 in FILE must be a whole number of at least 1, not '0'
sizing: pockets of M6 in FILE must be a whole number of at least 1, not '0'
sizing: units_per_pocket of M6 in FILE must be a whole number of at least 1, not '0'}

test sizing-zero-first-search {a search grid that starts with a count of 0 fails} -body {
    set path [sizing_file zero_first_search.tcl [dict replace [plan_sizing] search_r1_units {0 12}]]
    catch {lesfa::sizing::load $path} message
    string map [list $path FILE] $message
} -result {sizing: search_r1_units in FILE must be a whole number of at least 1, not '0'}

test sizing-negative-count {a count of -1 fails} -body {
    set path [sizing_file negative_count.tcl [dict replace [plan_sizing] r3_units -1]]
    catch {lesfa::sizing::load $path} message
    string map [list $path FILE] $message
} -result {sizing: r3_units in FILE must be a whole number of at least 1, not '-1'}

test sizing-zero-search-numbers {a current or null centre of 0 in the optional lists fails and names the key} -body {
    set messages {}
    foreach {key value} {search_ics_ma {0 0.75} null_centre_units 0} {
        set path [sizing_file zero_$key.tcl [dict replace [plan_sizing] $key $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: search_ics_ma in FILE must hold positive numbers, not '0'
sizing: null_centre_units in FILE must hold positive numbers, not '0'}

test sizing-text-search-numbers {a word in the optional lists of currents, counts or null centres fails and names the key} -body {
    set messages {}
    foreach {key value} {search_ics_ma {0.75 high} search_r1_units {12 many} null_centre_units centre} {
        set path [sizing_file text_$key.tcl [dict replace [plan_sizing] $key $value]]
        catch {lesfa::sizing::load $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {sizing: search_ics_ma in FILE must hold positive numbers, not 'high'
sizing: search_r1_units in FILE must be a whole number of at least 1, not 'many'
sizing: null_centre_units in FILE must hold positive numbers, not 'centre'}

test sizing-text-count {a count that is a word fails and names the key} -body {
    set path [sizing_file text_count.tcl [dict replace [plan_sizing] rcm_units five]]
    catch {lesfa::sizing::load $path} message
    string map [list $path FILE] $message
} -result {sizing: rcm_units in FILE must be a whole number of at least 1, not 'five'}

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
