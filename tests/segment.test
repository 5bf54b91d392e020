source [file join [file dirname [file normalize [info script]]] common.tcl]

set schematic cells/lesfa_guard_segment.spice

proc extract_segment {folder out} {
    magic_script layout/extract_cell.tcl LESFA_CELL=lesfa_guard_segment LESFA_CELL_PATH=$folder LESFA_OUT=$out
    file join $out lesfa_guard_segment.spice
}

test segment-clean {the drawn guard segment has the ports of its schematic and no element} -body {
    set netlist [extract_segment cells [file join [temporaryDirectory] clean]]
    lesfa::extracted::compare $netlist $schematic lesfa_guard_segment
} -result {lesfa_guard_segment has ports TAP WELL and 0 elements, as its schematic}

test segment-shorted {a metal1 bridge between TAP and WELL fails} -body {
    set folder [file join [temporaryDirectory] shorted]
    file mkdir $folder
    magic_script [case short_segment.tcl] LESFA_OUT=$folder
    set netlist [extract_segment $folder [file join $folder out]]
    lesfa::extracted::compare $netlist $schematic lesfa_guard_segment
} -returnCodes error -result {extracted: lesfa_guard_segment has ports {TAP} in the layout but {TAP WELL} in the schematic}

test segment-missing-layout {extraction of a missing layout fails} -body {
    extract_segment [file join [temporaryDirectory] nowhere] [file join [temporaryDirectory] missing]
} -returnCodes error -match glob -result {*extract_cell: error: no layout *}

test segment-element-in-schematic {one element more in the schematic fails} -body {
    lesfa::extracted::compare [extract_segment cells [file join [temporaryDirectory] more]] [case segment_with_resistor.spice] lesfa_guard_segment
} -returnCodes error -result {extracted: lesfa_guard_segment has 0 elements in the layout but 1 in the schematic}

test segment-element-in-layout {one element more in the layout fails} -body {
    lesfa::extracted::compare [case segment_with_resistor.spice] $schematic lesfa_guard_segment
} -returnCodes error -result {extracted: lesfa_guard_segment has 1 elements in the layout but 0 in the schematic}

test segment-renamed-port {as many ports as the schematic but one renamed fails} -body {
    lesfa::extracted::compare [case segment_renamed_port.spice] $schematic lesfa_guard_segment
} -returnCodes error -result {extracted: lesfa_guard_segment has ports {TAP NWELL} in the layout but {TAP WELL} in the schematic}

test segment-other-name {the schematic's ports under another subcircuit name fail} -body {
    lesfa::extracted::compare [case segment_other_name.spice] $schematic lesfa_guard_segment
} -returnCodes error -result "extracted: [case segment_other_name.spice] holds no complete subcircuit lesfa_guard_segment"

test segment-no-ends {a netlist whose subcircuit is not closed fails} -body {
    lesfa::extracted::read_cell [case segment_no_ends.spice] lesfa_guard_segment
} -returnCodes error -match glob -result {extracted: * holds no complete subcircuit lesfa_guard_segment}

test segment-garbled {a line that is neither element nor end fails} -body {
    lesfa::extracted::read_cell [case segment_garbled.spice] lesfa_guard_segment
} -returnCodes error -match glob -result {extracted: * has a line that cannot be read: .include models.spice}

test segment-missing-netlist {a missing netlist fails} -body {
    lesfa::extracted::read_cell [case no_such.spice] lesfa_guard_segment
} -returnCodes error -match glob -result {extracted: no netlist *}

foreach folder {clean shorted more missing} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
