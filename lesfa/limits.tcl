namespace eval lesfa::limits {
    variable processes {tt ss ff sf fs}
    variable passives {typ low high}
}

# The tables of a limits file as a list of kind and dict pairs. Strings,
# numbers and booleans are read; arrays and inline tables are kept as their
# text, since only the corners and the scalar keys of a row are used here.
proc lesfa::limits::blocks {path} {
    set lines [split [lesfa::read_file $path "limits: no limits file $path"] \n]
    set blocks {}
    set kind top
    set current [dict create line 0]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^(?:\[([a-z_]+)\]|\[\[([a-z_]+)\]\])$} $text -> table array]} {
            lappend blocks $kind $current
            set kind $table$array
            set current [dict create line $number]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $text -> key value]} {
            error "limits: $path line $number is not understood: $text"
        }
        if {[regexp {^"([^"]*)"\s*(#.*)?$} $value -> string]} {
            set value $string
        } elseif {[regexp {^(\[.*\]|\{.*\})\s*(#.*)?$} $value -> text_value]} {
            set value $text_value
        } elseif {[regexp {^([-+0-9.eE]+|true|false)\s*(#.*)?$} $value -> scalar] \
                && ([string is double -strict $scalar] || $scalar in {true false})} {
            set value $scalar
        } else {
            error "limits: $path line $number is not understood: $text"
        }
        # The block's own line number is kept under the key line, so a key of
        # that name is refused along with any key given twice.
        if {[dict exists $current $key]} {
            error "limits: $path line $number sets $key a second time"
        }
        dict set current $key $value
    }
    lappend blocks $kind $current
}

# A decimal number. Tcl's own test of a double also takes inf, nan and hex,
# which a quoted value of the file could carry into a deck or a bound.
proc lesfa::limits::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# corners of a limits file
proc lesfa::limits::corners {path} {
    set corners {}
    set names {}
    foreach {kind block} [blocks $path] {
        if {$kind eq "corner"} {
            set corner [finish_corner $path $block]
            if {[dict get $corner name] in $names} {
                error "limits: $path holds two corners named [dict get $corner name]"
            }
            lappend names [dict get $corner name]
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "limits: $path holds no corner"
    }
    return $corners
}

proc lesfa::limits::finish_corner {path corner} {
    variable processes
    variable passives
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "limits: the corner at $path line $line has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![number [dict get $corner $key]]} {
            error "limits: the corner at $path line $line has a $key that is not a number"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
        if {[dict get $corner $key] ni $passives} {
            error "limits: corner [dict get $corner name] has $key '[dict get $corner $key]', not one of $passives"
        }
    }
    if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
        error "limits: corner [dict get $corner name] moves only one of res and cap, and the kit moves them together"
    }
    if {[dict get $corner process] ni $processes} {
        error "limits: corner [dict get $corner name] has process '[dict get $corner process]', not one of $processes"
    }
    dict remove $corner line
}

proc lesfa::limits::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "limits: no corner $name"
}

# one bound of a row of the specification
proc lesfa::limits::bound {path row key} {
    foreach {kind block} [blocks $path] {
        if {$kind eq "spec" && [dict exists $block name] && [dict get $block name] eq $row} {
            if {![dict exists $block $key] || ![number [dict get $block $key]]} {
                error "limits: row $row of $path has no numeric $key"
            }
            return [dict get $block $key]
        }
    }
    error "limits: $path has no row $row"
}
