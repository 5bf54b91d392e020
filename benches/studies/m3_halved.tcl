# Runs twotone100 on the schematic at every corner of the limits file, once
# on the committed sizing and once on a copy with tests/faults/m3_halved.patch
# applied, and tells whether any corner of the patched copy falls below the
# limit of spec:iip3_100.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set limits signoff/lesfa_amp.limits.toml
set out [file normalize [file join build studies m3_halved]]
set copy [file join $out copy]
file delete -force $copy
file mkdir [file join $copy designs lesfa_amp]
file copy designs/lesfa_amp/sizing.tcl [file join $copy designs lesfa_amp sizing.tcl]
exec patch -s -p1 -d $copy < [file join tests faults m3_halved.patch]

set sizings [dict create nominal designs/lesfa_amp/sizing.tcl \
    halved [file join $copy designs lesfa_amp sizing.tcl]]
set jobs {}
set names {}
foreach corner [lesfa::limits::corners $limits] {
    set header [lesfa::ngspice::header sky130A $corner]
    dict for {variant path} $sizings {
        set netlist [lesfa::stage::netlist [lesfa::sizing::load $path] $path]
        lappend jobs [dict create folder [file join $out $variant [dict get $corner name]] \
            deck [lesfa::bench::compose benches/lesfa_amp/twotone100.sp $header $netlist] expect iip3_dbm]
    }
    lappend names [dict get $corner name]
}
set results [lesfa::ngspice::run $jobs]
set limit [lesfa::limits::bound $limits iip3_100 min]
set below {}
puts [format "%-8s %12s %12s %10s" corner "nominal dBm" "halved dBm" "change dB"]
for {set index 0} {$index < [llength $names]} {incr index} {
    set name [lindex $names $index]
    set nominal [dict get [lindex $results [expr {2 * $index}]] iip3_dbm]
    set halved [dict get [lindex $results [expr {2 * $index + 1}]] iip3_dbm]
    puts [format "%-8s %12.2f %12.2f %10.2f" $name $nominal $halved [expr {$halved - $nominal}]]
    if {$halved < $limit} {
        lappend below $name
    }
}
if {[llength $below]} {
    puts "m3_halved: the patched copy falls below $limit dBm at [join $below {, }]"
} else {
    puts "m3_halved: no corner of the patched copy falls below $limit dBm"
}
