namespace eval lesfa::sizing {
    variable required {
        status length_um finger_width_um unit_fingers devices
        ics_ma icg_ma ibias_ua resistor_width_um resistor_length_um
        r1_units r3_units rcm_units input_cm_v summing_node_v
    }
    variable devices {M1 M2 M3 M4 M5 M6}
}

# A design file is Tcl, so it is read in a safe interpreter where every
# command but set is hidden. A loop such as `while 1 {}` runs no counted
# command, so it is refused by name rather than stopped by a command limit.
proc lesfa::sizing::read_safe {path variable who} {
    set text [lesfa::read_file $path "$who: no file $path"]
    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ne "set"} {
                $reader hide $command
            }
        }
        if {[catch {$reader eval $text} message]} {
            error "$who: $path cannot be read: $message"
        }
        if {![$reader invokehidden info exists $variable]} {
            error "$who: $path does not set the variable $variable"
        }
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
    variable devices
    if {[catch {dict size $sizing}]} {
        error "sizing: $path is not a list of keys and values"
    }
    foreach key $required {
        if {![dict exists $sizing $key]} {
            error "sizing: $path has no $key"
        }
    }
    foreach key {length_um finger_width_um ics_ma icg_ma ibias_ua resistor_width_um resistor_length_um input_cm_v summing_node_v} {
        set value [dict get $sizing $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: $key in $path must be a positive number, not '$value'"
        }
    }
    foreach key {unit_fingers r1_units r3_units rcm_units} {
        positive_count $path $key [dict get $sizing $key]
    }
    foreach key {search_ics_ma null_centre_units} {
        if {[dict exists $sizing $key]} {
            foreach value [dict get $sizing $key] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "sizing: $key in $path must hold positive numbers, not '$value'"
                }
            }
        }
    }
    if {[dict exists $sizing search_r1_units]} {
        foreach value [dict get $sizing search_r1_units] {
            positive_count $path search_r1_units $value
        }
    }
    set table [dict get $sizing devices]
    if {[catch {dict size $table}]} {
        error "sizing: devices in $path is not a list of devices"
    }
    foreach device $devices {
        if {![dict exists $table $device]} {
            error "sizing: $path has no device $device"
        }
        foreach key {pockets units_per_pocket} {
            if {![dict exists $table $device $key]} {
                error "sizing: $device in $path has no $key"
            }
            positive_count $path "$key of $device" [dict get $table $device $key]
        }
    }
    foreach device [dict keys $table] {
        if {$device ni $devices} {
            error "sizing: $path names an unknown device $device"
        }
    }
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
