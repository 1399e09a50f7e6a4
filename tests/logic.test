package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas logic.tcl]

# FAILURE COUNT
test logic-failures-1 {a clean run} -body {
    logic::failures "note: gbw_hz and slew_v_per_s are not checked\nfailures = 0\n"
} -result 0

test logic-failures-2 {two failures, each on its own line} -body {
    logic::failures "FAIL frame of 13: narrow,trim = 00011, expected 10101\nFAIL trim direction: x\nfailures = 2"
} -result 2

test logic-failures-3 {a run that never printed its count fails} -body {
    logic::failures "FAIL frame of 4: narrow,trim = 00110, expected 10101\n"
} -returnCodes error -result {logic: expected one failures line, found 0}

test logic-failures-4 {an empty log fails} -body {
    logic::failures ""
} -returnCodes error -result {logic: expected one failures line, found 0}

test logic-failures-5 {a garbled count fails} -body {
    logic::failures "failures = x1\n"
} -returnCodes error -result {logic: failures count 'x1' is not a whole number}

test logic-failures-6 {a negative count fails} -body {
    logic::failures "failures = -1\n"
} -returnCodes error -result {logic: failures count '-1' is not a whole number}

test logic-failures-7 {two count lines fail} -body {
    logic::failures "failures = 0\nfailures = 0\n"
} -returnCodes error -result {logic: expected one failures line, found 2}

test logic-failures-8 {a count below the FAIL lines fails} -body {
    logic::failures "FAIL reset released: unknown output narrow,trim = x1000\nfailures = 0\n"
} -returnCodes error -result {logic: failures = 0 but 1 FAIL lines}

# BENCH ON A BROKEN TREE
# The bench is copied with its sources into a scratch tree, one of them missing or broken.
proc scratch_tree {name} {
    set tree [makeDirectory $name]
    foreach folder {benches meas rtl model run} {file mkdir [file join $tree $folder]}
    foreach file {benches/logic.tcl benches/logic_tb.sv meas/logic.tcl rtl/dulbq_top.sv
            rtl/dulbq_ctrl.sv model/dulbq_model.sv} {
        file copy -force [file join $::root $file] [file join $tree $file]
    }
    return $tree
}

proc run_bench {tree} {
    set env_dir [file join $tree run]
    set code [catch {exec env SIGNOFF_DIR=$env_dir tclsh [file join $tree benches logic.tcl] 2>@1} output]
    return [list $code [string match *failures* [lindex [split $output \n] end]]]
}

test logic-bench-1 {the bench passes on the project's sources} -body {
    run_bench [scratch_tree whole]
} -result {0 1}

test logic-bench-2 {a missing model fails} -body {
    set tree [scratch_tree no_model]
    file delete [file join $tree model dulbq_model.sv]
    run_bench $tree
} -result {1 0}

test logic-bench-3 {a compile error fails} -body {
    set tree [scratch_tree broken]
    set out [open [file join $tree rtl dulbq_ctrl.sv] a]
    puts $out "module broken ("
    close $out
    run_bench $tree
} -result {1 0}

cleanupTests
