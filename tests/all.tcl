package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc true {*}$argv

# The last cleanupTests clears the counts after its report, so they are kept here first.
array set totals {Total 0 Passed 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    foreach name {Total Passed Failed} {
        set ::totals($name) $::tcltest::numTests($name)
    }
}

runAllTests

puts "$totals(Passed) passed, $totals(Failed) failed"
if {$totals(Failed) > 0 || $totals(Total) == 0} {
    exit 1
}
