package require tcltest

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv
# A test file that stops with an error counts as a failure, whatever its tests counted
set broken [tcltest::runAllTests]
puts "tcltest: $passed passed, $failed failed"
if {$broken && !$failed} {puts "tcltest: a test file stopped with an error"}
exit [expr {$failed > 0 || $broken}]
