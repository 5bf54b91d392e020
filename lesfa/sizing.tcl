namespace eval lesfa::sizing {
    variable required {
        status length_um finger_width_um unit_fingers devices
        ics_ma icg_ma ibias_ua resistor_width_um resistor_length_um
        r1_units r3_units rcm_units input_cm_v summing_node_v
    }
    variable optional {search_ics_ma search_r1_units null_centre_units search_scan search_crossing_ma search_crossed}
    variable devices {M1 M2 M3 M4 M5 M6}
    variable device_keys {pockets units_per_pocket}
    variable command_limit 5000
}

# A design file is Tcl, so it is read in a safe interpreter where every
# command but set is hidden, and which may run no more than command_limit
# commands. A loop such as `while 1 {}` runs no counted command, so it is
# refused by name rather than stopped by the limit.
proc lesfa::sizing::read_safe {path variable who} {
    variable command_limit
    set text [lesfa::read_file $path "$who: no file $path"]
    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ne "set"} {
                $reader hide $command
            }
        }
        # Compiled code checks the limit only every few dozen instructions, but a
        # command invoked from here checks it as it starts. The limit leaves room
        # for one more command, the info exists below, which is where a file that
        # ends just past the limit is caught.
        interp limit $reader command -value [expr {[$reader invokehidden info cmdcount] + $command_limit + 1}]
        if {[catch {
            $reader eval $text
            $reader invokehidden info exists $variable
        } found options]} {
            if {[dict get $options -errorcode] eq {TCL LIMIT COMMANDS}} {
                error "$who: $path runs more than $command_limit commands, the reader's limit"
            }
            error "$who: $path cannot be read: $found"
        }
        if {!$found} {
            error "$who: $path does not set the variable $variable"
        }
        interp limit $reader command -value {}
        return [$reader eval [list set $variable]]
    } finally {
        interp delete $reader
    }
}

proc lesfa::sizing::load {path} {
    set sizing [read_safe $path sizing sizing]
    check $sizing $path
    return $sizing
}

proc lesfa::sizing::check {sizing path} {
    variable required
    variable optional
    variable devices
    variable device_keys
    check_keys $sizing $path key [concat $required $optional]
    foreach key $required {
        if {![dict exists $sizing $key]} {
            error "sizing: $path has no $key"
        }
    }
    foreach key {length_um finger_width_um ics_ma icg_ma ibias_ua resistor_width_um resistor_length_um input_cm_v summing_node_v} {
        set value [dict get $sizing $key]
        if {![positive_number $value]} {
            error "sizing: $key in $path must be a positive number, not '$value'"
        }
    }
    foreach key {unit_fingers r1_units r3_units rcm_units} {
        positive_count $path $key [dict get $sizing $key]
    }
    foreach key {search_ics_ma null_centre_units} {
        if {[dict exists $sizing $key]} {
            foreach value [dict get $sizing $key] {
                if {![positive_number $value]} {
                    error "sizing: $key in $path must hold positive numbers, not '$value'"
                }
            }
        }
    }
    if {[dict exists $sizing search_scan]} {
        foreach point [dict get $sizing search_scan] {
            if {[catch {llength $point} size] || $size != 3} {
                error "sizing: search_scan in $path must hold points of ICS and two products, not '$point'"
            }
            foreach value $point {
                if {![positive_number $value]} {
                    error "sizing: search_scan in $path must hold positive numbers, not '$value'"
                }
            }
        }
    }
    if {[dict exists $sizing search_crossing_ma]} {
        set value [dict get $sizing search_crossing_ma]
        if {![positive_number $value]} {
            error "sizing: search_crossing_ma in $path must be a positive number, not '$value'"
        }
    }
    if {[dict exists $sizing search_crossed] && [dict get $sizing search_crossed] ni {0 1}} {
        error "sizing: search_crossed in $path must be 0 or 1, not '[dict get $sizing search_crossed]'"
    }
    if {[dict exists $sizing search_r1_units]} {
        foreach value [dict get $sizing search_r1_units] {
            positive_count $path search_r1_units $value
        }
    }
    set table [dict get $sizing devices]
    check_keys $table "devices in $path" device $devices
    foreach device $devices {
        if {![dict exists $table $device]} {
            error "sizing: $path has no device $device"
        }
        check_keys [dict get $table $device] "$device in $path" key $device_keys
        foreach key $device_keys {
            if {![dict exists $table $device $key]} {
                error "sizing: $device in $path has no $key"
            }
            positive_count $path "$key of $device" [dict get $table $device $key]
        }
    }
}

# Keys are checked on the list rather than on a dict, since a dict keeps only
# the last of two equal keys.
proc lesfa::sizing::check_keys {pairs where noun known} {
    if {[catch {llength $pairs} count] || $count % 2} {
        error "sizing: $where is not a list of keys and values"
    }
    set seen {}
    foreach {key value} $pairs {
        if {$key ni $known} {
            error "sizing: $where names an unknown $noun $key"
        }
        if {$key in $seen} {
            error "sizing: $where gives the $noun $key twice"
        }
        lappend seen $key
    }
}

# Tcl reads inf and nan as doubles. A comparison with nan is always false,
# and the bound under Inf refuses inf and an overflow such as 1e400.
proc lesfa::sizing::positive_number {value} {
    expr {[string is double -strict $value] && $value > 0 && $value < Inf}
}

proc lesfa::sizing::positive_count {path key value} {
    if {![string is entier -strict $value] || $value < 1} {
        error "sizing: $key in $path must be a whole number of at least 1, not '$value'"
    }
}

proc lesfa::sizing::unit_width {sizing} {
    expr {[dict get $sizing finger_width_um] * [dict get $sizing unit_fingers]}
}

proc lesfa::sizing::units {sizing device} {
    set entry [dict get $sizing devices $device]
    expr {[dict get $entry pockets] * [dict get $entry units_per_pocket]}
}

proc lesfa::sizing::width {sizing device} {
    expr {[units $sizing $device] * [unit_width $sizing]}
}
