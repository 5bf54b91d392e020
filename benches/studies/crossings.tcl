# Runs smallsig on the stage's schematic at the crossings of the ranges that
# the limits file's corners leave out: slow and cold and fast and hot at the
# low supply, and the passives against the transistors. Needs make netlist.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set limits signoff/lesfa_amp.limits.toml
set sizing_path designs/lesfa_amp/sizing.tcl
set sizing [lesfa::sizing::load $sizing_path]
set netlist [lesfa::stage::netlist $sizing $sizing_path]
set out [file join build studies crossings]
set crossings {
    ss_m40_1v35 {process ss temp -40 vdd 1.35 res high cap high}
    ff_85_1v35  {process ff temp 85 vdd 1.35 res low cap low}
    tt_27_1v35  {process tt temp 27 vdd 1.35 res typ cap typ}
    ss_m40_low  {process ss temp -40 vdd 1.5 res low cap low}
    ff_85_high  {process ff temp 85 vdd 1.5 res high cap high}
}
set figures {idd_ma gain_db nf_db s11_db headroom_least_mv vdd_minus_vc_mv input_cm_v
    ratio_error_m1_pct ratio_error_m3_pct output_cm_ohm}
set jobs {}
dict for {name corner} $crossings {
    dict set corner name $name
    set deck [lesfa::bench::compose benches/lesfa_amp/smallsig.sp [lesfa::ngspice::header sky130A $corner] $netlist]
    lappend jobs [dict create folder [file join $out $name] deck $deck expect $figures]
}
set results [lesfa::ngspice::run $jobs]
puts [format "%-12s %7s %7s %6s %7s %9s %8s %7s %7s %7s %7s" crossing "IDD mA" "gain dB" "NF dB" \
    "S11 dB" "least mV" "VDD-VC" "CM V" "ICS %" "ICG %" "CM ohm"]
foreach name [dict keys $crossings] result $results {
    puts [format "%-12s %7.3f %7.2f %6.2f %7.2f %9.0f %8.0f %7.3f %+7.1f %+7.1f %7.0f" $name \
        {*}[lmap figure $figures {dict get $result $figure}]]
}
foreach {key sense figure} {gain min gain_db idd max idd_ma nf max nf_db s11 max s11_db} {
    set bound [lesfa::limits::bound $limits $key $sense]
    foreach name [dict keys $crossings] result $results {
        set value [dict get $result $figure]
        if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
            puts "crossings: $key misses its limit of $bound at $name with $value"
        }
    }
}
