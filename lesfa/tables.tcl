namespace eval lesfa::tables {
    variable device sky130_fd_pr__nfet_01v8_lvt
    variable lengths {0.15 0.18 0.25 0.35 0.5 1.0}
    variable vgs {0 1.2 0.005}
    variable vds {0.05 1.5 0.05}
    variable quantities {id gm gds cgg vdsat}
    variable columns {l_um vds_v vgs_v id_per_w gm_per_id gds_per_id cgg_per_w vdsat_v}
    variable resistor_volts 0.1
    variable loaded [dict create]
}

proc lesfa::tables::steps {range} {
    lassign $range first last step
    expr {int(round(($last - $first) / $step)) + 1}
}

proc lesfa::tables::grid {range} {
    lassign $range first last step
    set values {}
    for {set index 0} {$index < [steps $range]} {incr index} {
        lappend values [expr {round(($first + $index * $step) * 1e6) / 1e6}]
    }
    return $values
}

# One deck a corner: every length shares the gate and drain sources, and the
# resistor unit is measured at the same corner.
proc lesfa::tables::deck {kit corner finger_um cells} {
    variable device
    variable lengths
    variable vgs
    variable vds
    variable quantities
    variable resistor_volts
    set text "gm/ID and resistor tables at [dict get $corner name]\n"
    append text [lesfa::ngspice::header $kit $corner]
    append text ".include [file join $cells lesfa_res_unit.spice]\n"
    append text "vgs g 0 0\nvds d 0 0\n"
    append text "vres r 0 $resistor_volts\nxres r 0 0 lesfa_res_unit\n"
    set saves {}
    set index 0
    foreach length $lengths {
        incr index
        append text "xl$index d g 0 0 $device w=$finger_um l=$length\n"
        foreach quantity $quantities {
            lappend saves "@m.xl$index.m$device\[$quantity\]"
        }
    }
    append text ".save [join $saves] i(vres)\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "op\nlet unit_ohm = $resistor_volts / abs(i(vres))\nprint unit_ohm\n"
    append text "dc vgs [join $vgs] vds [join $vds]\n"
    set index 0
    foreach length $lengths {
        incr index
        set vectors {}
        foreach quantity $quantities {
            lappend vectors "@m.xl$index.m$device\[$quantity\]"
        }
        append text "wrdata l$index.txt [join $vectors]\n"
    }
    append text ".endc\n.end\n"
}

# Sweep every corner of the limits file and write one table a corner, and the
# resistor unit's value at each corner.
proc lesfa::tables::build {kit limits out finger_um cells} {
    variable lengths
    set corners [lesfa::limits::corners $limits]
    set cells [file normalize $cells]
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create folder [file join $out run [dict get $corner name]] \
            deck [deck $kit $corner $finger_um $cells] expect unit_ohm]
    }
    set results [lesfa::ngspice::run $jobs]
    file mkdir [file join $out nfet_01v8_lvt]
    set resistor "corner unit_ohm\n"
    foreach corner $corners result $results {
        set name [dict get $corner name]
        set folder [file join $out run $name]
        set text "[join $lesfa::tables::columns]\n"
        set index 0
        foreach length $lengths {
            incr index
            append text [convert [file join $folder l$index.txt] $length $finger_um]
        }
        lesfa::write_file [file join $out nfet_01v8_lvt $name.tbl] $text
        append resistor "$name [format %.6g [dict get $result unit_ohm]]\n"
    }
    lesfa::write_file [file join $out res_high_po.tbl] $resistor
    return [llength $corners]
}

# rows of one length, from the raw sweep to per-width and per-current columns
proc lesfa::tables::convert {path length finger_um} {
    variable vgs
    variable vds
    set names [list v-sweep]
    foreach quantity $lesfa::tables::quantities {
        lappend names "*\\\[$quantity\\\]"
    }
    set raw [lesfa::ngspice::read_table $path $names]
    set per_sweep [steps $vgs]
    if {[llength $raw] != $per_sweep * [steps $vds]} {
        error "tables: $path has [llength $raw] rows, not [expr {$per_sweep * [steps $vds]}]"
    }
    set width [expr {$finger_um * 1e-6}]
    set text ""
    set index 0
    foreach drain [grid $vds] {
        foreach row [lrange $raw $index [expr {$index + $per_sweep - 1}]] {
            lassign $row gate id gm gds cgg vdsat
            if {$id <= 0} {
                continue
            }
            append text [format "%s %s %s %.8g %.8g %.8g %.8g %.8g\n" $length $drain \
                [expr {round($gate * 1e6) / 1e6}] [expr {$id / $width}] [expr {$gm / $id}] \
                [expr {$gds / $id}] [expr {$cgg / $width}] $vdsat]
        }
        incr index $per_sweep
    }
    return $text
}

# The table of one corner as a dict by length and drain voltage, each holding
# the columns as lists in rising gate voltage.
proc lesfa::tables::load {folder name} {
    variable loaded
    variable columns
    set path [file normalize [file join $folder nfet_01v8_lvt $name.tbl]]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    set rows [lesfa::ngspice::read_table $path $columns]
    set names [lrange $columns 2 end]
    set table [dict create]
    set key ""
    foreach row $rows {
        set here [lrange $row 0 1]
        if {$here ne $key} {
            if {$key ne ""} {
                dict set table {*}$key $lists
            }
            if {[dict exists $table {*}$here]} {
                error "tables: $path lists length [lindex $here 0] and drain [lindex $here 1] twice"
            }
            set key $here
            set lists [dict create]
        }
        foreach column $names value [lrange $row 2 end] {
            dict lappend lists $column $value
        }
    }
    dict set table {*}$key $lists
    dict set loaded $path $table
    return $table
}

proc lesfa::tables::unit_ohm {folder name} {
    set path [file join $folder res_high_po.tbl]
    set lines [lrange [split [string trim [lesfa::read_file $path "tables: no resistor table $path"]] \n] 1 end]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "tables: $path line cannot be parsed: $line"
        }
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "tables: $path has no corner $name"
}

# Interpolate one column against another along the gate sweep of one length
# and drain voltage. The key must move one way over the part of the sweep
# that is used: gm/ID is taken from its peak upward in gate voltage.
proc lesfa::tables::along {lists key value column} {
    set keys [dict get $lists $key]
    set values [dict get $lists $column]
    set first 0
    if {$key eq "gm_per_id"} {
        set peak [lindex $keys 0]
        set index 0
        foreach item $keys {
            if {$item > $peak} {
                set peak $item
                set first $index
            }
            incr index
        }
    }
    set keys [lrange $keys $first end]
    set values [lrange $values $first end]
    set rising [expr {[lindex $keys end] > [lindex $keys 0]}]
    for {set index 1} {$index < [llength $keys]} {incr index} {
        set low [lindex $keys $index-1]
        set high [lindex $keys $index]
        if {$rising ? $high <= $low : $high >= $low} {
            error "the $key column does not move one way near $low"
        }
        if {($value - $low) * ($value - $high) <= 0} {
            set share [expr {($value - $low) / ($high - $low)}]
            set before [lindex $values $index-1]
            return [expr {$before + $share * ([lindex $values $index] - $before)}]
        }
    }
    error "outside the table: $key = $value lies beyond [lindex $keys 0] to [lindex $keys end]"
}

# Columns at a length of the table, a drain voltage within its range and one
# known column (id_per_w, gm_per_id or vgs_v), interpolated linearly.
proc lesfa::tables::lookup {folder corner length drain key value {wanted {}}} {
    variable columns
    variable vds
    if {$wanted eq ""} {
        set wanted [lrange $columns 2 end]
    }
    set table [load $folder $corner]
    set found ""
    foreach listed [dict keys $table] {
        if {abs($listed - $length) < 1e-9} {
            set found $listed
        }
    }
    if {$found eq ""} {
        error "tables: outside the table: length $length um is not one of [dict keys $table]"
    }
    set drains [lsort -real [dict keys [dict get $table $found]]]
    if {$drain < [lindex $drains 0] - 1e-9 || $drain > [lindex $drains end] + 1e-9} {
        error "tables: outside the table: drain voltage $drain V lies beyond [lindex $drains 0] to [lindex $drains end]"
    }
    set below [lindex $drains 0]
    set above $below
    foreach listed $drains {
        if {$listed <= $drain + 1e-9} {
            set below $listed
        }
        if {$listed >= $drain - 1e-9} {
            set above $listed
            break
        }
    }
    set share [expr {$above == $below ? 0.0 : ($drain - $below) / ($above - $below)}]
    set result [dict create]
    foreach column $wanted {
        if {[catch {
            set low [along [dict get $table $found $below] $key $value $column]
            set high [along [dict get $table $found $above] $key $value $column]
        } message]} {
            error "tables: $corner: $message"
        }
        dict set result $column [expr {$low + $share * ($high - $low)}]
    }
    return $result
}
