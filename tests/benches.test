source [file join [file dirname [file normalize [info script]]] common.tcl]

set benches [file join $::root benches lesfa_amp]

# A bench with a stand-in of lesfa_amp in place of the stage, run alone at
# 1.5 V. The stand-ins hold no device, so no models are read. A stand-in for
# csonly holds lesfa_amp_cs as well. Further parameters of the deck, such as
# mc100's floor, are given as pairs of name and value.
proc standin_run {bench standin expect {temperature 27} {folder ""} {parameters {}}} {
    if {$folder eq ""} {
        set folder [file join $::benches]
    }
    set header ".temp $temperature\n.param vdd=1.5\n"
    foreach {name value} $parameters {
        append header ".param $name=$value\n"
    }
    set cells [lesfa::read_file [case $standin] "no stand-in $standin"]
    set deck [lesfa::bench::compose [file join $folder $bench.sp] $header $cells {*operating* *lesfa_amp_cs.spice}]
    set run [file join [temporaryDirectory] bench [file rootname $standin]_$bench]
    lindex [lesfa::ngspice::run [list [dict create folder $run deck $deck expect $expect]]] 0
}

# A copy of benches/lesfa_amp with a patch of tests/faults applied. A patch
# that no longer applies is an error of its own, apart from any verdict on
# the fault.
proc fault_copy {patch} {
    set copy [file join [temporaryDirectory] fault_[file rootname $patch]]
    file delete -force $copy
    file mkdir [file join $copy benches]
    file copy $::benches [file join $copy benches lesfa_amp]
    set path [file join $::root tests faults $patch]
    if {![file isfile $path]} {
        error "fault patch $path is missing"
    }
    if {[catch {exec patch -p1 -f --fuzz=0 --no-backup-if-mismatch -d $copy < $path 2>@1} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        error "fault patch tests/faults/$patch no longer applies to benches/lesfa_amp: [string trim $message]"
    }
    file join $copy benches lesfa_amp
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value is not within $tolerance of $expected"}
}

# the drive of the limits file's test conditions, per side of the open-circuit source
proc drive_per_side {} {
    set text [lesfa::read_file [file join $::root signoff lesfa_amp.limits.toml] "no limits file"]
    if {![regexp {\(-25 dBm is ([0-9.]+) mV peak per side} $text -> millivolts]} {
        error "the limits file states no drive per side"
    }
    expr {$millivolts * 1e-3}
}

test bench-gain-divider {smallsig gives a resistive divider's gain with the bench's 1 kohm load} -body {
    set gain [dict get [standin_run smallsig standin_divider.spice gain_db] gain_db]
    near $gain [expr {20 * log10(500.0 / 700.0)}] 0.02
} -result near

test bench-s11-resistor {smallsig gives the reflection of 200 ohm against the 100 ohm source} -body {
    set s11 [dict get [standin_run smallsig standin_resistor.spice s11_db] s11_db]
    near $s11 [expr {20 * log10(100.0 / 300.0)}] 0.02
} -result near

test bench-s11-band-edge {smallsig takes the worst reflection of the band, at its upper edge for a series inductance} -body {
    set s11 [dict get [standin_run smallsig standin_inductive.spice s11_db] s11_db]
    set reactance [expr {2 * acos(-1) * 250e6 * 100e-9}]
    near $s11 [expr {20 * log10($reactance / hypot(200.0, $reactance))}] 0.02
} -result near

# Z = 500 / (1 + j w 500 C), and the gain is |Z / (200 + Z)|.
test bench-gain-frequency {smallsig reads the gain at 100 MHz} -body {
    set gain [dict get [standin_run smallsig standin_divider_pole.spice gain_db] gain_db]
    set x [expr {2 * acos(-1) * 100e6 * 500.0 * 3.2e-12}]
    set re [expr {500.0 / (1 + $x * $x)}]
    set im [expr {-500.0 * $x / (1 + $x * $x)}]
    set ratio [expr {hypot($re, $im) / hypot(200.0 + $re, $im)}]
    near $gain [expr {20 * log10($ratio)}] 0.02
} -result near

test bench-nf-attenuator {smallsig gives a matched attenuator's loss as its noise figure at 290 K} -body {
    set nf [dict get [standin_run smallsig standin_attenuator.spice nf_db 16.85] nf_db]
    near $nf [expr {10 * log10(4.0)}] 0.02
} -result near

# A source held at the corner's temperature would read 0.9 dB under this.
test bench-nf-attenuator-hot {smallsig gives the noise figure of an attenuator at 85 C against a source at 290 K} -body {
    set nf [dict get [standin_run smallsig standin_attenuator.spice nf_db 85] nf_db]
    near $nf [expr {10 * log10(1.0 + 3.0 * 358.15 / 290.0)}] 0.02
} -result near

test bench-idd-resistor {smallsig gives the current of 1 kohm across the supply and IBIAS} -body {
    set idd [dict get [standin_run smallsig standin_supply.spice idd_ma] idd_ma]
    near $idd 1.55 1e-4
} -result near

# The intercept of i = a1 v + a3 v^3 is at a differential amplitude of
# sqrt(4 a1 / 3 |a3|) at the matched pins, twice that open-circuit, which
# is A^2 / 200 ohm of available power from the 100 ohm source.
test bench-iip3-cubic {twotone100 gives the intercept of a known cubic} -body {
    set figures [standin_run twotone100 standin_cubic.spice {iip3_dbm fundamental_lower_v}]
    set amplitude [expr {sqrt(4.0 * 0.01 / (3.0 * 0.0211))}]
    set expected [expr {10 * log10($amplitude ** 2 / 200.0 / 1e-3)}]
    list [near [dict get $figures iip3_dbm] $expected 0.1] \
        [near [dict get $figures fundamental_lower_v] [expr {0.01 * [drive_per_side] * 1000}] [expr {0.01 * 0.01 * [drive_per_side] * 1000}]]
} -result {near near}

test bench-im3-phase-compressive {a compressive cubic's products stand in opposition to the fundamentals' phase} -body {
    set figures [standin_run twotone100 standin_cubic.spice {im3_lower_deg im3_upper_deg}]
    list [expr {180.0 - abs([dict get $figures im3_lower_deg]) < 2.0}] [expr {180.0 - abs([dict get $figures im3_upper_deg]) < 2.0}]
} -result {1 1}

test bench-im3-phase-expansive {an expansive cubic's products stand in the fundamentals' phase} -body {
    set figures [standin_run twotone100 standin_cubic_expansive.spice {im3_lower_deg im3_upper_deg}]
    list [expr {abs([dict get $figures im3_lower_deg]) < 2.0}] [expr {abs([dict get $figures im3_upper_deg]) < 2.0}]
} -result {1 1}

# The cubic acts before the outputs' filter, whose admittance Y takes both
# the products and the fundamentals. So IIP3 lower stands at the cubic's
# intercept plus 10 log10(|Y(2 f1 - f2)| / |Y(f1)|), and the upper one with
# 2 f2 - f1 and f2. The compression of the fundamentals is the same for both
# tones and drops out of the gap between the two.
proc output_gap {branch} {
    set gap 0.0
    foreach {product tone sign} {99e6 100e6 1 102e6 101e6 -1} {
        set magnitude {}
        foreach frequency [list $product $tone] {
            set w [expr {2 * acos(-1) * $frequency}]
            # the bench's 1 kohm load and 1 H feeds, and the stand-in's 1 kohm to VDD on each side
            set real [expr {1.0 / 1000 + 1.0 / 2000}]
            set imaginary [expr {-1.0 / ($w * 2.0)}]
            switch -- $branch {
                capacitor {set imaginary [expr {$imaginary + $w * 1.6e-12}]}
                inductor {
                    set denominator [expr {0.1 ** 2 + ($w * 1.6e-6) ** 2}]
                    set real [expr {$real + 0.1 / $denominator}]
                    set imaginary [expr {$imaginary - $w * 1.6e-6 / $denominator}]
                }
            }
            lappend magnitude [expr {hypot($real, $imaginary)}]
        }
        set gap [expr {$gap + $sign * 10 * log10([lindex $magnitude 0] / [lindex $magnitude 1])}]
    }
    return $gap
}

test bench-iip3-worse-lower {the IIP3 is the lower product's where that one is worse} -body {
    set figures [standin_run twotone100 standin_cubic_lowpass.spice {iip3_dbm iip3_lower_dbm iip3_upper_dbm}]
    list [expr {[dict get $figures iip3_lower_dbm] < [dict get $figures iip3_upper_dbm] - 0.01}] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_lower_dbm]}] \
        [near [expr {[dict get $figures iip3_lower_dbm] - [dict get $figures iip3_upper_dbm]}] [output_gap capacitor] 0.001]
} -result {1 1 near}

test bench-iip3-worse-upper {the IIP3 is the upper product's where that one is worse} -body {
    set figures [standin_run twotone100 standin_cubic_highpass.spice {iip3_dbm iip3_lower_dbm iip3_upper_dbm}]
    list [expr {[dict get $figures iip3_upper_dbm] < [dict get $figures iip3_lower_dbm] - 0.01}] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_upper_dbm]}] \
        [near [expr {[dict get $figures iip3_lower_dbm] - [dict get $figures iip3_upper_dbm]}] [output_gap inductor] 0.001]
} -result {1 1 near}

test bench-fourier-patch-applies {the patch of the normalised fault still applies to the decks and changes them} -body {
    set patched [fault_copy fourier_normalised.patch]
    string equal [lesfa::read_file [file join $patched twotone.spice] ""] \
        [lesfa::read_file [file join $::benches twotone.spice] "no twotone.spice"]
} -result 0

test bench-fourier-normalised {the IIP3 hand check misses when the products are taken over the bin at the tone spacing, as the normalised column takes them} -body {
    set patched [fault_copy fourier_normalised.patch]
    set figures [standin_run twotone100 standin_cubic.spice iip3_dbm 27 $patched]
    set amplitude [expr {sqrt(4.0 * 0.01 / (3.0 * 0.0211))}]
    set expected [expr {10 * log10($amplitude ** 2 / 200.0 / 1e-3)}]
    expr {abs([dict get $figures iip3_dbm] - $expected) > 1.0}
} -result 1

# The line of the stand-in turns the fundamentals 7.2 degrees apart, so a
# product taken against the other side's 2 phi - phi would stand 21.6 degrees
# off opposition.
test bench-im3-phase-delayed {a delayed compressive cubic's lower product opposes 2 phi1 - phi2 and its upper product 2 phi2 - phi1} -body {
    set figures [standin_run twotone100 standin_cubic_delay.spice {im3_lower_deg im3_upper_deg}]
    list [near [expr {abs([dict get $figures im3_lower_deg])}] 180.0 2.0] \
        [near [expr {abs([dict get $figures im3_upper_deg])}] 180.0 2.0]
} -result {near near}

# The capacitor turns the cubic's current 90 degrees ahead of the memoryless
# cubic's 180. Taken as phasors, the compression of each fundamental by the
# cubic, 9/4 a3 A^2 in quadrature with a1 at A = 25.1 mV, turns it by -0.17
# degrees, which leaves both products at -89.8 degrees.
test bench-im3-phase-quadrature {a cubic in quadrature gives both products a phase of -90 degrees, not 270} -body {
    set figures [standin_run twotone100 twotone_cubic_quadrature.spice {im3_lower_deg im3_upper_deg}]
    list [near [dict get $figures im3_lower_deg] -89.8 0.5] [near [dict get $figures im3_upper_deg] -89.8 0.5]
} -result {near near}

# The intercepts of twotone_cubic_settling.spice over one period of the tone
# spacing from start, by a discrete Fourier transform of the stand-in's
# current. The memory node's voltage follows the ramp of 1 ns and the fall
# of 2 us. The bins are those of the products and of the fundamentals.
proc settling_intercepts {start} {
    set amplitude [expr {sqrt(800 * 10 ** ((-25 - 30) / 10.0)) / 2}]
    set pi [expr {acos(-1)}]
    set count 2048
    set bins {99 100 101 102}
    foreach bin $bins {
        set real($bin) 0.0
        set imaginary($bin) 0.0
    }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + 1e-6 * $index / $count}]
        set memory [expr {2e-6 / 1e-9 * (exp(1e-9 / 2e-6) - 1) * exp(-$time / 2e-6)}]
        set v [expr {$amplitude * (sin(2 * $pi * 100e6 * $time) + sin(2 * $pi * 101e6 * $time))}]
        set current [expr {0.01 * $v - 0.0211 * (1 + 20 * $memory) * $v ** 3}]
        foreach bin $bins {
            set angle [expr {2 * $pi * $bin * $index / $count}]
            set real($bin) [expr {$real($bin) + $current * cos($angle)}]
            set imaginary($bin) [expr {$imaginary($bin) - $current * sin($angle)}]
        }
    }
    foreach bin $bins {
        set magnitude($bin) [expr {hypot($real($bin), $imaginary($bin))}]
    }
    list [expr {-25 + 10 * log10($magnitude(100) / $magnitude(99))}] \
        [expr {-25 + 10 * log10($magnitude(101) / $magnitude(102))}]
}

# The period from 7 us, the settling time, would give 3.22 dBm rather than
# 3.84 dBm.
test bench-iip3-settling {twotone100 takes the products over the second period of the tone spacing after the settling time} -body {
    set figures [standin_run twotone100 twotone_cubic_settling.spice {iip3_lower_dbm iip3_upper_dbm}]
    lassign [settling_intercepts 8e-6] lower upper
    list [near [dict get $figures iip3_lower_dbm] $lower 0.05] [near [dict get $figures iip3_upper_dbm] $upper 0.05]
} -result {near near}

test bench-output-cm-equal {smallsig gives the common-mode impedance of two equal resistors to VDD as the pair in parallel} -body {
    set impedance [dict get [standin_run smallsig standin_output_cm.spice output_cm_ohm] output_cm_ohm]
    near $impedance 500.0 0.1
} -result near

# With 0.5 A into each output, the node equations of 1 kohm and 3 kohm to VDD
# and the bench's 1 kohm across give 700 V at OUTP and 900 V at OUTN.
test bench-output-cm-unequal {smallsig drives the outputs with equal currents, which unequal resistors to VDD show} -body {
    set impedance [dict get [standin_run smallsig standin_output_cm_unequal.spice output_cm_ohm] output_cm_ohm]
    near $impedance 800.0 0.1
} -result near

# Doubling a3 doubles both products of lesfa_amp_cs. Each tone's fundamental
# is a1 A + 9/4 a3 A^3 at a differential amplitude A at the matched pins,
# which equals the bench's open-circuit drive per side, sqrt(800 P) / 2. So
# the stage stands 10 log10(2 (a1 + 9/4 a3 A^2) / (a1 + 9/2 a3 A^2)) over
# lesfa_amp_cs, 3.02 dB, at both products.
proc csonly_gain {} {
    set amplitude [expr {sqrt(800 * 10 ** ((-25 - 30) / 10.0)) / 2}]
    set stage [expr {0.01 - 2.25 * 0.0211 * $amplitude ** 2}]
    set cs [expr {0.01 - 4.5 * 0.0211 * $amplitude ** 2}]
    expr {10 * log10(2 * $stage / $cs)}
}

test bench-csonly-worse-lower {csonly takes the lower product of lesfa_amp_cs where that one is worse} -body {
    set figures [standin_run csonly standin_csonly_lowpass.spice {iip3_lower_dbm iip3_upper_dbm iip3_cs_dbm iip3_gain_db}]
    list [expr {[dict get $figures iip3_lower_dbm] < [dict get $figures iip3_upper_dbm] - 0.01}] \
        [near [dict get $figures iip3_cs_dbm] [expr {[dict get $figures iip3_lower_dbm] - [csonly_gain]}] 0.001] \
        [near [dict get $figures iip3_gain_db] [csonly_gain] 0.001]
} -result {1 near near}

test bench-csonly-worse-upper {csonly takes the upper product of lesfa_amp_cs where that one is worse} -body {
    set figures [standin_run csonly standin_csonly_highpass.spice {iip3_lower_dbm iip3_upper_dbm iip3_cs_dbm iip3_gain_db}]
    list [expr {[dict get $figures iip3_upper_dbm] < [dict get $figures iip3_lower_dbm] - 0.01}] \
        [near [dict get $figures iip3_cs_dbm] [expr {[dict get $figures iip3_upper_dbm] - [csonly_gain]}] 0.001] \
        [near [dict get $figures iip3_gain_db] [csonly_gain] 0.001]
} -result {1 near near}

# The floors lie 0.1 dB either side of the cubic's intercept of +5.00 dBm, the
# tolerance of its hand check. The stand-in holds no device, so the deck runs
# one sample of the cubic.
test bench-mc100-floor-met {mc100 passes a sample whose IIP3 lies just over the floor} -body {
    set figures [standin_run mc100 standin_cubic.spice {iip3_dbm iip3_ok} 27 "" {iip3_floor_dbm 4.9}]
    list [expr {[dict get $figures iip3_dbm] > 4.9}] [dict get $figures iip3_ok]
} -result {1 1.0}

test bench-mc100-floor-missed {mc100 fails a sample whose IIP3 lies just under the floor} -body {
    set figures [standin_run mc100 standin_cubic.spice {iip3_dbm iip3_ok} 27 "" {iip3_floor_dbm 5.1}]
    list [expr {[dict get $figures iip3_dbm] < 5.1}] [dict get $figures iip3_ok]
} -result {1 0.0}

test bench-compose-drop {compose takes in includes and leaves out the dropped ones} -body {
    set deck [lesfa::bench::compose [file join $::benches smallsig.sp] "* header" "* cells" {*operating*}]
    list [string match "smallsig: *" $deck] [regexp {rload outp outn 1k} $deck] \
        [regexp {operating point} $deck] [regexp -line {^\.include} $deck]
} -result {1 1 0 0}

test bench-compose-missing {a missing include fails} -body {
    set deck [makeFile "missing include\n.include no_such_file.spice\n.end" missing_include.sp]
    lesfa::bench::compose $deck "" ""
} -returnCodes error -match glob -result {bench: no deck *no_such_file.spice}

test bench-compose-untitled {a deck that starts with a card has no title line} -body {
    set deck [makeFile ".include x.spice\n.end" untitled.sp]
    lesfa::bench::compose $deck "" ""
} -returnCodes error -match glob -result {bench: * has no title line}

test bench-replace-twice {a setting that appears twice is not replaced} -body {
    lesfa::bench::replace "reltol=1e-6 reltol=1e-6" reltol=1e-6 reltol=1e-7
} -returnCodes error -result {bench: 'reltol=1e-6' appears 2 times in the deck, not once}

test bench-replace-absent {a setting that is absent is not replaced} -body {
    lesfa::bench::replace "abstol=1e-12" reltol=1e-6 reltol=1e-7
} -returnCodes error -result {bench: 'reltol=1e-6' appears 0 times in the deck, not once}

# 1 uV against 0.1 uV of change on one side is -20 dB; on the other side a
# smaller change. The larger change and the smaller product decide.
test bench-floor-lower-worse {the floor takes the lower product's larger change} -body {
    set coarse {im3_lower_v 1e-6 im3_lower_deg 10 im3_upper_v 2e-6 im3_upper_deg 20}
    set fine {im3_lower_v 1.1e-6 im3_lower_deg 10 im3_upper_v 2.01e-6 im3_upper_deg 20}
    format %.2f [dict get [lesfa::bench::compare $coarse $fine] floor_db]
} -result -20.00

test bench-floor-upper-worse {the floor takes the upper product's larger change} -body {
    set coarse {im3_lower_v 2e-6 im3_lower_deg 10 im3_upper_v 1e-6 im3_upper_deg 20}
    set fine {im3_lower_v 2.01e-6 im3_lower_deg 10 im3_upper_v 1.1e-6 im3_upper_deg 20}
    format %.2f [dict get [lesfa::bench::compare $coarse $fine] floor_db]
} -result -20.00

test bench-floor-phase {a change of phase alone counts as a change of the product} -body {
    set coarse {im3_lower_v 1e-6 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    set fine {im3_lower_v 1e-6 im3_lower_deg 60 im3_upper_v 1e-6 im3_upper_deg 0}
    format %.2f [dict get [lesfa::bench::compare $coarse $fine] floor_db]
} -result 0.00

test bench-floor-same {two settings that give the same products fail} -body {
    set coarse {im3_lower_v 1e-6 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    lesfa::bench::compare $coarse $coarse
} -returnCodes error -result {bench: both settings gave the same products, so they did not reach the deck}

test bench-floor-zero {a product of zero fails} -body {
    set coarse {im3_lower_v 0 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    set fine {im3_lower_v 1e-7 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    lesfa::bench::compare $coarse $fine
} -returnCodes error -result {bench: a product of zero cannot be compared}

# The same pair of runs either way round: the lower product moves by 0.1 uV
# and its smaller value, 1 uV, stands under the change.
proc smallest_floor {coarse fine} {
    set figures [lesfa::bench::compare $coarse $fine]
    list [format %.2f [dict get $figures floor_db]] [dict get $figures smallest_v]
}

test bench-floor-smallest-coarse {the smallest product is the coarse run's where that one is smaller} -body {
    smallest_floor {im3_lower_v 1e-6 im3_lower_deg 10 im3_upper_v 2e-6 im3_upper_deg 20} \
        {im3_lower_v 1.1e-6 im3_lower_deg 10 im3_upper_v 2.01e-6 im3_upper_deg 20}
} -result {-20.00 1e-6}

test bench-floor-smallest-fine {the smallest product is the fine run's where that one is smaller} -body {
    smallest_floor {im3_lower_v 1.1e-6 im3_lower_deg 10 im3_upper_v 2.01e-6 im3_upper_deg 20} \
        {im3_lower_v 1e-6 im3_lower_deg 10 im3_upper_v 2e-6 im3_upper_deg 20}
} -result {-20.00 1e-6}

# The product that moves most, by 0.2 uV, is not the smallest one, and
# 0.2 uV under 1 uV is -13.98 dB.
test bench-floor-smallest-lower {the smallest product is the lower one where the upper one moves most} -body {
    smallest_floor {im3_lower_v 1e-6 im3_lower_deg 0 im3_upper_v 2e-6 im3_upper_deg 0} \
        {im3_lower_v 1.01e-6 im3_lower_deg 0 im3_upper_v 2.2e-6 im3_upper_deg 0}
} -result {-13.98 1e-6}

test bench-floor-smallest-upper {the smallest product is the upper one where the lower one moves most} -body {
    smallest_floor {im3_lower_v 2e-6 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0} \
        {im3_lower_v 2.2e-6 im3_lower_deg 0 im3_upper_v 1.01e-6 im3_upper_deg 0}
} -result {-13.98 1e-6}

test bench-floor-zero-fine {a product of zero in the fine run fails} -body {
    set coarse {im3_lower_v 1e-7 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    set fine {im3_lower_v 0 im3_lower_deg 0 im3_upper_v 1e-6 im3_upper_deg 0}
    lesfa::bench::compare $coarse $fine
} -returnCodes error -result {bench: a product of zero cannot be compared}

test bench-floor-zero-upper {an upper product of zero fails} -body {
    set coarse {im3_lower_v 1e-6 im3_lower_deg 0 im3_upper_v 1e-7 im3_upper_deg 0}
    set fine {im3_lower_v 1e-6 im3_lower_deg 0 im3_upper_v 0 im3_upper_deg 0}
    lesfa::bench::compare $coarse $fine
} -returnCodes error -result {bench: a product of zero cannot be compared}

test bench-tenth-fixed {a tenth that format writes without an exponent stays as it is} -body {
    lesfa::bench::tenth 1e-3
} -result 0.0001

test bench-tenth-exponent {a tenth just past the fixed notation loses the leading zero of its exponent} -body {
    lesfa::bench::tenth 1e-4
} -result 1e-5

test bench-tenth-two-digits {a tenth with an exponent of two digits keeps both} -body {
    lesfa::bench::tenth 1e-9
} -result 1e-10

test bench-farthest-negative {the farthest value is the negative one where it lies farther} -body {
    dict get [lesfa::bench::farthest {{device M1 value 3.4} {device M3 value -5.2}} value] device
} -result M3

test bench-farthest-positive {the farthest value is the positive one where it lies farther} -body {
    dict get [lesfa::bench::farthest {{device M1 value 5.2} {device M3 value -3.4}} value] device
} -result M1

test bench-farthest-order {the pick does not depend on the order of the entries} -body {
    dict get [lesfa::bench::farthest {{device M3 value -5.2} {device M1 value 3.4}} value] device
} -result M3

test bench-farthest-tie {at equal distance either side the positive value is taken, in either order} -body {
    list [dict get [lesfa::bench::farthest {{device M1 value -3.4} {device M3 value 3.4}} value] device] \
        [dict get [lesfa::bench::farthest {{device M3 value 3.4} {device M1 value -3.4}} value] device]
} -result {M3 M3}

test bench-farthest-empty {no entries fail} -body {
    lesfa::bench::farthest {} value
} -returnCodes error -result {bench: no entries to pick the farthest value from}

# Two rows of a floor record, each figure in dB under the least product.
proc record_rows {tt_floor tt_settling ss_floor ss_settling} {
    list [dict create corner tt_27 smallest_v 2e-6 change_v 1e-9 floor_db $tt_floor settling_v 1e-8 settling_db $tt_settling] \
        [dict create corner ss_m40 smallest_v 3e-6 change_v 1e-9 floor_db $ss_floor settling_v 1e-8 settling_db $ss_settling]
}

# A record as lesfa floor writes it, of two small input files, and the
# digest of those inputs.
proc floor_record_file {name rows} {
    set inputs [list [makeFile "* netlist" ${name}_netlist.spice] [makeFile "deck\n.end" ${name}_deck.sp]]
    set digest [lesfa::search::digest $inputs]
    set path [makeFile "" $name.json]
    lesfa::write_file $path [lesfa::bench::floor_record "lesfa floor -record $name.json" $rows $inputs $digest]
    list $path $digest
}

test bench-floor-record-read {a floor record reads back with its command and its rows to six digits} -body {
    lassign [floor_record_file floor_read [record_rows -56.94561 -39.37061 -58.6758 -34.6513]] path digest
    set record [lesfa::bench::read_floor_record $path $digest {tt_27 ss_m40}]
    list [dict get $record command] [lmap row [dict get $record rows] {list [dict get $row corner] \
        [dict get $row floor_db] [dict get $row settling_db]}]
} -result {{lesfa floor -record floor_read.json} {{tt_27 -56.9456 -39.3706} {ss_m40 -58.6758 -34.6513}}}

test bench-floor-record-missing {a missing floor record fails and names the command that writes it} -body {
    lesfa::bench::read_floor_record [file join [temporaryDirectory] floor_none.json] "" {tt_27 ss_m40}
} -returnCodes error -match glob -result {bench: no floor record */floor_none.json: run lesfa floor -record */floor_none.json}

test bench-floor-record-garbled {a floor record that is not JSON fails} -body {
    set path [makeFile "\{\"command\" : \"lesfa floor\", \"rows\" : \[" floor_garbled.json]
    lesfa::bench::read_floor_record $path "" {tt_27 ss_m40}
} -returnCodes error -match glob -result {bench: the floor record */floor_garbled.json is not JSON}

test bench-floor-record-text {a floor record whose settling is no number fails} -body {
    lassign [floor_record_file floor_text [record_rows -56.9 -39.4 -58.7 -34.7]] path digest
    set text [string map {-34.7 {"low"}} [lesfa::read_file $path "no record"]]
    lesfa::write_file $path $text
    lesfa::bench::read_floor_record $path $digest {tt_27 ss_m40}
} -returnCodes error -match glob -result {bench: settling_db of ss_m40 in the floor record */floor_text.json is 'low', not a number}

test bench-floor-record-corner {a floor record that lacks a corner fails} -body {
    lassign [floor_record_file floor_corner [lrange [record_rows -56.9 -39.4 -58.7 -34.7] 0 0]] path digest
    lesfa::bench::read_floor_record $path $digest {tt_27 ss_m40}
} -returnCodes error -match glob -result {bench: the floor record */floor_corner.json holds the corners {tt_27}, not {tt_27 ss_m40}}

test bench-floor-record-stale {a floor record whose input has changed since is stale} -body {
    lassign [floor_record_file floor_stale [record_rows -56.9 -39.4 -58.7 -34.7]] path digest
    set inputs [list [makeFile "* netlist with R1 at 30 units" floor_stale_netlist.spice] \
        [file join [temporaryDirectory] floor_stale_deck.sp]]
    lesfa::bench::read_floor_record $path [lesfa::search::digest $inputs] {tt_27 ss_m40}
} -returnCodes error -match glob -result {bench: the floor record */floor_stale.json is stale: run lesfa floor -record floor_stale.json again}

test bench-floor-judge-within {the worst of four figures within the limit is taken} -body {
    lesfa::bench::judge_floor [record_rows -56.9 -39.4 -58.7 -34.7] -30.0
} -result {corner ss_m40 what settling db -34.7}

test bench-floor-judge-limit {a figure at the limit passes} -body {
    lesfa::bench::judge_floor [record_rows -30.0 -39.4 -58.7 -34.7] -30.0
} -result {corner tt_27 what {numerical floor} db -30.0}

test bench-floor-judge-floor-first {a floor just past the limit in the first row fails, the second row within} -body {
    lesfa::bench::judge_floor [record_rows -29.99 -39.4 -31.5 -34.7] -30.0
} -returnCodes error -result {bench: the numerical floor at tt_27 lies 29.99 dB under the least product, short of the limit of 30 dB}

test bench-floor-judge-floor-second {a floor just past the limit in the second row fails, the first row within} -body {
    lesfa::bench::judge_floor [lreverse [record_rows -29.99 -39.4 -31.5 -34.7]] -30.0
} -returnCodes error -result {bench: the numerical floor at tt_27 lies 29.99 dB under the least product, short of the limit of 30 dB}

test bench-floor-judge-settling-first {a settling just past the limit in the first row fails, the second row within} -body {
    lesfa::bench::judge_floor [record_rows -56.9 -31.5 -58.7 -29.99] -30.0
} -returnCodes error -result {bench: the settling at ss_m40 lies 29.99 dB under the least product, short of the limit of 30 dB}

test bench-floor-judge-settling-second {a settling just past the limit in the second row fails, the first row within} -body {
    lesfa::bench::judge_floor [lreverse [record_rows -56.9 -31.5 -58.7 -29.99]] -30.0
} -returnCodes error -result {bench: the settling at ss_m40 lies 29.99 dB under the least product, short of the limit of 30 dB}

# Reads the record of make floor, and needs the stage's netlist of make
# netlist for the digest. The rows are printed with the test's output.
test bench-floor-stage {the recorded floor and settling of twotone100 on the stage lie 30 dB under its least product at tt_27 and ss_m40} -body {
    set corners {tt_27 ss_m40}
    set inputs [lesfa::bench::floor_inputs sky130A [file join $::root signoff lesfa_amp.limits.toml] \
        [file join $::benches twotone100.sp] [file join $::root build lesfa_amp.spice] $corners]
    set record [lesfa::bench::read_floor_record [file join $::root designs lesfa_amp floor_stage.json] \
        [lesfa::search::digest $inputs] $corners]
    foreach row [dict get $record rows] {
        puts [format "twotone100 at %s: numerical floor %.1f dB and settling %.1f dB under the least product of %.3f uV" \
            [dict get $row corner] [expr {-[dict get $row floor_db]}] [expr {-[dict get $row settling_db]}] \
            [expr {1e6 * [dict get $row smallest_v]}]]
    }
    lesfa::bench::judge_floor [dict get $record rows] -30.0
    lmap row [dict get $record rows] {dict get $row corner}
} -result {tt_27 ss_m40}

foreach folder {fault_fourier_normalised bench} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
