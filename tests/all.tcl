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

set broken [tcltest::runAllTests]
lassign $::totals passed failed skipped
# A file that stopped with an error counts as a failure even when no test in
# it had been counted.
if {$broken && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$broken ? 1 : 0}]
