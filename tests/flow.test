package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

# MAKE VARIABLES
set printed "SLOW_LIB_FILES: /pdk/lib/ss.lib\nRESULTS_DIR: /work/results/base\nmake: Nothing to be done.\n"

test flow-vars-1 {variables printed by make} -body {
    flow::make_vars $printed {RESULTS_DIR SLOW_LIB_FILES}
} -result {RESULTS_DIR /work/results/base SLOW_LIB_FILES /pdk/lib/ss.lib}

test flow-vars-2 {a variable that make did not print fails} -body {
    flow::make_vars $printed {FAST_LIB_FILES}
} -returnCodes error -result {flow: make variable FAST_LIB_FILES is not set}

test flow-vars-3 {an empty variable fails} -body {
    flow::make_vars "FAST_LIB_FILES: \n" {FAST_LIB_FILES}
} -returnCodes error -result {flow: make variable FAST_LIB_FILES is not set}

# ROUTE METRICS
set route_keys {detailedroute__route__drc_errors detailedroute__antenna__violating__nets
    detailedroute__antenna__violating__pins}

test flow-metrics-1 {the final count, not an iteration's} -body {
    flow::metrics [case_text route_metrics.json] $route_keys
} -result {detailedroute__route__drc_errors 3 detailedroute__antenna__violating__nets 1 detailedroute__antenna__violating__pins 0}

test flow-metrics-2 {a missing key fails} -body {
    flow::metrics [case_text route_metrics.json] {detailedroute__route__drc_errors finish__timing__setup__ws}
} -returnCodes error -result {flow: metric finish__timing__setup__ws is missing}

test flow-metrics-3 {a value that is not a number fails} -body {
    flow::metrics [case_text route_metrics.json] {detailedroute__route__net}
} -returnCodes error -result {flow: metric detailedroute__route__net is 'N/A', not a number}

test flow-metrics-4 {a truncated file fails} -body {
    flow::metrics [string range [case_text route_metrics.json] 0 80] $route_keys
} -returnCodes error -result {flow: metrics are not a JSON object}

test flow-metrics-5 {an empty file fails} -body {
    flow::metrics "" $route_keys
} -returnCodes error -result {flow: metrics are not a JSON object}

# KLAYOUT DRC
test flow-drc-1 {two markers} -body {
    flow::lyrdb_items [case_text drc_two.xml]
} -result 2

test flow-drc-2 {a clean report} -body {
    regsub -all {<item>.*?</item>} [case_text drc_two.xml] {} clean
    flow::lyrdb_items $clean
} -result 0

test flow-drc-3 {a truncated report fails} -body {
    flow::lyrdb_items [string range [case_text drc_two.xml] 0 400]
} -returnCodes error -result {flow: not a whole KLayout report database}

test flow-drc-4 {an empty report fails} -body {
    flow::lyrdb_items ""
} -returnCodes error -result {flow: not a whole KLayout report database}

# TIMING FIGURES
set timing_log "Startpoint: csb (clock source 'load')
   0.2535   80.3028 v clkbuf_0_csb/X (sky130_fd_sc_hd__clkbuf_8)
            17.9598   slack (MET)
setup_slack = 17.9598
hold_slack = -0.0312
constraint_issues = 0
slew_violations = 2
"
set names {setup_slack hold_slack constraint_issues slew_violations}

test flow-figures-1 {figures of a timing session, a negative slack kept} -body {
    flow::figures $timing_log $names
} -result {setup_slack 17.9598 hold_slack -0.0312 constraint_issues 0 slew_violations 2}

test flow-figures-2 {a missing figure fails} -body {
    flow::figures $timing_log [linsert $names end fanout_violations]
} -returnCodes error -result {flow: fanout_violations is missing}

test flow-figures-3 {an untimed slack fails} -body {
    flow::figures [string map {17.9598\n inf\n} $timing_log] $names
} -returnCodes error -result {flow: setup_slack is 'inf', not a finite number}

test flow-figures-4 {a garbled figure fails} -body {
    flow::figures [string map {"slew_violations = 2" "slew_violations = two"} $timing_log] $names
} -returnCodes error -result {flow: slew_violations is 'two', not a finite number}

test flow-figures-5 {a figure printed twice fails} -body {
    flow::figures "$timing_log\nhold_slack = 0.25\n" $names
} -returnCodes error -result {flow: hold_slack printed twice}

test flow-figures-6 {an empty log fails} -body {
    flow::figures "" $names
} -returnCodes error -result {flow: setup_slack is missing}

# TOTALS
proc corner {setup hold {slew 0}} {
    return [dict create setup_slack $setup hold_slack $hold constraint_issues 0 slew_violations $slew \
        capacitance_violations 0 fanout_violations 0]
}
set clean_route {detailedroute__route__drc_errors 0 detailedroute__antenna__violating__nets 0
    detailedroute__antenna__violating__pins 0}

test flow-totals-1 {the worst slack is a hold slack at the fast corner} -body {
    set totals [flow::totals $clean_route 0 [dict create slow [corner 17.9 0.9] fast [corner 19.3 0.25]]]
    list [dict get $totals worst_slack_ns] [dict get $totals violations]
} -result {0.25 0}

test flow-totals-2 {the same with the corners in the other order} -body {
    set totals [flow::totals $clean_route 0 [dict create fast [corner 19.3 0.25] slow [corner 17.9 0.9]]]
    dict get $totals worst_slack_ns
} -result 0.25

test flow-totals-3 {a negative setup slack at the slow corner wins} -body {
    set totals [flow::totals $clean_route 0 [dict create slow [corner -1.5 0.9] fast [corner 19.3 0.25]]]
    dict get $totals worst_slack_ns
} -result -1.5

test flow-totals-4 {every kind of violation counts} -body {
    set route {detailedroute__route__drc_errors 3 detailedroute__antenna__violating__nets 1
        detailedroute__antenna__violating__pins 2}
    set fast [corner 19.3 0.25 4]
    dict set fast constraint_issues 1
    set totals [flow::totals $route 5 [dict create slow [corner 17.9 0.9] fast $fast]]
    lmap name {route_drc antenna klayout_drc electrical_violations constraint_issues violations} {
        dict get $totals $name
    }
} -result {3 3 5 4 1 16}

test flow-totals-5 {no timed corner fails} -body {
    flow::totals $clean_route 0 {}
} -returnCodes error -result {flow: no corner was timed}

cleanupTests
