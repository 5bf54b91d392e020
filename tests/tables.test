source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]

# one finger of the table's width at a given bias, by a direct .op
proc direct_op {corner_name gate drain length} {
    set corner [lesfa::limits::corner [lesfa::limits::corners [file join $::root signoff lesfa_amp.limits.toml]] $corner_name]
    set device sky130_fd_pr__nfet_01v8_lvt
    set deck "one finger at $corner_name\n[lesfa::ngspice::header sky130A $corner]"
    append deck "vg g 0 $gate\nvd d 0 $drain\nx1 d g 0 0 $device w=3.125 l=$length\n"
    append deck ".save @m.x1.m$device\[gm\] @m.x1.m$device\[id\]\n"
    append deck ".control\nop\nlet id_per_w = @m.x1.m$device\[id\] / 3.125e-6\n"
    append deck "let gm_per_id = @m.x1.m$device\[gm\] / @m.x1.m$device\[id\]\nprint id_per_w gm_per_id\n.endc\n.end\n"
    set job [dict create folder [file join [temporaryDirectory] direct_op] deck $deck expect {id_per_w gm_per_id}]
    lindex [lesfa::ngspice::run [list $job]] 0
}

test tables-against-op {a point between the gate steps agrees with a direct .op within 0.5%} -body {
    set point [lesfa::tables::lookup $tables ss_m40 0.15 0.45 id_per_w 7.3]
    set direct [direct_op ss_m40 [dict get $point vgs_v] 0.45 0.15]
    set errors {}
    foreach column {id_per_w gm_per_id} {
        lappend errors [expr {abs([dict get $point $column] / [dict get $direct $column] - 1.0) < 0.005}]
    }
    set errors
} -result {1 1}

test tables-against-op-between-drains {a drain voltage a fifth of the way between two rows agrees with a direct .op within 0.5%} -body {
    set point [lesfa::tables::lookup $tables tt_27 0.15 0.46 id_per_w 7.3]
    set direct [direct_op tt_27 [dict get $point vgs_v] 0.46 0.15]
    expr {abs([dict get $point id_per_w] / [dict get $direct id_per_w] - 1.0) < 0.005}
} -result 1

test tables-hand-figure {0.75 mA in 75 um at L 0.15 um needs 0.69 V at tt 27 C, within 10 mV} -body {
    set point [lesfa::tables::lookup $tables tt_27 0.15 0.45 id_per_w [expr {0.75e-3 / 75e-6}] vgs_v]
    expr {abs([dict get $point vgs_v] - 0.69) < 0.01}
} -result 1

test tables-drain-between {a drain voltage between two rows lies between their gate voltages} -body {
    set low [dict get [lesfa::tables::lookup $tables tt_27 0.15 0.45 id_per_w 10.0 vgs_v] vgs_v]
    set high [dict get [lesfa::tables::lookup $tables tt_27 0.15 0.50 id_per_w 10.0 vgs_v] vgs_v]
    set middle [dict get [lesfa::tables::lookup $tables tt_27 0.15 0.475 id_per_w 10.0 vgs_v] vgs_v]
    expr {$middle < $low && $middle > $high}
} -result 1

test tables-gm-over-id {a gm/ID lookup returns the current density of that gm/ID} -body {
    set point [lesfa::tables::lookup $tables tt_27 0.15 0.45 gm_per_id 12.0 {id_per_w vgs_v}]
    set back [lesfa::tables::lookup $tables tt_27 0.15 0.45 id_per_w [dict get $point id_per_w] gm_per_id]
    format %.2f [dict get $back gm_per_id]
} -result 12.00

test tables-outside-gm {a gm/ID above the device's peak fails} -body {
    lesfa::tables::lookup $tables tt_27 0.15 0.45 gm_per_id 60.0
} -returnCodes error -match glob -result {tables: tt_27: outside the table: gm_per_id = 60.0 lies beyond *}

test tables-outside-drain {a drain voltage above the sweep fails} -body {
    lesfa::tables::lookup $tables tt_27 0.15 1.55 id_per_w 10.0
} -returnCodes error -match glob -result {tables: outside the table: drain voltage 1.55 V lies beyond 0.05 to 1.5}

test tables-outside-length {a length that was not swept fails} -body {
    lesfa::tables::lookup $tables tt_27 0.2 0.45 id_per_w 10.0
} -returnCodes error -match glob -result {tables: outside the table: length 0.2 um is not one of *}

test tables-missing-corner {a corner without a table fails} -body {
    lesfa::tables::lookup $tables nokit_27 0.15 0.45 id_per_w 10.0
} -returnCodes error -match glob -result {ngspice: no table *nokit_27.tbl}

test tables-resistor-study {the unit at tt 27 C agrees with benches/studies/res_unit.sp within 0.1%} -body {
    set handle [open [file join $root benches studies res_unit.sp]]
    set deck [read $handle]
    close $handle
    set deck [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $deck]
    set job [dict create folder [file join [temporaryDirectory] res_unit] deck $deck expect unit_ohm]
    set study [dict get [lindex [lesfa::ngspice::run [list $job]] 0] unit_ohm]
    expr {abs([lesfa::tables::unit_ohm $tables tt_27] / $study - 1.0) < 0.001}
} -result 1

# A tie keeps the listed order in lsort, which puts ff_m40 first and ss_85
# last even when every corner is swept at one temperature, so the two ends are
# also checked against their neighbours.
test tables-resistor-corners {the unit is highest at ss 85 C and lowest at ff -40 C, each apart from the next} -body {
    set values {}
    foreach corner [lesfa::limits::corners [file join $root signoff lesfa_amp.limits.toml]] {
        lappend values [list [dict get $corner name] [lesfa::tables::unit_ohm $tables [dict get $corner name]]]
    }
    set sorted [lsort -real -index 1 $values]
    list [lindex $sorted 0 0] [lindex $sorted end 0] \
        [expr {[lindex $sorted 0 1] < [lindex $sorted 1 1]}] [expr {[lindex $sorted end-1 1] < [lindex $sorted end 1]}]
} -result {ff_m40 ss_85 1 1}

test tables-resistor-temperatures {the unit of each process rises from -40 C through 27 C to 85 C} -body {
    set orders {}
    foreach process {tt ss ff sf fs} {
        set values {}
        foreach temp {m40 27 85} {
            lappend values [lesfa::tables::unit_ohm $tables ${process}_$temp]
        }
        lassign $values cold room hot
        lappend orders [expr {$cold < $room && $room < $hot}]
    }
    set orders
} -result {1 1 1 1 1}

test tables-deck-temperatures {the deck of each corner is swept at the corner's temperature} -body {
    set temps {}
    foreach corner [lesfa::limits::corners [file join $root signoff lesfa_amp.limits.toml]] {
        set deck [lesfa::tables::deck sky130A $corner 3.125 cells]
        lappend temps [expr {[regexp -all -line {^\.temp } $deck] == 1
            && [regexp -line {^\.temp (\S+)$} $deck -> temp] && $temp == [dict get $corner temp]}]
    }
    set temps
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test tables-resistor-garbled {a resistor table line that is not a corner and a number fails} -body {
    set folder [file join [temporaryDirectory] garbled_resistor]
    file mkdir $folder
    set handle [open [file join $folder res_high_po.tbl] w]
    puts $handle "corner unit_ohm\ntt_27 186 ohm"
    close $handle
    lesfa::tables::unit_ohm $folder tt_27
} -returnCodes error -match glob -result {tables: * line cannot be parsed: tt_27 186 ohm}

test tables-not-monotonic {a gate sweep whose current falls back is refused, not read as outside the table} -body {
    lesfa::tables::along {id_per_w {1.0 2.0 1.5 3.0} vgs_v {0.1 0.2 0.3 0.4}} id_per_w 2.5 vgs_v
} -returnCodes error -result {the id_per_w column does not move one way near 2.0}

test tables-rows-counted {a sweep file with a row missing fails} -body {
    set path [file join [temporaryDirectory] short_sweep.txt]
    set handle [open $path w]
    puts $handle "v-sweep x\[id\] x\[gm\] x\[gds\] x\[cgg\] x\[vdsat\]"
    puts $handle "0 1e-9 1e-8 1e-9 1e-15 0.05"
    close $handle
    lesfa::tables::convert $path 0.15 3.125
} -returnCodes error -match glob -result {tables: * has 1 rows, not 7230}

foreach name {direct_op res_unit garbled_resistor short_sweep.txt} {
    file delete -force [file join [temporaryDirectory] $name]
}
test tables-command-wrong-kit {bin/lesfa tables with a kit that is not there fails} -body {
    exec tclsh bin/lesfa tables -kit nokit -out [file join [temporaryDirectory] nokit_tables]
} -returnCodes error -match glob -result {lesfa: ngspice: no kit nokit under *}

cleanupTests
