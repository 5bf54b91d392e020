set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require lesfa
cd $root

set limits signoff/lesfa_vga_unit.limits.toml
set deck benches/studies/vga_off_switch.sp
set out [file join build studies vga_off_switch]
set names {tt_27 ff_85}
set variants {single_100k single_1k pair_100k}
set figures {load_peak_ua bound_ua}
foreach variant $variants {
    lappend figures ${variant}_peak_ua
    if {$variant eq "pair_100k"} {
        lappend figures pair_100k_x_peak_ua pair_100k_x_mean_ua pair_100k_y_peak_ua pair_100k_y_mean_ua
    } else {
        lappend figures ${variant}_mean_ua
    }
    lappend figures ${variant}_gate_swing_v ${variant}_under
}

set jobs {}
foreach name $names {
    set corner [lesfa::limits::corner [lesfa::limits::corners $limits] $name]
    set text [lesfa::bench::compose $deck [lesfa::ngspice::header sky130A $corner] ""]
    lappend jobs [dict create folder [file join $out $name] deck $text expect $figures]
}
set results [lesfa::ngspice::run $jobs]

puts [format "%-24s%s" figure [join [lmap name $names {format %12s $name}] ""]]
foreach figure $figures {
    set pattern [expr {[string match *_under $figure] ? "%12.0f" : "%12.4f"}]
    puts [format "%-24s%s" $figure [join [lmap result $results {format $pattern [dict get $result $figure]}] ""]]
}
foreach name $names result $results {
    set over {}
    foreach variant $variants {
        if {![dict get $result ${variant}_under]} {
            lappend over $variant
        }
    }
    set bound [format %.2f [dict get $result bound_ua]]
    if {[llength $over]} {
        puts "vga_off_switch: at $name the peak channel current of [join $over {, }] is not under the bound of $bound uA"
    } else {
        puts "vga_off_switch: at $name every variant is under the bound of $bound uA"
    }
}
