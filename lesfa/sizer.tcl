namespace eval lesfa::sizer {}

# The design's files and what the screen, the search and the sweep share:
# the targets, the first cut, the floor record and the digest of the inputs.
proc lesfa::sizer::design {kit limits folder corners} {
    set first_path [file join $folder first_cut.tcl]
    set targets_path [file join $folder targets.tcl]
    set targets [lesfa::first::targets $targets_path]
    set first [lesfa::sizing::load $first_path]
    set floor [lesfa::search::read_floor [file join $folder floor.json]]
    set inputs [lesfa::search::inputs $kit $limits $targets_path $first_path $corners]
    set digest [lesfa::search::digest $inputs]
    if {[dict get $floor digest] ne $digest} {
        error "the floor record [file join $folder floor.json] is stale: run lesfa floor -centre again"
    }
    dict create folder $folder first_path $first_path targets $targets first $first floor $floor \
        inputs $inputs digest $digest
}

# One line after each batch of runs: the runs against the cap or the grid,
# the stage, the best point measured at every corner so far and the time.
proc lesfa::sizer::progress {command started grid total report} {
    set best "no point measured at every corner yet"
    if {[llength [dict get $report best]]} {
        lassign [dict get $report best] point value
        lassign $point row column
        set best [format "best ICS %s mA, R1 %s units, %+.2f dBm" [lindex [dict get $grid ics] $row] \
            [lindex [dict get $grid r1] $column] $value]
    }
    set runs "[dict get $report runs] runs"
    if {$total eq "cap"} {
        set runs "[dict get $report runs] of the cap of [dict get $report cap] runs"
    } elseif {$total ne ""} {
        set runs "[dict get $report runs] of $total runs"
    }
    puts [format "lesfa: %s: %s, %s, %s, %.0f s" $command $runs [dict get $report stage] $best \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
}

# A current screen grows by the optimum of each current search or sweep
# record whose check found its least corner outside the screen's set, with
# that check's figures, whether the record converged or was capped. Returns
# the grown record, or nothing where no record opened the corners.
proc lesfa::sizer::grown_screen {design corners} {
    set path [file join [dict get $design folder] screen.json]
    if {![file exists $path]} {
        return ""
    }
    set screen [lesfa::search::read_screen $path]
    if {[dict get $screen digest] ne [dict get $design digest]} {
        return ""
    }
    set grew 0
    foreach name {search sweep} {
        set record_path [file join [dict get $design folder] $name.json]
        if {![file exists $record_path]} {
            continue
        }
        set record [lesfa::search::read_record $record_path]
        if {[dict get $record digest] ne [dict get $design digest] || ![dict exists $record check least_corner]
                || [dict get $record check least_corner] in [dict get $record grid corners]
                || [dict get $record grid corners] ne [dict get $screen screen corners]} {
            continue
        }
        set point [dict get $record check]
        puts [format "lesfa: screen: %s opened the corners at ICS %s mA and %s units, where %s is least at %+.2f dBm" \
            $name.json [dict get $point ics_ma] [dict get $point r1_units] [dict get $point least_corner] [dict get $point least_dbm]]
        set before [llength [dict get $screen screen points]]
        set screen [lesfa::search::grow_screen $screen $record $corners]
        incr grew [expr {[llength [dict get $screen screen points]] - $before}]
    }
    expr {$grew ? $screen : ""}
}

# The corner screen of the design's grid at its phase corner, which fixes
# the objective's corners for the search and the sweep. A current screen
# that a record has opened grows without a run instead. The stage is a dict
# of three command prefixes, so that a test can put a stand-in in its place.
# evaluate is called with the design, the grid and the command's name and
# returns the evaluator of lesfa::search::begin, feasible is called with the
# design and the grid and returns its feasible command, and beyond is called
# with the design and returns what lesfa::search::edges asks about points
# off the grid. Returns the path of the screen record.
proc lesfa::sizer::screen {design corners stage} {
    set started [clock milliseconds]
    set record [file join [dict get $design folder] screen.json]
    set grown [grown_screen $design $corners]
    if {$grown ne ""} {
        lesfa::write_file $record [lesfa::search::screen_text $grown]
        puts "lesfa: the objective's corners are now [join [dict get $grown screen corners] {, }], with no new run"
        puts "lesfa: wrote $record"
        return $record
    }
    set targets [dict get $design targets]
    set grid [lesfa::search::grid [dict get $design first] $targets [dict get $design floor error_db] \
        [lrange [dict get $targets objective_corners] 0 0]]
    dict set grid progress [list [namespace current]::progress screen $started $grid ""]
    set result [lesfa::search::screen $grid [{*}[dict get $stage evaluate] $design $grid screen] \
        [{*}[dict get $stage feasible] $design $grid] [lesfa::search::start [dict get $design first] $grid] $corners]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    lesfa::write_file $record [lesfa::search::screen_record $result $grid $corners \
        [dict get $design inputs] [dict get $design digest] $wall]
    foreach point [dict get $result points] least [dict get $result least] {
        lassign $point row column
        puts [format "lesfa: screen: ICS %s mA, R1 %s units, least at %s, %+.2f dBm" [lindex [dict get $grid ics] $row] \
            [lindex [dict get $grid r1] $column] $least [dict get $result results $point $least iip3_dbm]]
    }
    puts [format "lesfa: the objective's corners are %s, from %d runs in %.0f s" [join [dict get $result corners] {, }] \
        [dict get $result runs] $wall]
    puts "lesfa: wrote $record"
    return $record
}

# The search (command size) or the sweep (command sweep) of the design's
# grid, from its first cut, on the corners of its screen, under the tie
# error of its floor record. Each runs its optimum at every corner given,
# writes its record with the limit at each edge of the grid, and the search
# writes the sizing at its optimum. The stage is that of
# lesfa::sizer::screen. Returns the record's path.
proc lesfa::sizer::search {command design corners stage} {
    if {$command ni {size sweep}} {
        error "sizer: no command $command, only size and sweep"
    }
    set started [clock milliseconds]
    set folder [dict get $design folder]
    set targets [dict get $design targets]
    set first [dict get $design first]
    set screen [lesfa::search::read_screen [file join $folder screen.json]]
    if {[dict get $screen digest] ne [dict get $design digest]} {
        error "the screen record [file join $folder screen.json] is stale: run lesfa screen again"
    }
    if {[dict get $screen error_db] != [dict get $design floor error_db]} {
        error "the screen record [file join $folder screen.json] was made under another tie error: run lesfa screen again"
    }
    set grid [lesfa::search::grid $first $targets [dict get $design floor error_db] [dict get $screen screen corners]]
    set evaluate [{*}[dict get $stage evaluate] $design $grid $command]
    set feasible [{*}[dict get $stage feasible] $design $grid]
    set lesfa::search::reused 0
    if {$command eq "size"} {
        dict set grid progress [list [namespace current]::progress $command $started $grid cap]
        set result [lesfa::search::run $grid $evaluate $feasible [lesfa::search::start $first $grid]]
    } else {
        set total [expr {[llength [dict get $grid ics]] * [llength [dict get $grid r1]] * [llength [dict get $grid corners]]}]
        dict set grid progress [list [namespace current]::progress $command $started $grid "the grid's $total"]
        set result [lesfa::search::sweep $grid $evaluate $feasible]
    }
    set result [lesfa::search::check $result $grid $evaluate $corners]
    dict set result reused $lesfa::search::reused
    set edges [lesfa::search::edges $grid [expr {[dict get $targets mirror_unit_ua] * 1e-3}] \
        [dict get $targets r1_step_units] [{*}[dict get $stage beyond] $design]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set record [file join $folder [dict get {size search.json sweep sweep.json} $command]]
    lesfa::write_file $record [lesfa::search::record "lesfa $command" $result $grid $first [dict get $design inputs] \
        [dict get $design digest] $wall [dict get $screen screen] $edges]
    puts "lesfa: wrote $record"
    if {[dict get $result status] eq "infeasible"} {
        error "no point of the grid keeps the budgets"
    }
    lassign [dict get $result optimum] row column
    set ics [lindex [dict get $grid ics] $row]
    set units [lindex [dict get $grid r1] $column]
    set check [dict get $result check]
    puts [format "lesfa: %s optimum ICS %s mA, R1 %s units, status %s, %d runs and %d at the check in %.0f s" $command $ics $units \
        [dict get $result status] [dict get $result runs] [dict get $check runs] $wall]
    puts [format "lesfa: its least corner of all is %s at %+.2f dBm" [dict get $check least_corner] [dict get $check least_dbm]]
    puts "lesfa: [dict get $result reused] of the runs were read back from run folders whose deck had not changed"
    dict for {edge limit} $edges {
        puts "lesfa: the grid's $edge edge is [expr {$limit eq "" ? "open" : "set by $limit"}]"
    }
    if {$command eq "size"} {
        set sizing [dict replace $first status searched ics_ma $ics r1_units $units]
        set out [file join $folder sizing.tcl]
        lesfa::first::write $sizing $out [list [dict get $design first_path] $record] "bin/lesfa size"
        puts "lesfa: wrote $out"
    }
    return $record
}

# The floor and settling of a deck at the search's start, the point of the
# grid nearest the scan's crossing, which fix the tie error of the design.
# The record carries the digest that the screen, the search and the sweep
# check. Returns the floor dict of lesfa::search::centre_floor.
proc lesfa::sizer::centre_floor {kit limits folder deck out corners} {
    set first_path [file join $folder first_cut.tcl]
    set targets_path [file join $folder targets.tcl]
    set first [lesfa::sizing::load $first_path]
    set targets [lesfa::first::targets $targets_path]
    set grid [lesfa::search::grid $first $targets 0.0 [dict get $targets objective_corners]]
    set floor [lesfa::search::centre_floor $kit $limits $first $first_path $grid $deck $out]
    set digest [lesfa::search::digest [lesfa::search::inputs $kit $limits $targets_path $first_path $corners]]
    set record [file join $folder floor.json]
    lesfa::write_file $record [lesfa::search::floor_record $floor $digest]
    puts [format "lesfa: the decks' error at ICS %s mA and %s units is %.3f dB of IIP3" \
        [dict get $floor ics_ma] [dict get $floor r1_units] [dict get $floor error_db]]
    puts "lesfa: wrote $record"
    return $floor
}
