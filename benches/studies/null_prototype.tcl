# needs the tables of `make tables`
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set tables [file join build tables]
set corner [lesfa::limits::corner [lesfa::limits::corners signoff/lesfa_amp.limits.toml] tt_27]

# the workshop prototype of design review finding 20, with ideal bias
set sizing [lesfa::sizing::load designs/lesfa_amp/sizing.tcl]
foreach device {M1 M2 M3 M4} {
    dict set sizing devices $device {pockets 2 units_per_pocket 3}
}
foreach device {M5 M6} {
    dict set sizing devices $device {pockets 4 units_per_pocket 3}
}
dict set sizing ics_ma 0.75
dict set sizing icg_ma 0.75
dict set sizing r3_units 9
set gate_cg 0.99
set gate_cascode 1.2

# The prototype set VB_CG and VC, so the pins and the summing node sit where
# the tables put them for 0.75 mA in 75 um.
set unit [lesfa::tables::unit_ohm $tables tt_27]
set summing [expr {$gate_cascode - [dict get [lesfa::tables::lookup $tables tt_27 0.15 0.9 id_per_w 10.0 vgs_v] vgs_v]}]
# M4's VGS is read at a drain of the summing node less 0.3 V, the pins'
# level to within a few tens of mV.
set pins [expr {$gate_cg - [dict get [lesfa::tables::lookup $tables tt_27 0.15 [expr {$summing - 0.3}] id_per_w 10.0 vgs_v] vgs_v]}]
set vgs_cs [dict get [lesfa::tables::lookup $tables tt_27 0.15 $summing id_per_w 10.0 vgs_v] vgs_v]
set bias [dict create input_cm $pins vgs_cs $vgs_cs ics 0.75e-3 unit_ohm $unit \
    gate_cg $gate_cg gate_cascode $gate_cascode]
puts [format "summing_node_v = %.3f" $summing]
puts [format "input_cm_v = %.3f" $pins]

foreach rcm_units {4 5} {
    dict set sizing rcm_units $rcm_units
    set nulls [lesfa::null::find sky130A $corner $sizing $bias [file normalize cells] \
        [file join build studies null_prototype rcm_$rcm_units]]
    puts [format "rcm_%d_ohm = %.0f" $rcm_units [expr {$rcm_units * $unit}]]
    foreach null $nulls {
        puts [format "null_rcm_%d_units = %.1f" $rcm_units $null]
    }
}
