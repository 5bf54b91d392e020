namespace eval lesfa::bench {
    variable products {im3_lower_v im3_lower_deg im3_upper_v im3_upper_deg}
}

# A bench deck as one text, with every .include taken in from its path
# beside the including file, as signoff does. Includes whose path matches a
# pattern of drop are left out. The header and the cells go after the title.
proc lesfa::bench::compose {path header cells {drop {}}} {
    set title [lindex [split [lesfa::read_file $path "bench: no deck $path"] \n] 0]
    if {[string trim $title] eq "" || [string index [string trim $title] 0] eq "."} {
        error "bench: $path has no title line"
    }
    set lines [split [string trimright [expand $path $drop] \n] \n]
    string cat $title \n $header \n $cells \n [join [lrange $lines 1 end] \n] \n
}

proc lesfa::bench::expand {path drop} {
    set text [lesfa::read_file $path "bench: no deck $path"]
    set folder [file dirname $path]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set skip 0
            foreach pattern $drop {
                if {[string match $pattern $name]} {
                    set skip 1
                }
            }
            if {!$skip} {
                lappend out [string trimright [expand [file join $folder $name] $drop] \n]
            }
            continue
        }
        lappend out $line
    }
    join $out \n
}

# Replace one setting of a deck, which must appear exactly once.
proc lesfa::bench::replace {text from to} {
    set count [regexp -all ***=$from $text]
    if {$count != 1} {
        error "bench: '$from' appears $count times in the deck, not once"
    }
    string map [list $from $to] $text
}

# The numerical floor of a two-tone deck: the change of each product between
# the deck's reltol and a tenth of it with the step halved, taken as phasors,
# over the smallest product. A third run with the settling time doubled gives the
# settling's share in the same way. Returns one row per corner.
proc lesfa::bench::floor {kit limits deck netlist out corners} {
    set results [lesfa::ngspice::run [floor_jobs $kit $limits $deck $netlist $out $corners]]
    set rows {}
    for {set index 0} {$index < [llength $corners]} {incr index} {
        lassign [lrange $results [expr {3 * $index}] [expr {3 * $index + 2}]] coarse fine long
        set numerical [compare $coarse $fine]
        set settling [compare $coarse $long]
        lappend rows [dict create corner [lindex $corners $index] \
            floor_db [dict get $numerical floor_db] smallest_v [dict get $numerical smallest_v] \
            change_v [dict get $numerical change_v] settling_db [dict get $settling floor_db] \
            settling_v [dict get $settling change_v]]
    }
    return $rows
}

# The runs of the floor, three a corner in the order coarse, fine and long.
proc lesfa::bench::floor_jobs {kit limits deck netlist out corners} {
    variable products
    set jobs {}
    set stage ".include [file normalize $netlist]\n"
    set known [lesfa::limits::corners $limits]
    foreach name $corners {
        set corner [lesfa::limits::corner $known $name]
        set text [compose $deck [lesfa::ngspice::header $kit $corner] $stage]
        if {![regexp {step=([0-9.]+)p\y} $text -> step] || ![regexp {settle=([0-9.]+)u\y} $text -> settle]} {
            error "bench: $deck sets no step in ps or no settling time in us"
        }
        set count [regexp -all {reltol=} $text]
        if {$count != 1} {
            error "bench: $deck sets reltol $count times, not once"
        }
        regexp {reltol=(\S*)} $text -> reltol
        if {![string is double -strict $reltol] || $reltol <= 0} {
            error "bench: $deck sets reltol to '$reltol', no positive number"
        }
        set fine [replace $text "reltol=$reltol" "reltol=[tenth $reltol]"]
        set fine [replace $fine "step=${step}p" "step=[expr {$step / 2.0}]p"]
        set long [replace $text "settle=${settle}u" "settle=[expr {$settle * 2.0}]u"]
        foreach {run deck_text} [list coarse $text fine $fine long $long] {
            lappend jobs [dict create folder [file join $out $name $run] deck $deck_text expect $products]
        }
    }
    return $jobs
}

# a tenth of a tolerance, written as 1e-7 rather than 1e-07
proc lesfa::bench::tenth {value} {
    regsub {e([-+])0*(\d)} [format %g [expr {$value / 10.0}]] {e\1\2}
}

# The larger change of the two products, in dB under the smaller product.
proc lesfa::bench::compare {coarse fine} {
    set change 0.0
    set smallest Inf
    foreach side {lower upper} {
        set first [dict get $coarse im3_${side}_v]
        set second [dict get $fine im3_${side}_v]
        if {$first <= 0 || $second <= 0} {
            error "bench: a product of zero cannot be compared"
        }
        set angle [expr {([dict get $fine im3_${side}_deg] - [dict get $coarse im3_${side}_deg]) * acos(-1) / 180.0}]
        set delta [expr {sqrt($first ** 2 + $second ** 2 - 2.0 * $first * $second * cos($angle))}]
        set change [expr {max($change, $delta)}]
        set smallest [expr {min($smallest, $first, $second)}]
    }
    if {$change == 0.0} {
        error "bench: both settings gave the same products, so they did not reach the deck"
    }
    dict create floor_db [expr {20.0 * log10($change / $smallest)}] smallest_v $smallest change_v $change
}

# the entry whose value lies farthest from zero, either side
proc lesfa::bench::farthest {entries key} {
    if {[llength $entries] == 0} {
        error "bench: no entries to pick the farthest $key from"
    }
    set low [lesfa::ngspice::extreme least $entries $key]
    set high [lesfa::ngspice::extreme greatest $entries $key]
    expr {abs([dict get $low $key]) > abs([dict get $high $key]) ? $low : $high}
}

# A floor record digests the stage's netlist, the deck with every file it
# includes, and the model files of the corners.
proc lesfa::bench::floor_inputs {kit limits deck netlist corners} {
    concat [list $netlist] [deck_files $deck] [lesfa::search::model_files $kit $limits $corners]
}

proc lesfa::bench::deck_files {path} {
    set files [list $path]
    foreach line [split [lesfa::read_file $path "bench: no deck $path"] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            foreach file [deck_files [file join [file dirname $path] $name]] {
                if {$file ni $files} {
                    lappend files $file
                }
            }
        }
    }
    return $files
}

# The floor's rows as JSON, with the command that ran them and the digest
# of their inputs. Inputs are named from the current folder, which bin/lesfa
# sets to the root, and from PDK_ROOT, so that the record reads the same on
# every machine.
proc lesfa::bench::floor_record {command rows inputs digest} {
    package require json::write
    json::write indented 1
    set root [pwd]/
    set named {}
    foreach path [lesfa::search::kit_relative [lmap path $inputs {file normalize $path}]] {
        if {[string first $root $path] == 0} {
            set path [string range $path [string length $root] end]
        }
        lappend named [json::write string $path]
    }
    set text [json::write object command [json::write string $command] digest [json::write string $digest] \
        inputs [json::write array {*}$named] rows [rows_json $rows]]
    return "$text\n"
}

# The rows of a floor as a JSON array, which both floor records hold.
proc lesfa::bench::rows_json {rows} {
    package require json::write
    set items {}
    foreach row $rows {
        set fields [list corner [json::write string [dict get $row corner]]]
        foreach key {smallest_v change_v floor_db settling_v settling_db} {
            lappend fields $key [format %.6g [dict get $row $key]]
        }
        lappend items [json::write object {*}$fields]
    }
    json::write array {*}$items
}

# A floor record read back. It must be JSON with a command, a digest and one
# row of figures at each of the corners, and its digest must be that of the
# present inputs.
proc lesfa::bench::read_floor_record {path digest corners} {
    package require json
    set text [lesfa::read_file $path "bench: no floor record $path: run lesfa floor -record $path"]
    if {[catch {json::json2dict $text} record] || [catch {dict size $record}]} {
        error "bench: the floor record $path is not JSON"
    }
    foreach key {command digest rows} {
        if {![dict exists $record $key] || [dict get $record $key] eq ""} {
            error "bench: the floor record $path has no $key"
        }
    }
    set found {}
    foreach row [dict get $record rows] {
        if {[catch {dict get $row corner} corner]} {
            error "bench: a row of the floor record $path has no corner"
        }
        foreach key {smallest_v change_v floor_db settling_v settling_db} {
            if {![dict exists $row $key]} {
                error "bench: the row of $corner in the floor record $path has no $key"
            }
            if {![string is double -strict [dict get $row $key]]} {
                error "bench: $key of $corner in the floor record $path is '[dict get $row $key]', not a number"
            }
        }
        lappend found $corner
    }
    if {[lsort $found] ne [lsort $corners]} {
        error "bench: the floor record $path holds the corners {$found}, not {$corners}"
    }
    if {[dict get $record digest] ne $digest} {
        error "bench: the floor record $path is stale: run [dict get $record command] again"
    }
    return $record
}

# The worst of the floor and settling figures over the rows, with its
# corner and what it is.
proc lesfa::bench::worst_floor {rows} {
    set entries {}
    foreach row $rows {
        lappend entries [dict create corner [dict get $row corner] what "numerical floor" db [dict get $row floor_db]]
        lappend entries [dict create corner [dict get $row corner] what settling db [dict get $row settling_db]]
    }
    lesfa::ngspice::extreme greatest $entries db
}

# The worst figure over the rows, which fails where it lies over the limit
# in dB under the least product.
proc lesfa::bench::judge_floor {rows limit} {
    set worst [worst_floor $rows]
    if {[dict get $worst db] > $limit} {
        error [format "bench: the %s at %s lies %.2f dB under the least product, short of the limit of %g dB" \
            [dict get $worst what] [dict get $worst corner] [expr {-[dict get $worst db]}] [expr {-$limit}]]
    }
    return $worst
}
