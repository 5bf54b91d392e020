# Needs the first-cut sizing and the benches; runs twotone100 at tt_27 on
# copies of lesfa_amp with a zero-volt source in the drain of each of M1 to
# M4, with and without RCM, with ideal current sinks, and over a range of R1
# counts with RCM.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set sizing_path designs/lesfa_amp/sizing.tcl
set sizing [lesfa::sizing::load $sizing_path]
set corner [lesfa::limits::corner [lesfa::limits::corners signoff/lesfa_amp.limits.toml] tt_27]
set header [lesfa::ngspice::header sky130A $corner]
set out [file join build studies rcm]

# Each path's product is read from the drain current of M1 and M4, its phase
# against the one that the current's own fundamentals give it.
set saves ".control\nsave i(v.xdut.vprobe1) i(v.xdut.vprobe4)\n.endc\n"
set paths ".control\nfourier \$&spacing i(v.xdut.vprobe1) i(v.xdut.vprobe4)\n"
foreach {path vector} {cs fourier21 cg fourier22} {
    append paths "let ${path}_product_ua = 1e6 * ${vector}\[1\]\[lower\]\n"
    append paths "let ${path}_phase_deg = ${vector}\[2\]\[lower\] - 2 * ${vector}\[2\]\[first\] + ${vector}\[2\]\[second\]\n"
    append paths "let ${path}_phase_deg = ${path}_phase_deg - 360 * floor((${path}_phase_deg + 180) / 360)\n"
    append paths "print ${path}_product_ua ${path}_phase_deg\n"
}
append paths ".endc\n"
set expect {iip3_dbm cs_product_ua cs_phase_deg cg_product_ua cg_phase_deg}

proc job {name sizing rcm sinks} {
    global header saves paths out sizing_path expect
    set netlist [lesfa::stage::netlist $sizing $sizing_path probes 1 rcm $rcm sinks $sinks]
    set deck [lesfa::bench::compose benches/lesfa_amp/twotone100.sp $header "$netlist$saves"]
    set end [string last "\n.end" $deck]
    set deck "[string range $deck 0 $end]$paths.end\n"
    dict create folder [file join $out $name] deck $deck expect $expect
}

set cases {}
lappend cases [list "1 H feeds only" [dict get $sizing r1_units] 0 kit]
lappend cases [list "1 H feeds, RCM" [dict get $sizing r1_units] 1 kit]
lappend cases [list "ideal sinks" [dict get $sizing r1_units] 1 ideal]
foreach count {20 24 28 32 36 40 44 48} {
    lappend cases [list "1 H feeds, RCM" $count 1 kit]
}
set jobs {}
foreach case $cases {
    lassign $case termination count rcm sinks
    lappend jobs [job rcm${rcm}_${sinks}_r1_$count [dict replace $sizing r1_units $count] $rcm $sinks]
}
set results [lesfa::ngspice::run $jobs]
puts [format "%-16s %5s %10s %9s %10s %9s %8s" termination R1 "CS uA" "CS deg" "CG uA" "CG deg" "IIP3"]
foreach case $cases result $results {
    lassign $case termination count
    puts [format "%-16s %5d %10.3f %9.1f %10.3f %9.1f %8.2f" $termination $count \
        [dict get $result cs_product_ua] [dict get $result cs_phase_deg] \
        [dict get $result cg_product_ua] [dict get $result cg_phase_deg] [dict get $result iip3_dbm]]
}
