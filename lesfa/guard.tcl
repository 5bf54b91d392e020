namespace eval lesfa::guard {
    variable finger_layers {nmoslvt}
    variable diffusion_layers {ndiff ndiffc nmoslvt}
    variable tap_layers {psubdiff psubdiffcont}
    variable model sky130_fd_pr__nfet_01v8_lvt
}

# Every line of a .mag file must be one that Magic writes for Manhattan paint,
# labels, properties and plain instances; anything else stops the check.
proc lesfa::guard::read_mag {path} {
    set lines [split [lesfa::read_file $path "no layout $path"] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path cannot be read: it does not begin with the line magic"
    }
    set layers {}
    set scale {1 1}
    set section ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {$ended} {
            error "$path cannot be read: line $number follows << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set good 0
        switch -- $keyword {
            tech - timestamp {
                set good [expr {[llength $words] == 2}]
            }
            magscale {
                set good [regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]
                if {$good} {
                    set scale [list $numerator $denominator]
                }
            }
            rect {
                set good [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]
                if {$good && $section ni {"" labels properties end}} {
                    if {$x2 <= $x1 || $y2 <= $y1} {
                        error "$path cannot be read: line $number is an empty rectangle"
                    }
                    dict lappend layers $section [list $x1 $y1 $x2 $y2]
                } else {
                    set good 0
                }
            }
            use {
                set good [expr {[llength $words] in {3 4}}]
            }
            transform {
                set good [regexp {^transform( -?\d+){6}$} $line]
            }
            box {
                set good [regexp {^box( -?\d+){4}$} $line]
            }
            rlabel - flabel - port {
                set good [expr {$section eq "labels"}]
            }
            string {
                set good [expr {$section eq "properties"}]
            }
        }
        if {!$good} {
            error "$path cannot be read: line $number is not understood: $line"
        }
    }
    if {!$ended} {
        error "$path cannot be read: it has no << end >> line"
    }
    dict create layers $layers scale $scale
}

# Device lines of Magic's .ext output for the kit's nfet_01v8_lvt. A line is
# the class, the model, the device's corner box, parameters such as w=625,
# then the substrate node, the gate node with its length and attributes, and a
# node, length and attributes for each diffusion terminal.
proc lesfa::guard::read_ext {path} {
    variable model
    set lines [split [lesfa::read_file $path "Magic wrote no extraction $path"] \n]
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line] || [lindex [regexp -all -inline {\S+} $line] 2] ne $model} {
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 14} {
            error "$path line $number cannot be read: $line"
        }
        set x [lindex $line 3]
        set y [lindex $line 4]
        set rest [lrange $line 7 end]
        while {[llength $rest] && [regexp {^[a-zA-Z_]+=} [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        set terminals [lrange $rest 4 end]
        if {![string is entier -strict $x] || ![string is entier -strict $y]
                || [llength $rest] < 7 || [llength $terminals] % 3 != 0} {
            error "$path line $number cannot be read: $line"
        }
        set gate [lindex $rest 1]
        set nodes {}
        foreach {node length attributes} $terminals {
            lappend nodes $node
        }
        set dummy [expr {[lsort -unique [concat $gate $nodes]] eq [list $gate]}]
        lappend devices [dict create x $x y $y gate $gate nodes $nodes dummy $dummy]
    }
    return $devices
}

proc lesfa::guard::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x_overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y_overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$x_overlap >= 0 && $y_overlap >= 0 && ($x_overlap > 0 || $y_overlap > 0)}
}

# Connected groups of rectangles, as lists of indices into rects. Rectangles
# that meet only at a corner are apart.
proc lesfa::guard::components {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order [list $index [lindex $rects $index 0]]
    }
    set order [lsort -integer -index 1 $order]
    for {set first 0} {$first < $count} {incr first} {
        set a [lindex $order $first 0]
        set a_rect [lindex $rects $a]
        set a_right [lindex $a_rect 2]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $order $second] b b_left
            if {$b_left > $a_right} {
                break
            }
            if {[touch $a_rect [lindex $rects $b]]} {
                set root_a [find_root parent $a]
                set root_b [find_root parent $b]
                if {$root_a != $root_b} {
                    set parent($root_a) $root_b
                }
            }
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [find_root parent $index] $index
    }
    dict values $groups
}

proc lesfa::guard::find_root {parents_name index} {
    upvar 1 $parents_name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

proc lesfa::guard::bounds {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    list $x1 $y1 $x2 $y2
}

proc lesfa::guard::inside {x y rect} {
    lassign $rect x1 y1 x2 y2
    expr {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2}
}

# A grid whose lines are the edges of the given rectangles inside window, with
# each cell marked by the classes that cover it.
proc lesfa::guard::grid {window classes} {
    lassign $window wx1 wy1 wx2 wy2
    set xs [list $wx1 $wx2]
    set ys [list $wy1 $wy2]
    set clipped {}
    dict for {class rects} $classes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set x1 [expr {max($x1, $wx1)}]
            set y1 [expr {max($y1, $wy1)}]
            set x2 [expr {min($x2, $wx2)}]
            set y2 [expr {min($y2, $wy2)}]
            if {$x2 > $x1 && $y2 > $y1} {
                lappend xs $x1 $x2
                lappend ys $y1 $y2
                lappend clipped [list $class $x1 $y1 $x2 $y2]
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set grid [dict create xs $xs ys $ys cover {}]
    set x_index {}
    set y_index {}
    for {set i 0} {$i < [llength $xs]} {incr i} { dict set x_index [lindex $xs $i] $i }
    for {set j 0} {$j < [llength $ys]} {incr j} { dict set y_index [lindex $ys $j] $j }
    set cover {}
    foreach entry $clipped {
        lassign $entry class x1 y1 x2 y2
        set i2 [dict get $x_index $x2]
        set j2 [dict get $y_index $y2]
        for {set i [dict get $x_index $x1]} {$i < $i2} {incr i} {
            for {set j [dict get $y_index $y1]} {$j < $j2} {incr j} {
                dict set cover $i,$j $class 1
            }
        }
    }
    dict set grid cover $cover
    return $grid
}

proc lesfa::guard::cell_at {grid x y} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set i [expr {[lsearch -real -sorted -bisect $xs $x]}]
    set j [expr {[lsearch -real -sorted -bisect $ys $y]}]
    if {$i < 0 || $j < 0 || $i >= [llength $xs] - 1 || $j >= [llength $ys] - 1} {
        error "the point $x $y lies outside the grid"
    }
    list $i $j
}

proc lesfa::guard::covered {grid cell class} {
    dict exists $grid cover [join $cell ,] $class
}

# Cells reached from start without entering a cell of class wall. The result
# also says whether the flood met the window's edge.
proc lesfa::guard::flood {grid start wall} {
    set columns [expr {[llength [dict get $grid xs]] - 1}]
    set rows [expr {[llength [dict get $grid ys]] - 1}]
    set cover [dict get $grid cover]
    set reached [dict create [join $start ,] 1]
    set queue [list $start]
    set edge 0
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                set edge 1
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                    continue
                }
                set key $ni,$nj
                if {[dict exists $reached $key] || [dict exists $cover $key $wall]} {
                    continue
                }
                dict set reached $key 1
                lappend next [list $ni $nj]
            }
        }
        set queue $next
    }
    dict create cells [dict keys $reached] edge $edge
}

proc lesfa::guard::centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc lesfa::guard::position {point scale} {
    lassign $scale numerator denominator
    set um [expr {0.01 * $numerator / $denominator}]
    format "(%.3f, %.3f) um" [expr {[lindex $point 0] * $um}] [expr {[lindex $point 1] * $um}]
}

# The unit and pocket that a finger belongs to, from the instance of the
# tiler's name xm<device>_p<pocket>_u<unit> that holds it, or else from its
# position.
proc lesfa::guard::owner {point instances scale} {
    lassign $point x y
    set best ""
    set best_area ""
    dict for {name box} $instances {
        if {[inside $x $y $box]} {
            lassign $box x1 y1 x2 y2
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$best eq "" || $area < $best_area} {
                set best $name
                set best_area $area
            }
        }
    }
    if {[regexp {^xm(\d+)_p(\d+)_u\d+$} $best -> device pocket]} {
        return [list $best "M$device pocket $pocket"]
    }
    set where [position $point $scale]
    list "the unit at $where" "the pocket at $where"
}

proc lesfa::guard::layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

proc lesfa::guard::widen {box margin} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# Fingers are the connected pieces of the channel layer, and a strip is the
# list of fingers that share one piece of diffusion.
proc lesfa::guard::find_fingers {layers} {
    variable finger_layers
    variable diffusion_layers
    set tagged {}
    foreach layer $diffusion_layers {
        foreach rect [layer_rects $layers $layer] {
            lappend tagged [list $layer $rect]
        }
    }
    set rects [lmap entry $tagged {lindex $entry 1}]
    set fingers {}
    set strips {}
    foreach group [components $rects] {
        set channel {}
        foreach index $group {
            if {[lindex $tagged $index 0] in $finger_layers} {
                lappend channel [lindex $rects $index]
            }
        }
        set strip {}
        foreach finger_group [components $channel] {
            set finger_rects [lmap index $finger_group {lindex $channel $index}]
            lappend strip [llength $fingers]
            lappend fingers [dict create rects $finger_rects box [bounds $finger_rects] device ""]
        }
        if {[llength $strip]} {
            lappend strips $strip
        }
    }
    dict create fingers $fingers strips $strips
}

# Each finger takes the one device that Magic extracted inside it.
proc lesfa::guard::attach_devices {fingers devices} {
    set unplaced 0
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set found ""
        for {set index 0} {$index < [llength $fingers] && $found eq ""} {incr index} {
            foreach rect [dict get [lindex $fingers $index] rects] {
                if {[inside $x $y $rect]} {
                    set found $index
                    break
                }
            }
        }
        if {$found eq "" || [dict get [lindex $fingers $found] device] ne ""} {
            incr unplaced
            continue
        }
        lset fingers $found [dict replace [lindex $fingers $found] device $device]
    }
    set missing [llength [lsearch -all -exact [lmap finger $fingers {dict get $finger device}] ""]]
    if {$unplaced || $missing} {
        error "extraction and geometry disagree: $unplaced devices lie in no finger of their own and $missing fingers have no device"
    }
    return $fingers
}

proc lesfa::guard::dummy_failures {fingers strips instances scale} {
    set failures {}
    foreach strip $strips {
        set vertical 1
        foreach index $strip {
            lassign [dict get [lindex $fingers $index] box] x1 y1 x2 y2
            if {$x2 - $x1 >= $y2 - $y1} {
                set vertical 0
            }
        }
        set axis [expr {$vertical ? 0 : 1}]
        set ends [expr {$vertical ? {left right} : {bottom top}}]
        set order [lsort -real -index 1 [lmap index $strip {
            list $index [lindex [centre [dict get [lindex $fingers $index] box]] $axis]
        }]]
        foreach end $ends index [list [lindex $order 0 0] [lindex $order end 0]] {
            set finger [lindex $fingers $index]
            if {![dict get $finger device dummy]} {
                lassign [owner [centre [dict get $finger box]] $instances $scale] unit pocket
                lappend failures "$unit ($pocket) has no dummy finger at the $end end of its diffusion"
            }
        }
    }
    return $failures
}

# Pockets are the regions free of n-well that hold fingers. Each carries the
# cells of the well grid it covers and the first point of every named pocket
# whose fingers it holds.
proc lesfa::guard::find_pockets {layers fingers instances scale} {
    set everything {}
    dict for {layer rects} $layers {
        lappend everything {*}$rects
    }
    set wells [dict create nwell [layer_rects $layers nwell] dnwell [layer_rects $layers dnwell]]
    set well_grid [grid [widen [bounds $everything] 100] $wells]
    set pocket_of {}
    set pockets {}
    foreach finger $fingers {
        set point [centre [dict get $finger box]]
        set key [join [cell_at $well_grid {*}$point] ,]
        if {![dict exists $pocket_of $key]} {
            set reach [flood $well_grid [split $key ,] nwell]
            foreach reached [dict get $reach cells] {
                dict set pocket_of $reached [llength $pockets]
            }
            lappend pockets [dict create reach $reach fingers {}]
        }
        set number [dict get $pocket_of $key]
        set name [lindex [owner $point $instances $scale] 1]
        set entry [lindex $pockets $number]
        if {![dict exists $entry fingers $name]} {
            dict set entry fingers $name $point
        }
        lset pockets $number $entry
    }
    dict create grid $well_grid pockets $pockets
}

# The n-well around a pocket must close over the deep n-well, and hold one
# pocket only.
proc lesfa::guard::well_failures {well_grid pockets} {
    set failures {}
    foreach pocket $pockets {
        set held [lsort -dictionary [dict keys [dict get $pocket fingers]]]
        set reach [dict get $pocket reach]
        set outside [dict get $reach edge]
        foreach key [dict get $reach cells] {
            if {![covered $well_grid [split $key ,] dnwell]} {
                set outside 1
                break
            }
        }
        if {[llength $held] > 1} {
            lappend failures "the n-well ring between [join $held { and }] is open: one p-well holds them all"
        } elseif {$outside} {
            lappend failures "the n-well ring around [lindex $held 0] is open: its p-well reaches past the deep n-well"
        }
    }
    return $failures
}

# A p+ ring is open when a path from a finger reaches the n-well without
# crossing the tap.
proc lesfa::guard::ring_failures {layers well_grid pockets} {
    variable tap_layers
    set walls [dict create tap [layer_rects $layers $tap_layers] nwell [layer_rects $layers nwell]]
    set xs [dict get $well_grid xs]
    set ys [dict get $well_grid ys]
    set failures {}
    set closed 0
    foreach pocket $pockets {
        set cells [lmap key [dict get $pocket reach cells] {split $key ,}]
        set columns [lmap cell $cells {lindex $cell 0}]
        set rows [lmap cell $cells {lindex $cell 1}]
        set box [list [lindex $xs [tcl::mathfunc::min {*}$columns]] [lindex $ys [tcl::mathfunc::min {*}$rows]] \
            [lindex $xs [expr {[tcl::mathfunc::max {*}$columns] + 1}]] [lindex $ys [expr {[tcl::mathfunc::max {*}$rows] + 1}]]]
        set ring_grid [grid [widen $box 100] $walls]
        dict for {name point} [dict get $pocket fingers] {
            set inner [flood $ring_grid [cell_at $ring_grid {*}$point] tap]
            set open [dict get $inner edge]
            foreach key [dict get $inner cells] {
                if {[covered $ring_grid [split $key ,] nwell]} {
                    set open 1
                    break
                }
            }
            if {$open} {
                lappend failures "the p+ ring of $name is open"
            } else {
                incr closed
            }
        }
    }
    dict create failures $failures closed $closed
}

# Judge a flattened layout from its rectangles per layer, Magic's device list,
# the direct instances with their boxes and the file's scale.
proc lesfa::guard::judge {layers devices instances scale} {
    set found [find_fingers $layers]
    set fingers [dict get $found fingers]
    set strips [dict get $found strips]
    if {[llength $fingers] == 0} {
        return [dict create failures [list "the layout holds no nfet_01v8_lvt finger"]]
    }
    if {[catch {attach_devices $fingers $devices} fingers]} {
        return [dict create failures [list $fingers]]
    }
    set dummies [llength [lsearch -all [lmap finger $fingers {dict get $finger device dummy}] 1]]

    set failures [dummy_failures $fingers $strips $instances $scale]
    set wells [find_pockets $layers $fingers $instances $scale]
    lappend failures {*}[well_failures [dict get $wells grid] [dict get $wells pockets]]
    set rings [ring_failures $layers [dict get $wells grid] [dict get $wells pockets]]
    lappend failures {*}[dict get $rings failures]

    set names {}
    foreach pocket [dict get $wells pockets] {
        lappend names {*}[dict keys [dict get $pocket fingers]]
    }
    dict create failures $failures fingers [llength $fingers] strips [llength $strips] \
        active [expr {[llength $fingers] - $dummies}] dummies $dummies \
        pockets [lsort -dictionary $names] closed_rings [dict get $rings closed]
}
