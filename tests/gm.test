source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $root build tables]
set limits [file join $root signoff lesfa_amp.limits.toml]

proc row {corner path error} {
    dict create corner $corner path $path predicted 0.0 simulated 0.0 error_percent $error
}

# the six rows of eq. (1), each with an error of 0 but those given as corner,
# path and error
proc rows {args} {
    set rows {}
    foreach corner {tt_27 ss_m40 ff_85} {
        foreach path {cs cg} {
            lappend rows [row $corner $path 0.0]
        }
    }
    foreach {corner path error} $args {
        set index [lsearch -exact {{tt_27 cs} {tt_27 cg} {ss_m40 cs} {ss_m40 cg} {ff_85 cs} {ff_85 cg}} [list $corner $path]]
        lset rows $index [row $corner $path $error]
    }
    return $rows
}

# resistor units of a deck and the node pairs that they join
proc resistor_units {deck} {
    set count 0
    set pairs {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] eq "lesfa_res_unit"} {
            incr count
            set pair [lrange $words 1 2]
            if {$pair ni $pairs} {
                lappend pairs $pair
            }
        }
    }
    list $count $pairs
}

# the bias point and the deck of one path at tt_27
proc tt_deck {sizing path} {
    set corner [lesfa::limits::corner [lesfa::limits::corners $::limits] tt_27]
    set point [lesfa::gm::bias $::tables tt_27 $sizing $path]
    list $point [lesfa::gm::deck sky130A $corner $sizing $point $path [file join $::root cells]]
}

test gm-common-source-hand {eq. (1) for 10 mS and 20 ohm gives 10/1.2 mS} -body {
    format %.4f [expr {1e3 * [lesfa::gm::common_source 10e-3 20.0]}]
} -result 8.3333

test gm-common-gate-hand {the common-gate path of 10 mS behind 20 ohm gives 1/120 S} -body {
    format %.4f [expr {1e3 * [lesfa::gm::common_gate 10e-3 20.0]}]
} -result 8.3333

test gm-error-over {a prediction of 11 mS against 10 mS simulated is 10% high} -body {
    format %.3f [lesfa::gm::error_percent 11e-3 10e-3]
} -result 10.000

test gm-error-under {a prediction of 9 mS against 10 mS simulated is 10% low} -body {
    format %.3f [lesfa::gm::error_percent 9e-3 10e-3]
} -result -10.000

test gm-error-zero {a path that simulates no Gm fails} -body {
    lesfa::gm::error_percent 10e-3 0.0
} -returnCodes error -result {gm: a simulated Gm of '0.0' S cannot be compared}

test gm-error-garbled {a simulated Gm that is not a number fails} -body {
    lesfa::gm::error_percent 10e-3 10mS
} -returnCodes error -result {gm: a simulated Gm of '10mS' S cannot be compared}

test gm-error-negative {a simulated Gm of -10 mS fails} -body {
    lesfa::gm::error_percent 10e-3 -10e-3
} -returnCodes error -result {gm: a simulated Gm of '-10e-3' S cannot be compared}

test gm-error-least {a simulated Gm of 1 nS, just over 0, is compared} -body {
    format %.1f [lesfa::gm::error_percent 2e-9 1e-9]
} -result 100.0

test gm-error-infinite {a simulated Gm of inf or nan fails} -body {
    set messages {}
    foreach value {inf nan} {
        catch {lesfa::gm::error_percent 10e-3 $value} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: a simulated Gm of 'inf' S cannot be compared
gm: a simulated Gm of 'nan' S cannot be compared}

test gm-error-predicted-garbled {a predicted Gm that is a word, inf or nan fails} -body {
    set messages {}
    foreach value {high inf nan} {
        catch {lesfa::gm::error_percent $value 10e-3} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: a predicted Gm of 'high' S cannot be compared
gm: a predicted Gm of 'inf' S cannot be compared
gm: a predicted Gm of 'nan' S cannot be compared}

test gm-compare-unknown-corner {a comparison at a corner that the limits do not list fails before any run} -body {
    lesfa::gm::compare sky130A $limits $tables [design_sizing] [file join $root cells] \
        [file join [temporaryDirectory] gm_unknown] {tt_27 ss_m50}
} -returnCodes error -result {limits: no corner ss_m50}

test gm-compare-wrong-kit {a comparison with a kit that is not there fails before any run} -body {
    lesfa::gm::compare nokit $limits $tables [design_sizing] [file join $root cells] \
        [file join [temporaryDirectory] gm_nokit]
} -returnCodes error -result "ngspice: no kit nokit under $env(PDK_ROOT):\
    [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] is missing"

test gm-deck-common-source {the common-source deck holds the sizing's M1 units and its R1 units in parallel from source to sink} -body {
    set sizing [design_sizing]
    set corner [lesfa::limits::corner [lesfa::limits::corners $limits] tt_27]
    set point [lesfa::gm::bias $tables tt_27 $sizing cs]
    set deck [lesfa::gm::deck sky130A $corner $sizing $point cs [file join $root cells]]
    list [regexp -all -line {^xm1_u\d+ d g s lesfa_lvt_unit$} $deck] [lesfa::sizing::units $sizing M1] \
        {*}[resistor_units $deck] [dict get $sizing r1_units]
} -result {6 6 29 {{s sink}} 29}

test gm-deck-common-gate {the common-gate deck holds the sizing's R3 units in parallel from source to input} -body {
    set sizing [design_sizing]
    set corner [lesfa::limits::corner [lesfa::limits::corners $limits] tt_27]
    set point [lesfa::gm::bias $tables tt_27 $sizing cg]
    set deck [lesfa::gm::deck sky130A $corner $sizing $point cg [file join $root cells]]
    list {*}[resistor_units $deck] [dict get $sizing r3_units]
} -result {9 {{s in}} 9}

test gm-deck-common-gate-units {the common-gate deck holds the sizing's M4 units} -body {
    set sizing [design_sizing]
    lassign [tt_deck $sizing cg] point deck
    list [regexp -all -line {^xm4_u\d+ d g s lesfa_lvt_unit$} $deck] [regexp -all -line {^xm1_u} $deck] \
        [lesfa::sizing::units $sizing M4]
} -result {6 0 6}

test gm-deck-frequency {both decks run .ac at the one frequency of 100 MHz} -body {
    set found {}
    foreach path {cs cg} {
        lassign [tt_deck [design_sizing] $path] point deck
        if {![regexp -line {^ac lin (\S+) (\S+) (\S+)$} $deck -> points start stop]} {
            error "no .ac line in the $path deck"
        }
        lappend found [format "%d %.6g %.6g" $points $start $stop]
    }
    set found
} -result {{1 1e+08 1e+08} {1 1e+08 1e+08}}

test gm-deck-bias-common-source {the common-source deck drives the gate at vgs over the source with the signal, holds the drain at the summing node and sinks ICS} -body {
    lassign [tt_deck [design_sizing] cs] point deck
    regexp -line {^vgate g 0 dc (\S+) ac 1$} $deck -> gate
    list [expr {abs($gate - [dict get $point vgs] - [dict get $point source]) < 1e-9}] \
        [regexp -all -line {^vdrain d 0 0.49$} $deck] [regexp -all -line {^isink sink 0 0.0003$} $deck] \
        [regexp -all -line {^chold sink 0 1$} $deck] [regexp -all -line {ac 1$} $deck]
} -result {1 1 1 1 1}

test gm-deck-bias-common-gate {the common-gate deck holds the gate at vgs over the input common mode and brings the signal in through R3} -body {
    lassign [tt_deck [design_sizing] cg] point deck
    regexp -line {^vgate g 0 (\S+)$} $deck -> gate
    list [expr {abs($gate - [dict get $point vgs] - 0.24) < 1e-9}] \
        [regexp -all -line {^vdrain d 0 0.49$} $deck] [regexp -all -line {^isink s 0 0.00075$} $deck] \
        [regexp -all -line {^cblock in source 1$} $deck] [regexp -all -line {^vsignal source 0 dc 0 ac 1$} $deck] \
        [regexp -all -line {ac 1$} $deck]
} -result {1 1 1 1 1 1}

test gm-bias-common-source {the common-source path of M1 carries ICS, and its source sits at ICS times the unit over the R1 units} -body {
    set point [lesfa::gm::bias $tables tt_27 [design_sizing] cs]
    set unit [lesfa::tables::unit_ohm $tables tt_27]
    list [dict get $point device] [dict get $point current] [dict get $point resistor_units] [dict get $point drain] \
        [format %.6f [expr {[dict get $point resistance] * 29 / $unit}]] \
        [format %.6f [expr {[dict get $point source] * 29 / (0.3e-3 * $unit)}]]
} -result {M1 0.0003 29 0.49 1.000000 1.000000}

test gm-bias-common-gate {the common-gate path of M4 carries ICG behind the unit over the R3 units, with its source at the input common mode} -body {
    set point [lesfa::gm::bias $tables tt_27 [design_sizing] cg]
    set unit [lesfa::tables::unit_ohm $tables tt_27]
    list [dict get $point device] [dict get $point current] [dict get $point resistor_units] [dict get $point drain] \
        [format %.6f [expr {[dict get $point resistance] * 9 / $unit}]] [dict get $point source]
} -result {M4 0.00075 9 0.49 1.000000 0.24}

test gm-bias-drain-source {each path's gm and gate-source voltage are read from the tables at the summing node less its source} -body {
    set sizing [design_sizing]
    set ratios {}
    foreach path {cs cg} {
        set point [lesfa::gm::bias $tables ss_m40 $sizing $path]
        set current [dict get $point current]
        set row [lesfa::tables::lookup $tables ss_m40 0.15 [expr {0.49 - [dict get $point source]}] \
            id_per_w [expr {$current / 75e-6}] {vgs_v gm_per_id}]
        lappend ratios [format %.9f [expr {[dict get $point gm] / ([dict get $row gm_per_id] * $current)}]] \
            [format %.9f [expr {[dict get $point vgs] / [dict get $row vgs_v]}]]
    }
    set ratios
} -result {1.000000000 1.000000000 1.000000000 1.000000000}

test gm-acceptance {eq. (1) lies within 15% of .ac on both paths at tt 27 C, ss -40 C and ff 85 C} -body {
    set rows [lesfa::gm::compare sky130A $limits $tables [design_sizing] [file join $root cells] \
        [file join [temporaryDirectory] gm]]
    puts -nonewline [lesfa::gm::table $rows]
    set verdict [lesfa::gm::judge $rows]
    puts [format "eq. (1) worst error %+.1f%% at %s %s" [dict get $verdict worst error_percent] \
        [dict get $verdict worst corner] [dict get $verdict worst path]]
    list [lmap row $rows {list [dict get $row corner] [dict get $row path]}] [dict get $verdict verdict]
} -result {{{tt_27 cs} {tt_27 cg} {ss_m40 cs} {ss_m40 cg} {ff_85 cs} {ff_85 cg}} pass}

test gm-limit-at {an error of exactly 15% passes} -body {
    dict get [lesfa::gm::judge [rows tt_27 cs 15.0]] verdict
} -result pass

test gm-limit-at-negative {an error of exactly -15% passes} -body {
    dict get [lesfa::gm::judge [rows tt_27 cg -15.0]] verdict
} -result pass

test gm-limit-just-over {an error of 15.001% fails} -body {
    dict get [lesfa::gm::judge [rows tt_27 cs 15.001]] verdict
} -result fail

test gm-limit-just-over-negative {an error of -15.001% fails} -body {
    dict get [lesfa::gm::judge [rows tt_27 cg -15.001]] verdict
} -result fail

test gm-limit-under {an error of 14.9% passes} -body {
    dict get [lesfa::gm::judge [rows tt_27 cs 14.9]] verdict
} -result pass

test gm-limit-over {an error of 15.1% fails} -body {
    dict get [lesfa::gm::judge [rows tt_27 cs 15.1]] verdict
} -result fail

test gm-limit-under-negative {an error of -14.9% passes} -body {
    dict get [lesfa::gm::judge [rows tt_27 cg -14.9]] verdict
} -result pass

test gm-limit-over-negative {an error of -15.1% fails} -body {
    dict get [lesfa::gm::judge [rows tt_27 cg -15.1]] verdict
} -result fail

test gm-worst-first {the larger error decides when it comes first} -body {
    set verdict [lesfa::gm::judge [lreverse [rows tt_27 cs 2.0 ss_m40 cg -15.1]]]
    list [dict get $verdict verdict] [dict get $verdict worst corner]
} -result {fail ss_m40}

test gm-worst-last {the larger error decides when it comes last} -body {
    set verdict [lesfa::gm::judge [rows tt_27 cs 2.0 ss_m40 cg -15.1]]
    list [dict get $verdict verdict] [dict get $verdict worst corner]
} -result {fail ss_m40}

test gm-no-rows {a comparison with no rows fails} -body {
    lesfa::gm::judge {}
} -returnCodes error -result {gm: no rows to judge}

test gm-garbled-row {an error that is not a number fails} -body {
    lesfa::gm::judge [rows tt_27 cs nan%]
} -returnCodes error -result {gm: the error of tt_27 cs is not a number: nan%}

test gm-infinite-row {an error of inf, -inf or nan fails as not a number} -body {
    set messages {}
    foreach value {inf -inf nan} {
        catch {lesfa::gm::judge [rows ff_85 cg $value]} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: the error of ff_85 cg is not a number: inf
gm: the error of ff_85 cg is not a number: -inf
gm: the error of ff_85 cg is not a number: nan}

test gm-row-without-key {a row without its corner, path or error fails and names the key} -body {
    set messages {}
    foreach key {corner path error_percent} {
        catch {lesfa::gm::judge [lreplace [rows] 2 2 [dict remove [row ss_m40 cs 1.0] $key]]} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: a row without corner: path cs predicted 0.0 simulated 0.0 error_percent 1.0
gm: a row without path: corner ss_m40 predicted 0.0 simulated 0.0 error_percent 1.0
gm: a row without error_percent: corner ss_m40 path cs predicted 0.0 simulated 0.0}

test gm-row-left-out {rows that leave out any one path at any one corner fail and name it} -body {
    set messages {}
    foreach index {0 1 2 3 4 5} {
        catch {lesfa::gm::judge [lreplace [rows] $index $index]} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: no row of tt_27 cs to judge
gm: no row of tt_27 cg to judge
gm: no row of ss_m40 cs to judge
gm: no row of ss_m40 cg to judge
gm: no row of ff_85 cs to judge
gm: no row of ff_85 cg to judge}

test gm-row-twice {a path given twice at one corner fails, even with the other rows all there} -body {
    lesfa::gm::judge [linsert [rows] end [row ff_85 cs 1.0]]
} -returnCodes error -result {gm: two rows of ff_85 cs}

test gm-row-other-corner {a row at a corner or on a path that eq. (1) is not judged at fails} -body {
    set messages {}
    foreach {corner path} {ss_85 cs ss_m40 cascode} {
        catch {lesfa::gm::judge [lreplace [rows] 2 2 [row $corner $path 1.0]]} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: a row of ss_85 cs is outside the paths cs and cg at tt_27 ss_m40 ff_85
gm: a row of ss_m40 cascode is outside the paths cs and cg at tt_27 ss_m40 ff_85}

test gm-limit-given {a limit of 10% given to the judge passes 10% and fails 10.001% on either sign} -body {
    lmap error {10.0 -10.0 10.001 -10.001} {
        dict get [lesfa::gm::judge [rows ss_m40 cs $error] 10] verdict
    }
} -result {pass pass fail fail}

test gm-limit-garbled {a limit that is a word, 0, negative, inf or nan fails} -body {
    set messages {}
    foreach limit {wide 0 -15 inf nan} {
        catch {lesfa::gm::judge [rows] $limit} message
        lappend messages $message
    }
    join $messages \n
} -result {gm: the limit must be a positive number of percent, not 'wide'
gm: the limit must be a positive number of percent, not '0'
gm: the limit must be a positive number of percent, not '-15'
gm: the limit must be a positive number of percent, not 'inf'
gm: the limit must be a positive number of percent, not 'nan'}

test gm-unknown-path {a path that the stage does not have fails} -body {
    lesfa::gm::bias $tables tt_27 [design_sizing] cascode
} -returnCodes error -result {gm: unknown path 'cascode' (known: cs cg)}

test gm-command-wrong-kit {bin/lesfa gm with a kit that is not there fails before any run} -body {
    exec tclsh bin/lesfa gm -kit nokit
} -returnCodes error -match glob -result {lesfa: ngspice: no kit nokit under *}

test gm-command {bin/lesfa gm on the committed design passes and names its worst row} -body {
    set code [catch {exec tclsh bin/lesfa gm} output]
    list $code [lindex [split [string trimright $output \n] \n] end]
} -result {0 {lesfa: eq. (1) pass: worst error -9.3% at ff_85 cg, limit 15%}}

file delete -force [file join [temporaryDirectory] gm]
cleanupTests
