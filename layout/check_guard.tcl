proc layout_file {cell folders} {
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file isfile $path]} {
            lesfa::guard::read_mag $path
            return $path
        }
    }
    error "no layout $cell.mag in $folders"
}

proc main {} {
    foreach variable {LESFA_CELL LESFA_CELL_PATH LESFA_OUT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set cell $::env(LESFA_CELL)
    set folders $::env(LESFA_CELL_PATH)
    set out [file normalize $::env(LESFA_OUT)]
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[lsearch -exact $::auto_path $root] < 0} {
        lappend ::auto_path $root
    }
    package require lesfa

    # Magic makes an empty cell of a missing or garbled file without a word,
    # so every file is read here too, the top cell's before Magic loads it.
    set path [layout_file $cell $folders]
    file mkdir $out
    foreach name [list ${cell}_flat.mag ${cell}_flat.ext] {
        file delete [file join $out $name]
    }

    foreach folder $folders {
        addpath $folder
    }
    load [file rootname $path] -silent
    set children [lsort [cellname list children $cell]]
    set pending $children
    set seen $children
    while {[llength $pending]} {
        set pending [lassign $pending child]
        layout_file $child $folders
        foreach grandchild [cellname list children $child] {
            if {$grandchild ni $seen} {
                lappend seen $grandchild
                lappend pending $grandchild
            }
        }
    }
    set instances {}
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        dict set instances $instance [select bbox]
    }
    puts "check_guard: read $cell from $path, [dict size $instances] instances of [llength $children] cells ($children)"

    # flat copy and its devices
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    save [file join $out ${cell}_flat]
    set flat [lesfa::guard::read_mag [file join $out ${cell}_flat.mag]]
    # Magic writes the .ext file into the working folder whatever extract path
    # says for a cell loaded this way, so the check extracts from the out
    # folder. A layout without devices gives no extraction at all.
    set devices {}
    if {[dict exists $flat layers nmoslvt]} {
        cd $out
        extract no all
        extract all
        set devices [lesfa::guard::read_ext [file join $out ${cell}_flat.ext]]
    }

    set result [lesfa::guard::judge [dict get $flat layers] $devices $instances [dict get $flat scale]]
    if {[dict exists $result fingers]} {
        puts "check_guard: [dict get $result fingers] nfet_01v8_lvt fingers in [dict get $result strips] diffusion strips, [dict get $result active] active and [dict get $result dummies] dummies"
        puts "check_guard: [llength [dict get $result pockets]] pockets ([join [dict get $result pockets] {, }]), [dict get $result closed_rings] closed p+ rings"
    }
    set failures [dict get $result failures]
    foreach failure $failures {
        puts "check_guard: error: $failure"
    }
    if {[llength $failures]} {
        error "[llength $failures] failures in $cell"
    }
    puts "check_guard: $cell passes: every finger has a dummy at both ends of its diffusion, and every pocket a closed p+ ring and a closed n-well ring over the deep n-well"
}

if {[catch {main} message]} {
    puts "check_guard: error: $message"
    exit 1
}
exit 0
