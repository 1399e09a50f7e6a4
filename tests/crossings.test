package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

# HELPERS
set header "row,where,value,unit,netlist"

proc values_file {name lines {netlists {}}} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec] [file join $folder netlists]
    foreach file $netlists {close [open [file join $folder netlists $file] w]}
    set out [open [file join $folder spec values.csv] w]
    puts $out [join $lines \n]
    close $out
    return $folder
}

proc sim_case {folder {rows {}}} {
    return [dict create id test group corners crossing {ss, 1.62 V, 85 C} bench startup cores 1 cost 1 \
        kind sim rows $rows command [list signoff sim benches/crossings.toml startup --out $folder]]
}

set startup_output {startup ss_hot narrow=0 ramp=1e-07: code=5, kick_vsg_v=0.0005, t_start_us=1.331
startup ss_hot narrow=1 ramp=1e-07: code=5, kick_vsg_v=0.0005, t_start_us=12.5
row startup, missed on the schematic: 12.5 us (at most 10) at ss_hot narrow=1 ramp=1e-07; 2 values from 1.331 to 12.5, 1 outside
Not a sign-off. Schematic of bias, opamp; runs in build/crossings/test/spec
}

# VALUES.CSV
test crossings-values-1 {every figure of a values.csv, in order} -body {
    set folder [values_file good [list $header {startup,ss_hot narrow=0,1.331,us,schematic} \
        {startup,ss_hot narrow=1,-2.5e-1,us,schematic}]]
    lmap figure [figures::read_values [file join $folder spec values.csv]] {
        list [dict get $figure row] [dict get $figure where] [dict get $figure value]
    }
} -result {{startup {ss_hot narrow=0} 1.331} {startup {ss_hot narrow=1} -2.5e-1}}

test crossings-values-2 {a missing values.csv fails} -body {
    figures::read_values [file join [makeDirectory none] spec values.csv]
} -returnCodes error -match glob -result {no values.csv*}

test crossings-values-3 {a values.csv without its header fails} -body {
    set folder [values_file headless [list {startup,ss_hot narrow=0,1.331,us,schematic}]]
    figures::read_values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {*does not begin with the header*}

test crossings-values-4 {an empty values.csv fails} -body {
    set folder [values_file empty {}]
    figures::read_values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {*does not begin with the header*}

test crossings-values-5 {a line with a field missing fails} -body {
    set folder [values_file short [list $header {startup,ss_hot narrow=0,1.331,us}]]
    figures::read_values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {*line 2 has 4 fields, expected 5}

test crossings-values-6 {a value that is no number fails} -body {
    set folder [values_file garbled [list $header {startup,ss_hot narrow=0,1.3x1,us,schematic}]]
    figures::read_values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {*'1.3x1' is not a number}

test crossings-values-7 {nan is no figure} -body {
    set folder [values_file nan [list $header {tone,tt narrow=0,nan,dB,schematic}]]
    figures::read_values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {*'nan' is not a number}

# ROW LINES
test crossings-rows-1 {one value within two limits} -body {
    set rows [crossings::row_lines "row gain_fc, met on the schematic: -3.0334 dB (at least -3.4, at most -2.6) at tt narrow=0.0"]
    dict get $rows gain_fc
} -result {verdict {met on the schematic} limit {at least -3.4, at most -2.6} worst -3.0334 where {tt narrow=0.0} count 1 outside 0 reason {}}

test crossings-rows-2 {a missed row with its count outside} -body {
    set rows [crossings::row_lines "row trim_mismatch, missed on the schematic: 5.227 % (at most 5) at tt temp=27 vdd=1.62 sample 1; 6 values from 2.143 to 5.227, 2 outside"]
    dict with rows trim_mismatch {list $worst $where $count $outside}
} -result {5.227 {tt temp=27 vdd=1.62 sample 1} 6 2}

test crossings-rows-3 {a row without a unit} -body {
    set rows [crossings::row_lines "row bad_row, missed on the schematic: 10 (at most 5) at tt narrow=0; 2 values from 10 to 10, 2 outside"]
    dict with rows bad_row {list $worst $limit $count $outside}
} -result {10 {at most 5} 2 2}

test crossings-rows-4 {a row that was not measured keeps its reason} -body {
    set rows [crossings::row_lines "row gain_fc, not measured: 1 of 1 runs gave no value: at tt narrow=0.0, ngspice: ERROR"]
    dict with rows gain_fc {list $verdict $reason}
} -result {{not measured} {1 of 1 runs gave no value: at tt narrow=0.0, ngspice: ERROR}}

test crossings-rows-5 {a garbled row line fails} -body {
    crossings::row_lines "row gain_fc, met on the schematic: -3.03 dB at tt"
} -returnCodes error -match glob -result {cannot read the row line*}

# FAILED RUNS
test crossings-failed-1 {figure lines pass and error lines are kept} -body {
    crossings::failed_runs "tone tt narrow=0.0: idd_avg=-0.0003, p_mw=0.56\ntone tt narrow=1.0: ngspice: ERROR: fatal error\nrow gain_fc, met: x\nsettle tt: ngspice: ERROR" tone
} -result {{tone tt narrow=1.0: ngspice: ERROR: fatal error}}

test crossings-failed-2 {a mismatch group with failed samples} -body {
    crossings::failed_runs "trim tt temp=27 vdd=1.62 mismatch: 2 of 4 runs failed: bias: ngspice failed" trim
} -result {{trim tt temp=27 vdd=1.62 mismatch: 2 of 4 runs failed: bias: ngspice failed}}

test crossings-failed-3 {a run that printed nothing} -body {
    crossings::failed_runs "startup ss narrow=0:" startup
} -result {{startup ss narrow=0: printed no figures}}

# CIRCUIT
test crossings-circuit-1 {the closing line} -body {
    crossings::circuit $startup_output
} -result {Schematic of bias, opamp}

test crossings-circuit-2 {no closing line} -body {
    crossings::circuit "SIGNOFF ERROR: there is no bench tone"
} -result {}

proc run_folder {name files} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder netlists]
    foreach file $files {close [open [file join $folder netlists $file] w]}
    return $folder
}

foreach {name files state} {
    1 {bias.schematic.spice opamp.schematic.spice tgate.schematic.spice} schematic
    2 {bias.spice opamp.spice tgate.schematic.spice} {extracted core}
    3 {bias.spice opamp.schematic.spice} {bias extracted, opamp schematic}
    4 {bias.schematic.spice opamp.spice} {bias schematic, opamp extracted}
    5 {tgate.schematic.spice} unknown
    6 {bias.spice bias.schematic.spice opamp.spice} unknown
} {
    test crossings-core-$name "core state from $files" -body {
        crossings::core_state [run_folder core_$name $files]
    } -result $state
}

test crossings-core-7 {a run with no netlists} -body {
    crossings::core_state [makeDirectory core_none]
} -result unknown

# POST ERRORS
test crossings-explain-1 {the message above the trace replaces the command} -body {
    set log [makeFile "step_v = 0.4099\nsettle: the output moved 0.4099 V, not 0.4000 V within 2%\n    while executing\n\"error \[format ...\]\"" post.log]
    crossings::explain "settle ss narrow=1: the post of bench settle exited with 1: \"error \[format ...\]\"; see $log"
} -match glob -result {settle ss narrow=1: settle: the output moved 0.4099 V, not 0.4000 V within 2% (see *post.log)}

test crossings-explain-2 {a failure with no log is kept as it is} -body {
    crossings::explain "tone tt narrow=0: ngspice: ERROR: fatal error in ngspice, exit(1); see build/none/run.log"
} -result {tone tt narrow=0: ngspice: ERROR: fatal error in ngspice, exit(1); see build/none/run.log}

test crossings-explain-3 {a post log without a trace is kept as it is} -body {
    set log [makeFile "no trace here" plain.log]
    crossings::explain "settle ss: the post of bench settle exited with 1: odd; see $log"
} -match glob -result {settle ss: the post of bench settle exited with 1: odd; see *plain.log}

# MODE
foreach {name bench where mode} {
    1 tone {tt narrow=1.0} narrow
    2 startup {ss_hot narrow=0 ramp=1e-07} wide
    3 settle {ss_hot direction=-1 temp=85.0} wide
    4 trim {ss_hot temp=27 vdd=1.62} both
    5 opamp_ac {ff narrow=1 temp=85} narrow
} {
    test crossings-mode-$name "mode of $bench at '$where'" -body {
        crossings::mode $bench $where
    } -result $mode
}

# STANDING
# The worst figure is the one that signoff names, whichever way round the two figures come.
foreach {name worst first second} {
    1 {ss narrow=1} missed met
    2 {ss narrow=0} met missed
} {
    test crossings-standing-$name "one outside, named at $worst" -body {
        set row [dict create verdict {missed on the schematic} where $worst count 2 outside 1]
        list [crossings::standing {where {ss narrow=1}} $row] [crossings::standing {where {ss narrow=0}} $row]
    } -result [list $first $second]
}

test crossings-standing-3 {all outside} -body {
    set row [dict create verdict {missed on the schematic} where {ss narrow=1} count 2 outside 2]
    crossings::standing {where {ss narrow=0}} $row
} -result missed

test crossings-standing-4 {some of several outside} -body {
    set row [dict create verdict {missed on the schematic} where {tt sample 1} count 6 outside 2]
    list [crossings::standing {where {tt sample 1}} $row] [crossings::standing {where {tt sample 2}} $row]
} -result {missed {row missed, 2 of 6 outside}}

test crossings-standing-5 {a reported row} -body {
    set row [dict create verdict {measured on the schematic} where {tt} count 1 outside 0]
    crossings::standing {where tt} $row
} -result reported

# RECORD OF A RUN
test crossings-record-1 {a missed figure is recorded, not a failure} -body {
    set folder [values_file record_missed [list $header {startup,ss_hot narrow=0 ramp=1e-07,1.331,us,schematic} \
        {startup,ss_hot narrow=1 ramp=1e-07,12.5,us,schematic}] {bias.schematic.spice opamp.schematic.spice}]
    set record [crossings::record_sim [sim_case $folder] $startup_output 1 5.0]
    list [dict get $record failures] [lmap figure [dict get $record figures] {
        list [dict get $figure mode] [dict get $figure standing] [dict get $figure limit]
    }] [dict get $record state]
} -result {{} {{wide met {at most 10}} {narrow missed {at most 10}}} schematic}

test crossings-record-2 {a missing values.csv is a failure} -body {
    set record [crossings::record_sim [sim_case [makeDirectory record_none]] $startup_output 1 5.0]
    list [llength [dict get $record figures]] [lindex [dict get $record failures] 0]
} -match glob -result {0 {no values.csv*}}

test crossings-record-3 {a garbled values.csv is a failure} -body {
    set folder [values_file record_garbled [list $header {startup,ss_hot narrow=0 ramp=1e-07,1.3.3,us,schematic}]]
    set record [crossings::record_sim [sim_case $folder] $startup_output 1 5.0]
    dict get $record failures
} -match glob -result {*'1.3.3' is not a number*}

test crossings-record-4 {a configuration error is a failure} -body {
    set record [crossings::record_sim [sim_case [makeDirectory record_error]] \
        "SIGNOFF ERROR: there is no bench tone" 2 1.0]
    dict get $record failures
} -result {{signoff sim exited with 2: SIGNOFF ERROR: there is no bench tone}}

test crossings-record-5 {a failed run is kept beside the figures that ran} -body {
    set folder [values_file record_partial [list $header {startup,ss narrow=0,1.2,us,schematic}]]
    set output "startup ss narrow=0: t_start_us=1.2\nstartup ss narrow=1: bias: ngspice failed on startup.sp\n"
    append output "row startup, not measured: 1 of 2 runs gave no value: at ss narrow=1, bias: ngspice failed\n"
    set record [crossings::record_sim [sim_case $folder] $output 1 5.0]
    list [lmap figure [dict get $record figures] {dict get $figure standing}] [dict get $record failures]
} -result {{{not judged, a run of its row failed}} {{startup ss narrow=1: bias: ngspice failed on startup.sp} {row startup not measured: 1 of 2 runs gave no value}}}

test crossings-record-6 {only the chosen rows are recorded} -body {
    set folder [values_file record_rows [list $header {gain_fc,tt narrow=0,-3.03,dB,schematic} \
        {gain_fc_mismatch,tt narrow=0 sample 1,-3.05,dB,schematic}]]
    set output "row gain_fc, met on the schematic: -3.03 dB (at least -3.4, at most -2.6) at tt narrow=0\n"
    append output "row gain_fc_mismatch, met on the schematic: -3.05 dB (at least -3.4, at most -2.6) at tt narrow=0 sample 1\n"
    set case [dict replace [sim_case $folder gain_fc_mismatch] bench tone]
    set record [crossings::record_sim $case $output 0 5.0]
    list [lmap figure [dict get $record figures] {dict get $figure row}] [dict get $record left]
} -result {gain_fc_mismatch 1}

cleanupTests
