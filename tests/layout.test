source [file join [file dirname [file normalize [info script]]] common.tcl]

proc instances {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp -all -line "^use $cell " $text
}

# the committed cell without the line that changes on every save
proc drawn_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -line -all {^timestamp .*$} $text {} text
    set text
}

test layout-starting {the plan's sizing gives 24 units and 8 closed rings of 8 segments} -body {
    set path [tile starting [plan_sizing]]
    list [instances $path lesfa_lvt_unit] [instances $path lesfa_guard_segment]
} -result {24 64}

test layout-first-cut {the first cut's sizing tiles every unit of M1 to M4} -body {
    set sizing [design_sizing]
    set units 0
    foreach device {M1 M2 M3 M4} {
        incr units [lesfa::sizing::units $sizing $device]
    }
    expr {[instances [tile first_cut $sizing] lesfa_lvt_unit] == $units}
} -result 1

test layout-one-pocket {one pocket of two units per device gives one row of 8 units} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} {
        dict set sizing devices $device {pockets 1 units_per_pocket 2}
    }
    instances [tile single $sizing] lesfa_lvt_unit
} -result 8

test layout-unit-names {unit instances carry the names of the netlist writer} -body {
    set handle [open [tile names [plan_sizing]]]
    set text [read $handle]
    close $handle
    set netlist [lesfa::netlist::pair_array [plan_sizing] sizing.tcl]
    set drawn [lsort [regexp -all -inline -line {xm\d+_p\d+_u\d+} $text]]
    set written [lsort [regexp -all -inline -line {^xm\d+_p\d+_u\d+} $netlist]]
    expr {[lsort -unique $drawn] eq $written}
} -result 1

test layout-finger-width {a finger width 5 nm off the drawn unit is refused} -body {
    tile wide [dict replace [plan_sizing] finger_width_um 3.13]
} -returnCodes error -match glob -result {*tiler: error: the sizing does not fit the drawn unit cell: finger_width_um is 3.13 in the sizing but 3.125 in lesfa_lvt_unit*}

test layout-finger-count {one finger more than the drawn unit is refused} -body {
    tile fingers [dict replace [plan_sizing] unit_fingers 5]
} -returnCodes error -match glob -result {*tiler: error: the sizing does not fit the drawn unit cell: unit_fingers is 5 in the sizing but 4 in lesfa_lvt_unit*}

test layout-unequal-pockets {M1 to M4 with unequal pocket counts are refused} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 pockets 3
    tile unequal $sizing
} -returnCodes error -match glob -result {*tiler: error: the common-centroid rows need the same number of pockets for M1 to M4 (M3 has 3, M1 has 2)*}

test layout-no-array-after-failure {a refused sizing leaves no array behind} -body {
    set folder [file join [temporaryDirectory] leftover]
    file mkdir $folder
    close [open [file join $folder lesfa_pair_array.mag] w]
    catch {magic_script layout/tiler.tcl LESFA_SIZING=[case sizing_garbled.tcl] LESFA_LAYOUT=$folder}
    file exists [file join $folder lesfa_pair_array.mag]
} -result 0

test layout-garbled-sizing {a sizing that cannot be read stops the tiler} -body {
    magic_script layout/tiler.tcl LESFA_SIZING=[case sizing_garbled.tcl] LESFA_LAYOUT=[file join [temporaryDirectory] garbled]
} -returnCodes error -match glob -result {*tiler: error: cannot read the sizing *}

test layout-no-output {the tiler stops when no output folder is given} -body {
    magic_script layout/tiler.tcl LESFA_SIZING=designs/lesfa_amp/sizing.tcl
} -returnCodes error -match glob -result {*tiler: error: LESFA_LAYOUT is not set*}

test layout-cells-redrawn {the committed leaf cells equal what their scripts draw} -body {
    set folder [file join [temporaryDirectory] redrawn]
    file delete -force $folder
    file mkdir $folder
    magic_script cells/draw_pair_cells.tcl LESFA_CELLS=$folder
    magic_script cells/draw_res_unit.tcl LESFA_CELLS=$folder
    set differing {}
    foreach cell {lesfa_lvt_unit lesfa_guard_segment lesfa_res_unit} {
        if {[drawn_text cells/$cell.mag] ne [drawn_text [file join $folder $cell.mag]]} {
            lappend differing $cell
        }
    }
    set differing
} -result {}

foreach name {starting first_cut single names wide fingers unequal leftover garbled redrawn} {
    file delete -force [file join [temporaryDirectory] $name] [file join [temporaryDirectory] $name.tcl]
}
cleanupTests
