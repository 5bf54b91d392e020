namespace eval lesfa::ngspice {
    variable calls 0
    variable spiceinit {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
        set numdgt=10
    }
    # A line of the log that makes its results worthless. Failed measures are
    # told apart first, so that the message can name the measure.
    variable failure {^\s*(error|fatal)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no simulations run|could not find a valid modelname|can't find model|unknown subckt|Unable to open|cannot open|fatal error|doAnalyses:|is not a valid|^\s*undefined parameter|no such command available}
    variable failed_measure {^\s*(?:Error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)}
}

# Model lines of a corner, with whole paths. The kit pairs its passive corners
# with typical transistors only, so the resistor and capacitor files of a
# corner with res and cap are swapped in here.
proc lesfa::ngspice::models {kit corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "ngspice: no kit $kit under $::env(PDK_ROOT): $library is missing"
    }
    set lines [section $library [dict get $corner process]]
    set text [join $lines \n]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ" || $cap ne "typ"} {
        if {[string first res_nom $text] < 0} {
            error "ngspice: section [dict get $corner process] of $library names no passive corner"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_${cap}] $text]
    }
    return $text
}

proc lesfa::ngspice::section {library name} {
    set lines [split [lesfa::read_file $library "ngspice: no library $library"] \n]
    set first [lsearch -regexp $lines "^\\.lib $name\\s*\$"]
    if {$first < 0} {
        error "ngspice: $library has no section $name"
    }
    set folder [file dirname $library]
    set cards {}
    foreach line [lrange $lines $first+1 end] {
        if {[string match ".endl*" $line]} {
            return $cards
        }
        set words [string map {\" "" ' ""} $line]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend cards $line
        }
    }
    error "ngspice: section $name of $library has no .endl"
}

proc lesfa::ngspice::header {kit corner} {
    set text "[models $kit $corner]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
}

proc lesfa::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The PATH is searched on each call, since auto_execok keeps what it found.
proc lesfa::ngspice::binary {} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            set path [file join $folder ngspice]
            if {$folder ne "" && [file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    error "ngspice: no ngspice on the PATH"
}

# Write each job's deck into its own folder and run them, as many at once as
# there are cores. A job is a dict of folder, deck and expect (the names whose
# values are read from the log). Returns one dict of values per job, in order.
proc lesfa::ngspice::run {jobs {parallel ""}} {
    variable spiceinit
    variable calls
    set program [binary]
    if {$parallel eq ""} {
        set parallel [cores]
    }
    set prepared {}
    foreach job $jobs {
        set folder [file normalize [dict get $job folder]]
        if {$folder in $prepared} {
            error "ngspice: two jobs share the run folder $folder"
        }
        file delete -force $folder
        file mkdir $folder
        lesfa::write_file [file join $folder deck.sp] [dict get $job deck]
        set lines {}
        foreach line [split [string trim $spiceinit] \n] {
            lappend lines [string trim $line]
        }
        lesfa::write_file [file join $folder .spiceinit] "[join $lines \n]\n"
        lappend prepared $folder
    }
    set status [dict create]
    set waiting $prepared
    set running 0
    set token [namespace current]::done[incr calls]
    set $token {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $parallel} {
            set waiting [lassign $waiting folder]
            start $program $folder $token
            incr running
        }
        vwait $token
        foreach {folder code} [set $token] {
            dict set status $folder $code
            incr running -1
        }
        set $token {}
    }
    unset $token
    set results {}
    foreach job $jobs folder $prepared {
        set log [file join $folder run.log]
        set code [dict get $status $folder]
        lappend results [read_log $log [dict get $job expect] $code]
    }
    return $results
}

# The same as run, except that a job whose folder already holds a deck of
# the same text and a log that reads without fault is read back and not run
# again. The screen, search and sweep use it, so that a run again on a larger
# set of corners runs only the decks that are new. Returns the values of each
# job in order and the number of jobs read back.
proc lesfa::ngspice::run_reusing {jobs {parallel ""}} {
    set kept [dict create]
    set fresh {}
    set index 0
    foreach job $jobs {
        set folder [file normalize [dict get $job folder]]
        set deck [file join $folder deck.sp]
        set log [file join $folder run.log]
        if {[file isfile $deck] && [file isfile $log] && [lesfa::read_file $deck ""] eq [dict get $job deck]
                && ![catch {read_log $log [dict get $job expect]} values]} {
            dict set kept $index $values
        } else {
            lappend fresh $job
        }
        incr index
    }
    set ran [run $fresh $parallel]
    set results {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        if {[dict exists $kept $index]} {
            lappend results [dict get $kept $index]
        } else {
            set ran [lassign $ran values]
            lappend results $values
        }
    }
    list $results [dict size $kept]
}

# ngspice reads .spiceinit from SPICE_USERINIT_DIR, so the run folder's own
# file is found and one in HOME is not.
proc lesfa::ngspice::start {program folder token} {
    set here [pwd]
    set saved [array get ::env SPICE_USERINIT_DIR]
    cd $folder
    try {
        set ::env(SPICE_USERINIT_DIR) $folder
        set channel [open [list | $program -b -o run.log deck.sp 2>@1] r]
    } finally {
        cd $here
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $channel $folder $token]
}

proc lesfa::ngspice::finish {channel folder token} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set detail [dict get $options -errorcode]
        if {[lindex $detail 0] eq "CHILDSTATUS"} {
            set code [lindex $detail 2]
        }
    }
    lappend $token $folder $code
}

# Values named in expect, read from a log. A missing log, a failed run, a
# failed measure or a value that is not a number stops with the log's path.
proc lesfa::ngspice::read_log {log expect {code 0}} {
    variable failure
    variable failed_measure
    set lines [split [lesfa::read_file $log "ngspice: no log $log"] \n]
    foreach line $lines {
        if {[regexp -nocase $failed_measure $line -> first second]} {
            error "ngspice: $log: measure [string cat $first $second] failed"
        }
    }
    foreach line $lines {
        if {[regexp -nocase $failure $line]} {
            error "ngspice: $log: the run failed: [string trim $line]"
        }
    }
    if {$code != 0} {
        error "ngspice: $log: ngspice ended with status $code"
    }
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name rest]} {
            continue
        }
        if {$name ni $expect} {
            continue
        }
        if {![regexp {^(\S+)(\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$} $rest -> value] \
                || ![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "ngspice: $log: line $number cannot be parsed: [string trim $line]"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $expect {
        if {![dict exists $values $name]} {
            error "ngspice: $log: no value of $name"
        }
    }
    return $values
}

# A table written by wrdata with wr_vecnames and wr_singlescale set: a row of
# names, then rows of numbers. Each name must match its glob pattern. Lines
# are split at white space rather than read as Tcl lists, so that a stray
# brace or quote fails as an unparsed line.
proc lesfa::ngspice::read_table {path columns} {
    set lines [split [string trimright [lesfa::read_file $path "ngspice: no table $path"] \n] \n]
    if {[llength $lines] < 2} {
        error "ngspice: $path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != [llength $columns]} {
        error "ngspice: $path has columns '$names', not [llength $columns] columns"
    }
    foreach name $names pattern $columns {
        if {![string match $pattern $name]} {
            error "ngspice: $path has a column '$name' where '$pattern' belongs"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "ngspice: $path line $number cannot be parsed: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "ngspice: $path line $number cannot be parsed: $line"
            }
        }
        lappend rows $values
    }
    return $rows
}

# the entry whose key is least or greatest
proc lesfa::ngspice::extreme {sense entries key} {
    if {[llength $entries] == 0} {
        error "ngspice: no entries to pick the $sense of $key from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry $key]
        set held [dict get $best $key]
        switch -- $sense {
            least {if {$value < $held} {set best $entry}}
            greatest {if {$value > $held} {set best $entry}}
            default {error "ngspice: unknown sense $sense"}
        }
    }
    return $best
}
