namespace eval lesfa::stage {
    variable ports {INP INN OUTP OUTN IBIAS VDD VSS}
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8_lvt
    variable bias {
        sink_device        sky130_fd_pr__nfet_01v8_lvt
        reference_device   sky130_fd_pr__nfet_01v8
        sink_length_um     0.5
        sink_width_um      100
        reference_width_um 6.67
        reference_fingers  48
        pmos_width_um      8
        pmos_length_um     4
        pmos_fingers       24
        cs_replica_fingers 2
        cg_replica_fingers 1
        vc_replica_fingers 1
        sink_replica_fingers 1
        coupling_units     4
        coupling_side_um   25
        rb_width_um        0.35
        rb_length_um       44
        shift_width_um     0.35
        shift_length_um    10
        shift_sink_um      0.56
        level_width_um     0.69
        level_head_ohm     409.3
        level_ohm_per_um   460.7
        level_length_add   0.247
        cascode_offset_v   0.04
        input_offset_v     0.015
    }
}

# The bias generator copies each signal device with a replica of a few
# fingers at the device's current density. Every replica branch is fed by a
# PMOS mirror whose reference leg carries IBIAS, so one finger of the mirror
# gives IBIAS / pmos_fingers. Returns the PMOS fingers of a branch.
proc lesfa::stage::branch {sizing current fingers replicas} {
    variable bias
    set per_finger [expr {[dict get $sizing ibias_ua] * 1e-3 / [dict get $bias pmos_fingers]}]
    set branch [expr {$current * $replicas / double($fingers)}]
    expr {max(1, int(round($branch / $per_finger)))}
}

proc lesfa::stage::device_fingers {sizing device} {
    expr {[lesfa::sizing::units $sizing $device] * [dict get $sizing unit_fingers]}
}

# Length of a res_high_po level resistor of width level_width_um that drops
# the given voltage at the given current, from the kit's typical head and
# sheet figures at that width.
proc lesfa::stage::level_length {volts current_ma} {
    variable bias
    set ohm [expr {$volts / ($current_ma * 1e-3)}]
    set length [expr {($ohm - [dict get $bias level_head_ohm]) / [dict get $bias level_ohm_per_um] \
        - [dict get $bias level_length_add]}]
    if {$length < 1.0} {
        error "stage: a level of $volts V at $current_ma mA needs a resistor shorter than 1 um"
    }
    format %.2f $length
}

# Units in series from one node to another; the tail gives each unit's body
# node and device.
proc lesfa::stage::chain {name from to count tail} {
    set text ""
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${name}_$index"}]
        append text "x${name}_u$index $node $next $tail\n"
        set node $next
    }
    return $text
}

# The facts of the bias generator that the netlist and the docs share.
proc lesfa::stage::facts {sizing} {
    variable bias
    set ibias [expr {[dict get $sizing ibias_ua] * 1e-3}]
    set ics [dict get $sizing ics_ma]
    set icg [dict get $sizing icg_ma]
    set finger_ma [expr {$ibias / [dict get $bias pmos_fingers]}]
    # The common-gate replicas and the sinks follow M4, so that a change of
    # M3 alone leaves the bias generator as it is.
    set f1 [device_fingers $sizing M1]
    set f3 [device_fingers $sizing M4]
    set cg_fingers [branch $sizing $icg $f3 [dict get $bias cg_replica_fingers]]
    set cascode_fingers [branch $sizing [expr {$ics + $icg}] [device_fingers $sizing M5] \
        [dict get $bias vc_replica_fingers]]
    set cs_fingers [branch $sizing $ics $f1 [dict get $bias cs_replica_fingers]]
    set sink_fingers [branch $sizing $icg $f3 [dict get $bias sink_replica_fingers]]
    # the sink unit is the reference of the sinks at the replica's current
    set sink_units [expr {$f3 / double([dict get $bias sink_replica_fingers])}]
    if {abs($sink_units - round($sink_units)) > 1e-9} {
        error "stage: M4's $f3 fingers are no whole number of sink replicas"
    }
    set sink_units [expr {int(round($sink_units))}]
    set shift_ma [expr {$ibias * [dict get $bias shift_sink_um] / [dict get $bias reference_width_um]}]
    set shift_fingers [expr {max(1, int(round($shift_ma / $finger_ma)))}]
    set replica_ratio [expr {$f1 / double([dict get $bias cs_replica_fingers])}]
    # The common-gate replica's cascode carries ICG's share while M5 carries
    # ICS + ICG, so its fingers grow as ICS falls under ICG, which keeps M3R
    # over its headroom at ff 85 C. The common-source one keeps twice its
    # replica's fingers, which holds M1 nearest its ratio.
    set share_cg [expr {2.0 * $icg / ($ics + $icg)}]
    dict create sink_units $sink_units \
        cg_cascode_fingers [expr {max(1, int(round(2 * [dict get $bias cg_replica_fingers] * $share_cg)))}] \
        sink_unit_um [format %.2f [expr {[dict get $bias sink_width_um] / double($sink_units)}]] \
        cg_fingers $cg_fingers cascode_fingers $cascode_fingers \
        cs_fingers [expr {$cs_fingers + $shift_fingers}] sink_fingers $sink_fingers \
        r1_replica_units [expr {max(1, int(round([dict get $sizing r1_units] / $replica_ratio)))}] \
        input_level_um [level_length [expr {[dict get $sizing input_cm_v] + [dict get $bias input_offset_v]}] \
            [expr {$cg_fingers * $finger_ma}]] \
        summing_level_um [level_length [expr {[dict get $sizing summing_node_v] - [dict get $bias cascode_offset_v]}] \
            [expr {$cascode_fingers * $finger_ma}]] \
        bias_ma [expr {2 * $ibias + ($cg_fingers + $cascode_fingers + $cs_fingers + $shift_fingers + $sink_fingers) * $finger_ma}]
}

# The entries of CC and RB in bias, with those that a study replaces.
proc lesfa::stage::coupling {replacements} {
    variable bias
    set keys {coupling_units coupling_side_um rb_width_um rb_length_um}
    if {[catch {dict size $replacements}]} {
        error "stage: the coupling option is no dict: $replacements"
    }
    set entries [dict create]
    foreach key $keys {
        dict set entries $key [dict get $bias $key]
    }
    dict for {key value} $replacements {
        if {$key ni $keys} {
            error "stage: the coupling option has no entry $key, only [join $keys {, }]"
        }
        if {![string is double -strict $value] || $value <= 0
                || ($key eq "coupling_units" && ![string is entier -strict $value])} {
            error "stage: the coupling option's $key is no positive [expr {$key eq "coupling_units" ? "count" : "number"}]: $value"
        }
        dict set entries $key $value
    }
    return $entries
}

# One kit device standing for count equal devices in parallel. The kit
# scales its mismatch by mult, so a group of count fingers draws the spread
# of count fingers, and one instance simulates far faster than count.
proc lesfa::stage::group {name count nodes device parameters} {
    if {$count == 1} {
        return "$name $nodes $device $parameters\n"
    }
    return "$name $nodes $device $parameters m=$count mult=$count\n"
}

# The whole stage, or with common_gate "removed" the stage whose M3 and M4
# deliver their current to VDD instead of the summing nodes. Options for
# studies: probes puts a zero-volt source in the drain of each of M1 to M4,
# rcm 0 leaves out the common-mode resistors, sinks ideal draws ICG from
# the common-gate sources through ideal current sources and coupling
# replaces entries of CC and RB in bias. None is ever signed off.
proc lesfa::stage::netlist {sizing source args} {
    variable ports
    variable nfet
    variable pfet
    variable bias
    set options [dict merge {name lesfa_amp common_gate kept probes 0 rcm 1 sinks kit coupling {}} $args]
    set coupling [coupling [dict get $options coupling]]
    set facts [facts $sizing]
    set lvt "L=[dict get $sizing length_um] W=[dict get $sizing finger_width_um]"
    set pmos "L=[dict get $bias pmos_length_um] W=[dict get $bias pmos_width_um]"
    set sink_device [dict get $bias sink_device]
    set sink "L=[dict get $bias sink_length_um] W=[dict get $facts sink_unit_um]"
    set reference "L=[dict get $bias sink_length_um] W=[dict get $bias reference_width_um]"
    set unit "w=[dict get $sizing resistor_width_um] l=[dict get $sizing resistor_length_um]"
    set name [dict get $options name]
    set drains {1 A 2 B 3 B 4 A}
    if {[dict get $options common_gate] eq "removed"} {
        set drains {1 A 2 B 3 VDD 4 VDD}
    }
    set text "* $name, generated by lesfa/netlist.tcl from $source\n"
    append text ".subckt $name [join $ports]\n"

    # signal devices
    foreach {index gate base} {1 G1 S1 2 G2 S2 3 VBCG S3 4 VBCG S4} {
        set drain [dict get $drains $index]
        if {[dict get $options probes]} {
            append text "vprobe$index $drain D$index 0\n"
            set drain D$index
        }
        append text [group xm$index [device_fingers $sizing M$index] "$drain $gate $base $base" $nfet $lvt]
    }
    append text [group xm5 [device_fingers $sizing M5] "OUTN VC A A" $nfet $lvt]
    append text [group xm6 [device_fingers $sizing M6] "OUTP VC B B" $nfet $lvt]

    # degeneration
    set res sky130_fd_pr__res_high_po
    append text [group xr1 [dict get $sizing r1_units] "S1 VSS VSS" $res $unit]
    append text [group xr2 [dict get $sizing r1_units] "S2 VSS VSS" $res $unit]
    append text [group xr3 [dict get $sizing r3_units] "S3 INP VSS" $res $unit]
    append text [group xr4 [dict get $sizing r3_units] "S4 INN VSS" $res $unit]

    # common-gate sinks
    if {[dict get $options sinks] eq "ideal"} {
        append text "ib3 S3 VSS [dict get $sizing icg_ma]m\nib4 S4 VSS [dict get $sizing icg_ma]m\n"
    } else {
        append text [group xmb3 [dict get $facts sink_units] "S3 NS VSS VSS" $sink_device $sink]
        append text [group xmb4 [dict get $facts sink_units] "S4 NS VSS VSS" $sink_device $sink]
    }

    # coupling to the common-source gates
    set side [dict get $coupling coupling_side_um]
    set mim sky130_fd_pr__cap_mim_m3_1
    append text [group xcc1 [dict get $coupling coupling_units] "G1 INP" $mim "w=$side l=$side"]
    append text [group xcc2 [dict get $coupling coupling_units] "G2 INN" $mim "w=$side l=$side"]
    set rb "sky130_fd_pr__res_xhigh_po w=[dict get $coupling rb_width_um] l=[dict get $coupling rb_length_um]"
    append text "xrb1 VBCS G1 VSS $rb\nxrb2 VBCS G2 VSS $rb\n"

    # output common mode
    if {[dict get $options rcm]} {
        append text [chain rcmp OUTP VDD [dict get $sizing rcm_units] "VSS $res $unit"]
        append text [chain rcmn OUTN VDD [dict get $sizing rcm_units] "VSS $res $unit"]
    }

    # reference and PMOS mirror
    # The reference sits under a wide diode, and the PMOS leg is an exact
    # copy of that stack, which needs no start-up.
    set wide [dict get $bias reference_fingers]
    set reference_device [dict get $bias reference_device]
    append text "xmref ND IBIAS VSS VSS $reference_device $reference\n"
    append text [group xmc0 $wide "IBIAS IBIAS ND ND" $nfet $lvt]
    append text "xmnp NDP IBIAS VSS VSS $reference_device $reference\n"
    append text [group xmcp $wide "PG IBIAS NDP NDP" $nfet $lvt]
    append text [group xmp0 [dict get $bias pmos_fingers] "PG PG VDD VDD" $pfet $pmos]

    # Each cascode replica has about twice the fingers of the replica under
    # it, so that at its low Vds it stands at the Vgs of the cascode it
    # copies.
    set cg [dict get $bias cg_replica_fingers]
    set cs [dict get $bias cs_replica_fingers]
    set sinks [dict get $bias sink_replica_fingers]

    # common-gate bias
    append text [group xmpcg [dict get $facts cg_fingers] "VBCG PG VDD VDD" $pfet $pmos]
    append text [group xm5cg [dict get $facts cg_cascode_fingers] "VBCG VC AY AY" $nfet $lvt]
    append text [group xm3r $cg "AY VBCG SR SR" $nfet $lvt]
    set level "$res w=[dict get $bias level_width_um]"
    append text "xrlevel_cg SR VSS VSS $level l=[dict get $facts input_level_um]\n"

    # sinks' reference, its drain at the sinks' Vds under an M3 replica
    append text [group xmps [dict get $facts sink_fingers] "NS PG VDD VDD" $pfet $pmos]
    append text [group xm3s $sinks "NS VBCG DS DS" $nfet $lvt]
    append text "xmrefs DS NS VSS VSS $sink_device $sink\n"

    # cascode gate
    append text [group xmpc [dict get $facts cascode_fingers] "VC PG VDD VDD" $pfet $pmos]
    append text [group xm5r [dict get $bias vc_replica_fingers] "VC VC AR AR" $nfet $lvt]
    append text "xrlevel_c AR VSS VSS $level l=[dict get $facts summing_level_um]\n"

    # common-source bias
    # The replica's cascode drain is lifted by a resistor that a small sink
    # draws on, so that the cascode stays saturated at the fast corners. The
    # PMOS leg carries that sink's current as well.
    append text [group xmpcs [dict get $facts cs_fingers] "XC PG VDD VDD" $pfet $pmos]
    append text [group xm5cs [expr {2 * $cs}] "XC VC AX AX" $nfet $lvt]
    append text [group xm1r $cs "AX VBCS S1R S1R" $nfet $lvt]
    append text [group xr1r [dict get $facts r1_replica_units] "S1R VSS VSS" $res $unit]
    append text "xrshift XC VBCS VSS sky130_fd_pr__res_xhigh_po w=[dict get $bias shift_width_um] l=[dict get $bias shift_length_um]\n"
    append text "xmshift VBCS IBIAS VSS VSS $reference_device L=[dict get $bias sink_length_um] W=[dict get $bias shift_sink_um]\n"
    append text ".ends $name\n"
}

# Every device of the stage by its print name and its kit device's path
# under the bench's xdut.
proc lesfa::stage::devices {} {
    variable nfet
    variable pfet
    variable bias
    set sink [dict get $bias sink_device]
    set reference [dict get $bias reference_device]
    set devices {}
    foreach index {1 2 3 4 5 6} {
        lappend devices m$index xm$index.m$nfet
    }
    lappend devices mb3 xmb3.m$sink mb4 xmb4.m$sink mref xmref.m$reference mc0 xmc0.m$nfet \
        mnp xmnp.m$reference mcp xmcp.m$nfet mp0 xmp0.m$pfet mpcg xmpcg.m$pfet \
        m5cg xm5cg.m$nfet m3r xm3r.m$nfet mps xmps.m$pfet m3s xm3s.m$nfet mrefs xmrefs.m$sink \
        mpc xmpc.m$pfet m5r xm5r.m$nfet \
        mpcs xmpcs.m$pfet m5cs xm5cs.m$nfet m1r xm1r.m$nfet mshift xmshift.m$reference
}

# The plan's budgets on smallsig's operating point at each corner: every
# device's Vds - Vdsat at least headroom_mv and every signal current within
# mirror_error_pct of its ratio to IBIAS. Reads the run log of each corner
# in a folder of corner folders, as signoff leaves them. Returns one row per
# corner, with the tightest device and the farthest current.
proc lesfa::stage::budgets {folder corners} {
    set names {}
    foreach {name path} [devices] {
        lappend names headroom_${name}_mv
    }
    foreach index {1 2 3 4} {
        lappend names ratio_error_m${index}_pct
    }
    set rows {}
    foreach corner $corners {
        set figures [lesfa::ngspice::read_log [file join $folder $corner run.log] $names]
        set room {}
        foreach {name path} [devices] {
            lappend room [dict create device [string toupper $name] value [dict get $figures headroom_${name}_mv]]
        }
        set errors {}
        foreach index {1 2 3 4} {
            lappend errors [dict create device M$index value [dict get $figures ratio_error_m${index}_pct]]
        }
        lappend rows [dict create corner $corner tightest [lesfa::ngspice::extreme least $room value] \
            farthest [lesfa::bench::farthest $errors value]]
    }
    return $rows
}

# Rows that break a budget, each as a sentence.
proc lesfa::stage::breaches {rows headroom_mv error_pct} {
    set breaches {}
    foreach row $rows {
        set tightest [dict get $row tightest]
        set farthest [dict get $row farthest]
        if {[dict get $tightest value] < $headroom_mv} {
            lappend breaches [format "%s keeps %.1f mV over Vdsat at %s, under %s mV" [dict get $tightest device] \
                [dict get $tightest value] [dict get $row corner] $headroom_mv]
        }
        if {abs([dict get $farthest value]) > $error_pct} {
            lappend breaches [format "%s stands %+.2f%% off its ratio to IBIAS at %s, beyond %s%%" [dict get $farthest device] \
                [dict get $farthest value] [dict get $row corner] $error_pct]
        }
    }
    return $breaches
}

# The operating point that smallsig prints: every device's Vds - Vdsat, the
# least of them, VDD - VC, the input common mode and each signal current over
# IBIAS.
proc lesfa::stage::operating {sizing source} {
    variable nfet
    variable pfet
    variable bias
    set devices [devices]
    set text "* operating point of lesfa_amp, generated by lesfa/netlist.tcl from $source\n"
    append text ".control\nop\n"
    append text "let input_cm_v = (v(inp) + v(inn)) / 2\nlet vdd_minus_vc_mv = 1e3 * (v(vdd) - v(xdut.vc))\n"
    append text "print input_cm_v vdd_minus_vc_mv\n"
    set first 1
    foreach {name path} $devices {
        append text "let headroom_${name}_mv = 1e3 * (abs(@m.xdut.$path\[vds\]) - abs(@m.xdut.$path\[vdsat\]))\n"
        append text "print headroom_${name}_mv\n"
        if {$first} {
            append text "let headroom_least_mv = headroom_${name}_mv\n"
            set first 0
        } else {
            append text "if headroom_${name}_mv < headroom_least_mv\n  let headroom_least_mv = headroom_${name}_mv\nend\n"
        }
    }
    append text "print headroom_least_mv\n"
    set ibias [format %g [expr {[dict get $sizing ibias_ua] * 1e-6}]]
    # The multiplied kit device reports the current of all its fingers.
    foreach index {1 2 3 4} key {ics_ma ics_ma icg_ma icg_ma} {
        set planned [expr {[dict get $sizing $key] * 1e-3 / $ibias}]
        append text "let ratio_m$index = @m.xdut.xm$index.m$nfet\[id\] / $ibias\n"
        append text "let ratio_error_m${index}_pct = 100 * (ratio_m$index / $planned - 1)\n"
        append text "print ratio_m$index ratio_error_m${index}_pct\n"
    }
    append text ".endc\n"
}
