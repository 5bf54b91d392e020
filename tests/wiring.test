source [file join [file dirname [file normalize [info script]]] common.tcl]

proc measure {{netlist wiring_bridge.spice} {positions wiring_bridge.res.ext} {layout wiring_bridge.mag}} {
    lesfa::wiring::measure lesfa_pair_array [case $netlist] [case $positions] [case $layout]
}

proc figure {rows device kind pocket} {
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row kind] eq $kind && [dict get $row pocket] == $pocket} {
            return [dict get $row ohm]
        }
    }
    error "no figure of $kind at pocket $pocket of $device"
}

# figures at pocket 1 of each device, with the given drains and every gate and source at 1 ohm
proc drains {m1 m2 {m3 1.0} {m4 1.0}} {
    set rows {}
    foreach device {M1 M2 M3 M4} ohm [list $m1 $m2 $m3 $m4] {
        foreach kind {D G S} value [list $ohm 1.0 1.0] {
            lappend rows [dict create device $device kind $kind pocket 1 ohm $value]
        }
    }
    return $rows
}

proc without {rows device} {
    lsearch -all -inline -not -index 1 $rows $device
}

proc verdict {rows} {
    set verdict [lesfa::wiring::judge [lesfa::wiring::compare $rows]]
    set worst [dict get $verdict worst]
    list [dict get $verdict verdict] [dict get $worst first] [format %+.4f [dict get $worst difference]]
}

proc run_tool {netlist} {
    set code [catch {exec tclsh [file join $::root bin lesfa] wiring lesfa_pair_array -netlist [case $netlist] \
        -positions [case wiring_bridge.res.ext] -layout [case wiring_bridge.mag] 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output "" output
    list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] [lindex [split $output \n] end]
}

# With 1 A into D1 and the drains of pocket 1 at 0 V, the middle nodes n0 and
# n1 of the bridge stand at 63/85 and 58/85 of V(D1), so V(D1) = 170/71 V.
test wiring-bridge {an unbalanced bridge from D1 to the drains of pocket 1 is 170/71 ohm} -body {
    expr {abs([figure [measure] M1 D 1] - 2.394366197) < 1e-6}
} -result 1

test wiring-floating-pocket {the drains of pocket 1 float while pocket 2 is measured: 1 || 7 + 10 ohm} -body {
    format %.6f [figure [measure] M1 D 2]
} -result 10.875000

test wiring-gates {the two gates of pocket 1 are joined and the gate of pocket 2 floats} -body {
    set rows [measure]
    list [format %.6f [figure $rows M1 G 1]] [format %.6f [figure $rows M1 G 2]]
} -result {5.000000 10.000000}

test wiring-sources {source terminals count and the body and the dummy's source do not} -body {
    set rows [measure]
    list [format %.6f [figure $rows M1 S 1]] [format %.6f [figure $rows M1 S 2]]
} -result {1.000000 3.000000}

test wiring-rows {every device has a figure of each kind at each of its pockets} -body {
    lmap row [measure] {list [dict get $row device] [dict get $row kind] [dict get $row pocket]}
} -result {{M1 D 1} {M1 D 2} {M1 G 1} {M1 G 2} {M1 S 1} {M1 S 2} {M2 D 1} {M2 D 2} {M2 G 1} {M2 G 2} {M2 S 1} {M2 S 2} {M3 D 1} {M3 G 1} {M3 S 1} {M4 D 1} {M4 G 1} {M4 S 1}}

test wiring-parallel {parallel resistors add and a resistor between joined terminals carries nothing} -body {
    lesfa::wiring::resistance {{D1 D1__n0 2} {D1 D1__n0 2} {D1__n0 D1__t0 1} {D1__t0 D1__t1 5}} D1 \
        {D1__t0 D1__t1} "pocket 1 of M1"
} -result 2.0

test wiring-tool-pass {the tool prints both tables and passes a worst difference of 0.5 - 0.46 ohm} -body {
    exec tclsh [file join $root bin lesfa] wiring lesfa_pair_array -netlist [case wiring_bridge.spice] \
        -positions [case wiring_bridge.res.ext] -layout [case wiring_bridge.mag]
} -result {device kind pocket          ohm
M1     D         1        2.394
M1     D         2       10.875
M1     G         1        5.000
M1     G         2       10.000
M1     S         1        1.000
M1     S         2        3.000
M2     D         1        2.400
M2     D         2       10.900
M2     G         1        5.010
M2     G         2        9.990
M2     S         1        0.980
M2     S         2        3.000
M3     D         1        1.000
M3     G         1        2.000
M3     S         1        0.500
M4     D         1        1.030
M4     G         1        2.000
M4     S         1        0.460

pair   kind pocket    first ohm   second ohm difference ohm
M1/M2  D         1        2.394        2.400        -0.0056
M1/M2  D         2       10.875       10.900        -0.0250
M1/M2  G         1        5.000        5.010        -0.0100
M1/M2  G         2       10.000        9.990        +0.0100
M1/M2  S         1        1.000        0.980        +0.0200
M1/M2  S         2        3.000        3.000        +0.0000
M3/M4  D         1        1.000        1.030        -0.0300
M3/M4  G         1        2.000        2.000        +0.0000
M3/M4  S         1        0.500        0.460        +0.0400
lesfa: wiring of lesfa_pair_array pass: worst pair difference 0.0400 ohm, S at pocket 1 of M3 and M4, limit 0.05 ohm}

test wiring-tool-fail {a source of M4 at 0.44 ohm against 0.5 ohm fails and the tool exits 1} -body {
    run_tool wiring_unequal.spice
} -result {1 {lesfa: wiring of lesfa_pair_array fail: worst pair difference 0.0600 ohm, S at pocket 1 of M3 and M4, limit 0.05 ohm}}

test wiring-inside-first-larger {M1 0.0499 ohm over M2 passes} -body {
    verdict [drains 2.0499 2.0]
} -result {pass M1 +0.0499}

test wiring-inside-second-larger {M2 0.0499 ohm over M1 passes} -body {
    verdict [drains 2.0 2.0499]
} -result {pass M1 -0.0499}

test wiring-at-limit {a difference of the limit itself passes} -body {
    verdict [drains 0.05 0.0]
} -result {pass M1 +0.0500}

test wiring-past-first-larger {M1 0.0501 ohm over M2 fails} -body {
    verdict [drains 2.0501 2.0]
} -result {fail M1 +0.0501}

test wiring-past-second-larger {M2 0.0501 ohm over M1 fails} -body {
    verdict [drains 2.0 2.0501]
} -result {fail M1 -0.0501}

test wiring-worst-first {the larger difference decides when its pair comes first} -body {
    verdict [drains 2.0 2.06 1.0 1.03]
} -result {fail M1 -0.0600}

test wiring-worst-last {the larger difference decides when its pair comes last} -body {
    verdict [drains 2.0 2.03 1.06 1.0]
} -result {fail M3 +0.0600}

test wiring-other-pockets {halves of a pair at different pockets fail} -body {
    lesfa::wiring::compare [concat [drains 2.0 2.0] [list [dict create device M1 kind D pocket 2 ohm 2.0]]]
} -returnCodes error -result {wiring: the D figures of M1 are at pockets 1, 2 but those of M2 at pockets 1}

test wiring-missing-half {a pair with one half missing fails} -body {
    lesfa::wiring::compare [without [drains 2.0 2.0] M4]
} -returnCodes error -result {wiring: the D figures of M3 are at pockets 1 but those of M4 at none}

test wiring-no-halves {a pair with neither half fails} -body {
    lesfa::wiring::compare [without [without [drains 2.0 2.0] M1] M2]
} -returnCodes error -result {wiring: neither M1 nor M2 has a D figure}

test wiring-missing-netlist {a missing netlist fails} -body {
    measure wiring_nowhere.spice
} -returnCodes error -match glob -result {wiring: no netlist */wiring_nowhere.spice}

test wiring-missing-positions {a missing res.ext fails} -body {
    measure wiring_bridge.spice wiring_nowhere.res.ext
} -returnCodes error -match glob -result {wiring: no res.ext */wiring_nowhere.res.ext}

test wiring-missing-layout {a missing layout fails} -body {
    measure wiring_bridge.spice wiring_bridge.res.ext wiring_nowhere.mag
} -returnCodes error -match glob -result {wiring: no layout */wiring_nowhere.mag}

test wiring-no-pockets {a layout without the lesfa_pockets property fails} -body {
    measure wiring_bridge.spice wiring_bridge.res.ext wiring_no_pockets.mag
} -returnCodes error -match glob -result {wiring: */wiring_no_pockets.mag has no lesfa_pockets property}

test wiring-garbled-pockets {a pocket box with a word for a number fails} -body {
    measure wiring_bridge.spice wiring_bridge.res.ext wiring_garbled_pockets.mag
} -returnCodes error -match glob -result {wiring: */wiring_garbled_pockets.mag has a lesfa_pockets property that cannot be read: M1 1 0.000 0.000 ten 10.000 *}

test wiring-garbled-resistor {a resistor whose value is not a number fails} -body {
    measure wiring_garbled_resistor.spice
} -returnCodes error -match glob -result {wiring: */wiring_garbled_resistor.spice line 4 is a resistor that cannot be read: Rw1 D1__label2xn0 D1__label2xt0 0.5ohm}

test wiring-unparsed {an inductor inside the subcircuit fails} -body {
    measure wiring_unparsed.spice
} -returnCodes error -match glob -result {wiring: */wiring_unparsed.spice line 4 cannot be read: L0 D1__label2xn0 D1__label2xt0 1n}

test wiring-crossed {a resistor from D1 to S1 fails} -body {
    measure wiring_crossed.spice
} -returnCodes error -match glob -result {wiring: */wiring_crossed.spice line 4 joins nets D1 and S1: Rw1 D1__label2xn0 S1__label4xt0 0.5}

test wiring-unclosed {a subcircuit without its .ends line fails} -body {
    measure wiring_unclosed.spice
} -returnCodes error -match glob -result {wiring: */wiring_unclosed.spice holds no complete subcircuit lesfa_pair_array}

test wiring-other-cell {a netlist of another cell fails at its .subckt line} -body {
    lesfa::wiring::read_netlist [case wiring_bridge.spice] lesfa_amp
} -returnCodes error -match glob -result {wiring: */wiring_bridge.spice line 2 cannot be read: .subckt lesfa_pair_array D1 *}

test wiring-no-scale {a res.ext without its scale line fails} -body {
    measure wiring_bridge.spice wiring_no_scale.res.ext
} -returnCodes error -match glob -result {wiring: */wiring_no_scale.res.ext has no scale line}

test wiring-garbled-positions {a device line with one diffusion node fails} -body {
    measure wiring_bridge.spice wiring_garbled.res.ext
} -returnCodes error -match glob -result {wiring: */wiring_garbled.res.ext line 6 cannot be read: device msubckt *}

test wiring-unmatched {a device whose terminals no device line names fails} -body {
    measure wiring_bridge.spice wiring_unmatched.res.ext
} -returnCodes error -match glob -result {wiring: X7 of */wiring_bridge.spice matches no device line of */wiring_unmatched.res.ext}

test wiring-twice {a device that two device lines name fails} -body {
    measure wiring_bridge.spice wiring_twice.res.ext
} -returnCodes error -match glob -result {wiring: X6 of */wiring_bridge.spice matches 2 device lines of */wiring_twice.res.ext, lines 11, 12}

test wiring-no-pocket {a finger outside every pocket box fails} -body {
    measure wiring_bridge.spice wiring_bridge.res.ext wiring_outside.mag
} -returnCodes error -result {wiring: X2 of M1 at (25.003, 1.002) um lies in no pocket}

test wiring-empty-pocket {a pocket box that holds no finger fails} -body {
    measure wiring_bridge.spice wiring_bridge.res.ext wiring_empty_pocket.mag
} -returnCodes error -result {wiring: pocket 3 of M2 holds no finger}

test wiring-two-pockets {a finger inside two pocket boxes fails} -body {
    lesfa::wiring::locate X0 M1 5.0 5.0 {{device M1 pocket 1 box {0 0 10 10}} {device M2 pocket 1 box {4 4 20 20}}}
} -returnCodes error -result {wiring: X0 of M1 at (5.000, 5.000) um lies in 2 pockets: pocket 1 of M1, pocket 1 of M2}

test wiring-foreign-pocket {a finger inside a pocket of another device fails} -body {
    lesfa::wiring::locate X0 M1 5.0 5.0 {{device M2 pocket 1 box {0 0 10 10}}}
} -returnCodes error -result {wiring: X0 of M1 at (5.000, 5.000) um lies in pocket 1 of M2}

test wiring-missing-port {a network without its port node fails} -body {
    lesfa::wiring::resistance {{D1__n0 D1__t0 1}} D1 {D1__t0} "pocket 1 of M1"
} -returnCodes error -result {wiring: the network of D1 has no port node D1}

test wiring-open-pocket {a network that does not reach the pocket fails} -body {
    lesfa::wiring::resistance {{D1 D1__n0 1} {D1__n1 D1__t0 1}} D1 {D1__t0} "pocket 1 of M1"
} -returnCodes error -result {wiring: the network of D1 does not connect port D1 to pocket 1 of M1}

test wiring-open-finger {a network that reaches one finger of a pocket but not the other fails} -body {
    lesfa::wiring::resistance {{D1 D1__t0 1} {D1__n1 D1__t1 1}} D1 {D1__t0 D1__t1} "pocket 1 of M1"
} -returnCodes error -result {wiring: the network of D1 does not connect port D1 to D1__t1 in pocket 1 of M1}

test wiring-dummy {a finger with gate, drain and source on S1 is a dummy} -body {
    lesfa::wiring::finger {name X3 nodes {S1__t6 S1__t7 S1__t6 S1__t8}}
} -result {}

test wiring-reversed {a finger written source first has its drain on D1} -body {
    lesfa::wiring::finger {name X1 nodes {S1__t2 G1__t1 D1__t1 S1__t3}}
} -result {device M1 terminals {G G1__t1 S S1__t2 D D1__t1}}

test wiring-wrong-diffusion {a finger of G1 with its drain on D2 fails} -body {
    lesfa::wiring::finger {name X1 nodes {D2__t0 G1__t1 S1__t2 S1__t3}}
} -returnCodes error -result {wiring: X1 has its gate on G1 but its diffusion on D2 and S1}

test wiring-wrong-gate {a finger whose gate is on no gate net fails} -body {
    lesfa::wiring::finger {name X1 nodes {D1__t0 VDD__t1 S1__t2 S1__t3}}
} -returnCodes error -result {wiring: X1 has its gate on VDD, which is no device's gate net}

# a layout whose only property is the given lesfa_pockets value
proc pockets_layout {name values {section properties}} {
    makeFile [join [list magic "tech sky130A" "<< $section >>" "string lesfa_pockets $values" "<< end >>"] \n] $name
}

# a netlist of lesfa_pair_array that holds the given lines, the first of them on line 2
proc netlist {name args} {
    makeFile [join [concat [list ".subckt lesfa_pair_array D1 G1 S1"] $args [list .ends .end]] \n] $name
}

test wiring-pockets-read {pocket boxes are read with their device and number} -body {
    lesfa::wiring::read_pockets [pockets_layout wiring_pockets.mag {M1 1 0 0 10 10 M2 1 20 0 30.5 10 M1 2 40 0 50 10}]
} -result {{device M1 pocket 1 box {0 0 10 10}} {device M2 pocket 1 box {20 0 30.5 10}} {device M1 pocket 2 box {40 0 50 10}}}

foreach {name values description} {
    zero {M1 0 0 0 10 10} {a pocket numbered 0 fails}
    twice {M1 1 0 0 10 10 M1 1 20 0 30 10} {a device and pocket named twice fail}
    word {M1 one 0 0 10 10} {a pocket number that is a word fails}
    fraction {M1 1.0 0 0 10 10} {a pocket number that is not a whole number fails}
    flat-x {M1 1 10 0 10 10} {a pocket box of no width fails}
    flat-y {M1 1 0 10 10 10} {a pocket box of no height fails}
    infinite {M1 1 0 0 Inf 10} {a pocket box with an infinite corner fails}
    short {M1 1 0 0 10} {a pocket entry of five words fails}
} {
    test wiring-pockets-$name $description -body {
        lesfa::wiring::read_pockets [pockets_layout wiring_pockets_$name.mag $values]
    } -returnCodes error -match glob -result "wiring: */wiring_pockets_$name.mag has a lesfa_pockets property that cannot be read: $values"
}

test wiring-pockets-empty {an empty lesfa_pockets property fails} -body {
    lesfa::wiring::read_pockets [pockets_layout wiring_pockets_empty.mag ""]
} -returnCodes error -match glob -result {wiring: */wiring_pockets_empty.mag has a lesfa_pockets property that cannot be read: }

test wiring-pockets-labels {a lesfa_pockets line outside the properties section is not read} -body {
    lesfa::wiring::read_pockets [pockets_layout wiring_pockets_labels.mag {M1 1 0 0 10 10} labels]
} -returnCodes error -match glob -result {wiring: */wiring_pockets_labels.mag has no lesfa_pockets property}

test wiring-pocket-edges {a finger centre on any edge of its pocket box lies in that pocket} -body {
    set pockets {{device M1 pocket 2 box {0 0 10 10}}}
    lmap {x y} {0 5 10 5 5 0 5 10} {lesfa::wiring::locate X0 M1 $x $y $pockets}
} -result {2 2 2 2}

test wiring-netlist-read {resistors, capacitors and devices are read, with a bare .ends} -body {
    set path [makeFile [join {
        {* comment}
        {.subckt lesfa_pair_array D1 G1 S1}
        {}
        {Rw0 D1 D1__n0 0.001}
        {Cw0 D1__n0 VSS 1e-15}
        {X0 D1__n0 G1 S1 VSS sky130_fd_pr__nfet_01v8_lvt}
        {+ w=3.125 l=0.15}
        .ends
        .end
    } \n] wiring_netlist_read.spice]
    lesfa::wiring::read_netlist $path lesfa_pair_array
} -result {devices {{name X0 nodes {D1__n0 G1 S1 VSS}}} nets {D1 {{D1 D1__n0 0.001}}}}

foreach {name line description} {
    zero {Rw0 D1 D1__n0 0} {a resistor of 0 ohm fails}
    negative {Rw0 D1 D1__n0 -1} {a resistor of -1 ohm fails}
    infinite {Rw0 D1 D1__n0 inf} {a resistor of inf ohm fails}
    overflow {Rw0 D1 D1__n0 1e400} {a resistor whose value overflows to inf fails}
    nan {Rw0 D1 D1__n0 nan} {a resistor of nan ohm fails}
    five {Rw0 D1 D1__n0 1 tc1=0} {a resistor line of five words fails}
} {
    test wiring-resistor-$name $description -body {
        lesfa::wiring::read_netlist [netlist wiring_resistor_$name.spice $line] lesfa_pair_array
    } -returnCodes error -match glob -result "wiring: */wiring_resistor_$name.spice line 2 is a resistor that cannot be read: $line"
}

test wiring-resistor-parallel-infinite {a resistor of inf ohm beside one of 1 ohm fails rather than reading as open} -body {
    lesfa::wiring::read_netlist [netlist wiring_resistor_parallel.spice {Rw0 D1 D1__n0 1} {Rw1 D1 D1__n0 inf}] lesfa_pair_array
} -returnCodes error -match glob -result {wiring: */wiring_resistor_parallel.spice line 3 is a resistor that cannot be read: Rw1 D1 D1__n0 inf}

foreach {name line description} {
    other-model {X0 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15} {a device of another model fails}
    loose-word {X0 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 lvt} {a device line with a word that is no parameter fails}
    short-device {X0 D1 G1 S1 sky130_fd_pr__nfet_01v8_lvt} {a device line of five words fails}
    capacitor {Cw0 D1 VSS 1e-15 m=1} {a capacitor line of five words fails}
    ends {.ends lesfa_amp} {an .ends line that names another cell fails}
} {
    test wiring-netlist-$name $description -body {
        lesfa::wiring::read_netlist [netlist wiring_netlist_$name.spice $line] lesfa_pair_array
    } -returnCodes error -match glob -result "wiring: */wiring_netlist_$name.spice line 2 cannot be read: $line"
}

test wiring-netlist-leading-plus {a continuation line with nothing before it fails} -body {
    lesfa::wiring::read_netlist [makeFile [join {{+ w=1} {.subckt lesfa_pair_array D1} .ends .end} \n] \
        wiring_netlist_plus.spice] lesfa_pair_array
} -returnCodes error -match glob -result {wiring: */wiring_netlist_plus.spice line 1 cannot be read: + w=1}

test wiring-netlist-after {a line after .ends other than .end fails} -body {
    lesfa::wiring::read_netlist [makeFile [join {{.subckt lesfa_pair_array D1} .ends {.subckt lesfa_pair_array D1}} \n] \
        wiring_netlist_after.spice] lesfa_pair_array
} -returnCodes error -match glob -result {wiring: */wiring_netlist_after.spice line 3 cannot be read: .subckt lesfa_pair_array D1}

test wiring-netlist-end-words {an .end line with more words fails} -body {
    lesfa::wiring::read_netlist [makeFile [join {{.subckt lesfa_pair_array D1} .ends {.end lesfa_pair_array}} \n] \
        wiring_netlist_end.spice] lesfa_pair_array
} -returnCodes error -match glob -result {wiring: */wiring_netlist_end.spice line 3 cannot be read: .end lesfa_pair_array}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] wiring_*]
cleanupTests
