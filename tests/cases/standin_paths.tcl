# Writes tests/cases/standin_paths.txt, the requests of the search of each
# stand-in case from the scan's start, row 4 and column 6, in the order
# they ran. Run from the project's root as tclsh tests/cases/standin_paths.tcl
lappend auto_path [pwd]
package require lesfa
source [file join tests cases search_standin.tcl]

set lines {}
foreach name {interior valley valley_ripple valley_steeper edge budget falling rising two_nulls lobes} {
    standin::use $name
    set result [lesfa::search::run [standin::grid] standin::evaluate standin::feasible {4 6}]
    set requests {}
    foreach request [dict get $result sequence] {
        lassign $request row column corner
        lappend requests "$row $column [lsearch $standin::corners $corner]"
    }
    lappend lines "$name [join $requests ,]"
}
set handle [open [file join tests cases standin_paths.txt] w]
puts $handle "# Written by tclsh tests/cases/standin_paths.tcl: each line a case, then its requests as row, column and corner index."
puts -nonewline $handle "[join $lines \n]\n"
close $handle
