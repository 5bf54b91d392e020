namespace eval lesfa::extracted {}

# Ports of the named subcircuit and the number of element lines in it.
proc lesfa::extracted::read_cell {path cell} {
    set text [lesfa::read_file $path "extracted: no netlist $path"]
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set ports ""
    set devices 0
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
            set closed 1
        } elseif {$inside && [regexp {^[a-z]} $first]} {
            incr devices
        } elseif {$inside} {
            error "extracted: $path has a line that cannot be read: $line"
        }
    }
    if {!$closed} {
        error "extracted: $path holds no complete subcircuit $cell"
    }
    dict create ports $ports devices $devices
}

proc lesfa::extracted::compare {layout schematic cell} {
    set drawn [read_cell $layout $cell]
    set written [read_cell $schematic $cell]
    if {[lsort [dict get $drawn ports]] ne [lsort [dict get $written ports]]} {
        error "extracted: $cell has ports {[dict get $drawn ports]} in the layout but {[dict get $written ports]} in the schematic"
    }
    if {[dict get $drawn devices] != [dict get $written devices]} {
        error "extracted: $cell has [dict get $drawn devices] elements in the layout but [dict get $written devices] in the schematic"
    }
    return "$cell has ports [dict get $drawn ports] and [dict get $drawn devices] elements, as its schematic"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] files.tcl]
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh lesfa/extracted.tcl LAYOUT_NETLIST SCHEMATIC CELL"
        exit 2
    }
    if {[catch {lesfa::extracted::compare {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "extracted: $message"
}
