# Runs every tcltest suite under tests/ and fails when any case fails
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -testdir [file join $root tests] -tmpdir [file join $root build tests] -singleproc 1 {*}$argv

# tcltest counts failures per file; runAllTests only prints them, so read its summary
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
# runAllTests also reports a test file that failed to load
set broken [runAllTests]
if {$::failed > 0 || $broken} {
    puts stderr "tests: a case failed, or a test file did not load"
    exit 1
}
