namespace eval lesfa {}

# Read a whole file, failing with the caller's own message when it is missing.
proc lesfa::read_file {path missing} {
    if {![file isfile $path]} {
        error $missing
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write through a part file, so that a failed run leaves no half-written file.
proc lesfa::write_file {path text} {
    if {[file isdirectory $path]} {
        error "cannot write $path, which is a folder"
    }
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}
