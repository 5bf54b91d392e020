proc fail {message} {
    error $message
}

# snap to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}
proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell name orientation x y} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Magic loads an empty cell when the file is missing, so a missing property
# also stands for a missing cell.
proc cell_property {cell name} {
    load $cell
    set value [property $name]
    if {$value eq ""} {
        fail "cells/$cell.mag was not found (run from the repository root) or lacks the property $name"
    }
    return $value
}

proc same {first second} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        return [expr {$first eq $second}]
    }
    return [expr {abs($first - $second) < 1e-9}]
}

# Widths, spacings and clearances in um, and the sheet resistances that place
# the ports. Gate routes are 1.0 um wide so that every via2 and via3 on them
# holds at least two cuts.
set rules {
    unit_end_clearance  0.33
    unit_gate_clearance 0.10
    lane_width          {D 1.0 G 1.0 S 1.6}
    lane_spacing        0.4
    channel_margin      0.3
    stub_width          {D 1.5 G 1.0}
    stub_gap            0.6
    stub_inset          0.3
    source_slot_gap     0.25
    vertical_width      {D 0.9 G 0.7}
    vertical_spacing    0.3
    via_inset           0.05
    port_length         1.0
    source_port_offset  2.0
    ring_offset         1.1
    ring_width          0.6
    sheet_ohm           {metal2 0.125 metal3 0.047 metal4 0.047}
}

proc rule {name {key ""}} {
    global rules
    if {$key eq ""} {
        return [dict get $rules $name]
    }
    return [dict get $rules $name $key]
}

# Row 0 holds M1 M3 M4 M2 from the left and row 1 holds M2 M4 M3 M1, the
# pattern ACDB over BDCA, so that each pair is its own mirror image about the
# array's vertical centre line.
set pattern {{1 3 4 2} {2 4 3 1}}

# The lanes of the drains and gates are counted outward from the row they
# serve. A device takes in the channel above row 1 the place that its partner
# takes below row 0, which makes the two routes of a pair equally long.
set lanes_below {G1 G2 G3 G4 D1 D2 D3 D4}
set lanes_above {G2 G1 G4 G3 D2 D1 D4 D3}
set lanes_source {S3 S1 S2 S4}
# the n-well strip, counted from the left, that carries each device's drain and gate verticals
set strip_of {1 0 2 4 3 1 4 3}

proc pocket_edges {column pocket_pitch pocket_width} {
    set left [expr {$column * $pocket_pitch}]
    list $left [expr {$left + $pocket_width}]
}

# Slots are given as a distance from the pocket's outer side, the left side
# left of the centre line and the right side right of it, so that a pocket
# and its mirror image hold their stubs at mirrored places.
proc slot_x {slot column left right} {
    lassign $slot near far
    if {$column < 2} {
        return [list [expr {$left + $near}] [expr {$left + $far}]]
    }
    return [list [expr {$right - $far}] [expr {$right - $near}]]
}

proc main {} {
    global env pattern lanes_below lanes_above lanes_source strip_of

    foreach name {LESFA_SIZING LESFA_LAYOUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set sizing_file $env(LESFA_SIZING)
    set output_folder $env(LESFA_LAYOUT)
    # Delete the old array first, so that a failed run leaves none from another sizing.
    file delete -force [file join $output_folder lesfa_pair_array.mag]
    # Read the sizing through lesfa::sizing::load, as the netlist writer does, so
    # that it passes the same safe interpreter and key checks.
    if {[catch {
        set root [file dirname [file dirname [file normalize [info script]]]]
        if {[lsearch -exact $::auto_path $root] < 0} {
            lappend ::auto_path $root
        }
        package require lesfa
        set sizing [lesfa::sizing::load $sizing_file]
    } message]} {
        fail "cannot read the sizing $sizing_file: $message"
    }

    addpath cells

    # unit cell against the sizing
    set drawn {}
    foreach {key property_name} {length_um lesfa_length_um finger_width_um lesfa_finger_width_um
                                 unit_fingers lesfa_unit_fingers} {
        dict set drawn $key [cell_property lesfa_lvt_unit $property_name]
    }
    set mismatches {}
    foreach key {length_um finger_width_um unit_fingers} {
        set wanted [dict get $sizing $key]
        if {![same $wanted [dict get $drawn $key]]} {
            lappend mismatches "$key is $wanted in the sizing but [dict get $drawn $key] in lesfa_lvt_unit"
        }
    }
    if {[llength $mismatches]} {
        fail "the sizing does not fit the drawn unit cell: [join $mismatches {; }]. Redraw cells/lesfa_lvt_unit.mag or change the sizing."
    }

    # leaf cell geometry
    # The unit is drawn with its source bar at the bottom, and the segment as
    # the top side of a ring with its tap along y = 0.
    lassign [cell_property lesfa_lvt_unit lesfa_size_um] unit_width unit_height
    set unit_source_bar [cell_property lesfa_lvt_unit lesfa_source_bar_um]
    set unit_drain_strap [cell_property lesfa_lvt_unit lesfa_drain_strap_um]
    set unit_gate_bar [cell_property lesfa_lvt_unit lesfa_gate_bar_um]
    lassign [cell_property lesfa_guard_segment lesfa_size_um] segment_length segment_height
    set tap_width [cell_property lesfa_guard_segment lesfa_tap_width_um]
    set tap_to_well [expr {[cell_property lesfa_guard_segment lesfa_well_bottom_um] - $tap_width}]
    set well_width [expr {$segment_height - $tap_width - $tap_to_well}]
    lassign [cell_property lesfa_guard_segment lesfa_well_metal_um] well_metal_bottom well_metal_top

    # pockets and units per device
    set units {}
    foreach name {M1 M2 M3 M4} {
        set pocket_count [dict get $sizing devices $name pockets]
        if {$pocket_count % 2} {
            fail "$name has $pocket_count pockets, but a mirrored array needs an even number"
        }
        lappend units [dict get $sizing devices $name units_per_pocket]
    }
    set rows [dict get $sizing devices M1 pockets]
    foreach name {M2 M3 M4} {
        set pocket_count [dict get $sizing devices $name pockets]
        if {$pocket_count != $rows} {
            fail "the common-centroid rows need the same number of pockets for M1 to M4 ($name has $pocket_count, M1 has $rows)"
        }
    }
    if {$rows != 2} {
        fail "the tiler draws one mirrored pair of rows, so each device needs 2 pockets, not $rows"
    }
    foreach {first second} {1 2 3 4} {
        set first_units [lindex $units [expr {$first - 1}]]
        set second_units [lindex $units [expr {$second - 1}]]
        if {$first_units != $second_units} {
            fail "M$first and M$second are a pair and need the same units per pocket (M$first has $first_units, M$second has $second_units)"
        }
    }
    set most_units [tcl::mathfunc::max {*}$units]

    # pocket size in whole segments
    set needed_width [expr {$most_units * $unit_width + 2 * [rule unit_end_clearance] + 2 * $tap_width}]
    set segments_across [expr {int(ceil($needed_width / $segment_length - 1e-9))}]
    set needed_height [expr {$unit_height + [rule unit_gate_clearance]}]
    set segments_up [expr {int(ceil($needed_height / $segment_length - 1e-9))}]
    set pocket_width [snap [expr {$segments_across * $segment_length}]]
    set pocket_height [snap [expr {$segments_up * $segment_length + 2 * $tap_width}]]
    # Space the pockets so that the n-well parts of two neighbours' facing ring
    # segments coincide.
    set strip_width [expr {$tap_to_well + $well_width}]
    set pocket_pitch [snap [expr {$pocket_width + $tap_to_well + $strip_width}]]
    set x_left [expr {-$strip_width}]
    set x_right [snap [expr {3 * $pocket_pitch + $pocket_width + $strip_width}]]
    set centre [expr {($x_left + $x_right) / 2.0}]

    # channel heights
    # Channel 0 runs under row 0, channel 1 between the rows and channel 2 over
    # row 1. The lanes of a channel are stacked from the row edge outward.
    set heights {}
    foreach lanes [list $lanes_below $lanes_source $lanes_above] {
        set height [expr {-[rule lane_spacing]}]
        foreach net $lanes {
            set height [expr {$height + [rule lane_width [string index $net 0]] + [rule lane_spacing]}]
        }
        lappend heights $height
    }
    set outer_band [snap [expr {max($strip_width, [lindex $heights 0] + 2 * [rule channel_margin])}]]
    set middle_band [snap [expr {max(2 * $strip_width, [lindex $heights 1] + 2 * [rule channel_margin])}]]
    set top_band [snap [expr {max($strip_width, [lindex $heights 2] + 2 * [rule channel_margin])}]]
    set row_bottoms [list $outer_band [snap [expr {$outer_band + $pocket_height + $middle_band}]]]
    set nwell_top [snap [expr {[lindex $row_bottoms 1] + $pocket_height + $top_band}]]
    set row0_bottom [lindex $row_bottoms 0]
    set row0_top [expr {$row0_bottom + $pocket_height}]
    set row1_bottom [lindex $row_bottoms 1]
    set row1_top [expr {$row1_bottom + $pocket_height}]

    # lane centres and their distances from the row they serve
    set lane_y {}
    set lane_distance {}
    set offset [rule channel_margin]
    foreach net $lanes_below {
        set width [rule lane_width [string index $net 0]]
        set distance [expr {$offset + $width / 2.0}]
        dict set lane_y $net below [snap [expr {$row0_bottom - $distance}]]
        dict set lane_distance $net below $distance
        set offset [expr {$offset + $width + [rule lane_spacing]}]
    }
    set offset [rule channel_margin]
    foreach net $lanes_above {
        set width [rule lane_width [string index $net 0]]
        set distance [expr {$offset + $width / 2.0}]
        dict set lane_y $net above [snap [expr {$row1_top + $distance}]]
        dict set lane_distance $net above $distance
        set offset [expr {$offset + $width + [rule lane_spacing]}]
    }
    set offset [expr {($middle_band - [lindex $heights 1]) / 2.0}]
    foreach net $lanes_source {
        set width [rule lane_width S]
        set distance [expr {$offset + $width / 2.0}]
        dict set lane_y $net middle [snap [expr {$row0_top + $distance}]]
        dict set lane_distance $net middle $distance
        set offset [expr {$offset + $width + [rule lane_spacing]}]
    }

    # array cell
    file mkdir $output_folder
    load lesfa_pair_array
    if {[llength [cellname list childinst lesfa_pair_array]] > 0} {
        fail "a cell lesfa_pair_array was already on Magic's path; remove it or run from the repository root"
    }
    select top cell
    erase *

    # n-well with pocket holes over deep n-well
    rect nwell $x_left 0.0 $x_right $nwell_top
    rect dnwell [expr {$x_left + 0.4}] 0.4 [expr {$x_right - 0.4}] [expr {$nwell_top - 0.4}]

    set pockets {}
    set pocket_boxes {}
    for {set row 0} {$row < 2} {incr row} {
        set pocket_bottom [lindex $row_bottoms $row]
        set pocket_top [expr {$pocket_bottom + $pocket_height}]
        for {set column 0} {$column < 4} {incr column} {
            set device [lindex $pattern $row $column]
            set pocket [expr {$row + 1}]
            lassign [pocket_edges $column $pocket_pitch $pocket_width] pocket_left pocket_right
            lappend pockets [list $row $column $device $pocket $pocket_left $pocket_right $pocket_bottom $pocket_top]
            lappend pocket_boxes M$device $pocket [format %.3f $pocket_left] [format %.3f $pocket_bottom] [format %.3f $pocket_right] [format %.3f $pocket_top]
            box [um [expr {$pocket_left - $tap_to_well}]] [um [expr {$pocket_bottom - $tap_to_well}]] [um [expr {$pocket_right + $tap_to_well}]] [um [expr {$pocket_top + $tap_to_well}]]
            erase nwell
        }
    }

    # stub slots in the pocket's own frame
    set inner_width [expr {$pocket_width - 2 * $tap_width}]
    set middle [expr {$pocket_width / 2.0}]
    set source_slots [list \
        [list [expr {$tap_width + [rule stub_inset]}] [expr {$middle - [rule source_slot_gap]}]] \
        [list [expr {$middle + [rule source_slot_gap]}] [expr {$pocket_width - $tap_width - [rule stub_inset]}]]]
    set source_width [expr {[lindex $source_slots 0 1] - [lindex $source_slots 0 0]}]

    set stubs {}
    foreach pocket_entry $pockets {
        lassign $pocket_entry row column device pocket pocket_left pocket_right pocket_bottom pocket_top
        set unit_count [lindex $units [expr {$device - 1}]]

        # ring segments
        # Top and bottom segments span the corners and the side segments fit
        # between them. Segments are named ring_m<device>_p<pocket>_<side><k>,
        # with k counted from 1 left to right or bottom to top.
        for {set segment 0} {$segment < $segments_across} {incr segment} {
            set x [expr {$pocket_left + $segment * $segment_length}]
            place lesfa_guard_segment ring_m${device}_p${pocket}_top[expr {$segment + 1}] 0 $x [expr {$pocket_top - $tap_width}]
            place lesfa_guard_segment ring_m${device}_p${pocket}_bot[expr {$segment + 1}] v $x [expr {$pocket_bottom + $tap_width - $segment_height}]
        }
        for {set segment 0} {$segment < $segments_up} {incr segment} {
            set y [expr {$pocket_bottom + $tap_width + $segment * $segment_length}]
            place lesfa_guard_segment ring_m${device}_p${pocket}_lft[expr {$segment + 1}] 270 [expr {$pocket_left + $tap_width - $segment_height}] $y
            place lesfa_guard_segment ring_m${device}_p${pocket}_rgt[expr {$segment + 1}] 90 [expr {$pocket_right - $tap_width}] $y
        }

        # units with the source bar against the ring
        # Flip the units of row 0 so that both rows face their sources into the
        # middle channel. Units take the names of the netlist writer's
        # pair_array netlist, xm<device>_p<pocket>_u<unit>.
        set units_span [expr {$unit_count * $unit_width}]
        set units_near [snap [expr {$tap_width + ($inner_width - $units_span) / 2.0}]]
        set first_unit_x [expr {$pocket_left + $units_near}]
        set flipped [expr {$row == 0}]
        if {$flipped} {
            set unit_y [expr {$pocket_top - $tap_width - $unit_height}]
            set orientation v
        } else {
            set unit_y [expr {$pocket_bottom + $tap_width}]
            set orientation 0
        }
        for {set unit 0} {$unit < $unit_count} {incr unit} {
            place lesfa_lvt_unit xm${device}_p${pocket}_u[expr {$unit + 1}] $orientation [expr {$first_unit_x + $unit * $unit_width}] $unit_y
        }

        # unit bars in array coordinates
        # Join the source bar to the ring tap on metal1, because the body of each
        # pocket is its source.
        set bars {}
        foreach {name span} [list source $unit_source_bar drain $unit_drain_strap gate $unit_gate_bar] {
            if {$flipped} {
                dict set bars $name [list [expr {$unit_y + $unit_height - [lindex $span 1]}] [expr {$unit_y + $unit_height - [lindex $span 0]}]]
            } else {
                dict set bars $name [list [expr {$unit_y + [lindex $span 0]}] [expr {$unit_y + [lindex $span 1]}]]
            }
        }
        if {$flipped} {
            set source_fill [list $pocket_left [lindex [dict get $bars source] 0] $pocket_right $pocket_top]
            set side below
        } else {
            set source_fill [list $pocket_left $pocket_bottom $pocket_right [lindex [dict get $bars source] 1]]
            set side above
        }
        rect metal1 {*}$source_fill

        # source stub
        # Row 0 takes the outer half of the pocket and row 1 the inner half, so
        # that the two rows' source stubs never meet in the middle channel.
        lassign [slot_x [lindex $source_slots $row] $column $pocket_left $pocket_right] stub_left stub_right
        set fill_bottom [lindex $source_fill 1]
        set fill_top [lindex $source_fill 3]
        rect via1 $stub_left [expr {$fill_bottom + [rule via_inset]}] $stub_right [expr {$fill_top - [rule via_inset]}]
        lappend stubs [list S$device middle $stub_left $stub_right $fill_bottom $fill_top]

        # drain and gate stubs
        set drain_near [expr {$units_near + [rule stub_inset]}]
        set drain_far [expr {$drain_near + [rule stub_width D]}]
        set gate_near [expr {$drain_far + [rule stub_gap]}]
        set gate_far [expr {$gate_near + [rule stub_width G]}]
        if {$gate_far > $units_near + $units_span - [rule stub_inset]} {
            fail "M$device pocket $pocket is too narrow for its drain and gate stubs"
        }
        lassign [slot_x [list $drain_near $drain_far] $column $pocket_left $pocket_right] drain_left drain_right
        lassign [slot_x [list $gate_near $gate_far] $column $pocket_left $pocket_right] gate_left gate_right
        lappend stubs [list D$device $side $drain_left $drain_right {*}[dict get $bars drain]]
        lassign [dict get $bars gate] gate_bottom gate_top
        rect via1 $gate_left [expr {$gate_bottom + [rule via_inset]}] $gate_right [expr {$gate_top - [rule via_inset]}]
        lappend stubs [list G$device $side $gate_left $gate_right $gate_bottom $gate_top]
    }

    # met2 stubs to their lanes
    # Each lane ends at the last via on it, so its span is gathered first.
    set spans {}
    foreach stub $stubs {
        lassign $stub net side stub_left stub_right stub_bottom stub_top
        set width [rule lane_width [string index $net 0]]
        set y [dict get $lane_y $net $side]
        set lane_bottom [expr {$y - $width / 2.0}]
        set lane_top [expr {$y + $width / 2.0}]
        rect metal2 $stub_left [expr {min($stub_bottom, $lane_bottom)}] $stub_right [expr {max($stub_top, $lane_top)}]
        rect via2 [expr {$stub_left + [rule via_inset]}] [expr {$lane_bottom + [rule via_inset]}] [expr {$stub_right - [rule via_inset]}] [expr {$lane_top - [rule via_inset]}]
        dict lappend spans "$net $side" $stub_left $stub_right
    }

    # met4 verticals over the n-well strips
    # A device's drain and gate verticals share one strip, and its partner
    # takes the mirrored strip with the mirrored order.
    set verticals {}
    foreach device {1 2 3 4} {
        set strip [dict get $strip_of $device]
        set strip_centre [expr {$strip * $pocket_pitch - $tap_to_well - $well_width / 2.0}]
        set span [expr {[rule vertical_width D] + [rule vertical_spacing] + [rule vertical_width G]}]
        if {$span > $well_width} {
            fail "the met4 verticals of M$device do not fit over one n-well strip"
        }
        if {$strip_centre < $centre} {
            set order {D G}
        } else {
            set order {G D}
        }
        set x [expr {$strip_centre - $span / 2.0}]
        foreach kind $order {
            set width [rule vertical_width $kind]
            set net $kind$device
            set bottom_lane [dict get $lane_y $net below]
            set top_lane [dict get $lane_y $net above]
            set lane_half [expr {[rule lane_width $kind] / 2.0}]
            rect metal4 $x [expr {$bottom_lane - $lane_half}] [expr {$x + $width}] [expr {$top_lane + $lane_half}]
            foreach y [list $bottom_lane $top_lane] {
                rect via3 [expr {$x + [rule via_inset]}] [expr {$y - $lane_half + [rule via_inset]}] [expr {$x + $width - [rule via_inset]}] [expr {$y + $lane_half - [rule via_inset]}]
            }
            dict lappend spans "$net below" $x [expr {$x + $width}]
            dict lappend spans "$net above" $x [expr {$x + $width}]
            dict set verticals $net [list $x [expr {$x + $width}]]
            set x [expr {$x + $width + [rule vertical_spacing]}]
        }
    }

    # met3 lanes from their first via to their last
    dict for {key ends} $spans {
        lassign $key net side
        set width [rule lane_width [string index $net 0]]
        set y [dict get $lane_y $net $side]
        rect metal3 [tcl::mathfunc::min {*}$ends] [expr {$y - $width / 2.0}] [tcl::mathfunc::max {*}$ends] [expr {$y + $width / 2.0}]
    }

    # VDD grid over the n+ taps
    # The lines lie on the WELL metal1 of the ring segments.
    set grid_width [expr {$well_metal_top - $well_metal_bottom}]
    set grid_outside [expr {$well_metal_bottom - $tap_width}]
    set grid_rows {}
    foreach row_bottom $row_bottoms {
        set row_top [expr {$row_bottom + $pocket_height}]
        lappend grid_rows [expr {$row_bottom - $grid_outside - $grid_width}] [expr {$row_top + $grid_outside}]
    }
    set grid_left [expr {$x_left + 0.3}]
    set grid_right [expr {$x_right - 0.3}]
    foreach y $grid_rows {
        rect metal1 $grid_left $y $grid_right [expr {$y + $grid_width}]
    }
    set grid_bottom [tcl::mathfunc::min {*}$grid_rows]
    set grid_top [expr {[tcl::mathfunc::max {*}$grid_rows] + $grid_width}]
    set grid_columns [list [expr {-$grid_outside - $grid_width}]]
    for {set column 0} {$column < 4} {incr column} {
        lappend grid_columns [expr {$column * $pocket_pitch + $pocket_width + $grid_outside}]
    }
    foreach x $grid_columns {
        rect metal1 $x $grid_bottom [expr {$x + $grid_width}] $grid_top
    }

    # outer p+ ring on VSS
    set ring_offset [rule ring_offset]
    set ring_width [rule ring_width]
    set ring_left [expr {$x_left - $ring_offset}]
    set ring_right [expr {$x_right + $ring_offset}]
    set ring_bottom [expr {-$ring_offset}]
    set ring_top [expr {$nwell_top + $ring_offset}]
    set sides [list \
        [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]] \
        [list $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top] \
        [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top] \
        [list [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top]]
    foreach side $sides {
        lassign $side side_left side_bottom side_right side_top
        rect psd $side_left $side_bottom $side_right $side_top
        rect li [expr {$side_left + 0.1}] [expr {$side_bottom + 0.1}] [expr {$side_right - 0.1}] [expr {$side_top - 0.1}]
        rect metal1 [expr {$side_left + 0.05}] [expr {$side_bottom + 0.05}] [expr {$side_right - 0.05}] [expr {$side_top - 0.05}]
    }
    foreach side $sides {
        lassign $side side_left side_bottom side_right side_top
        rect psc [expr {$side_left + 0.215}] [expr {$side_bottom + 0.215}] [expr {$side_right - 0.215}] [expr {$side_top - 0.215}]
        rect mcon [expr {$side_left + 0.215}] [expr {$side_bottom + 0.215}] [expr {$side_right - 0.215}] [expr {$side_top - 0.215}]
    }

    # ports
    # The two halves of a pair reach their ports through equal resistance. The
    # stubs of a pair differ in length by the distance between their lanes, and
    # each partner's port is moved along its route by the resistance of that
    # difference, computed from the sheet resistances of the rules.
    set sheet_stub [rule sheet_ohm metal2]
    set sheet_lane [rule sheet_ohm metal3]
    set sheet_vertical [rule sheet_ohm metal4]
    set index 1
    set port_places {}
    foreach {first second} {1 2 3 4} {
        foreach kind {D G S} {
            set lead $kind$first
            set follower $kind$second
            if {$kind eq "S"} {
                set per_um_stub [expr {$sheet_stub / $source_width}]
                set per_um_lane [expr {$sheet_lane / [rule lane_width S]}]
                set difference [expr {[dict get $lane_distance $follower middle] - [dict get $lane_distance $lead middle]}]
                set shift [expr {$difference * $per_um_stub / $per_um_lane}]
                set gap [expr {[rule source_port_offset] + [rule port_length] / 2.0}]
                dict set port_places $lead [list metal3 [expr {$centre - $gap}] [dict get $lane_y $lead middle] [rule lane_width S] horizontal]
                dict set port_places $follower [list metal3 [expr {$centre + $gap + $shift}] [dict get $lane_y $follower middle] [rule lane_width S] horizontal]
            } else {
                set per_um_stub [expr {$sheet_stub / [rule stub_width $kind]}]
                set per_um_vertical [expr {$sheet_vertical / [rule vertical_width $kind]}]
                set difference [expr {[dict get $lane_distance $lead below] - [dict get $lane_distance $follower below]}]
                set shift [expr {$difference * (1.0 + $per_um_stub / $per_um_vertical)}]
                set middle_y [expr {($row0_top + $row1_bottom) / 2.0}]
                foreach net [list $lead $follower] sense {-0.5 0.5} {
                    lassign [dict get $verticals $net] left right
                    dict set port_places $net [list metal4 [expr {($left + $right) / 2.0}] [expr {$middle_y + $sense * $shift}] [expr {$right - $left}] vertical]
                }
            }
        }
    }
    foreach device {1 2 3 4} {
        foreach kind {D G S} {
            lassign [dict get $port_places $kind$device] layer x y width direction
            set half_length [expr {[rule port_length] / 2.0}]
            if {$direction eq "horizontal"} {
                port_label $kind$device $layer [expr {$x - $half_length}] [expr {$y - $width / 2.0}] [expr {$x + $half_length}] [expr {$y + $width / 2.0}] $index
            } else {
                port_label $kind$device $layer [expr {$x - $width / 2.0}] [expr {$y - $half_length}] [expr {$x + $width / 2.0}] [expr {$y + $half_length}] $index
            }
            incr index
        }
    }
    set y [lindex $grid_rows 0]
    port_label VDD metal1 $grid_left $y [expr {$grid_left + 1.0}] [expr {$y + $grid_width}] $index
    incr index
    port_label VSS metal1 [expr {$ring_left + 0.05}] [expr {($ring_bottom + $ring_top) / 2.0 - 0.5}] [expr {$ring_left + 0.55}] [expr {($ring_bottom + $ring_top) / 2.0 + 0.5}] $index

    # count the placed instances
    set expected_units 0
    foreach unit_count $units { incr expected_units [expr {$unit_count * $rows}] }
    set expected_segments [expr {4 * $rows * 2 * ($segments_across + $segments_up)}]
    set placed_units 0
    set placed_segments 0
    foreach instance [cellname list childinst lesfa_pair_array] {
        if {[string match xm* $instance]} { incr placed_units }
        if {[string match ring_* $instance]} { incr placed_segments }
    }
    if {$placed_units != $expected_units || $placed_segments != $expected_segments} {
        fail "placed $placed_units units and $placed_segments ring segments, expected $expected_units and $expected_segments"
    }

    property lesfa_sizing $sizing_file
    property lesfa_rows $rows
    property lesfa_pockets $pocket_boxes
    property lesfa_pocket_pitch_um "$pocket_pitch [expr {$pocket_height + $middle_band}]"
    property lesfa_centre_um [format %.3f $centre]
    select top cell
    set bounds [box values]
    save [file join $output_folder lesfa_pair_array]
    if {![file exists [file join $output_folder lesfa_pair_array.mag]]} {
        fail "Magic did not write [file join $output_folder lesfa_pair_array.mag]"
    }
    puts "tiler: wrote [file join $output_folder lesfa_pair_array.mag]: rows $rows, pocket $pocket_width x $pocket_height um (ring outside), pitch $pocket_pitch um across, units $units, centre line at x = [format %.3f $centre] um, size [format %.3f [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]] x [format %.3f [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]] um"
}

if {[catch {main} message]} {
    puts stderr "tiler: error: $message"
    exit 1
}
exit 0
