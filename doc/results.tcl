# Writes doc/results.rst from the run folders of `signoff run
# signoff/lesfa_amp.toml`. The commit of that run is given on the command
# line, since the tables name it. Another run folder and another output file
# may follow it, as the tests give them.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require lesfa

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh doc/results.tcl COMMIT ?RUN_FOLDER? ?OUTPUT?"
    exit 2
}
lassign $argv commit spec output
# paths given on the command line are taken from the caller's folder
if {$spec eq ""} {
    set spec [file join build signoff lesfa_amp spec]
} else {
    set spec [file normalize $spec]
}
if {$output eq ""} {
    set output [file join doc results.rst]
} else {
    set output [file normalize $output]
}
cd $root
set limits signoff/lesfa_amp.limits.toml

# rows of values.csv by row and corner
set values [dict create]
set lines [split [string trim [lesfa::read_file [file join $spec values.csv] "results: no values.csv in $spec"]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "results: $spec/values.csv has the header '[lindex $lines 0]'"
}
foreach line [lrange $lines 1 end] {
    if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
        error "results: a line of values.csv cannot be parsed: $line"
    }
    if {$netlist ne "schematic"} {
        error "results: $row at $where was judged on the $netlist, which these tables do not expect"
    }
    if {[dict exists $values $row $where]} {
        error "results: values.csv holds $row at $where twice"
    }
    dict set values $row $where $value
}

# one figure of values.csv, which must be there and be a number
proc figure_of {row where} {
    global values
    if {![dict exists $values $row $where]} {
        error "results: values.csv holds no $row at $where"
    }
    set value [dict get $values $row $where]
    if {![string is double -strict $value]} {
        error "results: $row at $where in values.csv is '$value', not a number"
    }
    return $value
}

proc table {caption header rows} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    append text \n
}

set corners {}
foreach corner [lesfa::limits::corners $limits] {
    lappend corners [dict get $corner name]
}

# binding rows
set rows {}
foreach name $corners {
    set row [list $name]
    foreach {key format} {gain %.2f iip3_100 %.2f idd %.3f nf %.2f s11 %.2f} {
        lappend row [format $format [figure_of $key $name]]
    }
    lappend rows $row
}
set bounds [list limit]
foreach {key sense} {gain min iip3_100 min idd max nf max s11 max} {
    lappend bounds "[expr {$sense eq "min" ? "at least" : "at most"}] [lesfa::limits::bound $limits $key $sense]"
}
lappend rows $bounds
set text "Measured results\n================\n\n"
append text "The tables are written by doc/results.tcl from the run folders of\n"
append text "``signoff run signoff/lesfa_amp.toml`` on commit $commit. Every figure is\n"
append text "judged on the schematic, since lesfa_amp has no layout yet. Run the\n"
append text "script again rather than edit this file.\n\n"
append text [table "Binding rows at every corner" \
    {corner "gain (dB)" "IIP3 100 MHz (dBm)" "IDD (mA)" "NF (dB)" "S11 (dB)"} $rows]

# stretch rows
if {![dict exists $values iip3_250]} {
    error "results: values.csv holds no iip3_250"
}
set rows {}
foreach name [dict keys [dict get $values iip3_250]] {
    lappend rows [list $name [format %.2f [figure_of iip3_250 $name]] \
        [format %.2f [figure_of iip3_10 $name]] [format %.2f [figure_of iip3_gain_cg $name]]]
}
lappend rows [list limit "at least [lesfa::limits::bound $limits iip3_250 min]" none \
    "at least [lesfa::limits::bound $limits iip3_gain_cg min]"]
append text [table "Rows that gate nothing, at their five corners" \
    {corner "IIP3 250 MHz (dBm)" "IIP3 10 MHz (dBm)" "IIP3 over lesfa_amp_cs (dB)"} $rows]

# mismatch
set samples [lsort -dictionary [glob -nocomplain -directory [file join $spec mc100] *_sample_*]]
if {[llength $samples] == 0} {
    error "results: no mismatch sample in [file join $spec mc100]"
}
set figures {}
foreach folder $samples {
    lappend figures [lesfa::ngspice::read_log [file join $folder run.log] {iip3_dbm iip3_ok}]
}
set least [lesfa::ngspice::extreme least $figures iip3_dbm]
set sum 0.0
set passed 0
foreach figure $figures {
    set sum [expr {$sum + [dict get $figure iip3_dbm]}]
    incr passed [expr {int([dict get $figure iip3_ok])}]
}
set shares {}
if {[dict exists $values iip3_mc]} {
    set shares [dict get $values iip3_mc]
}
if {[dict size $shares] != 1} {
    error "results: values.csv holds [dict size $shares] figures of iip3_mc, not one"
}
set where [lindex [dict keys $shares] 0]
set share [figure_of iip3_mc $where]
if {![regexp {iip3_floor_dbm=([-0-9.]+)} $where -> floor]} {
    error "results: the mismatch row of values.csv names no iip3_floor_dbm: $where"
}
if {abs($share - double($passed) / [llength $figures]) > 1e-9} {
    error "results: values.csv gives a share of $share, but $passed of [llength $figures] sample logs pass"
}
append text [table "Mismatch at tt_27 and 1.35 V" [list samples "share at $floor dBm or more" "least IIP3 (dBm)" "mean IIP3 (dBm)"] \
    [list [list [llength $figures] [format %.3f $share] [format %.2f [dict get $least iip3_dbm]] \
        [format %.2f [expr {$sum / [llength $figures]}]]]]]

# operating point of smallsig, with the tightest device and the farthest
# current as the budgets check picks them
set budgets [lesfa::stage::budgets [file join $spec smallsig] $corners]
set rows {}
foreach name $corners budget $budgets {
    set figures [lesfa::ngspice::read_log [file join $spec smallsig $name run.log] \
        {input_cm_v vdd_minus_vc_mv output_cm_ohm}]
    set tightest [dict get $budget tightest]
    set worst [dict get $budget farthest]
    lappend rows [list $name [format %.3f [dict get $figures input_cm_v]] [format %.0f [dict get $figures vdd_minus_vc_mv]] \
        [format "%.0f, %s" [dict get $tightest value] [dict get $tightest device]] \
        [format "%+.1f, %s" [dict get $worst value] [dict get $worst device]] \
        [format %.0f [dict get $figures output_cm_ohm]]]
}
append text [table "Operating point of smallsig at 1.5 V" \
    {corner "input common mode (V)" "VDD - VC (mV)" "least Vds - Vdsat (mV)" "worst current error (%)" "output common mode at 1 MHz (ohm)"} $rows]

lesfa::write_file $output $text
puts "results: wrote $output"
