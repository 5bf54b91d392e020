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

# the exit status and the error lines of a run that fails before it counts
proc refusal {args} {
    lassign [run_program [python] layout/count_cuts.py {*}$args] status output
    list $status [lsearch -all -inline [split $output \n] {count_cuts: error: *}]
}

test cuts-missing {a missing GDS fails} -body {
    refusal [file join $cases none.gds] cuts_two
} -match glob -result {1 {{count_cuts: error: cannot read */none.gds: *}}}

test cuts-garbled {a file that is not GDS fails} -body {
    refusal [case sizing_garbled.tcl] cuts_two
} -match glob -result {1 {{count_cuts: error: cannot read */sizing_garbled.tcl: *}}}

test cuts-no-cell {a GDS without the named cell fails} -body {
    refusal [file join $cases cuts_two.gds] lesfa_pair_array
} -match glob -result {1 {{count_cuts: error: */cuts_two.gds holds no cell lesfa_pair_array}}}

test cuts-no-via {a cell without a via fails} -body {
    refusal [file join $cases cuts_none.gds] cuts_none
} -match glob -result {1 {{count_cuts: error: cuts_none in */cuts_none.gds holds no via}}}

test cuts-usage {a run without the cell's name fails with its usage} -body {
    refusal [file join $cases cuts_two.gds]
} -result {1 {{count_cuts: error: usage: count_cuts.py GDS CELL}}}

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
