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

test layout-one-pocket {one pocket per device cannot be mirrored and is refused with the device named} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} {
        dict set sizing devices $device {pockets 1 units_per_pocket 2}
    }
    tile single $sizing
} -returnCodes error -match glob -result {*tiler: error: M1 has 1 pockets, but a mirrored array needs an even number*}

test layout-three-pockets {three pockets of M3 alone are refused with M3 named} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 pockets 3
    tile three $sizing
} -returnCodes error -match glob -result {*tiler: error: M3 has 3 pockets, but a mirrored array needs an even number*}

test layout-fewer-pockets {M3 with fewer pockets than M1 is refused} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M4} {
        dict set sizing devices $device pockets 4
    }
    tile fewer $sizing
} -returnCodes error -match glob -result {*tiler: error: the common-centroid rows need the same number of pockets for M1 to M4 (M3 has 2, M1 has 4)*}

test layout-more-pockets {M3 with more pockets than M1 is refused} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 pockets 4
    tile more $sizing
} -returnCodes error -match glob -result {*tiler: error: the common-centroid rows need the same number of pockets for M1 to M4 (M3 has 4, M1 has 2)*}

test layout-four-rows {four pockets per device ask for two pairs of rows, which are not drawn} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} {
        dict set sizing devices $device pockets 4
    }
    tile rows $sizing
} -returnCodes error -match glob -result {*tiler: error: the tiler draws one mirrored pair of rows, so each device needs 2 pockets, not 4*}

test layout-unequal-pair {units of 3, 5, 2 and 3 per pocket are refused, since M1 and M2 are a pair} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} units {3 5 2 3} {
        dict set sizing devices $device units_per_pocket $units
    }
    tile unequal_pair $sizing
} -returnCodes error -match glob -result {*tiler: error: M1 and M2 are a pair and need the same units per pocket (M1 has 3, M2 has 5)*}

test layout-unequal-common-gate {units of 3, 3, 2 and 3 are refused, since M3 and M4 are a pair} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} units {3 3 2 3} {
        dict set sizing devices $device units_per_pocket $units
    }
    tile unequal_gate $sizing
} -returnCodes error -match glob -result {*tiler: error: M3 and M4 are a pair and need the same units per pocket (M3 has 2, M4 has 3)*}

test layout-units-per-pocket {pairs of 3 and 2 units per pocket give each pocket its own count} -body {
    set sizing [plan_sizing]
    foreach device {M1 M2 M3 M4} units {3 3 2 2} {
        dict set sizing devices $device units_per_pocket $units
    }
    set handle [open [tile per_pocket $sizing]]
    set text [read $handle]
    close $handle
    set counts {}
    foreach device {1 2 3 4} {
        foreach pocket {1 2} {
            lappend counts [regexp -all -line "^use lesfa_lvt_unit +xm${device}_p${pocket}_u\\d+(\\s.*)?\$" $text]
        }
    }
    set counts
} -result {3 3 3 3 2 2 2 2}

test layout-length-differs {a sizing whose length differs from the unit's is refused} -body {
    tile length [dict replace [plan_sizing] length_um 0.18]
} -returnCodes error -match glob -result {*tiler: error: the sizing does not fit the drawn unit cell: length_um is 0.18 in the sizing but 0.15 in lesfa_lvt_unit*}

# pocket boxes and port labels of the drawn array
proc drawn_places {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^string lesfa_centre_um (\S+)$} $text -> centre]} {
        error "no centre line in $path"
    }
    if {![regexp -line {^string lesfa_pockets (.*)$} $text -> boxes]} {
        error "no pockets in $path"
    }
    set places [dict create centre [expr {$centre * 200}]]
    foreach {device pocket x1 y1 x2 y2} $boxes {
        dict set places pocket $device $pocket [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
    }
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        dict set places label $name [list $layer $x1 $y1 $x2 $y2]
    }
    set places
}

test layout-mirrored-pockets {each pocket of M2 and M4 is the mirror image of the same pocket of M1 and M3} -body {
    set places [drawn_places [tile mirrored [plan_sizing]]]
    set centre [dict get $places centre]
    set wrong {}
    foreach {first second} {M1 M2 M3 M4} {
        foreach pocket {1 2} {
            lassign [dict get $places pocket $first $pocket] x1 y1 x2 y2
            set mirrored [list [expr {round(2 * $centre - $x2)}] $y1 [expr {round(2 * $centre - $x1)}] $y2]
            if {$mirrored ne [dict get $places pocket $second $pocket]} {
                lappend wrong "$second pocket $pocket"
            }
        }
    }
    set wrong
} -result {}

test layout-pattern {row 0 holds M1 M3 M4 M2 and row 1 holds M2 M4 M3 M1 from the left} -body {
    set places [drawn_places [tile pattern [plan_sizing]]]
    set rows {}
    foreach pocket {1 2} {
        set row {}
        foreach device {M1 M2 M3 M4} {
            lappend row [list [lindex [dict get $places pocket $device $pocket] 0] $device]
        }
        lappend rows [lmap entry [lsort -integer -index 0 $row] {lindex $entry 1}]
    }
    set rows
} -result {{M1 M3 M4 M2} {M2 M4 M3 M1}}

test layout-mirrored-verticals {the drain and gate ports of each pair lie on mirrored verticals} -body {
    set places [drawn_places [tile verticals [plan_sizing]]]
    set centre [dict get $places centre]
    set wrong {}
    foreach {first second} {1 2 3 4} {
        foreach kind {D G} {
            lassign [dict get $places label $kind$first] layer x1 - x2 -
            lassign [dict get $places label $kind$second] other_layer other_x1 - other_x2 -
            if {$layer ne "metal4" || $other_layer ne "metal4" || round(2 * $centre - $x2) != $other_x1 || round(2 * $centre - $x1) != $other_x2} {
                lappend wrong $kind$first
            }
        }
    }
    set wrong
} -result {}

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

# A missing sizing stops the tiler as well, so the two tests below check that
# their garbled sizing is there and that the tiler stopped on its contents.
test layout-no-array-after-failure {a refused sizing leaves no array behind} -body {
    set folder [file join [temporaryDirectory] leftover]
    file mkdir $folder
    set array [file join $folder lesfa_pair_array.mag]
    close [open $array w]
    set inputs [list [file isfile [case sizing_garbled.tcl]] [file isfile $array]]
    catch {magic_script layout/tiler.tcl LESFA_SIZING=[case sizing_garbled.tcl] LESFA_LAYOUT=$folder} message
    list $inputs [string match "*tiler: error: cannot read the sizing *sizing_garbled.tcl cannot be read: *" $message] [file exists $array]
} -result {{1 1} 1 0}

test layout-garbled-sizing {a sizing that cannot be read stops the tiler} -body {
    set sizing [case sizing_garbled.tcl]
    list [file isfile $sizing] [catch {magic_script layout/tiler.tcl LESFA_SIZING=$sizing LESFA_LAYOUT=[file join [temporaryDirectory] garbled]} message] \
        [string match "*tiler: error: cannot read the sizing $sizing: sizing: $sizing cannot be read: *" $message]
} -result {1 1 1}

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

foreach name {starting first_cut single three fewer more rows unequal_pair unequal_gate per_pocket length mirrored pattern verticals names wide fingers leftover garbled redrawn} {
    file delete -force [file join [temporaryDirectory] $name] [file join [temporaryDirectory] $name.tcl]
}
cleanupTests
