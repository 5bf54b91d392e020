source [file join [file dirname [file normalize [info script]]] common.tcl]

set benches [file join $::root benches lesfa_amp]

# A bench with a stand-in of lesfa_amp in place of the stage, run alone at
# 1.5 V. The stand-ins hold no device, so no models are read.
proc standin_run {bench standin expect {temperature 27} {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $::benches]
    }
    set header ".temp $temperature\n.param vdd=1.5\n"
    set cells [lesfa::read_file [case $standin] "no stand-in $standin"]
    set deck [lesfa::bench::compose [file join $folder $bench.sp] $header $cells {*operating*}]
    set run [file join [temporaryDirectory] bench [file rootname $standin]_$bench]
    lindex [lesfa::ngspice::run [list [dict create folder $run deck $deck expect $expect]]] 0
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

test bench-iip3-worse-lower {the IIP3 is the lower product's where that one is worse} -body {
    set figures [standin_run twotone100 standin_cubic_lowpass.spice {iip3_dbm iip3_lower_dbm iip3_upper_dbm}]
    list [expr {[dict get $figures iip3_lower_dbm] < [dict get $figures iip3_upper_dbm] - 0.01}] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_lower_dbm]}]
} -result {1 1}

test bench-iip3-worse-upper {the IIP3 is the upper product's where that one is worse} -body {
    set figures [standin_run twotone100 standin_cubic_highpass.spice {iip3_dbm iip3_lower_dbm iip3_upper_dbm}]
    list [expr {[dict get $figures iip3_upper_dbm] < [dict get $figures iip3_lower_dbm] - 0.01}] \
        [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_upper_dbm]}]
} -result {1 1}

test bench-fourier-normalised {the IIP3 hand check misses when the products are taken over the bin at the tone spacing, as the normalised column takes them} -body {
    set copy [file join [temporaryDirectory] normalised]
    file delete -force $copy
    file mkdir [file join $copy benches]
    file copy $::benches [file join $copy benches lesfa_amp]
    exec patch -s -p1 -d $copy < [file join $::root tests faults fourier_normalised.patch]
    set figures [standin_run twotone100 standin_cubic.spice iip3_dbm 27 [file join $copy benches lesfa_amp]]
    set amplitude [expr {sqrt(4.0 * 0.01 / (3.0 * 0.0211))}]
    set expected [expr {10 * log10($amplitude ** 2 / 200.0 / 1e-3)}]
    expr {abs([dict get $figures iip3_dbm] - $expected) > 1.0}
} -result 1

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

test bench-farthest-negative {the farthest value is the negative one where it lies farther} -body {
    dict get [lesfa::bench::farthest {{device M1 value 3.4} {device M3 value -5.2}} value] device
} -result M3

test bench-farthest-positive {the farthest value is the positive one where it lies farther} -body {
    dict get [lesfa::bench::farthest {{device M1 value 5.2} {device M3 value -3.4}} value] device
} -result M1

test bench-farthest-order {the pick does not depend on the order of the entries} -body {
    dict get [lesfa::bench::farthest {{device M3 value -5.2} {device M1 value 3.4}} value] device
} -result M3

test bench-farthest-empty {no entries fail} -body {
    lesfa::bench::farthest {} value
} -returnCodes error -result {bench: no entries to pick the farthest value from}

# Needs the stage's netlist of make netlist. The floor is printed with the
# test's output.
test bench-floor-stage {the floor and the settling of twotone100 lie 30 dB under its least product at tt_27 and ss_m40} -body {
    set rows [lesfa::bench::floor sky130A [file join $::root signoff lesfa_amp.limits.toml] \
        [file join $::benches twotone100.sp] [file join $::root build lesfa_amp.spice] \
        [file join [temporaryDirectory] floor] {tt_27 ss_m40}]
    set verdict {}
    foreach row $rows {
        puts [format "twotone100 at %s: numerical floor %.1f dB and settling %.1f dB under the least product of %.3f uV" \
            [dict get $row corner] [expr {-[dict get $row floor_db]}] [expr {-[dict get $row settling_db]}] \
            [expr {1e6 * [dict get $row smallest_v]}]]
        lappend verdict [expr {[dict get $row floor_db] <= -30.0 && [dict get $row settling_db] <= -30.0}]
    }
    set verdict
} -result {1 1}

foreach folder {floor normalised bench} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
