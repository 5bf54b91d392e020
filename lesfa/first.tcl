namespace eval lesfa::first {
    variable numbers {
        supply_budget_ma ibias_ua mirror_unit_ua s11_margin_db headroom_mv
        mirror_error_pct cascode_gate_v r3_ohm sink_length_um sink_width_um load_ohm source_ohm
        common_mode_ohm gain_margin_db noise_margin_db
    }
    variable counts {replica_branches pockets largest_units scan_step_units r1_step_units}
    variable lists {zin_ohm headroom_corners objective_corners search_points grid_extension}
    variable extensions {ics_below ics_above r1_below r1_above}
}

proc lesfa::first::targets {path} {
    variable numbers
    variable counts
    variable lists
    variable extensions
    set targets [lesfa::sizing::read_safe $path targets "first cut"]
    if {[catch {dict size $targets}]} {
        error "first cut: $path is not a list of keys and values"
    }
    foreach key [dict keys $targets] {
        if {$key ni [concat $numbers $counts $lists]} {
            error "first cut: $path names an unknown target $key"
        }
    }
    foreach key [concat $numbers $counts $lists] {
        if {![dict exists $targets $key]} {
            error "first cut: $path has no $key"
        }
    }
    foreach key $numbers {
        set value [dict get $targets $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "first cut: $key in $path must be a positive number, not '$value'"
        }
    }
    foreach key $counts {
        set value [dict get $targets $key]
        if {![string is entier -strict $value] || $value < 1} {
            error "first cut: $key in $path must be a whole number of at least 1, not '$value'"
        }
    }
    if {[dict get $targets pockets] % 2} {
        error "first cut: pockets in $path must be even, since the pair array mirrors two rows"
    }
    lassign [dict get $targets zin_ohm] low high
    if {[llength [dict get $targets zin_ohm]] != 2 || ![string is double -strict $low] \
            || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
        error "first cut: zin_ohm in $path must be a low and a high bound"
    }
    set extension [dict get $targets grid_extension]
    if {[catch {dict size $extension}]} {
        error "first cut: grid_extension in $path is not a list of sides and steps"
    }
    foreach side $extensions {
        if {![dict exists $extension $side]} {
            error "first cut: grid_extension in $path has no $side"
        }
    }
    dict for {side steps} $extension {
        if {$side ni $extensions} {
            error "first cut: grid_extension in $path names an unknown side $side"
        }
        if {![string is entier -strict $steps] || $steps < 0} {
            error "first cut: $side of grid_extension in $path must be a whole number of steps, not '$steps'"
        }
    }
    return $targets
}

proc lesfa::first::resistor_facts {path} {
    set text [lesfa::read_file $path "first cut: no resistor unit schematic $path"]
    if {![regexp -nocase -line {^\s*x\S+\s+.*sky130_fd_pr__res_high_po\s+.*w\s*=\s*([0-9.]+)\s+l\s*=\s*([0-9.]+)} $text -> width length]} {
        error "first cut: $path holds no res_high_po with a numeric w and l"
    }
    dict create width_um $width length_um $length
}

proc lesfa::first::round_up {value step} {
    expr {$step * ceil($value / $step - 1e-9)}
}

proc lesfa::first::point {tables corner length drain current width {wanted {vgs_v gm_per_id vdsat_v}}} {
    lesfa::tables::lookup $tables $corner $length $drain id_per_w [expr {$current / ($width * 1e-6)}] $wanted
}

# Bias voltages of a design that do not depend on the corner. The input
# common mode, set by the common-gate sinks, is the least that keeps the
# sinks' headroom. The summing node, set by the cascode gate, sits midway
# between the least that keeps M1 and M4 out of triode and the most that
# leaves room for M5 and above the cascode gate, at every headroom corner.
# Both are read from the headroom at the last guess, since each margin moves
# one for one with the level it depends on.
proc lesfa::first::levels {tables targets design} {
    set margin [expr {[dict get $targets headroom_mv] * 1e-3}]
    set input 0.3
    set summing 0.5
    set settled 0
    for {set pass 1} {$pass <= 6 && !$settled} {incr pass} {
        set before [list $input $summing]
        dict set design input_cm $input
        dict set design summing $summing
        set needed_input 0.0
        set low 0.0
        set high Inf
        foreach {name vdd} [dict get $targets headroom_corners] {
            set room [headroom $tables $targets $design $name $vdd]
            set needed_input [expr {max($needed_input, $input - [dict get $room MB] + $margin)}]
            set low [expr {max($low, $summing - min([dict get $room M1], [dict get $room M4]) + $margin)}]
            set high [expr {min($high, $summing + [dict get $room M5] - $margin, \
                $summing + [dict get $room VC] - [dict get $targets cascode_gate_v])}]
        }
        set input [round_up $needed_input 0.01]
        set summing [expr {0.01 * round(50.0 * ($low + $high))}]
        set settled [expr {[list $input $summing] eq $before}]
    }
    if {$low > $high} {
        error [format "first cut: the headroom budget is broken: the summing node needs %.3f V for M1 and M4 but M5 and the cascode gate allow %.3f V" $low $high]
    }
    if {!$settled} {
        error "first cut: the input common mode and the summing node did not settle in six passes"
    }
    dict create input_cm $input summing $summing summing_low $low summing_high $high
}

# The headroom of every device at one headroom corner, in volts over Vdsat,
# and the room left above the cascode gate.
proc lesfa::first::headroom {tables targets design name vdd} {
    set length [dict get $design length_um]
    set input [dict get $design input_cm]
    set summing [dict get $design summing]
    set sink [point $tables $name [dict get $targets sink_length_um] $input \
        [dict get $design icg] [dict get $targets sink_width_um]]
    set cs_drain [expr {$summing - [dict get $design r1_drop]}]
    set cs [point $tables $name $length $cs_drain [dict get $design ics] [dict get $design width_um]]
    set cg [point $tables $name $length [expr {$summing - $input}] [dict get $design icg] [dict get $design width_um]]
    set cascode [point $tables $name $length [expr {$vdd - $summing}] \
        [expr {[dict get $design ics] + [dict get $design icg]}] [dict get $design cascode_width_um]]
    set gate [expr {$summing + [dict get $cascode vgs_v]}]
    dict create \
        MB [expr {$input - [dict get $sink vdsat_v]}] \
        M1 [expr {$cs_drain - [dict get $cs vdsat_v]}] \
        M4 [expr {$summing - $input - [dict get $cg vdsat_v]}] \
        M5 [expr {$vdd - $summing - [dict get $cascode vdsat_v]}] \
        VC [expr {$vdd - $gate}] \
        cascode_gate $gate
}

# Gm of each path, gain and input impedance at one corner. The drains are
# held by the cascodes, so each device's output conductance adds to gm where
# its source moves: Gm = gm / (1 + (gm + gds) R1) and Zin = R3 + 1/(gm + gds).
# eq. (1) leaves gds out and reads the common-gate Gm 4 to 9% low.
proc lesfa::first::figures {tables targets design name} {
    set length [dict get $design length_um]
    set unit [lesfa::tables::unit_ohm $tables $name]
    set r1 [expr {$unit / [dict get $design r1_units]}]
    set r3 [expr {$unit / [dict get $design r3_units]}]
    set summing [dict get $design summing]
    set cs [point $tables $name $length [expr {$summing - [dict get $design ics] * $r1}] \
        [dict get $design ics] [dict get $design width_um] {gm_per_id gds_per_id}]
    set cg [point $tables $name $length [expr {$summing - [dict get $design input_cm]}] \
        [dict get $design icg] [dict get $design width_um] {gm_per_id gds_per_id}]
    set gm1 [expr {[dict get $cs gm_per_id] * [dict get $design ics]}]
    set gds1 [expr {[dict get $cs gds_per_id] * [dict get $design ics]}]
    set input4 [expr {([dict get $cg gm_per_id] + [dict get $cg gds_per_id]) * [dict get $design icg]}]
    set gm_cs [expr {$gm1 / (1.0 + ($gm1 + $gds1) * $r1)}]
    set gm_cg [lesfa::gm::common_gate $input4 $r3]
    set rcm [expr {[dict get $design rcm_units] * $unit}]
    dict create gm_cs $gm_cs gm_cg $gm_cg \
        gain_db [gain_db $gm_cs $gm_cg [dict get $targets load_ohm] $rcm] \
        zin [expr {$r3 + 1.0 / $input4}] rcm $rcm
}

# Each output's current sees the bench's load across the outputs in
# parallel with the two RCM in series.
proc lesfa::first::gain_db {gm_cs gm_cg load rcm} {
    set differential [expr {1.0 / (1.0 / $load + 1.0 / (2.0 * $rcm))}]
    expr {20.0 * log10(($gm_cs + $gm_cg) / 2.0 * $differential)}
}

proc lesfa::first::match_band {targets s11_max} {
    set source [dict get $targets source_ohm]
    set reflection [expr {10.0 ** (($s11_max - [dict get $targets s11_margin_db]) / 20.0)}]
    lassign [dict get $targets zin_ohm] low high
    list [expr {max($low, $source * (1.0 - $reflection) / (1.0 + $reflection))}] \
        [expr {min($high, $source * (1.0 + $reflection) / (1.0 - $reflection))}]
}

# The first cut. Returns the sizing and the figures that the report prints.
proc lesfa::first::cut {kit targets_path limits tables cells out {runner lesfa::ngspice::run}} {
    set targets [targets $targets_path]
    set cells [file normalize $cells]
    set corners [lesfa::limits::corners $limits]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set gain_min [lesfa::limits::bound $limits gain min]
    set s11_max [lesfa::limits::bound $limits s11 max]
    set unit [lesfa::netlist::unit_facts [file join $cells lesfa_lvt_unit.spice]]
    set resistor [resistor_facts [file join $cells lesfa_res_unit.spice]]
    foreach {name vdd} [dict get $targets headroom_corners] {
        lesfa::limits::corner $corners $name
    }
    foreach name [dict get $targets objective_corners] {
        lesfa::limits::corner $corners $name
    }

    # currents
    set step [expr {[dict get $targets mirror_unit_ua] * 1e-6}]
    set bias [expr {[dict get $targets ibias_ua] * 1e-6 * (1 + [dict get $targets replica_branches])}]
    set budget [expr {[dict get $targets supply_budget_ma] * 1e-3}]
    set signal [expr {$step * floor(($budget - $bias) / 4.0 / $step + 1e-9)}]
    if {$signal < $step} {
        error "first cut: the current budget of [dict get $targets supply_budget_ma] mA leaves no mirror unit for the signal devices"
    }

    # degeneration and common-mode units
    set r3_units [expr {max(1, int(round([lesfa::tables::unit_ohm $tables tt_27] / [dict get $targets r3_ohm])))}]
    set largest [largest_unit $tables $names]
    set rcm_units [expr {int(floor(2.0 * [dict get $targets common_mode_ohm] / $largest))}]
    if {$rcm_units < 1} {
        error "first cut: one resistor unit of $largest ohm already holds the common-mode impedance over [dict get $targets common_mode_ohm] ohm"
    }

    set design [dict create length_um [dict get $unit length_um] ics $signal icg $signal \
        r3_units $r3_units rcm_units $rcm_units r1_units 16 r1_drop 0.0]

    # width from the input match
    lassign [match_band $targets $s11_max] zin_low zin_high
    set unit_width [expr {[dict get $unit fingers] * [dict get $unit width_um]}]
    set fitted [width $tables $targets $design $names [list $zin_low $zin_high] $unit_width]
    set design [dict get $fitted design]
    set refused [dict get $fitted refused]

    # R1 count of the null
    set sizing [sizing $design $resistor $unit $targets {} {} {}]
    set nulls [dict create]
    foreach name [dict get $targets objective_corners] {
        set corner [lesfa::limits::corner $corners $name]
        dict set nulls $name [lesfa::null::find $kit $corner $sizing \
            [core_bias $tables $design $corner] $cells [file join $out null]]
    }
    set middle [null_middle $nulls]
    set centre [expr {int(round($middle))}]
    set r1_grid [r1_axis $centre [dict get $targets search_points r1] [dict get $targets r1_step_units]]
    dict set design r1_units $centre

    # gain and current
    set rows [dict create]
    foreach name $names {
        set row [figures $tables $targets $design $name]
        dict set rows $name $row
        if {[dict get $row gain_db] < $gain_min + [dict get $targets gain_margin_db]} {
            error [format "first cut: the gain budget is broken: %.1f dB at %s, under %.1f dB" \
                [dict get $row gain_db] $name [expr {$gain_min + [dict get $targets gain_margin_db]}]]
        }
    }
    set supply [expr {2 * [dict get $design ics] + 2 * [dict get $design icg] + $bias}]
    if {$supply > $budget + 1e-12} {
        error [format "first cut: the current budget is broken: %.2f mA over %.2f mA" [expr {1e3 * $supply}] [expr {1e3 * $budget}]]
    }

    # ICS axis from the scan of both paths' products
    set base [sizing $design $resistor $unit $targets {} {} {}]
    set scan [scan $kit $limits $targets $tables $design $base [file join $out scan] $runner]
    set crossing [crossing [dict get $scan points]]
    set ics_grid [ics_axis [dict get $crossing ics_ma] [dict get $targets search_points ics] \
        [dict get $targets mirror_unit_ua]]

    # headroom
    set room [room $tables $targets $design $names $ics_grid $r1_grid]
    set over 0
    foreach value $ics_grid {
        if {2e-3 * $value + 2 * [dict get $design icg] + $bias > $budget + 1e-12} {
            incr over
        }
    }
    set sizing [with_scan [sizing $design $resistor $unit $targets $ics_grid $r1_grid $middle] \
        [dict get $scan points] $crossing]
    dict create sizing $sizing \
        rows $rows room $room nulls $nulls supply $supply over_budget $over \
        summing [list [dict get $design summing_low] [dict get $design summing_high]] \
        refused $refused scan $scan \
        match [list $zin_low $zin_high]
}

# The least width, in units a pocket, whose levels keep the headroom budget
# and whose Zin stays within the match band at every corner. Returns the
# design at that width and the reason each narrower width was refused.
proc lesfa::first::width {tables targets design names band unit_width} {
    lassign $band zin_low zin_high
    set refused {}
    for {set units 1} {$units <= [dict get $targets largest_units]} {incr units} {
        set width [expr {[dict get $targets pockets] * $units * $unit_width}]
        dict set design units_per_pocket $units
        dict set design width_um $width
        dict set design cascode_width_um [expr {2 * $width}]
        # a width too small for its current lies outside the table and does not fit
        set fits 1
        set worst ""
        if {[catch {
            set design [dict merge $design [levels $tables $targets $design]]
            set excursions {}
            foreach name $names {
                set zin [dict get [figures $tables $targets $design $name] zin]
                lappend excursions [dict create name $name zin $zin \
                    outside [expr {max($zin_low - $zin, $zin - $zin_high)}]]
            }
            set farthest [lesfa::ngspice::extreme greatest $excursions outside]
            if {[dict get $farthest outside] > 0} {
                set fits 0
                set worst [format "the input match budget is broken: Zin of %.1f ohm at %s, outside %.1f to %.1f ohm" \
                    [dict get $farthest zin] [dict get $farthest name] $zin_low $zin_high]
            }
        } message options]} {
            if {[string match "*outside the table*" $message]} {
                set worst "its bias lies outside the table"
            } elseif {[string match "first cut: the headroom budget is broken: *" $message]} {
                set worst [string range $message [string length "first cut: "] end]
            } else {
                return -options $options $message
            }
            set fits 0
        }
        if {$fits} {
            return [dict create design $design refused $refused]
        }
        lappend refused [format "at %.1f um, %s" $width $worst]
    }
    error "first cut: no width up to [dict get $targets largest_units] units a pocket meets the budgets: [lindex $refused end]"
}

proc lesfa::first::largest_unit {tables names} {
    if {[llength $names] == 0} {
        error "first cut: no corner to take the largest resistor unit from"
    }
    set largest 0.0
    foreach name $names {
        set largest [expr {max($largest, [lesfa::tables::unit_ohm $tables $name])}]
    }
    return $largest
}

# The headroom at every headroom corner with the R1 drop at its largest over
# the search grid, in the highest unit value of any corner, which the width
# loop left out. Returns each corner's headroom.
proc lesfa::first::room {tables targets design names ics_grid r1_grid} {
    dict set design r1_drop [r1_drop $ics_grid $r1_grid [largest_unit $tables $names]]
    set room [dict create]
    foreach {name vdd} [dict get $targets headroom_corners] {
        set here [headroom $tables $targets $design $name $vdd]
        dict set room "$name $vdd" $here
        check_headroom $targets $name $vdd $here
    }
    return $room
}

# The scan's keys of a sizing: its points, the crossing of the products and
# whether they crossed at all.
proc lesfa::first::with_scan {sizing points crossing} {
    dict set sizing search_scan $points
    dict set sizing search_crossing_ma [format %.3f [dict get $crossing ics_ma]]
    dict set sizing search_crossed [dict get $crossing crossed]
}

# Twelve counts of R1 in steps about the first cut's count, the first of them
# at least one unit.
proc lesfa::first::r1_axis {centre count step} {
    set first [expr {max(1, $centre - ($count / 2) * $step)}]
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [expr {$first + $index * $step}]
    }
    return $axis
}

# ICS in whole mirror units about the crossing of the products, none of them
# under one unit.
proc lesfa::first::ics_axis {centre_ma count unit_ua} {
    set unit [expr {$unit_ua * 1e-3}]
    set first [expr {max(1, int(round($centre_ma / $unit - ($count - 1) / 2.0)))}]
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [format %.3f [expr {($first + $index) * $unit}]]
    }
    return $axis
}

# The lowest ICS that holds the gain budget at every corner, in whole mirror
# units, from the tables.
proc lesfa::first::gain_floor {tables targets design names gain_min} {
    set step [expr {[dict get $targets mirror_unit_ua] * 1e-6}]
    set held ""
    for {set units [expr {int(round([dict get $design ics] / $step))}]} {$units >= 1} {incr units -1} {
        set trial [dict replace $design ics [expr {$units * $step}]]
        set holds 1
        foreach name $names {
            if {[catch {figures $tables $targets $trial $name} row] \
                    || [dict get $row gain_db] < $gain_min + [dict get $targets gain_margin_db]} {
                set holds 0
                break
            }
        }
        if {!$holds} {
            break
        }
        set held $units
    }
    if {$held eq ""} {
        error "first cut: no ICS holds the gain budget"
    }
    expr {$held * $step}
}

# The scan that places the ICS axis. twotone100 runs at tt_27 on the stage
# with a zero-volt source in the drains of M1 and M4, from the highest ICS
# that the current budget allows down in steps of scan_step_units mirror
# units to the lowest that holds the gain budget, and smallsig at the same
# points drops those that break the noise budget. Returns each point's ICS
# and both paths' lower products in uA.
proc lesfa::first::scan {kit limits targets tables design base out {runner lesfa::ngspice::run}} {
    set corners [lesfa::limits::corners $limits]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set gain_min [lesfa::limits::bound $limits gain min]
    set nf_max [expr {[lesfa::limits::bound $limits nf max] - [dict get $targets noise_margin_db]}]
    set step [expr {[dict get $targets mirror_unit_ua] * 1e-6}]
    set budget [expr {[dict get $targets supply_budget_ma] * 1e-3}]
    set bias [expr {[dict get $targets ibias_ua] * 1e-6 * (1 + [dict get $targets replica_branches])}]
    set top [expr {$step * floor(($budget - $bias - 2 * [dict get $design icg]) / 2.0 / $step + 1e-9)}]
    set floor [gain_floor $tables $targets [dict replace $design ics $top] $names $gain_min]
    set stride [expr {[dict get $targets scan_step_units] * $step}]
    set currents {}
    for {set value $top} {$value >= $floor - 1e-12} {set value [expr {$value - $stride}]} {
        lappend currents [format %.3f [expr {1e3 * $value}]]
    }
    set corner [lesfa::limits::corner $corners tt_27]
    set header [lesfa::ngspice::header $kit $corner]
    set jobs {}
    foreach current $currents {
        set sizing [dict replace $base ics_ma $current]
        set netlist [lesfa::stage::netlist $sizing "the first cut's scan" probes 1]
        lappend jobs [lesfa::search::stage_job [file join $out ics_$current twotone100] $header $netlist 1]
        set deck [lesfa::bench::compose [file join benches lesfa_amp smallsig.sp] $header $netlist \
            {*lesfa_amp_operating.spice}]
        lappend jobs [dict create folder [file join $out ics_$current smallsig] deck $deck expect nf_db]
    }
    set results [{*}$runner $jobs]
    set points {}
    set noisy {}
    foreach current $currents {two noise} $results {
        if {[dict get $noise nf_db] > $nf_max} {
            lappend noisy $current
            continue
        }
        lappend points [list $current [format %.4f [expr {1e6 * [dict get $two cs_a]}]] \
            [format %.4f [expr {1e6 * [dict get $two cg_a]}]]]
    }
    if {[llength $points] == 0} {
        error "first cut: no ICS of the scan holds the noise budget of $nf_max dB at tt_27"
    }
    dict create points $points noisy $noisy gain_floor_ma [format %.3f [expr {1e3 * $floor}]] \
        top_ma [format %.3f [expr {1e3 * $top}]]
}

# The digest of a scan's decks, named from PDK_ROOT, and of the model files
# of tt_27, which tells whether a scan record still holds for them.
proc lesfa::first::scan_digest {kit limits jobs} {
    package require sha256
    if {![info exists ::env(PDK_ROOT)]} {
        error "first cut: PDK_ROOT is not set, so the scan's decks cannot be named from it"
    }
    set root [file normalize $::env(PDK_ROOT)]
    set texts {}
    foreach job $jobs {
        lappend texts [string map [list $root {$PDK_ROOT}] [dict get $job deck]]
    }
    sha2::sha256 -hex "[sha2::sha256 -hex [join $texts \n]] [lesfa::search::digest [lesfa::search::model_files $kit $limits tt_27]]"
}

proc lesfa::first::run_name {job} {
    file join {*}[lrange [file split [dict get $job folder]] end-1 end]
}

# A runner of the scan that runs its decks and writes their figures to a
# record, so that the scan can be read back without a run.
proc lesfa::first::recording_runner {kit limits path jobs} {
    package require json::write
    json::write indented 1
    set results [lesfa::ngspice::run $jobs]
    set runs {}
    foreach job $jobs result $results {
        set values {}
        dict for {name value} $result {
            lappend values $name [format %.8g $value]
        }
        lappend runs [json::write object run [json::write string [run_name $job]] values [json::write object {*}$values]]
    }
    lesfa::write_file $path "[json::write object command [json::write string "lesfa size --first"] \
        digest [json::write string [scan_digest $kit $limits $jobs]] runs [json::write array {*}$runs]]\n"
    return $results
}

# A runner of the scan that answers from a scan record. The record must hold
# the same decks, run by run, and a figure for every value each run expects.
proc lesfa::first::recorded_runner {kit limits path jobs} {
    set record [lesfa::search::read_json $path "first cut: no scan record $path: run lesfa size --first"]
    foreach key {command digest runs} {
        if {![dict exists $record $key]} {
            error "first cut: the scan record $path has no $key"
        }
    }
    if {[dict get $record digest] ne [scan_digest $kit $limits $jobs]} {
        error "first cut: the scan record $path is stale: its decks or models differ, so run lesfa size --first again"
    }
    set runs [dict get $record runs]
    if {[llength $runs] != [llength $jobs]} {
        error "first cut: the scan record $path holds [llength $runs] runs for [llength $jobs] decks"
    }
    set results {}
    foreach job $jobs run $runs {
        if {![dict exists $run run] || [dict get $run run] ne [run_name $job]} {
            error "first cut: the scan record $path holds no run [run_name $job] in its place"
        }
        set values {}
        foreach name [dict get $job expect] {
            if {![dict exists $run values $name] || ![string is double -strict [dict get $run values $name]]} {
                error "first cut: the run [run_name $job] of $path gives no figure for $name"
            }
            dict set values $name [dict get $run values $name]
        }
        lappend results $values
    }
    return $results
}

# Where the ratio of the common-source product to the common-gate one crosses
# one, interpolated on the logarithm of the ratio between two points of the
# scan, the crossing of highest ICS where there are several. A scan that never
# crosses gives the point whose ratio lies nearest one.
proc lesfa::first::crossing {points} {
    if {[llength $points] == 0} {
        error "first cut: the scan holds no point"
    }
    set sorted [lsort -real -decreasing -index 0 $points]
    set logs {}
    foreach point $sorted {
        lassign $point current cs cg
        if {![string is double -strict $cs] || ![string is double -strict $cg] || $cs <= 0 || $cg <= 0} {
            error "first cut: the scan point at $current mA has a product that is not positive"
        }
        lappend logs [expr {log($cs / $cg)}]
    }
    for {set index 0} {$index < [llength $sorted]} {incr index} {
        set high [lindex $logs $index]
        if {$high == 0.0} {
            return [dict create ics_ma [lindex $sorted $index 0] crossed 1]
        }
        if {$index == [llength $sorted] - 1} {
            break
        }
        set low [lindex $logs [expr {$index + 1}]]
        if {$high * $low < 0} {
            set upper [lindex $sorted $index 0]
            set lower [lindex $sorted [expr {$index + 1}] 0]
            set share [expr {$high / ($high - $low)}]
            return [dict create ics_ma [expr {$upper + $share * ($lower - $upper)}] crossed 1]
        }
    }
    set nearest 0
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        if {abs([lindex $logs $index]) < abs([lindex $logs $nearest])} {
            set nearest $index
        }
    }
    dict create ics_ma [lindex $sorted $nearest 0] crossed 0
}

# The budgets of the first cut at one point of the search grid: the supply
# current, the gain at every corner, and the headroom at every headroom corner
# with the point's R1 drop. Returns the broken budget as a sentence, or
# nothing.
proc lesfa::first::point_budgets {tables targets limits sizing ics_ma r1_units} {
    set corners [lesfa::limits::corners $limits]
    set design [dict create length_um [dict get $sizing length_um] ics [expr {$ics_ma * 1e-3}] \
        icg [expr {[dict get $sizing icg_ma] * 1e-3}] r1_units $r1_units \
        r3_units [dict get $sizing r3_units] rcm_units [dict get $sizing rcm_units] \
        width_um [lesfa::sizing::width $sizing M1] cascode_width_um [lesfa::sizing::width $sizing M5] \
        summing [dict get $sizing summing_node_v] input_cm [dict get $sizing input_cm_v]]
    set bias [expr {[dict get $targets ibias_ua] * 1e-6 * (1 + [dict get $targets replica_branches])}]
    set supply [expr {2 * [dict get $design ics] + 2 * [dict get $design icg] + $bias}]
    if {$supply > [dict get $targets supply_budget_ma] * 1e-3 + 1e-12} {
        return [format "the current budget: %.2f mA over %s mA" [expr {1e3 * $supply}] [dict get $targets supply_budget_ma]]
    }
    set gain_min [lesfa::limits::bound $limits gain min]
    set largest 0.0
    foreach corner $corners {
        set name [dict get $corner name]
        set largest [expr {max($largest, [lesfa::tables::unit_ohm $tables $name])}]
        if {[catch {figures $tables $targets $design $name} row]} {
            return "the tables: $row"
        }
        if {[dict get $row gain_db] < $gain_min + [dict get $targets gain_margin_db]} {
            return [format "the gain budget: %.2f dB at %s" [dict get $row gain_db] $name]
        }
    }
    dict set design r1_drop [expr {[dict get $design ics] * $largest / $r1_units}]
    foreach {name vdd} [dict get $targets headroom_corners] {
        if {[catch {check_headroom $targets $name $vdd [headroom $tables $targets $design $name $vdd]} message]} {
            return [string range $message [string length "first cut: "] end]
        }
    }
    return ""
}

# The objective is the worst corner, so the grid is centred midway between
# the corners' nulls, taking the null of most units where a corner has two.
proc lesfa::first::null_middle {nulls} {
    set found {}
    dict for {name listed} $nulls {
        if {[llength $listed]} {
            lappend found [tcl::mathfunc::max {*}$listed]
        }
    }
    if {[llength $found] == 0} {
        error "first cut: the quasi-static core has no IM3 null at [join [dict keys $nulls] {, }] between 1 and [lindex $lesfa::null::counts end] units of R1"
    }
    expr {([tcl::mathfunc::min {*}$found] + [tcl::mathfunc::max {*}$found]) / 2.0}
}

# The summing node was placed without the R1 drop, which is checked at its
# largest over the search grid, the greatest ICS through the fewest units of
# the highest unit value.
proc lesfa::first::r1_drop {ics_grid r1_grid unit} {
    expr {[tcl::mathfunc::max {*}$ics_grid] * 1e-3 * $unit / [tcl::mathfunc::min {*}$r1_grid]}
}

# Each signal device and sink keeps the headroom budget over Vdsat, and the
# cascode gate stays the budget under VDD, at one headroom corner.
proc lesfa::first::check_headroom {targets name vdd room} {
    set margin [expr {[dict get $targets headroom_mv] * 1e-3}]
    foreach device {MB M1 M4 M5} {
        if {[dict get $room $device] < $margin - 1e-9} {
            error [format "first cut: the headroom budget is broken: %s at %s and %.2f V keeps %.0f mV over Vdsat, under %s mV" \
                $device $name $vdd [expr {1e3 * [dict get $room $device]}] [dict get $targets headroom_mv]]
        }
    }
    if {[dict get $room VC] < [dict get $targets cascode_gate_v] - 1e-9} {
        error [format "first cut: the headroom budget is broken: the cascode gate at %s and %.2f V stands %.0f mV under VDD, under %.0f mV" \
            $name $vdd [expr {1e3 * [dict get $room VC]}] [expr {1e3 * [dict get $targets cascode_gate_v]}]]
    }
}

# M1's VGS is taken at the summing node, since the R1 drop of a few tens of
# mV changes with the count that the null search sweeps.
proc lesfa::first::core_bias {tables design corner} {
    set name [dict get $corner name]
    set length [dict get $design length_um]
    set unit [lesfa::tables::unit_ohm $tables $name]
    set summing [dict get $design summing]
    set cs [point $tables $name $length $summing [dict get $design ics] [dict get $design width_um] vgs_v]
    set cg [point $tables $name $length [expr {$summing - [dict get $design input_cm]}] \
        [dict get $design icg] [dict get $design width_um] vgs_v]
    set cascode [point $tables $name $length [expr {[dict get $corner vdd] - $summing}] \
        [expr {[dict get $design ics] + [dict get $design icg]}] [dict get $design cascode_width_um] vgs_v]
    dict create input_cm [dict get $design input_cm] \
        vgs_cs [dict get $cs vgs_v] ics [dict get $design ics] unit_ohm $unit \
        gate_cg [expr {[dict get $design input_cm] + [dict get $cg vgs_v]}] \
        gate_cascode [expr {$summing + [dict get $cascode vgs_v]}]
}

proc lesfa::first::sizing {design resistor unit targets ics_grid r1_grid null} {
    set pockets [dict get $targets pockets]
    set units [dict get $design units_per_pocket]
    set devices [dict create]
    foreach device {M1 M2 M3 M4} {
        dict set devices $device [list pockets $pockets units_per_pocket $units]
    }
    foreach device {M5 M6} {
        dict set devices $device [list pockets [expr {2 * $pockets}] units_per_pocket $units]
    }
    set sizing [dict create status first_cut length_um [dict get $unit length_um] \
        finger_width_um [dict get $unit width_um] unit_fingers [dict get $unit fingers] \
        devices $devices \
        ics_ma [format %.3f [expr {1e3 * [dict get $design ics]}]] \
        icg_ma [format %.3f [expr {1e3 * [dict get $design icg]}]] \
        ibias_ua [dict get $targets ibias_ua] \
        resistor_width_um [dict get $resistor width_um] resistor_length_um [dict get $resistor length_um] \
        r1_units [dict get $design r1_units] r3_units [dict get $design r3_units] \
        rcm_units [dict get $design rcm_units] \
        input_cm_v [format %.2f [dict get $design input_cm]] \
        summing_node_v [format %.2f [dict get $design summing]]]
    if {[llength $r1_grid]} {
        dict set sizing null_centre_units [format %.1f $null]
        dict set sizing search_ics_ma $ics_grid
        dict set sizing search_r1_units $r1_grid
    }
    return $sizing
}

proc lesfa::first::write {sizing path sources {generator "bin/lesfa size --first"}} {
    set text "# Generated by $generator from [join $sources {, }].\n"
    append text "# Run the generator again rather than edit this file.\n"
    append text "set sizing \{\n"
    foreach {key value} $sizing {
        if {$key eq "devices"} {
            append text "    devices \{\n"
            foreach {device entry} $value {
                append text "        $device \{$entry\}\n"
            }
            append text "    \}\n"
        } else {
            append text [format "    %-18s %s\n" $key [list $value]]
        }
    }
    append text "\}\n"
    lesfa::write_file $path $text
}

proc lesfa::first::report {result} {
    set sizing [dict get $result sizing]
    set text "first cut: M1 to M4 [lesfa::sizing::width $sizing M1] um, M5 and M6 [lesfa::sizing::width $sizing M5] um at L [dict get $sizing length_um] um\n"
    append text "first cut: ICS [dict get $sizing ics_ma] mA, ICG [dict get $sizing icg_ma] mA, supply [format %.2f [expr {1e3 * [dict get $result supply]}]] mA\n"
    append text "first cut: R3 [dict get $sizing r3_units] units, RCM [dict get $sizing rcm_units] units in series, input common mode [dict get $sizing input_cm_v] V\n"
    append text [format "first cut: summing node %s V, midway between %.3f and %.3f V\n" [dict get $sizing summing_node_v] {*}[dict get $result summing]]
    append text [format "first cut: Zin kept within %.1f to %.1f ohm\n" {*}[dict get $result match]]
    foreach reason [dict get $result refused] {
        append text "first cut: M1 to M4 refused $reason\n"
    }
    append text [format "%-8s %10s %10s %9s %9s %9s\n" corner "Gm cs mS" "Gm cg mS" "gain dB" "Zin ohm" "RCM ohm"]
    dict for {name row} [dict get $result rows] {
        append text [format "%-8s %10.2f %10.2f %9.2f %9.1f %9.0f\n" $name [expr {1e3 * [dict get $row gm_cs]}] \
            [expr {1e3 * [dict get $row gm_cg]}] [dict get $row gain_db] [dict get $row zin] [dict get $row rcm]]
    }
    append text [format "%-8s %5s %6s %6s %6s %6s %10s %6s\n" headroom VDD "MB mV" "M1 mV" "M4 mV" "M5 mV" "VDD-VC mV" "VC V"]
    dict for {name row} [dict get $result room] {
        append text [format "%-8s %5s %6.0f %6.0f %6.0f %6.0f %10.0f %6.3f\n" {*}$name \
            [expr {1e3 * [dict get $row MB]}] [expr {1e3 * [dict get $row M1]}] [expr {1e3 * [dict get $row M4]}] \
            [expr {1e3 * [dict get $row M5]}] [expr {1e3 * [dict get $row VC]}] [dict get $row cascode_gate]]
    }
    dict for {name found} [dict get $result nulls] {
        set shown {}
        foreach null $found {
            lappend shown [format %.1f $null]
        }
        if {[llength $shown]} {
            append text "first cut: quasi-static IM3 null at $name: [join $shown {, }] units of R1\n"
        } else {
            append text "first cut: quasi-static IM3 null at $name: none between [lindex $lesfa::null::counts 0] and [lindex $lesfa::null::counts end] units of R1\n"
        }
    }
    append text "first cut: search grid ICS [join [dict get $sizing search_ics_ma] { }] mA ([dict get $result over_budget] over the current budget)\n"
    append text "first cut: search grid R1 [join [dict get $sizing search_r1_units] { }] units, centred on [dict get $sizing null_centre_units]\n"
}
