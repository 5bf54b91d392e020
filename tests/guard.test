source [file join [file dirname [file normalize [info script]]] common.tcl]

proc check_guard {folder {cell lesfa_pair_array}} {
    magic_script layout/check_guard.tcl LESFA_CELL=$cell "LESFA_CELL_PATH=$folder cells" \
        LESFA_OUT=[file join [temporaryDirectory] guard_out [file tail $folder]]
}

set clean [file dirname [tile guard_clean [plan_sizing]]]

# a copy of the clean array in a folder of its own
proc planted {name} {
    set folder [file join [temporaryDirectory] guard_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::clean lesfa_pair_array.mag] $folder
    return $folder
}

proc use_cell {folder instance cell} {
    set path [file join $folder lesfa_pair_array.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub -line "^use lesfa_lvt_unit +${instance}( .*)?\$" $text "use $cell $instance" text]} {
        error "no instance $instance in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test guard-clean {the pair array of the plan's sizing passes and says what it read} -body {
    set output [check_guard $clean]
    list [regexp {88 instances of 2 cells} $output] \
        [regexp {144 nfet_01v8_lvt fingers in 24 diffusion strips, 96 active and 48 dummies} $output] \
        [regexp {8 pockets \(M1 pocket 1, M1 pocket 2, M2 pocket 1, .*M4 pocket 2\), 8 closed p\+ rings} $output] \
        [regexp {lesfa_pair_array passes} $output]
} -result {1 1 1 1}

test guard-pocket-ring {a deleted segment of a pocket's p+ ring fails} -body {
    set folder [planted ring]
    magic_script [case cut_pocket_ring.tcl] LESFA_OUT=$folder
    check_guard $folder
} -returnCodes error -match regexp -result {check_guard: error: the p\+ ring of M2 pocket 1 is open\ncheck_guard: error: 1 failures}

test guard-nwell-ring {an n-well ring opened to the outside fails} -body {
    set folder [planted nwell]
    magic_script [case cut_nwell_ring.tcl] LESFA_OUT=$folder
    check_guard $folder
} -returnCodes error -match regexp -result {check_guard: error: the n-well ring around M1 pocket 1 is open: its p-well reaches past the deep n-well\ncheck_guard: error: 1 failures}

test guard-dummy-left {a unit without its left dummy fails} -body {
    set folder [planted left]
    magic_script [case drop_dummy.tcl] LESFA_OUT=$folder LESFA_END=left
    use_cell $folder xm3_p2_u1 lesfa_lvt_unit_no_left
    check_guard $folder
} -returnCodes error -match regexp -result {check_guard: error: xm3_p2_u1 \(M3 pocket 2\) has no dummy finger at the left end of its diffusion\ncheck_guard: error: 1 failures}

test guard-dummy-right {a flipped unit without its right dummy fails} -body {
    set folder [planted right]
    magic_script [case drop_dummy.tcl] LESFA_OUT=$folder LESFA_END=right
    use_cell $folder xm2_p1_u3 lesfa_lvt_unit_no_right
    check_guard $folder
} -returnCodes error -match regexp -result {check_guard: error: xm2_p1_u3 \(M2 pocket 1\) has no dummy finger at the right end of its diffusion\ncheck_guard: error: 1 failures}

test guard-absent-cell {an instance whose cell Magic cannot find fails} -body {
    set folder [planted absent]
    use_cell $folder xm1_p1_u1 lesfa_lvt_unit_absent
    check_guard $folder
} -returnCodes error -match glob -result {*check_guard: error: no layout lesfa_lvt_unit_absent.mag in *}

test guard-empty {a layout with nothing in it fails} -body {
    check_guard [file join $root tests cases] empty_layout
} -returnCodes error -match glob -result {*check_guard: error: the layout holds no nfet_01v8_lvt finger*}

test guard-missing {a missing layout fails} -body {
    check_guard [file join [temporaryDirectory] nowhere]
} -returnCodes error -match glob -result {*check_guard: error: no layout lesfa_pair_array.mag in *}

test guard-garbled {a layout with a line that cannot be read fails} -body {
    check_guard [file join $root tests cases] garbled_layout
} -returnCodes error -match glob -result {*check_guard: error: * cannot be read: line 6 is not understood: rect 0 0 x 10*}

test guard-garbled-devices {a device line of the extraction that cannot be read fails} -body {
    lesfa::guard::read_ext [case garbled_devices.ext]
} -returnCodes error -match glob -result {* line 2 cannot be read: device msubckt*}

test guard-corner {rectangles that meet at a corner are apart, and those that share an edge are one} -body {
    list [llength [lesfa::guard::components {{0 0 10 10} {10 10 20 20}}]] \
        [llength [lesfa::guard::components {{0 0 10 10} {10 0 20 5}}]]
} -result {2 1}

test guard-owner {a finger takes the smaller of two instances that hold it, in either order} -body {
    list [lesfa::guard::owner {5 5} {xm9_p9_u9 {0 0 100 100} xm1_p2_u3 {0 0 10 10}} {1 2}] \
        [lesfa::guard::owner {5 5} {xm1_p2_u3 {0 0 10 10} xm9_p9_u9 {0 0 100 100}} {1 2}]
} -result {{xm1_p2_u3 {M1 pocket 2}} {xm1_p2_u3 {M1 pocket 2}}}

test guard-joined {one p-well that holds two pockets fails, and both rings inside it are closed} -body {
    source [case joined_pockets.tcl]
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings] [dict get $result dummies]
} -result {{{the n-well ring between M1 pocket 1 and M2 pocket 1 is open: one p-well holds them all}} 2 4}

test guard-vertical {a strip of horizontal fingers, listed top first, is judged at its bottom and top ends} -body {
    set fingers {
        {box {0 0 100 6} device {dummy 0}}
        {box {0 20 100 26} device {dummy 1}}
        {box {0 40 100 46} device {dummy 0}}
    }
    lesfa::guard::dummy_failures $fingers {{2 1 0}} {} {1 2}
} -result {{the unit at (0.250, 0.015) um (the pocket at (0.250, 0.015) um) has no dummy finger at the bottom end of its diffusion} {the unit at (0.250, 0.215) um (the pocket at (0.250, 0.215) um) has no dummy finger at the top end of its diffusion}}

# the layout mirrored about the line x = y
proc transposed {layers devices instances} {
    set swapped {}
    dict for {layer rects} $layers {
        dict set swapped $layer [lmap rect $rects {lassign $rect x1 y1 x2 y2; list $y1 $x1 $y2 $x2}]
    }
    set devices [lmap device $devices {dict replace $device x [dict get $device y] y [dict get $device x]}]
    set boxes {}
    dict for {name box} $instances {
        lassign $box x1 y1 x2 y2
        dict set boxes $name [list $y1 $x1 $y2 $x2]
    }
    list $swapped $devices $boxes
}

test guard-flood-edges {a flood through a gap at the right or the top of a wall on the window's border meets the edge, and one inside the whole wall does not} -body {
    set sides {{0 0 100 10} {0 10 10 90}}
    set whole [concat $sides {{0 90 100 100} {90 10 100 90}}]
    set right_gap [concat $sides {{0 90 100 100} {90 10 100 40} {90 60 100 90}}]
    set top_gap [concat $sides {{0 90 40 100} {60 90 100 100} {90 10 100 90}}]
    lmap walls [list $whole $right_gap $top_gap] {
        set grid [lesfa::guard::grid {0 0 100 100} [dict create nwell $walls]]
        dict get [lesfa::guard::flood $grid [lesfa::guard::cell_at $grid 50 50] nwell] edge
    }
} -result {0 1 1}

test guard-open-right {two pockets whose n-well rings open at the layout's right edge share one p-well} -body {
    source [case guard_open_right.tcl]
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the n-well ring between M1 pocket 1 and M2 pocket 1 is open: one p-well holds them all}} 2}

test guard-open-top {two pockets whose n-well rings open at the layout's top edge share one p-well} -body {
    source [case guard_open_right.tcl]
    set result [lesfa::guard::judge {*}[transposed $layers $devices $instances] {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the n-well ring between M1 pocket 1 and M2 pocket 1 is open: one p-well holds them all}} 2}

test guard-no-nwell {a pocket over the deep n-well with no n-well around it fails its n-well ring only} -body {
    source [case guard_no_nwell.tcl]
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the n-well ring around M1 pocket 1 is open: its p-well reaches past the deep n-well}} 1}

test guard-ring-edge {a cut p+ ring with no n-well beyond it fails, since the path from the finger meets the window's edge} -body {
    source [case guard_no_nwell.tcl]
    dict set layers psubdiff $cut_ring
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the n-well ring around M1 pocket 1 is open: its p-well reaches past the deep n-well} {the p+ ring of M1 pocket 1 is open}} 0}

test guard-ring-nwell {a cut p+ ring fails when the path from the finger meets the n-well and then an outer p+ ring before the window's edge} -body {
    source [case guard_thin_nwell.tcl]
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the p+ ring of M1 pocket 1 is open}} 0}

test guard-filled-hole {a unit on n-well with no hole and no deep n-well fails both rings} -body {
    source [case guard_filled_hole.tcl]
    set result [lesfa::guard::judge $layers $devices $instances {1 2}]
    list [dict get $result failures] [dict get $result closed_rings]
} -result {{{the n-well ring around M1 pocket 1 is open: its p-well reaches past the deep n-well} {the p+ ring of M1 pocket 1 is open}} 0}

proc reversed_units {units} {
    set reversed {}
    foreach name [lreverse [dict keys $units]] {
        dict set reversed $name [dict get $units $name]
    }
    return $reversed
}

test guard-owner-edge {a point on the edge shared by two abutting units belongs to the unit right of it or above it, in either order} -body {
    set beside {xm1_p1_u1 {0 0 448 470} xm1_p1_u2 {448 0 896 470}}
    set above {xm2_p1_u1 {0 0 448 470} xm2_p2_u1 {0 470 448 940}}
    lmap {point units} [list {448 235} $beside {448 235} [reversed_units $beside] \
            {224 470} $above {224 470} [reversed_units $above]] {
        lindex [lesfa::guard::owner $point $units {1 2}] 0
    }
} -result {xm1_p1_u2 xm1_p1_u2 xm2_p2_u1 xm2_p2_u1}

test guard-attach-corner {a device at the corner where two fingers meet goes to the finger whose corner it is, in either order} -body {
    set lower {rects {{0 0 10 10}} device ""}
    set upper {rects {{10 10 20 20}} device ""}
    set devices {{x 0 y 0 gate G1 nodes {D1 S1} dummy 0} {x 10 y 10 gate S1 nodes S1 dummy 1}}
    list [lmap finger [lesfa::guard::attach_devices [list $lower $upper] $devices] {dict get $finger device x}] \
        [lmap finger [lesfa::guard::attach_devices [list $upper $lower] $devices] {dict get $finger device x}]
} -result {{0 10} {10 0}}

# two fingers of 10 by 10 side by side, for the device placement cases
set pair_of_fingers {{rects {{0 0 10 10}} device ""} {rects {{20 0 30 10}} device ""}}

proc attach {fingers devices} {
    lmap finger [lesfa::guard::attach_devices $fingers $devices] {dict get $finger device x}
}

test guard-attach-twice {two device lines inside one finger fail} -body {
    attach $pair_of_fingers {{x 2 y 2 gate G1 nodes {D1 S1} dummy 0} {x 5 y 5 gate G1 nodes {D1 S1} dummy 0}
        {x 25 y 5 gate G1 nodes {D1 S1} dummy 0}}
} -returnCodes error -result {extraction and geometry disagree: 1 devices lie in no finger of their own and 0 fingers have no device}

test guard-attach-outside {a device line outside every finger fails} -body {
    attach $pair_of_fingers {{x 5 y 5 gate G1 nodes {D1 S1} dummy 0} {x 25 y 5 gate G1 nodes {D1 S1} dummy 0}
        {x 50 y 5 gate G1 nodes {D1 S1} dummy 0}}
} -returnCodes error -result {extraction and geometry disagree: 1 devices lie in no finger of their own and 0 fingers have no device}

test guard-attach-missing {a finger without a device line fails} -body {
    attach $pair_of_fingers {{x 5 y 5 gate G1 nodes {D1 S1} dummy 0}}
} -returnCodes error -result {extraction and geometry disagree: 0 devices lie in no finger of their own and 1 fingers have no device}

test guard-attach-second-rectangle {a device inside the second rectangle of a finger belongs to that finger} -body {
    attach [list {rects {{0 0 10 10}} device ""} {rects {{20 0 30 10} {20 10 30 20}} device ""}] \
        {{x 25 y 15 gate G1 nodes {D1 S1} dummy 0} {x 5 y 5 gate S1 nodes S1 dummy 1}}
} -result {5 25}

test guard-judge-no-devices {a layout whose fingers have no device lines fails with the disagreement alone} -body {
    set result [lesfa::guard::judge {ndiff {{0 0 10 100} {15 0 25 100}} nmoslvt {{10 0 15 100}}} {} {} {1 2}]
    list [dict get $result failures] [dict exists $result fingers]
} -result {{{extraction and geometry disagree: 0 devices lie in no finger of their own and 1 fingers have no device}} 0}

test guard-fingers {channel pieces that share an edge are one finger, a strip holds the fingers of one diffusion, and diffusion without channel is no strip} -body {
    set found [lesfa::guard::find_fingers {
        ndiff {{0 0 10 100} {15 0 30 100} {35 0 45 100} {200 0 210 100} {215 0 225 100}}
        nmoslvt {{10 0 15 100} {30 0 35 50} {30 50 35 100} {210 0 215 100}}
        ndiffc {{100 0 110 100}}
    }]
    list [lmap finger [dict get $found fingers] {dict get $finger box}] \
        [lmap finger [dict get $found fingers] {llength [dict get $finger rects]}] [dict get $found strips]
} -result {{{10 0 15 100} {30 0 35 100} {210 0 215 100}} {1 2 1} {{0 1} 2}}

# an extraction with the given device lines after its tech line
proc extraction {name args} {
    makeFile [join [concat [list "tech sky130A"] $args] \n] $name
}

test guard-read-devices {device lines of the lvt model are read with and without parameters, and other lines are passed over} -body {
    lesfa::guard::read_ext [extraction guard_devices.ext \
        {device msubckt sky130_fd_pr__nfet_01v8_lvt 14282 2595 14283 2596 l=30 w=625 "S2" "G2" 60 0 "D2" 625 26250,709 "S2" 625 26250,709} \
        {device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 "S2" "G2} \
        {node "S2" 0 0 14396 2595 ndiff} \
        {device msubckt sky130_fd_pr__nfet_01v8_lvt 14396 2595 14397 2596 "S2" "S2" 60 0 "S2" 0 0 "S2" 1250 26250,709}]
} -result {{x 14282 y 2595 gate G2 nodes {D2 S2} dummy 0} {x 14396 y 2595 gate S2 nodes {S2 S2} dummy 1}}

test guard-read-shortest {a device line of 14 words with one diffusion terminal is read} -body {
    lesfa::guard::read_ext [extraction guard_shortest.ext \
        {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 "S1" "G1" 60 0 "D1" 625 0}]
} -result {{x 1 y 2 gate G1 nodes D1 dummy 0}}

test guard-read-missing {a missing extraction fails} -body {
    lesfa::guard::read_ext [file join [temporaryDirectory] guard_nowhere.ext]
} -returnCodes error -match glob -result {Magic wrote no extraction */guard_nowhere.ext}

foreach {name line} {
    unbalanced {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 l=30 w=625 "S1" "G1 60 0 "D1" 625 0 "S1" 625 0}
    thirteen {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 "S1" "G1" 60 0 "D1" 625}
    word_x {device msubckt sky130_fd_pr__nfet_01v8_lvt a 2 3 4 l=30 w=625 "S1" "G1" 60 0 "D1" 625 0 "S1" 625 0}
    word_y {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 b 3 4 l=30 w=625 "S1" "G1" 60 0 "D1" 625 0 "S1" 625 0}
    no_terminal {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 l=30 w=625 m=1 "S1" "G1" 60 0}
    part_terminal {device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 l=30 w=625 "S1" "G1" 60 0 "D1" 625 0 "S1"}
} description {
    {a device line with an open quote fails}
    {a device line of 13 words fails}
    {a device line with a word for its x fails}
    {a device line with a word for its y fails}
    {a device line with a gate and no diffusion terminal fails}
    {a device line whose last terminal lacks its length and attributes fails}
} {
    test guard-read-[string map {_ -} $name] $description -body {
        lesfa::guard::read_ext [extraction guard_$name.ext $line]
    } -returnCodes error -match glob -result "*/guard_$name.ext line 2 cannot be read: [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $line]"
}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] guard_*] [file join [temporaryDirectory] guard_clean.tcl]
cleanupTests
