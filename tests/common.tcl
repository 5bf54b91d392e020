package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lesfa
cd $root

proc case {name} {
    file join $::root tests cases $name
}

# write a sizing dict as a file in the test folder
proc sizing_file {name sizing} {
    makeFile [list set sizing $sizing] $name
}

proc design_sizing {} {
    lesfa::sizing::load [file join $::root designs lesfa_amp sizing.tcl]
}

# The plan's starting sizing, kept as a case so that the geometry tests do not
# follow each new first cut.
proc plan_sizing {} {
    lesfa::sizing::load [case sizing_plan.tcl]
}

proc magic_script {script args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec env {*}$args magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1
}

# tile a sizing into a folder of its own in the test folder
proc tile {name sizing} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    set sizing_path [file join [temporaryDirectory] $name.tcl]
    set handle [open $sizing_path w]
    puts $handle [list set sizing $sizing]
    close $handle
    magic_script layout/tiler.tcl LESFA_SIZING=$sizing_path LESFA_LAYOUT=$folder
    file join $folder lesfa_pair_array.mag
}

# run a program and return its exit status and what it printed
proc run_program {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc lesfa_command {args} {
    run_program tclsh [file join $::root bin lesfa] {*}$args
}

# A listed miss runs. While its row stands in the pending list, the check
# must fail, and its output must hold the failure that the row quotes between
# double quotes. Once the row is gone, the check must pass. Returns what is
# wrong, or nothing.
proc listed_miss {pending row status output} {
    set reason ""
    foreach line [split [lesfa::read_file $pending "no pending list $pending"] \n] {
        if {[lindex [split [string trim $line]] 0] eq $row} {
            set reason [string trim [string range [string trim $line] [string length $row] end]]
        }
    }
    if {$reason eq ""} {
        if {$status != 0} {
            return "the check fails with no row $row in the pending list: $output"
        }
        return ""
    }
    if {![regexp {"([^"]+)"} $reason -> quoted]} {
        return "the row $row quotes no failure"
    }
    if {$status == 0} {
        return "the check passes while the row $row still stands"
    }
    if {[string first $quoted $output] < 0} {
        return "the check fails otherwise than the row $row quotes: $output"
    }
    return ""
}
