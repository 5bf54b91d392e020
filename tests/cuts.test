source [file join [file dirname [file normalize [info script]]] common.tcl]

# A machine without the kit's Python fails these tests rather than skips them.
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE does not name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

proc count_cuts {path cell} {
    lassign [run_program [python] layout/count_cuts.py $path $cell] status output
    list $status [lsearch -all -inline [split $output \n] *via1*]
}

set cases [file join [temporaryDirectory] cut_layouts]
file delete -force $cases
file mkdir $cases
exec [python] [case cut_layouts.py] $cases

test cuts-two {a via of two cuts, the least allowed, passes} -body {
    count_cuts [file join $cases cuts_two.gds] cuts_two
} -result {0 {{count_cuts: cuts_two via1: 1 vias, fewest cuts 2}}}

test cuts-one {a via of one cut beside one of three fails and is named} -body {
    count_cuts [file join $cases cuts_one.gds] cuts_one
} -result {1 {{count_cuts: cuts_one via1: 2 vias, fewest cuts 1} {count_cuts: error: via1 at 5.100 0.175 um has 1 cut}}}

test cuts-fewest-last {the fewest cuts are found when the smaller via comes last} -body {
    count_cuts [file join $cases cuts_three_two.gds] cuts_three_two
} -result {0 {{count_cuts: cuts_three_two via1: 2 vias, fewest cuts 2}}}

test cuts-fewest-first {the fewest cuts are found when the smaller via comes first} -body {
    count_cuts [file join $cases cuts_two_three.gds] cuts_two_three
} -result {0 {{count_cuts: cuts_two_three via1: 2 vias, fewest cuts 2}}}

test cuts-floating {a cut that does not land on both metals fails} -body {
    count_cuts [file join $cases cuts_floating.gds] cuts_floating
} -match glob -result {1 {{count_cuts: error: a via1 cut at * does not land on both metals}}}

test cuts-missing {a missing GDS fails} -body {
    lindex [count_cuts [file join $cases none.gds] cuts_two] 0
} -result 1

test cuts-garbled {a file that is not GDS fails} -body {
    lindex [count_cuts [case sizing_garbled.tcl] cuts_two] 0
} -result 1

test cuts-no-cell {a GDS without the named cell fails} -body {
    count_cuts [file join $cases cuts_two.gds] lesfa_pair_array
} -result {1 {}}

test cuts-array {every via of the tiled array holds at least two cuts} -body {
    set folder [file join [temporaryDirectory] cuts_array]
    file delete -force $folder
    file mkdir $folder
    set sizing_path [file join $folder sizing.tcl]
    set handle [open $sizing_path w]
    puts $handle [list set sizing [plan_sizing]]
    close $handle
    magic_script layout/tiler.tcl LESFA_SIZING=$sizing_path LESFA_LAYOUT=$folder
    set gds [file join $folder lesfa_pair_array.gds]
    magic_script layout/write_gds.tcl LESFA_CELL=lesfa_pair_array "LESFA_CELL_PATH=$folder cells" LESFA_OUT=$gds
    lindex [count_cuts $gds lesfa_pair_array] 0
} -cleanup {
    file delete -force [file join [temporaryDirectory] cuts_array]
} -result 0

file delete -force $cases
cleanupTests
