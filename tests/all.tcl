package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
# tcltest skips files named l*.test unless told otherwise, which hid layout.test
tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -notfile {} {*}$argv
file mkdir [tcltest::temporaryDirectory]

# keep the totals before cleanupTests resets them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

# Each file runs on its own, so that its time can be told.
set counts {0 0 0}
set broken 0
set times {}
foreach path [lsort [tcltest::getMatchingFiles]] {
    set name [file tail $path]
    tcltest::configure -file $name
    set ::totals {0 0 0}
    set started [clock milliseconds]
    if {[tcltest::runAllTests]} {
        set broken 1
    }
    lappend times $name [expr {([clock milliseconds] - $started) / 1000.0}]
    set counts [lmap total $counts more $::totals {expr {$total + $more}}]
}
lassign $counts passed failed skipped
# A file that stopped with an error counts as a failure even when no test in
# it had been counted.
if {$broken && $failed == 0} {
    set failed 1
}
foreach {name seconds} $times {
    puts [format "%-20s %7.1f s" $name $seconds]
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$broken ? 1 : 0}]
