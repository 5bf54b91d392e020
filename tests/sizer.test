source [file join [file dirname [file normalize [info script]]] common.tcl]
source [case search_standin.tcl]

set limits [file join $root signoff lesfa_amp.limits.toml]
set all_corners {}
foreach corner [lesfa::limits::corners $limits] {
    lappend all_corners [dict get $corner name]
}

proc design_digest {folder} {
    lesfa::search::digest [lesfa::search::inputs sky130A $::limits [file join $folder targets.tcl] \
        [file join $folder first_cut.tcl] $::all_corners]
}

# A floor record whose rows give a tie error of 0.1 dB: a change 32.8555 dB
# under the least product leaves 1 - 10^(-32.8555 / 20) of it, and
# -10 log10 of that is 0.1000 dB.
proc floor_text {digest} {
    set rows [list [dict create corner tt_27 smallest_v 2e-05 change_v 4.5e-07 floor_db -32.8555 settling_v 2e-08 settling_db -60.0] \
        [dict create corner ss_m40 smallest_v 3e-05 change_v 3e-08 floor_db -60.0 settling_v 3e-08 settling_db -60.0]]
    lesfa::search::floor_record [dict create rows $rows error_db [lesfa::search::tie_error $rows] ics_ma 0.350 r1_units 35] $digest
}

# A screen record whose set holds every corner of the stand-in.
proc screen_text {digest} {
    lesfa::search::screen_text [dict create command "lesfa screen" phase_runs 0 runs 0 wall_s 0 digest $digest inputs {} \
        error_db 0.1000 grid [dict create ics_ma $standin::ics r1_units $standin::r1 phase_corner tt_27] nulls {} \
        screen [dict create corners $standin::corners points {}]]
}

# A design folder of the stand-in in the test folder, with the first cut
# and targets of tests/cases/sizer_design, and with a floor record and a
# screen record that carry the digest of its inputs unless told otherwise.
proc standin_design {name {floor_digest ""} {screen_digest ""}} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {first_cut.tcl targets.tcl} {
        file copy [case [file join sizer_design $file]] $folder
    }
    set digest [design_digest $folder]
    foreach {variable value} [list floor_digest $digest screen_digest $digest] {
        if {[set $variable] eq ""} {
            set $variable $value
        }
    }
    lesfa::write_file [file join $folder floor.json] [floor_text $floor_digest]
    lesfa::write_file [file join $folder screen.json] [screen_text $screen_digest]
    return $folder
}

# The stand-in in place of the stage. Past the grid, ICS over 0.6 mA breaks
# the current budget and every other point is open.
proc standin_stage {} {
    dict create evaluate [list apply {{design grid command} {return standin::evaluate}}] \
        feasible [list apply {{design grid} {return standin::feasible}}] \
        beyond [list apply {{design} {
            list apply {{ics r1} {expr {$ics > 0.6 ? "the current budget" : ""}}}
        }}]
}

proc sizer_run {command folder} {
    set design [lesfa::sizer::design sky130A $::limits $folder $::all_corners]
    lesfa::sizer::search $command $design $standin::corners [standin_stage]
}

# the file names in a folder, sorted
proc files_in {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# By hand: the two_nulls case peaks at row 3, column 7 of the stand-in's
# grid, 0.300 mA and 38 units, with 22.0412 dBm (tests/cases/search_standin.tcl).
test sizer-size {lesfa size writes the search record and the sizing at its optimum, and no sweep record} -body {
    standin::use two_nulls
    set folder [standin_design size]
    sizer_run size $folder
    set record [lesfa::search::read_record [file join $folder search.json]]
    list [files_in $folder] [dict get $record command] [dict get $record status] [dict get $record optimum]
} -output {*lesfa: wrote */size/search.json*lesfa: size optimum ICS 0.300 mA, R1 38 units, status converged*lesfa: wrote */size/sizing.tcl*} \
    -match glob -result {{first_cut.tcl floor.json screen.json search.json sizing.tcl targets.tcl} {lesfa size} converged {ics_ma 0.300 r1_units 38 objective_dbm 22.0412}}

# tests/cases/sizer_sizing.tcl holds the sizing that the writer must give:
# the first cut with the status searched, 0.300 mA and 38 units.
test sizer-size-sizing {the sizing that lesfa size writes has the header and values of the stored case} -body {
    standin::use two_nulls
    set folder [standin_design size]
    sizer_run size $folder
    set written [string map [list $folder FOLDER] [lesfa::read_file [file join $folder sizing.tcl] "no sizing"]]
    set stored [lesfa::read_file [case sizer_sizing.tcl] "no stored sizing"]
    set loaded [lesfa::sizing::load [file join $folder sizing.tcl]]
    list [expr {$written eq $stored}] [dict get $loaded status] [dict get $loaded ics_ma] [dict get $loaded r1_units]
} -output {*} -match glob -result {1 searched 0.300 38}

test sizer-sweep {lesfa sweep writes the sweep record alone, at the same optimum} -body {
    standin::use two_nulls
    set folder [standin_design sweep]
    sizer_run sweep $folder
    set record [lesfa::search::read_record [file join $folder sweep.json]]
    list [files_in $folder] [dict get $record command] [dict get $record runs] [dict get $record optimum]
} -output {*} -match glob -result {{first_cut.tcl floor.json screen.json sweep.json targets.tcl} {lesfa sweep} 480 {ics_ma 0.300 r1_units 38 objective_dbm 22.0412}}

test sizer-wall-time {a record's wall time is in seconds, no longer than the test took} -body {
    standin::use two_nulls
    set folder [standin_design wall]
    set started [clock milliseconds]
    sizer_run size $folder
    set took [expr {([clock milliseconds] - $started) / 1000.0}]
    set wall [dict get [lesfa::search::read_record [file join $folder search.json]] wall_s]
    expr {$wall >= 0 && $wall <= ceil($took) ? "within" : "$wall s against $took s"}
} -output {*} -match glob -result within

test sizer-edges {the records name the edge that the stand-in's budget sets and the open ones} -body {
    standin::use two_nulls
    set folder [standin_design edges]
    sizer_run sweep $folder
    dict get [lesfa::search::read_record [file join $folder sweep.json]] edges
} -output {*} -match glob -result {ics_low open ics_high {the current budget} r1_low open r1_high open}

test sizer-stale-floor {a floor record of other inputs is refused before any run} -body {
    standin::use two_nulls
    set folder [standin_design stale_floor d1]
    set code [catch {sizer_run size $folder} message]
    list $code [string map [list $folder FOLDER] $message] $standin::runs [files_in $folder]
} -result {1 {the floor record FOLDER/floor.json is stale: run lesfa floor -centre again} 0 {first_cut.tcl floor.json screen.json targets.tcl}}

test sizer-stale-screen {a screen record of other inputs is refused before any run} -body {
    standin::use two_nulls
    set folder [standin_design stale_screen "" d1]
    set code [catch {sizer_run sweep $folder} message]
    list $code [string map [list $folder FOLDER] $message] $standin::runs
} -result {1 {the screen record FOLDER/screen.json is stale: run lesfa screen again} 0}

test sizer-screen-tie-error {a screen made under another tie error is refused} -body {
    standin::use two_nulls
    set folder [standin_design screen_error]
    set screen [lesfa::search::read_screen [file join $folder screen.json]]
    dict set screen error_db 0.2
    lesfa::write_file [file join $folder screen.json] [lesfa::search::screen_text $screen]
    set code [catch {sizer_run size $folder} message]
    list $code [string map [list $folder FOLDER] $message]
} -result {1 {the screen record FOLDER/screen.json was made under another tie error: run lesfa screen again}}

test sizer-unknown-command {a command other than size or sweep fails} -body {
    lesfa::sizer::search walk {} $standin::corners [standin_stage]
} -returnCodes error -result {sizer: no command walk, only size and sweep}

test sizer-infeasible {a grid with no feasible point writes its record and then fails} -body {
    standin::use infeasible
    set folder [standin_design infeasible]
    set code [catch {sizer_run size $folder} message]
    list $code $message [dict get [lesfa::search::read_record [file join $folder search.json]] status]
} -output {*} -match glob -result {1 {no point of the grid keeps the budgets} infeasible}

test sizer-screen {lesfa screen writes a screen record of the design's digest, with the phase corner first} -body {
    standin::use two_nulls
    set folder [standin_design screen]
    file delete [file join $folder screen.json]
    set design [lesfa::sizer::design sky130A $::limits $folder $::all_corners]
    lesfa::sizer::screen $design $standin::corners [standin_stage]
    set screen [lesfa::search::read_screen [file join $folder screen.json]]
    list [expr {[dict get $screen digest] eq [dict get $design digest]}] [lindex [dict get $screen screen corners] 0] \
        [dict get $screen error_db]
} -output {*lesfa: wrote */screen/screen.json*} -match glob -result {1 tt_27 0.1000}

# In the lobes case the set of tt_27 and ss_m40 leaves out ff_85, which is
# least at the search's optimum, row 4 and column 11 (test
# standin-lobes-screen), so the search's check opens the corners. The
# screen here holds no point of its own, so the set is taken again over the
# grown point alone, where ss_m40 stands 0.5 dB over ff_85.
test sizer-screen-grow {lesfa screen grows a screen that a search record opened by its optimum, with no run} -body {
    standin::use lobes
    set folder [standin_design grow]
    set screen [lesfa::search::read_screen [file join $folder screen.json]]
    dict set screen screen corners {tt_27 ss_m40}
    lesfa::write_file [file join $folder screen.json] [lesfa::search::screen_text $screen]
    set status [dict get [lesfa::search::read_record [sizer_run size $folder]] status]
    set runs $standin::runs
    set design [lesfa::sizer::design sky130A $::limits $folder $::all_corners]
    lesfa::sizer::screen $design $standin::corners [standin_stage]
    set grown [lesfa::search::read_screen [file join $folder screen.json]]
    set point [lindex [dict get $grown screen points] end]
    list $status [dict get $grown screen corners] [dict get $point ics_ma] [dict get $point r1_units] \
        [dict get $point source] [expr {$standin::runs - $runs}]
} -output {*lesfa: screen: search.json opened the corners at ICS 0.350 mA and 50 units, where ff_85 is least*with no new run*} \
    -match glob -result {{corners open} {tt_27 ff_85} 0.350 50 {the check of lesfa size} 0}

test sizer-screen-stale-record {a search record of other inputs does not grow the screen, which runs afresh} -body {
    standin::use lobes
    set folder [standin_design grow_stale]
    set screen [lesfa::search::read_screen [file join $folder screen.json]]
    dict set screen screen corners {tt_27 ss_m40}
    lesfa::write_file [file join $folder screen.json] [lesfa::search::screen_text $screen]
    set record [sizer_run size $folder]
    lesfa::write_file $record [string map [list [dict get $screen digest] d1] [lesfa::read_file $record ""]]
    set runs $standin::runs
    set design [lesfa::sizer::design sky130A $::limits $folder $::all_corners]
    lesfa::sizer::screen $design $standin::corners [standin_stage]
    expr {$standin::runs > $runs}
} -output {*from * runs in *} -match glob -result 1

# bin/lesfa accept on the stand-in's records in a design folder given by its
# path, which bin/lesfa joins to designs as it stands.
test sizer-accept-command {bin/lesfa accept exits 0 on the stand-in's search and sweep, and 1 on a sweep record given as the search} -body {
    standin::use two_nulls
    set folder [standin_design accept]
    sizer_run size $folder
    standin::use two_nulls
    sizer_run sweep $folder
    lassign [lesfa_command accept -design $folder] passed passed_output
    lassign [lesfa_command accept -design $folder -search [file join $folder sweep.json]] failed failed_output
    list $passed [lindex [split $passed_output \n] end] $failed [lindex [split $failed_output \n] end]
} -output {*} -match glob -result {0 {lesfa: the search lies 0 and 0 grid steps from the sweep's optimum and 0.00 dB under it, after * of its 480 runs} 1 {lesfa: acceptance failed: the search used 480 runs, over a third of the sweep's 480}}

# floor_settling.sp moves its products by a tenth with the settling time
# doubled, 20 dB under them, and by a thousandth with the step halved. A
# hundredth in place of the tenth gives 40 dB. The tie errors are
# -10 log10(1 - 10^(-20 / 20)) = 0.4576 dB and -10 log10(1 - 10^(-40 / 20))
# = 0.0436 dB.
proc centre_floor {name settling} {
    set folder [standin_design $name]
    file delete [file join $folder floor.json]
    set deck [makeFile [string map [list "0.1 * (settle" "$settling * (settle"] \
        [lesfa::read_file [case floor_settling.sp] "no floor_settling.sp"]] centre_$name.sp]
    lassign [lesfa_command floor -centre $folder -deck $deck -out [file join [temporaryDirectory] centre_runs $name]] status output
    set record [lesfa::search::read_floor [file join $folder floor.json]]
    set corners [lmap row [dict get $record rows] {dict get $row corner}]
    list $status [lindex [split $output \n] end] $corners [dict get $record ics_ma] [dict get $record r1_units] \
        [dict get $record error_db] [expr {[dict get $record digest] eq [design_digest $folder]}]
}

test sizer-floor-centre {bin/lesfa floor -centre writes the floor record at the search's start, at both corners, and judges it} -body {
    list [centre_floor settling_within 0.01] [centre_floor settling_over 0.1]
} -match glob -result {{0 {lesfa: floor of *centre_settling_within.sp pass: worst -40.0 dB, the settling at tt_27, limit -30 dB under the least product} {tt_27 ss_m40} 0.350 35 0.0436 1} {1 {lesfa: floor of *centre_settling_over.sp fail: worst -20.0 dB, the settling at tt_27, limit -30 dB under the least product} {tt_27 ss_m40} 0.350 35 0.4576 1}}

test sizer-floor-centre-missing {bin/lesfa floor -centre fails on a design folder without a first cut} -body {
    set folder [file join [temporaryDirectory] no_design]
    file mkdir $folder
    lesfa_command floor -centre $folder
} -match glob -result {1 {lesfa: sizing: no file */no_design/first_cut.tcl*}}

test sizer-committed-floor {the committed floor record carries the digest of the present inputs and the tie error of its rows} -body {
    set folder [file join $root designs lesfa_amp]
    set record [lesfa::search::read_floor [file join $folder floor.json]]
    list [expr {[dict get $record digest] eq [design_digest $folder]}] [dict get $record error_db] \
        [format %.4f [lesfa::search::tie_error [dict get $record rows]]]
} -result {1 0.0811 0.0811}

# A floor record with one field changed, read back.
proc floor_with {args} {
    set path [file join [temporaryDirectory] floor_case.json]
    set text [floor_text d1]
    foreach {from to} $args {
        set text [string map [list $from $to] $text]
    }
    lesfa::write_file $path $text
    if {[catch {lesfa::search::read_floor $path} message]} {
        return [string map [list $path FLOOR] $message]
    }
    return "read"
}

test sizer-floor-record-limits {a floor record's tie error of 0.1000 dB reads, one that differs from its rows by 0.0002 dB or falls under zero does not} -body {
    list [floor_with] [floor_with {"error_db" : 0.1000} {"error_db" : 0.1002}] \
        [floor_with {"error_db" : 0.1000} {"error_db" : -0.1000}]
} -result {read {search: the tie error of FLOOR is 0.1002 dB, not the 0.1000 dB that its rows give} {search: error_db of FLOOR is '-0.1000', not a figure of at least 0 dB}}

test sizer-floor-record-garbled {a floor record without its rows, with a garbled row or a missing digest, or no JSON, is refused} -body {
    list [floor_with {"rows"} {"lines"}] [floor_with {"floor_db"    : -32.8555} {"floor_db"    : "low"}] \
        [floor_with {"digest"} {"hash"}] [floor_with "\{" "\["]
} -match glob -result {{search: FLOOR has no rows} {search: floor_db of FLOOR is 'low', not a number} {search: FLOOR has no digest} {search: FLOOR is not JSON: *}}

test sizer-floor-record-missing {a missing floor record is refused with the command that makes it} -body {
    lesfa::search::read_floor [file join [temporaryDirectory] no_floor.json]
} -returnCodes error -match glob -result {search: no floor record */no_floor.json: run lesfa floor -centre first}

foreach folder {size sweep wall edges stale_floor stale_screen screen_error infeasible screen accept settling_within settling_over
        no_design centre_runs grow grow_stale} {
    file delete -force [file join [temporaryDirectory] $folder]
}
file delete -force [file join [temporaryDirectory] floor_case.json]
cleanupTests
