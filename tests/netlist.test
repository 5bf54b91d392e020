source [file join [file dirname [file normalize [info script]]] common.tcl]

test netlist-unit-facts {the real fingers of a unit are counted and the shorted dummies are not} -body {
    lesfa::netlist::unit_facts [case unit_four_fingers.spice]
} -result {fingers 4 width_um 3.125 length_um 0.15}

test netlist-unit-mixed {fingers of two widths fail} -body {
    lesfa::netlist::unit_facts [case unit_mixed_widths.spice]
} -returnCodes error -result "netlist: the fingers of [case unit_mixed_widths.spice] differ in W or L"

test netlist-unit-no-width {a finger without W fails} -body {
    lesfa::netlist::unit_facts [case unit_no_width.spice]
} -returnCodes error -match glob -result {netlist: * has a finger without a numeric W and L: *}

test netlist-unit-width-garbled {a W with text after its number fails} -body {
    lesfa::netlist::unit_facts [case unit_width_garbled.spice]
} -returnCodes error -result "netlist: [case unit_width_garbled.spice] has a finger without a numeric W and L: XM3 D G S S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125garbage"

test netlist-unit-width-suffix {a W with a unit suffix fails} -body {
    lesfa::netlist::unit_facts [case unit_width_suffix.spice]
} -returnCodes error -result "netlist: [case unit_width_suffix.spice] has a finger without a numeric W and L: XM3 D G S S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125u"

test netlist-unit-length-garbled {an L with text after its number fails} -body {
    lesfa::netlist::unit_facts [case unit_length_garbled.spice]
} -returnCodes error -result "netlist: [case unit_length_garbled.spice] has a finger without a numeric W and L: XM3 D G S S sky130_fd_pr__nfet_01v8_lvt L=0.15garbage W=3.125"

test netlist-unit-length-suffix {an L with a unit suffix fails} -body {
    lesfa::netlist::unit_facts [case unit_length_suffix.spice]
} -returnCodes error -result "netlist: [case unit_length_suffix.spice] has a finger without a numeric W and L: XM3 D G S S sky130_fd_pr__nfet_01v8_lvt L=0.15u W=3.125"

test netlist-unit-other-device {a finger of nfet_01v8 among the lvt fingers fails and names its line} -body {
    lesfa::netlist::unit_facts [case unit_other_device.spice]
} -returnCodes error -result "netlist: [case unit_other_device.spice] has a device that is not an nfet_01v8_lvt finger: XM3 D G S S sky130_fd_pr__nfet_01v8 L=0.15 W=3.125"

test netlist-unit-unknown-kit {a finger of another kit among the lvt fingers fails and names its line} -body {
    lesfa::netlist::unit_facts [case unit_unknown_kit.spice]
} -returnCodes error -result "netlist: [case unit_unknown_kit.spice] has a device that is not an nfet_01v8_lvt finger: XM3 D G S S nokit_nfet L=0.15 W=3.125"

test netlist-unit-m-instance {an M instance of nfet_01v8 among the lvt fingers fails and names its line} -body {
    lesfa::netlist::unit_facts [case unit_m_instance.spice]
} -returnCodes error -result "netlist: [case unit_m_instance.spice] has a device that is not an nfet_01v8_lvt finger: M3 D G S S sky130_fd_pr__nfet_01v8 L=0.15 W=3.125"

test netlist-unit-other-dummy {a shorted dummy of nfet_01v8 fails although dummies are not counted} -body {
    lesfa::netlist::unit_facts [case unit_other_dummy.spice]
} -returnCodes error -result "netlist: [case unit_other_dummy.spice] has a device that is not an nfet_01v8_lvt finger: XD1 S S S S sky130_fd_pr__nfet_01v8 L=0.15 W=3.125"

test netlist-unit-missing {a missing unit schematic fails} -body {
    lesfa::netlist::unit_facts [case no_such_unit.spice]
} -returnCodes error -match glob -result {netlist: no unit schematic *}

test netlist-unit-empty {a unit schematic without fingers fails} -body {
    lesfa::netlist::unit_facts [case sizing_unset.tcl]
} -returnCodes error -match glob -result {netlist: * holds no nfet_01v8_lvt finger}

test netlist-unit-width-differs {a sizing whose finger width is 5 nm off the unit fails} -body {
    set sizing [dict replace [plan_sizing] finger_width_um 3.13]
    lesfa::netlist::check_unit $sizing [lesfa::netlist::unit_facts [case unit_four_fingers.spice]]
} -returnCodes error -result {netlist: the sizing asks for finger_width_um 3.13 but lesfa_lvt_unit has 3.125}

test netlist-unit-fingers-differ {a sizing with one finger more than the unit fails} -body {
    set sizing [dict replace [plan_sizing] unit_fingers 5]
    lesfa::netlist::check_unit $sizing [lesfa::netlist::unit_facts [case unit_four_fingers.spice]]
} -returnCodes error -result {netlist: the sizing asks for unit_fingers 5 but lesfa_lvt_unit has 4}

test netlist-unit-matches {the plan's sizing agrees with the four-finger unit} -body {
    lesfa::netlist::check_unit [plan_sizing] [lesfa::netlist::unit_facts [case unit_four_fingers.spice]]
} -result {}

test netlist-pair-ports {the pair array has the 14 ports in order} -body {
    set text [lesfa::netlist::pair_array [plan_sizing] sizing.tcl]
    regexp -line {^\.subckt lesfa_pair_array (.*)$} $text -> ports
    set ports
} -result {D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 VDD VSS}

test netlist-pair-units {each device gets pockets times units instances on its own nets} -body {
    set sizing [plan_sizing]
    dict set sizing devices M3 {pockets 4 units_per_pocket 2}
    set text [lesfa::netlist::pair_array $sizing sizing.tcl]
    set counts {}
    foreach index {1 2 3 4} {
        lappend counts [regexp -all -line "^xm${index}_p\\d+_u\\d+ D$index G$index S$index lesfa_lvt_unit\$" $text]
    }
    set counts
} -result {6 6 8 6}

test netlist-pair-names {instance names carry device, pocket and unit} -body {
    set text [lesfa::netlist::pair_array [plan_sizing] sizing.tcl]
    list [regexp -line {^xm4_p2_u3 D4 G4 S4 lesfa_lvt_unit$} $text] [regexp {xm4_p3_} $text]
} -result {1 0}

test netlist-write {the writer names its generator and source} -body {
    set out [file join [temporaryDirectory] pair.spice]
    lesfa::netlist::write pair_array designs/lesfa_amp/sizing.tcl $out [case unit_four_fingers.spice]
    set handle [open $out]
    set first [gets $handle]
    close $handle
    set first
} -cleanup {
    file delete [file join [temporaryDirectory] pair.spice]
} -result {* lesfa_pair_array, generated by lesfa/netlist.tcl from designs/lesfa_amp/sizing.tcl}

test netlist-unknown-cell {an unknown cell fails} -body {
    lesfa::netlist::write nothing designs/lesfa_amp/sizing.tcl [file join [temporaryDirectory] x.spice] [case unit_four_fingers.spice]
} -returnCodes error -result {netlist: unknown cell 'nothing' (known: pair_array, amp, amp_cs, amp_operating)}

test netlist-write-five-fingers {a unit of five fingers fails and leaves no netlist, not even an old one} -body {
    set out [makeFile "* an old netlist" five_fingers.spice]
    set old [file isfile $out]
    set code [catch {lesfa::netlist::write pair_array [case sizing_plan.tcl] $out [case unit_five_fingers.spice]} message]
    list $old $code $message [file exists $out]
} -result {1 1 {netlist: the sizing asks for unit_fingers 4 but lesfa_lvt_unit has 5} 0}

test netlist-write-wide-fingers {a unit of wider fingers fails and leaves no netlist, not even an old one} -body {
    set out [makeFile "* an old netlist" wide_fingers.spice]
    set old [file isfile $out]
    set code [catch {lesfa::netlist::write pair_array [case sizing_plan.tcl] $out [case unit_wide_fingers.spice]} message]
    list $old $code $message [file exists $out]
} -result {1 1 {netlist: the sizing asks for finger_width_um 3.125 but lesfa_lvt_unit has 3.5} 0}

test netlist-write-folder {an output path that is a folder is refused and the folder is kept} -body {
    set out [file join [temporaryDirectory] netlist_folder]
    file mkdir $out
    set code [catch {lesfa::netlist::write pair_array [case sizing_plan.tcl] $out [case unit_four_fingers.spice]} message]
    list $code $message [file isdirectory $out]
} -cleanup {
    file delete -force [file join [temporaryDirectory] netlist_folder]
} -match glob -result {1 {netlist: * is a folder, not a netlist} 1}

test netlist-write-file-folder {the part-file writer refuses a folder rather than writing into it} -body {
    set out [file join [temporaryDirectory] write_folder]
    file mkdir $out
    set code [catch {lesfa::write_file $out "* text"} message]
    list $code $message [glob -nocomplain -directory $out *]
} -cleanup {
    file delete -force [file join [temporaryDirectory] write_folder]
} -match glob -result {1 {cannot write * which is a folder} {}}

test netlist-command-failure {the script the Makefile runs exits non-zero and leaves no old netlist when the unit does not fit} -body {
    set out [makeFile "* an old netlist" unfit.spice]
    set sizing [sizing_file five_fingers.tcl [dict replace [plan_sizing] unit_fingers 5]]
    set inputs [list [file isfile $sizing] [file isfile $out]]
    set code [catch {exec tclsh lesfa/netlist.tcl pair_array $sizing $out} message]
    list $inputs $code [file exists $out] $message
} -result {{1 1} 1 0 {netlist: the sizing asks for unit_fingers 5 but lesfa_lvt_unit has 4}}

test netlist-command {bin/lesfa writes the pair array as the Makefile does} -body {
    set out [file join [temporaryDirectory] command.spice]
    exec tclsh bin/lesfa netlist pair_array -out $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    expr {$text eq [lesfa::netlist::pair_array [design_sizing] designs/lesfa_amp/sizing.tcl]}
} -cleanup {
    file delete [file join [temporaryDirectory] command.spice]
} -result 1

test netlist-command-relative {a relative -out is taken from the caller's folder} -body {
    set folder [file join [temporaryDirectory] caller]
    file mkdir $folder
    exec sh -c "cd '$folder' && tclsh '[file join $root bin lesfa]' netlist pair_array -out relative.spice"
    file isfile [file join $folder relative.spice]
} -cleanup {
    file delete -force [file join [temporaryDirectory] caller]
} -result 1

cleanupTests
