# The figures of this study stand in doc/stage.rst, section Coupling time
# constant.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set limits signoff/lesfa_amp.limits.toml
set sizing_path designs/lesfa_amp/sizing.tcl
set sizing [dict replace [lesfa::sizing::load $sizing_path] ics_ma 0.350 r1_units 35]
set known [lesfa::limits::corners $limits]
set out [file join build studies coupling]
file delete -force $out
file mkdir [file join $out netlists] [file join $out decks]

# RB is the lever, since CC also divides the signal at the gate against Cgs.
# A length keeps the 10 MHz cancellation while its IIP3 there stays within
# kept_db of that of the stage's own RB at every corner.
set lengths {9 18 29 44}
set kept_db 1.0
set reference [dict get [lesfa::stage::coupling {}] rb_length_um]
if {$reference ni $lengths} {
    error "coupling: the stage's RB of $reference um is not among the lengths $lengths"
}
set floor_corners {tt_27 ss_m40}
set ten_corners {tt_27 ss_m40 ff_85}
# settling, step and reltol of twotone100 while the lengths are compared
set compared {1 20 1e-6}
set ten_settings {7 200 1e-6}
set settled_us 6
# settling, step and reltol tried at the length that settles soonest
set trials {{1.5 20 1e-6} {2 40 1e-6} {2 20 1e-5} {2.5 50 1e-6} {3 50 1e-6}}
set limit -30.0

proc header {name} {
    global known
    lesfa::ngspice::header sky130A [lesfa::limits::corner $known $name]
}

proc netlist {length} {
    global sizing sizing_path out
    set path [file join $out netlists rb_$length.spice]
    lesfa::write_file $path [lesfa::stage::netlist $sizing $sizing_path coupling [list rb_length_um $length]]
    return $path
}

# A deck of the benches with its own settling time, step and reltol, written
# whole so that the floor changes them from there.
proc deck {bench settings} {
    global out
    lassign $settings settle step reltol
    set text [lesfa::bench::expand [file join benches lesfa_amp $bench.sp] {}]
    foreach {pattern value} [list {settle=[0-9.]+u} settle=${settle}u {step=[0-9.]+p} step=${step}p \
            {reltol=\S+} reltol=$reltol] {
        if {[regsub -all $pattern $text $value text] != 1} {
            error "coupling: $bench does not set $pattern once"
        }
    }
    set path [file join $out decks ${bench}_${settle}u_${step}p_$reltol.sp]
    lesfa::write_file $path $text
    return $path
}

# RB x CC as the stage writes them, from the -3 dB frequency of the high pass
proc rc_job {length corner} {
    global sizing sizing_path out
    set text [lesfa::stage::netlist $sizing $sizing_path coupling [list rb_length_um $length]]
    set cards [join [regexp -all -inline -line {^x(?:cc1|rb1) .*$} $text] \n]
    set deck "rb x cc\n[header $corner]\n.subckt coupling INP G1 VBCS VSS\n$cards\n.ends\n"
    append deck "vin in 0 dc 0 ac 1\nxc in g 0 0 coupling\n.control\nac dec 400 1k 100meg\n"
    append deck "let gain = abs(v(g))\nmeas ac corner_hz when gain=0.70710678\n"
    append deck "let tau_us = 1e6 / (2 * pi * corner_hz)\nprint tau_us\n.endc\n.end\n"
    dict create folder [file join $out rc rb_$length $corner] deck $deck expect tau_us
}

proc twotone_job {folder bench_deck netlist corner} {
    set deck [lesfa::bench::compose $bench_deck [header $corner] ".include [file normalize $netlist]\n"]
    dict create folder $folder deck $deck expect {im3_lower_v im3_upper_v iip3_dbm}
}

proc floor_jobs {deck netlist folder} {
    global limits floor_corners
    set jobs [lesfa::bench::floor_jobs sky130A $limits $deck $netlist $folder $floor_corners]
    lmap job $jobs {dict set job expect [concat [dict get $job expect] iip3_dbm]}
}

# coarse, fine and long runs of each corner in order, as lesfa::bench::floor takes them
proc floor_rows {results} {
    global floor_corners
    set rows {}
    foreach corner $floor_corners {
        set results [lassign $results coarse fine long]
        set numerical [lesfa::bench::compare $coarse $fine]
        set settling [lesfa::bench::compare $coarse $long]
        lappend rows $corner [dict create floor_db [dict get $numerical floor_db] \
            settling_db [dict get $settling floor_db] settling_v [dict get $settling change_v] \
            smallest_v [dict get $numerical smallest_v]]
    }
    return $rows
}

proc take {count} {
    upvar results results
    set taken [lrange $results 0 [expr {$count - 1}]]
    set results [lrange $results $count end]
    return $taken
}

# the lengths
set jobs {}
set ten_deck [deck twotone10 $ten_settings]
set compared_deck [deck twotone100 $compared]
set settled_deck [deck twotone100 [lreplace $compared 0 0 $settled_us]]
foreach length $lengths {
    set netlist [netlist $length]
    foreach corner $ten_corners {
        lappend jobs [rc_job $length $corner]
    }
    foreach corner $ten_corners {
        lappend jobs [twotone_job [file join $out ten rb_$length $corner] $ten_deck $netlist $corner]
    }
    lappend jobs [twotone_job [file join $out settled rb_$length] $settled_deck $netlist tt_27]
    lappend jobs {*}[floor_jobs $compared_deck $netlist [file join $out floor rb_$length]]
}
set trial_count [expr {[llength $trials] * 3 * [llength $floor_corners]}]
puts "coupling: [llength $jobs] runs for the lengths and $trial_count for the deck settings"
set start [clock seconds]
set results [lesfa::ngspice::run $jobs]

set table {}
foreach length $lengths {
    set row [dict create length $length]
    foreach corner $ten_corners result [take [llength $ten_corners]] {
        dict set row tau $corner [dict get $result tau_us]
    }
    foreach corner $ten_corners result [take [llength $ten_corners]] {
        dict set row ten $corner [dict get $result iip3_dbm]
    }
    dict set row settled [lindex [take 1] 0]
    dict set row floor [floor_rows [take [expr {3 * [llength $floor_corners]}]]]
    lappend table $row
}

puts [format "lesfa_amp at ICS %.3f mA and %d units of R1; twotone100 floor at %s us, %s ps, reltol %s" \
    [dict get $sizing ics_ma] [dict get $sizing r1_units] {*}$compared]
puts [format "%-6s %20s %23s %21s %13s %13s %13s" "RB um" "RB x CC us tt ss ff" "IIP3 10 MHz dBm tt ss ff" \
    "100 MHz uV, dBm tt" "floor dB" "settling dB" "settling uV"]
foreach row $table {
    set settled [dict get $row settled]
    set floor [dict get $row floor]
    puts [format "%-6s %6.3f %6.3f %6.3f  %7.2f %7.2f %7.2f  %6.2f %6.2f %6.2f  %6.1f %6.1f  %6.1f %6.1f  %6.3f %6.3f" \
        [dict get $row length] {*}[lmap corner $ten_corners {dict get $row tau $corner}] \
        {*}[lmap corner $ten_corners {dict get $row ten $corner}] \
        [expr {1e6 * [dict get $settled im3_lower_v]}] [expr {1e6 * [dict get $settled im3_upper_v]}] \
        [dict get $settled iip3_dbm] \
        {*}[lmap corner $floor_corners {dict get $floor $corner floor_db}] \
        {*}[lmap corner $floor_corners {dict get $floor $corner settling_db}] \
        {*}[lmap corner $floor_corners {expr {1e6 * [dict get $floor $corner settling_v]}}]]
}

# lengths that keep the 10 MHz cancellation
foreach row $table {
    if {[dict get $row length] == $reference} {
        set held [dict get $row ten]
    }
}
set candidates {}
foreach row [lsort -decreasing -real -index 1 $table] {
    set gap 0.0
    foreach corner $ten_corners {
        set gap [expr {max($gap, abs([dict get $row ten $corner] - [dict get $held $corner]))}]
    }
    if {$gap <= $kept_db} {
        set change 0.0
        dict for {corner figures} [dict get $row floor] {
            set change [expr {max($change, [dict get $figures settling_v])}]
        }
        lappend candidates [dict create length [dict get $row length] change $change gap $gap \
            iip3 [dict get $row settled iip3_dbm]]
    }
}

# The settling is taken in uV, since the least product, which the dB figure
# is taken against, moves with RB x CC at a fixed point.
set soonest [lesfa::ngspice::extreme least $candidates change]
puts [format "coupling: RB of %s um settles soonest, %.3f uV of settling change at most, with the 10 MHz IIP3 within %.2f dB of RB of %s um" \
    [dict get $soonest length] [expr {1e6 * [dict get $soonest change]}] [dict get $soonest gap] $reference]

# The stage takes the best 100 MHz IIP3, and the longest RB on a tie, since
# that IIP3 is the objective and the decks can be given the settling time.
set best [lesfa::ngspice::extreme greatest $candidates iip3]
puts [format "coupling: the stage takes RB of %s um, whose 100 MHz IIP3 of %+.2f dBm is the best of the lengths that keep the 10 MHz IIP3 within %.1f dB of RB of %s um" \
    [dict get $best length] [dict get $best iip3] $kept_db $reference]

# deck settings at the length that settles soonest
set length [dict get $soonest length]
set netlist [netlist $length]
set jobs {}
foreach trial $trials {
    lappend jobs {*}[floor_jobs [deck twotone100 $trial] $netlist [file join $out trials [join $trial _]]]
}
set results [lesfa::ngspice::run $jobs]
foreach row $table {
    if {[dict get $row length] == $length} {
        set rows [list [concat $compared [dict get $row floor]]]
    }
}
foreach trial $trials {
    lappend rows [concat $trial [floor_rows [take [expr {3 * [llength $floor_corners]}]]]]
}
puts [format "%-10s %7s %7s %14s %14s %14s" settle step reltol "least uV tt ss" "floor dB tt ss" "settling dB tt ss"]
foreach row $rows {
    set figures [lrange $row 3 end]
    set worst [expr {max([dict get $figures tt_27 floor_db], [dict get $figures ss_m40 floor_db], \
        [dict get $figures tt_27 settling_db], [dict get $figures ss_m40 settling_db])}]
    puts [format "%-10s %7s %7s %7.2f %6.2f %7.1f %6.1f %7.1f %6.1f  %s" "[lindex $row 0] us" "[lindex $row 1] ps" \
        [lindex $row 2] [expr {1e6 * [dict get $figures tt_27 smallest_v]}] [expr {1e6 * [dict get $figures ss_m40 smallest_v]}] \
        [dict get $figures tt_27 floor_db] [dict get $figures ss_m40 floor_db] \
        [dict get $figures tt_27 settling_db] [dict get $figures ss_m40 settling_db] \
        [expr {$worst <= $limit ? "within" : "over"}]]
}
puts "coupling: [expr {[llength $lengths] * (2 * [llength $ten_corners] + 1 + 3 * [llength $floor_corners]) + $trial_count}] runs in [expr {[clock seconds] - $start}] s"
