package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# The last cleanup holds the totals of every file
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

set broken [runAllTests]
lassign $::totals passed failed skipped
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$broken || $failed > 0 || $passed == 0}]
