source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test command-unknown {an unknown command is named, prints the usage and exits with 2} -body {
    lesfa_command draw pair_array
} -match glob -result {2 {lesfa: unknown command 'draw'
usage: lesfa netlist CELL*}}

test command-netlist-no-cell {netlist without a cell prints the usage and exits with 2} -body {
    lesfa_command netlist
} -match glob -result {2 {usage: lesfa netlist CELL*}}

# The command runs from an empty folder, since an -out without its value
# would be taken as the caller's folder and written there.
test command-option-no-value {an option without its value prints the usage and writes nothing} -setup {
    set folder [file join [temporaryDirectory] no_value]
    file delete -force $folder
    file mkdir $folder
    cd $folder
} -body {
    list {*}[lesfa_command netlist pair_array -out] [glob -nocomplain -directory $folder *]
} -cleanup {
    cd $root
    file delete -force $folder
} -match glob -result {2 {usage: lesfa netlist CELL*} {}}

test command-unknown-option {an option that netlist does not take prints the usage and exits with 2} -body {
    lesfa_command netlist pair_array -colour red -out [file join [temporaryDirectory] colour.spice]
} -cleanup {
    file delete [file join [temporaryDirectory] colour.spice]
} -match glob -result {2 {usage: lesfa netlist CELL*}}

test command-design-missing {a design folder that does not exist fails, names the missing file and writes nothing} -body {
    set out [file join [temporaryDirectory] nowhere.spice]
    file delete $out
    list {*}[lesfa_command netlist pair_array -design nowhere -out $out] [file exists $out]
} -result {1 {lesfa: sizing: no file designs/nowhere/sizing.tcl} 0}

test command-design-default {-design lesfa_amp writes what the default design writes} -body {
    set named [file join [temporaryDirectory] named.spice]
    set default [file join [temporaryDirectory] default.spice]
    file delete $named $default
    set runs [list [lesfa_command netlist pair_array -design lesfa_amp -out $named] \
        [lesfa_command netlist pair_array -out $default]]
    list $runs [expr {[read_text $named] eq [read_text $default]}]
} -cleanup {
    file delete [file join [temporaryDirectory] named.spice] [file join [temporaryDirectory] default.spice]
} -result [list [list [list 0 "lesfa: wrote [file join [temporaryDirectory] named.spice]"] \
    [list 0 "lesfa: wrote [file join [temporaryDirectory] default.spice]"]] 1]

cleanupTests
