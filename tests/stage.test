source [file join [file dirname [file normalize [info script]]] common.tcl]

proc stage_text {args} {
    lesfa::stage::netlist [design_sizing] sizing.tcl {*}$args
}

# the cards between .subckt and .ends, keyed by instance name
proc cards {text} {
    set cards [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z]\S*)\s+(.*)$} $line -> name rest]} {
            dict set cards [string tolower $name] $rest
        }
    }
    return $cards
}

test stage-ports {the stage has the ports of the plan in order} -body {
    regexp -line {^\.subckt lesfa_amp (.*)$} [stage_text] -> ports
    set ports
} -result {INP INN OUTP OUTN IBIAS VDD VSS}

test stage-no-ideal {the stage holds kit devices only, every card a subcircuit call} -body {
    set kinds {}
    dict for {name rest} [cards [stage_text]] {
        lappend kinds [string index $name 0]
    }
    lsort -unique $kinds
} -result x

test stage-kit-devices {every call in the stage names a kit device} -body {
    set devices {}
    dict for {name rest} [cards [stage_text]] {
        foreach word $rest {
            if {[string match sky130_fd_pr__* $word]} {
                lappend devices $word
            }
        }
    }
    lsort -unique $devices
} -result {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__res_high_po sky130_fd_pr__res_xhigh_po}

test stage-signal-fingers {each signal device, CC and R1 has the sizing's count, with the kit's mismatch scaled alike} -body {
    set cards [cards [stage_text]]
    set counts {}
    foreach device {xm1 xm2 xm3 xm4 xm5 xm6 xcc1 xr1} {
        regexp {m=(\d+) mult=(\d+)} [dict get $cards $device] -> m mult
        lappend counts $m $mult
    }
    set counts
} -result {24 24 24 24 24 24 24 24 48 48 48 48 4 4 29 29}

test stage-paths {M1 and M4 meet at A, M2 and M3 at B, and the cascodes lift them to the outputs} -body {
    set cards [cards [stage_text]]
    set nodes {}
    foreach device {xm1 xm2 xm3 xm4 xm5 xm6} {
        lappend nodes [lrange [dict get $cards $device] 0 2]
    }
    set nodes
} -result {{A G1 S1} {B G2 S2} {B VBCG S3} {A VBCG S4} {OUTN VC A} {OUTP VC B}}

test stage-inputs {INP reaches M1's gate and M3's source, INN M2's gate and M4's source} -body {
    set cards [cards [stage_text]]
    set nodes {}
    foreach device {xcc1 xcc2 xr3 xr4 xrb1 xrb2} {
        lappend nodes [lrange [dict get $cards $device] 0 1]
    }
    set nodes
} -result {{G1 INP} {G2 INN} {S3 INP} {S4 INN} {VBCS G1} {VBCS G2}}

test stage-m3-alone {a change of M3 leaves every card but M3's as it is} -body {
    set halved [design_sizing]
    dict set halved devices M3 {pockets 1 units_per_pocket 3}
    set before [cards [stage_text]]
    set after [cards [lesfa::stage::netlist $halved sizing.tcl]]
    set changed {}
    dict for {name rest} $before {
        if {[dict get $after $name] ne $rest} {
            lappend changed $name
        }
    }
    set changed
} -result xm3

test stage-common-source-removed {lesfa_amp_cs sends the common-gate current to VDD} -body {
    set text [stage_text name lesfa_amp_cs common_gate removed]
    set cards [cards $text]
    list [regexp -line {^\.subckt lesfa_amp_cs } $text] [lindex [dict get $cards xm3] 0] [lindex [dict get $cards xm4] 0]
} -result {1 VDD VDD}

test stage-rcm {each output has RCM of the sizing's units in series to VDD, and a study copy may leave it out} -body {
    set sizing [design_sizing]
    set with [regexp -all -line {^xrcm[pn]_u\d+ } [stage_text]]
    set without [regexp -all -line {^xrcm} [stage_text rcm 0]]
    list [expr {$with == 2 * [dict get $sizing rcm_units]}] $without \
        [regexp -line {^xrcmp_u1 OUTP } [stage_text]] [regexp -line "^xrcmp_u[dict get $sizing rcm_units] \\S+ VDD " [stage_text]]
} -result {1 0 1 1}

test stage-probes {a study copy puts a zero-volt source in the drain of each of M1 to M4} -body {
    set cards [cards [stage_text probes 1]]
    list [dict get $cards vprobe1] [dict get $cards vprobe4] [lindex [dict get $cards xm1] 0] [dict exists [cards [stage_text]] vprobe1]
} -result {{A D1 0} {A D4 0} D1 0}

test stage-coupling-option {a study copy may replace the length of RB, which changes RB's cards alone} -body {
    set before [cards [stage_text]]
    set after [cards [stage_text coupling {rb_length_um 9}]]
    set changed {}
    dict for {name rest} $before {
        if {[dict get $after $name] ne $rest} {
            lappend changed $name [lindex [dict get $after $name] end]
        }
    }
    set changed
} -result {xrb1 l=9 xrb2 l=9}

test stage-coupling-option-units {a study copy may replace the count and side of CC} -body {
    set cards [cards [stage_text coupling {coupling_units 2 coupling_side_um 20}]]
    lrange [dict get $cards xcc1] 3 end
} -result {w=20 l=20 m=2 mult=2}

test stage-coupling-option-unknown {a key that is not one of CC and RB fails} -body {
    stage_text coupling {rb_length_um 44 pmos_fingers 12}
} -returnCodes error -result {stage: the coupling option has no entry pmos_fingers, only coupling_units, coupling_side_um, rb_width_um, rb_length_um}

test stage-coupling-option-garbled {a coupling option of an odd number of words fails} -body {
    stage_text coupling {rb_length_um}
} -returnCodes error -result {stage: the coupling option is no dict: rb_length_um}

test stage-coupling-option-value {a length of zero and a fraction of a CC unit fail} -body {
    list [catch {stage_text coupling {rb_length_um 0}} first] $first \
        [catch {stage_text coupling {coupling_units 2.5}} second] $second
} -result {1 {stage: the coupling option's rb_length_um is no positive number: 0} 1 {stage: the coupling option's coupling_units is no positive count: 2.5}}

# Hand figures of the kit's typical models: xhigh_po of 2000 ohm a square,
# 0.056 um narrower and 0.0592 um shorter than drawn, with a head of
# 188.2 / (w - 0.056 - 0.0672 (0.69 - w) + 1.41) ohm at each end, and MIM of
# 2 fF/um2 and 0.19 fF/um of edge.
test stage-coupling-time {RB x CC is at least 1.4 us at the typical corner} -body {
    set cards [cards [stage_text]]
    regexp {w=([0-9.]+) l=([0-9.]+)} [dict get $cards xrb1] -> width length
    set body [expr {2000.0 * ($length - 0.0592) / ($width - 0.056)}]
    set head [expr {188.2 / ($width - 0.056 - 0.0672 * (0.69 - $width) + 1.41)}]
    regexp {w=([0-9.]+) l=([0-9.]+) m=(\d+)} [dict get $cards xcc1] -> side other count
    set capacitance [expr {$count * (2e-15 * $side * $other + 0.19e-15 * 2 * ($side + $other))}]
    set product [expr {($body + 2 * $head) * $capacitance}]
    list [expr {$product >= 1.4e-6}] [format %.2f [expr {1e6 * $product}]]
} -result {1 1.52}

test stage-branches {the PMOS legs copy IBIAS in 24ths to feed replicas at their device's density} -body {
    set facts [lesfa::stage::facts [design_sizing]]
    list [dict get $facts sink_units] [dict get $facts sink_unit_um] [dict get $facts cg_fingers] \
        [dict get $facts cascode_fingers] [dict get $facts cs_fingers] [dict get $facts sink_fingers] \
        [dict get $facts r1_replica_units] [format %.4f [dict get $facts bias_ma]]
} -result {24 4.17 15 11 14 15 2 0.2146}

# By hand, twice one replica finger times 2 ICG / (ICS + ICG): 2 at equal
# currents, 2.86 at 0.30 and 0.75 mA, 2.22 at 0.60 and 0.75 mA.
test stage-cascode-replica {the common-gate replica's cascode grows as ICS falls under ICG, the common-source one stays at twice its replica} -body {
    set counts {}
    foreach current {0.750 0.300 0.600} {
        set sizing [dict replace [design_sizing] ics_ma $current icg_ma 0.750]
        set cards [cards [lesfa::stage::netlist $sizing sizing.tcl]]
        regexp {m=(\d+)} [dict get $cards xm5cg] -> common_gate
        regexp {m=(\d+)} [dict get $cards xm5cs] -> common_source
        lappend counts $common_gate $common_source
    }
    set counts
} -result {2 4 3 4 2 4}

test stage-sink-units {a sink replica that does not divide M4's fingers fails} -body {
    set saved $lesfa::stage::bias
    dict set lesfa::stage::bias sink_replica_fingers 5
    try {
        lesfa::stage::facts [design_sizing]
    } finally {
        set lesfa::stage::bias $saved
    }
} -returnCodes error -result {stage: M4's 24 fingers are no whole number of sink replicas}

test stage-level-short {a level too low for a resistor of 1 um fails} -body {
    lesfa::stage::level_length 0.02 0.0625
} -returnCodes error -result {stage: a level of 0.02 V at 0.0625 mA needs a resistor shorter than 1 um}

# 0.24 V at 62.5 uA is 3840 ohm, less the head of 409.3 ohm, over 460.7 ohm/um
test stage-level-length {a level resistor's length follows the kit's typical head and sheet} -body {
    lesfa::stage::level_length 0.24 0.0625
} -result 7.20

test stage-operating-names {the operating point names every device and the four currents} -body {
    set text [lesfa::stage::operating [design_sizing] sizing.tcl]
    list [regexp -all -line {^print headroom_\w+_mv$} $text] [regexp -all -line {^print ratio_m\d ratio_error_m\d_pct$} $text] \
        [regexp -line {^let ratio_m1 = @m\.xdut\.xm1\.msky130_fd_pr__nfet_01v8_lvt\[id\] / 5e-05$} $text]
} -result {26 4 1}

# Each device's printed headroom with the given Vds and Vdsat in place of the
# kit's figures, as ngspice would compute it.
proc operating_headroom {vds vdsat} {
    set text [lesfa::stage::operating [design_sizing] sizing.tcl]
    set values {}
    foreach {line name expression} [regexp -all -inline -line {^let headroom_(\w+)_mv = (.*)$} $text] {
        if {$name eq "least"} {
            continue
        }
        set expression [regsub -all {@m\.xdut\.\S+?\[vdsat\]} $expression $vdsat]
        set expression [regsub -all {@m\.xdut\.\S+?\[vds\]} $expression $vds]
        lappend values [format %.0f [expr $expression]]
    }
    lsort -unique $values
}

# ngspice gives a device whose drain stands under its source a negative Vds,
# and a pfet's Vds and Vdsat with either sign.
test stage-operating-magnitudes {every device's headroom is the magnitude of Vds less that of Vdsat, whatever their signs} -body {
    list [operating_headroom 0.3 0.1] [operating_headroom -0.3 0.1] [operating_headroom -0.3 -0.1] [operating_headroom 0.3 -0.1]
} -result {200 200 200 200}

# 0.30 and 0.75 mA over 50 uA
test stage-operating-ratios {M1 and M2 are judged against ICS over IBIAS and M3 and M4 against ICG over IBIAS} -body {
    set text [lesfa::stage::operating [design_sizing] sizing.tcl]
    set planned {}
    foreach {line index ratio} [regexp -all -inline -line {^let ratio_error_m(\d)_pct = 100 \* \(ratio_m\d / (\S+) - 1\)$} $text] {
        lappend planned M$index [format %.2f $ratio]
    }
    set planned
} -result {M1 6.00 M2 6.00 M3 15.00 M4 15.00}

# M1's 24 fingers over a replica of 2 give a ratio of 12: 29 units are 2.42
# replica units, 30 are 2.5, 35 are 2.92, 6 are 0.5 and 5 are 0.42.
test stage-r1-replica-rounded {R1's replica has the count of R1 over the replica ratio, rounded, and never less than one unit} -body {
    lmap count {29 30 35 6 5} {
        dict get [lesfa::stage::facts [dict replace [design_sizing] r1_units $count]] r1_replica_units
    }
} -result {2 3 3 1 1}

# 50 uA in 24ths is 2.083 uA a finger.
test stage-branch-rounded {a branch has its current over one PMOS finger, rounded, and never less than one finger} -body {
    set sizing [design_sizing]
    lmap current {0.00302 0.00323 0.1 0.00105 0.00103} {
        lesfa::stage::branch $sizing $current 2 2
    }
} -result {1 2 48 1 1}

test stage-cascode-replica-least {the common-gate replica's cascode keeps one finger where ICG is far under ICS} -body {
    dict get [lesfa::stage::facts [dict replace [design_sizing] ics_ma 1.000 icg_ma 0.050]] cg_cascode_fingers
} -result 1

# 1 um is 983.78 ohm with the head, 0.098378 V at 0.1 mA.
test stage-level-at-limit {a level resistor just over 1 um is kept and one just under is refused} -body {
    list [lesfa::stage::level_length 0.0984 0.1] [catch {lesfa::stage::level_length 0.0983 0.1} message] $message
} -result {1.00 1 {stage: a level of 0.0983 V at 0.1 mA needs a resistor shorter than 1 um}}

test stage-level-facts {the input and summing levels follow input_cm_v and summing_node_v with their offsets} -body {
    set facts [lesfa::stage::facts [design_sizing]]
    set finger [expr {0.05 / 24}]
    list [expr {[dict get $facts input_level_um] eq [lesfa::stage::level_length 0.255 [expr {15 * $finger}]]}] \
        [expr {[dict get $facts summing_level_um] eq [lesfa::stage::level_length 0.45 [expr {11 * $finger}]]}]
} -result {1 1}

test stage-ideal-sinks {a study copy draws ICG from the common-gate sources through ideal sources in place of the sinks} -body {
    set cards [cards [stage_text sinks ideal]]
    list [dict get $cards ib3] [dict get $cards ib4] [dict exists $cards xmb3] [dict exists [cards [stage_text]] ib3]
} -result {{S3 VSS 0.750m} {S4 VSS 0.750m} 0 0}

test stage-group-one {a group of one device is a plain call and a group of more carries m and mult} -body {
    list [lesfa::stage::group xm3r 1 "AY VBCG SR SR" nfet L=0.15] [lesfa::stage::group xm5cg 2 "VBCG VC AY AY" nfet L=0.15]
} -result {{xm3r AY VBCG SR SR nfet L=0.15
} {xm5cg VBCG VC AY AY nfet L=0.15 m=2 mult=2
}}

test stage-chain-one {a chain of one unit runs straight between its ends, and one of three through two inner nodes} -body {
    list [lesfa::stage::chain rcmp OUTP VDD 1 "VSS res"] [lesfa::stage::chain rcmp OUTP VDD 3 "VSS res"]
} -result {{xrcmp_u1 OUTP VDD VSS res
} {xrcmp_u1 OUTP rcmp_1 VSS res
xrcmp_u2 rcmp_1 rcmp_2 VSS res
xrcmp_u3 rcmp_2 VDD VSS res
}}

# one corner's row of budgets with the given tightest headroom and farthest error
proc budget_row {headroom error} {
    dict create corner ss_85 tightest [dict create device M5 value $headroom] farthest [dict create device M2 value $error]
}

test stage-breaches-headroom {a headroom under the budget, negative or positive, breaks it, and one at or over it does not} -body {
    lesfa::stage::breaches [list [budget_row -12.0 0.0] [budget_row 49.9 0.0] [budget_row 50.0 0.0] [budget_row 50.1 0.0]] 50 5
} -result {{M5 keeps -12.0 mV over Vdsat at ss_85, under 50 mV} {M5 keeps 49.9 mV over Vdsat at ss_85, under 50 mV}}

test stage-breaches-error {a current just beyond its ratio either way breaks the mirror budget, and one at or within it does not} -body {
    lesfa::stage::breaches [list [budget_row 60.0 5.01] [budget_row 60.0 -5.01] [budget_row 60.0 5.0] \
        [budget_row 60.0 -5.0] [budget_row 60.0 4.99]] 50 5
} -result {{M2 stands +5.01% off its ratio to IBIAS at ss_85, beyond 5%} {M2 stands -5.01% off its ratio to IBIAS at ss_85, beyond 5%}}

# smallsig at tt_27 with the given cells in place of the stage and the
# operating-point prints that the code writes now, since build/ may hold
# those of an earlier commit
proc smallsig_operating {name cells {parameters ""}} {
    set limits [file join $::root signoff lesfa_amp.limits.toml]
    set corner [lesfa::limits::corner [lesfa::limits::corners $limits] tt_27]
    set header "[lesfa::ngspice::header sky130A $corner]$parameters"
    set cells "$cells\n[lesfa::stage::operating [design_sizing] sizing.tcl]"
    set deck [lesfa::bench::compose [file join $::root benches lesfa_amp smallsig.sp] $header $cells {*operating*}]
    set expect {input_cm_v headroom_least_mv}
    foreach {device path} [lesfa::stage::devices] {
        lappend expect headroom_${device}_mv
    }
    set run [file join [temporaryDirectory] operating $name]
    lindex [lesfa::ngspice::run [list [dict create folder $run deck $deck expect $expect]]] 0
}

# the device of the least printed headroom, and whether headroom_least_mv is it
proc least_headroom {figures} {
    set least ""
    foreach {device path} [lesfa::stage::devices] {
        set value [dict get $figures headroom_${device}_mv]
        if {$least eq "" || $value < $lowest} {
            set least $device
            set lowest $value
        }
    }
    list $least [expr {[dict get $figures headroom_least_mv] == $lowest}]
}

proc stage_operating {} {
    if {![info exists ::stage_operating]} {
        set ::stage_operating [smallsig_operating stage [stage_text]]
    }
    return $::stage_operating
}

# The input level is set 15 mV over input_cm_v (doc/stage.rst), which a sign
# error in the offset turns into 15 mV under.
test stage-input-level {smallsig's input common mode at tt_27 stands within 5 mV of input_cm_v and the level's offset} -body {
    set expected [expr {[dict get [design_sizing] input_cm_v] + 0.015}]
    set measured [dict get [stage_operating] input_cm_v]
    expr {abs($measured - $expected) <= 0.005 ? "near" : "$measured V is not within 5 mV of $expected V"}
} -result near

test stage-least-headroom {smallsig's least headroom on the stage is the least of every device's} -body {
    lindex [least_headroom [stage_operating]] 1
} -result 1

test stage-least-headroom-first {the least headroom is the first device's where that one is least} -body {
    least_headroom [smallsig_operating least_first [lesfa::read_file [case stage_operating.spice] "no stand-in"] \
        ".param first_drain_v=0.45 last_drain_v=0.55\n"]
} -result {m1 1}

test stage-least-headroom-last {the least headroom is the last device's where that one is least} -body {
    least_headroom [smallsig_operating least_last [lesfa::read_file [case stage_operating.spice] "no stand-in"] \
        ".param first_drain_v=0.55 last_drain_v=0.45\n"]
} -result {mshift 1}

file delete -force [file join [temporaryDirectory] operating]
cleanupTests
