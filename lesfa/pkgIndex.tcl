package ifneeded lesfa 0.1 [list apply {{dir} {
    foreach file {files.tcl sizing.tcl stage.tcl netlist.tcl extracted.tcl guard.tcl limits.tcl ngspice.tcl tables.tcl gm.tcl null.tcl first.tcl benches.tcl search.tcl sizer.tcl wiring.tcl} {
        source [file join $dir $file]
    }
    package provide lesfa 0.1
}} $dir]
