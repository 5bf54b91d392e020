namespace eval lesfa::wiring {
    variable limit_ohm 0.05
    variable pairs {{M1 M2} {M3 M4}}
    variable kinds {D G S}
    variable model sky130_fd_pr__nfet_01v8_lvt
    # A spice node name holds no space, so this name meets no node of a netlist.
    variable joined "pocket terminals"
}

# The port node carries the bare net name, and every other node of the net
# begins with it and two underscores.
proc lesfa::wiring::net {node} {
    set at [string first __ $node]
    expr {$at < 0 ? $node : [string range $node 0 $at-1]}
}

# The node as Magic's res.ext names it, without the net name and the dot.
proc lesfa::wiring::local_name {node} {
    set at [string first __ $node]
    expr {$at < 0 ? $node : [string range $node $at+2 end]}
}

# The rc netlist, the res.ext beside it and the tiled layout that a make run
# leaves for a cell, in the order that measure takes them.
proc lesfa::wiring::signoff_files {cell} {
    set run [file join build signoff lesfa_amp]
    list [file join $run netlists $cell.spice] [file join $run cells $cell rc flat.res.ext] \
        [file join build layout $cell.mag]
}

# Devices and the wire resistors of each net, from the flat rc netlist.
proc lesfa::wiring::read_netlist {path cell} {
    variable model
    set text [lesfa::read_file $path "wiring: no netlist $path"]
    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    set devices {}
    set nets [dict create]
    set state before
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$state eq "before" && $first eq ".subckt" && [lindex $words 1] eq $cell} {
            set state inside
            continue
        }
        if {$state eq "after" && $first eq ".end" && [llength $words] == 1} {
            continue
        }
        if {$state eq "inside"} {
            if {$first eq ".ends" && [lrange $words 1 end] in [list {} $cell]} {
                set state after
                continue
            }
            switch -glob -- $first {
                r* {
                    lassign $words name one two ohm
                    # inf and nan pass string is double, and are refused with the comparison
                    if {[llength $words] != 4 || ![string is double -strict $ohm] || !($ohm > 0 && $ohm < Inf)} {
                        error "wiring: $path line $number is a resistor that cannot be read: $line"
                    }
                    if {[net $one] ne [net $two]} {
                        error "wiring: $path line $number joins nets [net $one] and [net $two]: $line"
                    }
                    dict lappend nets [net $one] [list $one $two $ohm]
                    continue
                }
                x* {
                    if {[llength $words] >= 6 && [lindex $words 5] eq $model
                            && [lsearch -not -regexp [lrange $words 6 end] {^\w+=\S+$}] < 0} {
                        lappend devices [dict create name [lindex $words 0] nodes [lrange $words 1 4]]
                        continue
                    }
                }
                c* {
                    if {[llength $words] == 4} {
                        continue
                    }
                }
            }
        }
        error "wiring: $path line $number cannot be read: $line"
    }
    if {$state ne "after"} {
        error "wiring: $path holds no complete subcircuit $cell"
    }
    dict create devices $devices nets $nets
}

# Device centres in file units, keyed by model, gate, body and the two
# diffusion nodes in sorted order, and the unit in um.
proc lesfa::wiring::read_positions {path} {
    set text [lesfa::read_file $path "wiring: no res.ext $path"]
    set unit ""
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        regexp {^\S+} $line keyword
        switch -- $keyword {
            rnode - resist {
                continue
            }
            scale {
                # the third number is the length unit in 1e-8 um
                if {$unit eq "" && [regexp {^scale \S+ \S+ (\S+)$} $line -> length]
                        && [string is double -strict $length] && $length > 0} {
                    set unit [expr {$length / 1e8}]
                    continue
                }
            }
            device {
                # the substrate node comes first, then the gate and the two diffusion nodes
                if {[regexp {^device \S+ (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> model x1 y1 x2 y2 rest]} {
                    set names [lmap {quoted name} [regexp -all -inline {"([^"]*)"} $rest] {string map {. ""} $name}]
                    if {[llength $names] == 4} {
                        lassign $names body gate one two
                        dict lappend devices [list $model $gate $body {*}[lsort [list $one $two]]] \
                            [list $number [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
                        continue
                    }
                }
            }
        }
        error "wiring: $path line $number cannot be read: $line"
    }
    if {$unit eq ""} {
        error "wiring: $path has no scale line"
    }
    dict create unit $unit devices $devices
}

# Pocket boxes in um from the lesfa_pockets property that the tiler writes.
proc lesfa::wiring::read_pockets {path} {
    set text [lesfa::read_file $path "wiring: no layout $path"]
    set section ""
    set values ""
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section eq "properties" && [regexp {^string lesfa_pockets(.*)$} $line -> values]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "wiring: $path has no lesfa_pockets property"
    }
    set words [regexp -all -inline {\S+} $values]
    set garbled "wiring: $path has a lesfa_pockets property that cannot be read: [string trim $values]"
    if {[llength $words] == 0 || [llength $words] % 6} {
        error $garbled
    }
    set pockets {}
    set seen [dict create]
    foreach {device pocket x1 y1 x2 y2} $words {
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value] || !(abs($value) < Inf)} {
                error $garbled
            }
        }
        if {![string is integer -strict $pocket] || $pocket < 1 || $x2 <= $x1 || $y2 <= $y1
                || [dict exists $seen $device $pocket]} {
            error $garbled
        }
        dict set seen $device $pocket 1
        lappend pockets [dict create device $device pocket $pocket box [list $x1 $y1 $x2 $y2]]
    }
    return $pockets
}

# The device of a finger and its terminal node of each kind, or an empty
# dict for a shorted dummy. Magic writes drain and source in either order.
proc lesfa::wiring::finger {device} {
    set name [dict get $device name]
    lassign [dict get $device nodes] drain gate source
    if {[llength [lsort -unique [list [net $drain] [net $gate] [net $source]]]] == 1} {
        return {}
    }
    if {![regexp {^G(\d+)$} [net $gate] -> index]} {
        error "wiring: $name has its gate on [net $gate], which is no device's gate net"
    }
    set terminals [dict create G $gate]
    foreach node [list $drain $source] {
        switch -- [net $node] D$index - S$index {
            dict set terminals [string index [net $node] 0] $node
        }
    }
    if {![dict exists $terminals D] || ![dict exists $terminals S]} {
        error "wiring: $name has its gate on G$index but its diffusion on [net $drain] and [net $source]"
    }
    dict create device M$index terminals $terminals
}

proc lesfa::wiring::locate {name device x y pockets} {
    set holders {}
    foreach pocket $pockets {
        lassign [dict get $pocket box] x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            lappend holders $pocket
        }
    }
    set place [format "%s of %s at (%.3f, %.3f) um" $name $device $x $y]
    set named [lmap holder $holders {string cat "pocket " [dict get $holder pocket] " of " [dict get $holder device]}]
    if {[llength $holders] == 0} {
        error "wiring: $place lies in no pocket"
    }
    if {[llength $holders] > 1} {
        error "wiring: $place lies in [llength $holders] pockets: [join $named {, }]"
    }
    if {[dict get [lindex $holders 0] device] ne $device} {
        error "wiring: $place lies in [lindex $named 0]"
    }
    dict get [lindex $holders 0] pocket
}

# Two-point resistance between the port node and the given terminals, joined
# into one node, by star-mesh elimination of every other node, fewest
# neighbours first.
proc lesfa::wiring::resistance {resistors port terminals place} {
    variable joined
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor one two
        if {$one ne $two} {
            dict lappend links $one $two
            dict lappend links $two $one
        }
    }
    if {![dict exists $links $port]} {
        error "wiring: the network of $port has no port node $port"
    }
    # nodes reached from the port
    set reached [dict create $port {}]
    set front [list $port]
    while {[llength $front]} {
        set next {}
        foreach node $front {
            foreach neighbour [dict get $links $node] {
                if {![dict exists $reached $neighbour]} {
                    dict set reached $neighbour {}
                    lappend next $neighbour
                }
            }
        }
        set front $next
    }
    set open {}
    foreach terminal $terminals {
        if {![dict exists $reached $terminal]} {
            lappend open $terminal
        }
    }
    if {[llength $open] == [llength $terminals]} {
        error "wiring: the network of $port does not connect port $port to $place"
    }
    if {[llength $open]} {
        error "wiring: the network of $port does not connect port $port to [join $open {, }] in $place"
    }
    # conductances of the reached part with the terminals joined
    set joint [dict create]
    foreach terminal $terminals {
        dict set joint $terminal {}
    }
    set inner [dict create]
    foreach resistor $resistors {
        lassign $resistor one two ohm
        if {![dict exists $reached $one]} {
            continue
        }
        foreach end {one two} {
            if {[dict exists $joint [set $end]]} {
                set $end $joined
            } elseif {[set $end] ne $port} {
                dict set inner [set $end] {}
            }
        }
        if {$one ne $two} {
            add graph $one $two [expr {1.0 / $ohm}]
        }
    }
    foreach node [dict keys $inner] {
        set degree($node) [dict size $graph($node)]
        dict set bucket($degree($node)) $node {}
    }
    set low 0
    for {set left [dict size $inner]} {$left > 0} {incr left -1} {
        while {![info exists bucket($low)] || [dict size $bucket($low)] == 0} {
            incr low
        }
        dict for {node -} $bucket($low) break
        dict unset bucket($low) $node
        set neighbours $graph($node)
        unset graph($node) degree($node)
        set total 0.0
        dict for {neighbour conductance} $neighbours {
            set total [expr {$total + $conductance}]
            dict unset graph($neighbour) $node
        }
        set others [dict keys $neighbours]
        set count [llength $others]
        for {set first 0} {$first < $count} {incr first} {
            set one [lindex $others $first]
            set share [expr {[dict get $neighbours $one] / $total}]
            for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
                set two [lindex $others $second]
                add graph $one $two [expr {$share * [dict get $neighbours $two]}]
            }
        }
        foreach neighbour $others {
            if {[info exists degree($neighbour)] && [dict size $graph($neighbour)] != $degree($neighbour)} {
                dict unset bucket($degree($neighbour)) $neighbour
                set degree($neighbour) [dict size $graph($neighbour)]
                dict set bucket($degree($neighbour)) $neighbour {}
                set low [expr {min($low, $degree($neighbour))}]
            }
        }
    }
    expr {1.0 / [dict get $graph($port) $joined]}
}

proc lesfa::wiring::add {graph_name one two conductance} {
    upvar 1 $graph_name graph
    foreach {from to} [list $one $two $two $one] {
        if {[info exists graph($from)] && [dict exists $graph($from) $to]} {
            dict set graph($from) $to [expr {[dict get $graph($from) $to] + $conductance}]
        } else {
            dict set graph($from) $to $conductance
        }
    }
}

# R(port, pocket) of each device, kind and pocket.
proc lesfa::wiring::measure {cell netlist_path positions_path layout_path} {
    variable kinds
    variable model
    set netlist [read_netlist $netlist_path $cell]
    set positions [read_positions $positions_path]
    set pockets [read_pockets $layout_path]
    set unit [dict get $positions unit]
    # terminals of the real fingers by device, pocket and kind
    set members [dict create]
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        lassign [lmap node [dict get $device nodes] {local_name $node}] drain gate source body
        set key [list $model $gate $body {*}[lsort [list $drain $source]]]
        set matches [expr {[dict exists $positions devices $key] ? [dict get $positions devices $key] : {}}]
        if {[llength $matches] == 0} {
            error "wiring: $name of $netlist_path matches no device line of $positions_path"
        }
        if {[llength $matches] > 1} {
            set numbers [join [lmap match $matches {lindex $match 0}] {, }]
            error "wiring: $name of $netlist_path matches [llength $matches] device lines of $positions_path, lines $numbers"
        }
        set finger [finger $device]
        if {[dict size $finger] == 0} {
            continue
        }
        lassign [lindex $matches 0] number x y
        set pocket [locate $name [dict get $finger device] [expr {$x * $unit}] [expr {$y * $unit}] $pockets]
        dict for {kind node} [dict get $finger terminals] {
            dict lappend members [list [dict get $finger device] $pocket $kind] $node
        }
    }
    set devices {}
    foreach pocket $pockets {
        set device [dict get $pocket device]
        if {![dict exists $members [list $device [dict get $pocket pocket] G]]} {
            error "wiring: pocket [dict get $pocket pocket] of $device holds no finger"
        }
        dict lappend devices $device [dict get $pocket pocket]
    }
    set nets [dict get $netlist nets]
    set rows {}
    foreach device [lsort -dictionary [dict keys $devices]] {
        set index [string range $device 1 end]
        foreach kind $kinds {
            set port $kind$index
            set resistors [expr {[dict exists $nets $port] ? [dict get $nets $port] : {}}]
            foreach pocket [lsort -integer [dict get $devices $device]] {
                set ohm [resistance $resistors $port [dict get $members [list $device $pocket $kind]] \
                    "pocket $pocket of $device"]
                lappend rows [dict create device $device kind $kind pocket $pocket ohm $ohm]
            }
        }
    }
    return $rows
}

# Pocket k of one half against pocket k of the other, first half less second.
proc lesfa::wiring::compare {rows} {
    variable pairs
    variable kinds
    set ohms [dict create]
    foreach row $rows {
        dict set ohms [dict get $row device] [dict get $row kind] [dict get $row pocket] [dict get $row ohm]
    }
    set differences {}
    foreach pair $pairs {
        lassign $pair first second
        foreach kind $kinds {
            set held {}
            foreach half $pair {
                set pockets [expr {[dict exists $ohms $half $kind] ? [dict keys [dict get $ohms $half $kind]] : {}}]
                lappend held [lsort -integer $pockets]
            }
            if {[lindex $held 0] eq {} && [lindex $held 1] eq {}} {
                error "wiring: neither $first nor $second has a $kind figure"
            }
            if {[lindex $held 0] ne [lindex $held 1]} {
                lassign [lmap list $held {expr {[llength $list] ? "pockets [join $list {, }]" : "none"}}] one two
                error "wiring: the $kind figures of $first are at $one but those of $second at $two"
            }
            foreach pocket [lindex $held 0] {
                set one [dict get $ohms $first $kind $pocket]
                set two [dict get $ohms $second $kind $pocket]
                lappend differences [dict create first $first second $second kind $kind pocket $pocket \
                    first_ohm $one second_ohm $two difference [expr {$one - $two}]]
            }
        }
    }
    return $differences
}

proc lesfa::wiring::judge {differences} {
    variable limit_ohm
    set sized [lmap row $differences {dict replace $row size [expr {abs([dict get $row difference])}]}]
    set worst [lesfa::ngspice::extreme greatest $sized size]
    set verdict [expr {[dict get $worst size] <= $limit_ohm ? "pass" : "fail"}]
    dict create verdict $verdict worst $worst limit $limit_ohm
}

proc lesfa::wiring::table {rows} {
    set text [format "%-6s %-4s %6s %12s\n" device kind pocket ohm]
    foreach row $rows {
        append text [format "%-6s %-4s %6d %12.3f\n" [dict get $row device] [dict get $row kind] \
            [dict get $row pocket] [dict get $row ohm]]
    }
    return $text
}

proc lesfa::wiring::pair_table {differences} {
    set text [format "%-6s %-4s %6s %12s %12s %14s\n" pair kind pocket "first ohm" "second ohm" "difference ohm"]
    foreach row $differences {
        append text [format "%-6s %-4s %6d %12.3f %12.3f %+14.4f\n" [dict get $row first]/[dict get $row second] \
            [dict get $row kind] [dict get $row pocket] [dict get $row first_ohm] [dict get $row second_ohm] \
            [dict get $row difference]]
    }
    return $text
}
