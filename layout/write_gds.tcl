# Magic's load makes an empty cell when the file is missing, so the file is
# looked for first.
if {[catch {
    foreach variable {LESFA_CELL LESFA_CELL_PATH LESFA_OUT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set cell $::env(LESFA_CELL)
    set out [file normalize $::env(LESFA_OUT)]
    set found ""
    foreach folder $::env(LESFA_CELL_PATH) {
        addpath [file normalize $folder]
        if {$found eq "" && [file isfile [file join $folder $cell.mag]]} {
            set found [file join $folder $cell.mag]
        }
    }
    if {$found eq ""} {
        error "no layout $cell.mag in $::env(LESFA_CELL_PATH)"
    }
    file mkdir [file dirname $out]
    file delete $out
    load [file rootname $found] -silent
    select top cell
    gds write $out
    if {![file isfile $out]} {
        error "Magic wrote no GDS for $cell"
    }
} message]} {
    puts stderr "write_gds: error: $message"
    exit 1
}
exit 0
