set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set limits signoff/lesfa_amp.limits.toml
set sizing_path designs/lesfa_amp/sizing.tcl
set sizing [lesfa::sizing::load $sizing_path]
set netlist [lesfa::stage::netlist $sizing $sizing_path]
set out [file join build studies gate_resistance]

# The gate resistance of M1 and M2 in ohm, each drawn as one resistor in
# series with the device's gate. The hand figure is the poly of the fingers,
# contacted at one end, with the gate contacts, from the sheet and contact
# resistances of the Magic technology file. The extracted figure is the two
# pockets of the route table in parallel, read from signoff's rc extraction of
# lesfa_pair_array, so make must have run first.
set fingers [expr {[lesfa::sizing::units $sizing M1] * [dict get $sizing unit_fingers]}]
set squares [expr {[dict get $sizing finger_width_um] / [dict get $sizing length_um]}]
set poly_ohm_per_square 48.2
set contact_ohm 152.0
set contacts_per_unit 3
set poly_ohm [expr {$poly_ohm_per_square * $squares / 3.0 / $fingers}]
set contact_total_ohm [expr {$contact_ohm / ($contacts_per_unit * [lesfa::sizing::units $sizing M1])}]
set rows [lesfa::wiring::measure lesfa_pair_array {*}[lesfa::wiring::signoff_files lesfa_pair_array]]
set conductance {M1 0.0 M2 0.0}
foreach row $rows {
    set device [dict get $row device]
    if {[dict get $row kind] eq "G" && $device in {M1 M2}} {
        dict set conductance $device [expr {[dict get $conductance $device] + 1.0 / [dict get $row ohm]}]
    }
}
# the larger of the two halves
set extracted_ohm [expr {1.0 / min([dict get $conductance M1], [dict get $conductance M2])}]
set cases [dict create none "" hand [expr {$poly_ohm + $contact_total_ohm}] extracted $extracted_ohm]

proc with_gate_resistor {text ohm} {
    foreach index {1 2} {
        set count [regexp -all -line "^xm$index \\S+ G$index " $text]
        if {$count != 1} {
            error "gate_resistance: the netlist holds $count lines of xm$index on G$index, not one"
        }
        regsub -line "^(xm$index \\S+) G$index " $text "\\1 G${index}_FINGERS " text
        regsub -line "^(\\.ends lesfa_amp)$" $text "rgate$index G$index G${index}_FINGERS $ohm\n\\1" text
    }
    return $text
}

set jobs {}
set names {}
foreach corner [lesfa::limits::corners $limits] {
    dict for {case ohm} $cases {
        # A zero-ohm element hangs ngspice, so the case without a gate resistor keeps the netlist as it is.
        set text $netlist
        if {$ohm ne ""} {
            set text [with_gate_resistor $netlist [format %.3f $ohm]]
        }
        set deck [lesfa::bench::compose benches/lesfa_amp/smallsig.sp [lesfa::ngspice::header sky130A $corner] $text]
        lappend jobs [dict create folder [file join $out [dict get $corner name] $case] deck $deck expect {nf_db gain_db}]
        lappend names [list [dict get $corner name] $case]
    }
}
set results [lesfa::ngspice::run $jobs]

puts [format "gate resistance of M1 and M2: hand %.1f ohm (poly %.1f, contacts %.1f), extracted %.1f ohm" \
    [dict get $cases hand] $poly_ohm $contact_total_ohm [dict get $cases extracted]]
puts [format "%-8s %10s %10s %10s %12s" corner "NF none" "NF hand" "NF extr." "gain change"]
set table {}
foreach name $names result $results {
    lassign $name corner case
    dict set table $corner $case $result
}
set bound [lesfa::limits::bound $limits nf max]
set worst {}
dict for {corner row} $table {
    set nf [lmap case {none hand extracted} {dict get $row $case nf_db}]
    set change [expr {[dict get $row extracted gain_db] - [dict get $row none gain_db]}]
    puts [format "%-8s %10.2f %10.2f %10.2f %+12.3f" $corner {*}$nf $change]
    lappend worst [dict create corner $corner nf_db [lindex $nf 2]]
}
set worst [lesfa::ngspice::extreme greatest $worst nf_db]
puts [format "gate_resistance: worst NF with the extracted gate resistance %.2f dB at %s, limit %.1f dB" \
    [dict get $worst nf_db] [dict get $worst corner] $bound]
