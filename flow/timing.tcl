read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINTS
# check_setup returns true when it finds no unclocked register, unconstrained endpoint, loop or
# port without a delay.
set clean [check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
    -multiple_clock -no_clock -loops -generated_clocks]

# PATHS
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4
report_check_types -violators -max_slew -max_capacitance -max_fanout

# FIGURES
# OpenSTA gives a slack of 1e30 s where no path is timed, printed here as inf so that the
# reader rejects it.
proc slack_ns {min_max} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) > 1.0} {
        return inf
    }
    return [format %.4f [sta::time_sta_ui $slack]]
}

puts "setup_slack = [slack_ns max]"
puts "hold_slack = [slack_ns min]"
puts "constraint_issues = [expr {$clean ? 0 : 1}]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
