package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]
set sheet_cases [file join $root tests cases sheet]

# HELPERS
proc sheet_options {runs {extra {}}} {
    global sheet_cases
    set signoff [file join $sheet_cases signoff]
    return [dict merge [dict create runs $runs \
        configs [list filter [file join $signoff filter.toml] core [file join $signoff core.toml]] \
        pending [file join $signoff pending] out [file join [temporaryDirectory] datasheet.md] \
        sweep [file join $sheet_cases no_sweep.tcl] response [file join $sheet_cases no_response.png]] $extra]
}

# A copy of the case runs, with its reports dated, that a test may spoil
proc sheet_runs {name} {
    global sheet_cases
    set folder [makeDirectory $name]
    file delete -force $folder
    file copy [file join $sheet_cases runs] $folder
    foreach config {filter core} {
        file mtime [file join $folder $config report.json] [clock scan "2030-01-02 03:04" -gmt 1]
    }
    return $folder
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc append_line {path line} {
    set out [open $path a]
    puts $out $line
    close $out
}

proc sheet_text {runs} {
    sheet::write [sheet_options $runs]
    return [tcltest::viewFile [file join [temporaryDirectory] datasheet.md]]
}

proc has_line {text line} {
    expr {$line in [split $text \n]}
}

proc entries {lines} {
    lmap line $lines {
        lassign $line where value
        dict create where [sheet::parse_where $where test] value $value
    }
}

# CONFIGURATION
test sheet-config-1 {included rows come first, with their limits} -body {
    set rows [sheet::config_rows [file join $sheet_cases signoff filter.toml]]
    list [lmap row $rows {dict get $row name}] [dict get [lindex $rows 0] min] [dict get [lindex $rows 0] max] \
        [dict get [lindex $rows 3] stretch] [dict get [lindex $rows 2] about]
} -result {{gain_fc opamp_dc_gain bias_trim bias_spread power_wide model_agree switch_stress} -3.4 -2.6 1 {worst |I/I_target - 1| after trim}}

test sheet-config-2 {a missing configuration fails} -body {
    sheet::config_rows [file join $sheet_cases signoff none.toml]
} -returnCodes error -match glob -result {datasheet: no sign-off configuration at *none.toml}

test sheet-config-3 {a limit that is no number fails} -setup {
    set path [file join [temporaryDirectory] cfg signoff bad.toml]
    write_text $path "\[\[spec\]\]\nname = \"gain\"\nfigure = \"tone.gain_db\"\nmin = -3,4\n"
} -body {
    sheet::config_rows $path
} -cleanup {
    file delete -force [file join [temporaryDirectory] cfg]
} -returnCodes error -match glob -result {*line 4, min reads '-3,4', not a number}

# PICKS
test sheet-worst-1 {lowest against a min limit, both orders} -body {
    set row {min 66}
    list [sheet::worst {74 69 75} $row] [sheet::worst {75 69 74} $row]
} -result {69 69}

test sheet-worst-2 {highest against a max limit, both orders} -body {
    set row {max 5}
    list [sheet::worst {1.5 3.0 2.5} $row] [sheet::worst {2.5 3.0 1.5} $row]
} -result {3.0 3.0}

test sheet-worst-3 {nearest bound of two limits, both orders} -body {
    set row {min -3.4 max -2.6}
    list [sheet::worst {-2.7 -3.2} $row] [sheet::worst {-3.2 -2.7} $row]
} -result {-2.7 -2.7}

test sheet-worst-4 {largest magnitude without a limit keeps its sign, both orders} -body {
    list [sheet::worst {3.0 -4.0} {}] [sheet::worst {-4.0 3.0} {}]
} -result {-4.0 -4.0}

test sheet-worst-5 {extremes in both orders} -body {
    list [wave::lowest {2 -1.5 7}] [wave::lowest {7 -1.5 2}] [wave::highest {2 -1.5 7}] [wave::highest {7 2 -1.5}]
} -result {-1.5 -1.5 7 7}

test sheet-worst-6 {nothing to pick from fails} -body {
    wave::highest {}
} -returnCodes error -match glob -result {*no values*}

# SUMMARY
test sheet-summary-1 {min, typ at tt and max, one line per mode} -body {
    sheet::summary {min -3.4 max -2.6} [entries {
        {{tt narrow=0} -3.03} {{ss narrow=0} -3.1} {{ff narrow=0} -2.9}
        {{tt narrow=1} -3.02} {{ss narrow=1} -2.95} {{ff narrow=1} -3.2}
    }]
} -result {{mode wide min -3.1 max -2.9 typ -3.03} {mode narrow min -3.2 max -2.95 typ -3.02}}

test sheet-summary-2 {typ is taken at 27 C} -body {
    dict get [lindex [sheet::summary {min 66} [entries {
        {{tt temp=-40} 75} {{tt temp=27} 74} {{tt temp=85} 72} {{ff temp=85} 69}
    }]] 0] typ
} -result 74

test sheet-summary-3 {typ over both supply ends is the worse one, both orders} -body {
    set row {max 5}
    list [dict get [lindex [sheet::summary $row [entries {
        {{tt temp=27 vdd=1.62} 1.5} {{tt temp=27 vdd=1.98} 2.5} {{ss temp=27 vdd=1.62} 3.0}
    }]] 0] typ] [dict get [lindex [sheet::summary $row [entries {
        {{ss temp=27 vdd=1.62} 3.0} {{tt temp=27 vdd=1.98} 2.5} {{tt temp=27 vdd=1.62} 1.5}
    }]] 0] typ]
} -result {{2.5, worst over vdd} {2.5, worst over vdd}}

test sheet-summary-4 {a row without a run at 27 C says so} -body {
    dict get [lindex [sheet::summary {max 110} [entries {
        {{tt direction=-1 temp=-40} 36.1} {{tt direction=-1 temp=85} 39.0} {{ss direction=-1 temp=85} 53.3}
    }]] 0] typ
} -result {no run at 27 C}

test sheet-summary-5 {a row run at tt alone has no min or max} -body {
    sheet::summary {max 2.5} [entries {{{tt narrow=0} 0.56386242}}]
} -result {{mode wide min {tt only} max {tt only} typ 0.56386}}

test sheet-summary-6 {close values get the digits that tell them apart} -body {
    set line [lindex [sheet::summary {max -20} [entries {
        {{tt narrow=0} -23.0837} {{ss narrow=0} -23.0844} {{ff narrow=0} -23.0835}
    }]] 0]
    list [dict get $line min] [dict get $line typ] [dict get $line max]
} -result {-23.0844 -23.0837 -23.0835}

test sheet-summary-7 {a row without a tt run says so} -body {
    dict get [lindex [sheet::summary {max 5} [entries {{{ss narrow=0} 1.0} {{ff narrow=0} 2.0}}]] 0] typ
} -result {no tt run}

# PLACEMENT
proc placed_names {rows} {
    lmap row [sheet::placed $rows] {list [dict get $row config] [dict get $row name]}
}

test sheet-placed-1 {each end of the drift follows the drift row, in its own configuration} -body {
    placed_names [lmap {config name} {
        dulbq bias_drift_hot dulbq bias_trim dulbq bias_drift dulbq offset dulbq bias_drift_cold
    } {dict create config $config name $name}]
} -result {{dulbq bias_trim} {dulbq bias_drift} {dulbq bias_drift_cold} {dulbq bias_drift_hot} {dulbq offset}}

test sheet-placed-2 {rows whose leading row is not in their configuration keep their places} -body {
    placed_names [lmap {config name} {
        dulbq bias_drift_hot dulbq bias_trim other bias_drift dulbq bias_drift_cold
    } {dict create config $config name $name}]
} -result {{dulbq bias_drift_hot} {dulbq bias_trim} {other bias_drift} {dulbq bias_drift_cold}}

test sheet-where-1 {a garbled place fails} -body {
    sheet::parse_where {narrow=0 tt} {values.csv line 2}
} -returnCodes error -match glob -result {*values.csv line 2 has the place 'narrow=0 tt'}

test sheet-where-2 {a mismatch place keeps its note} -body {
    sheet::parse_where {tt, sigma of 30 samples} test
} -result {corner tt params {} note {sigma of 30 samples}}

# SOURCES
test sheet-source-1 {core benches with extracted cells} -body {
    sheet::bench_source [file join $sheet_cases runs filter] opamp_ac
} -result {extracted core}

test sheet-source-2 {filter benches with the extracted core and schematic blocks} -body {
    sheet::bench_source [file join $sheet_cases runs filter] tone
} -result {extracted core in the filter}

test sheet-source-3 {fixed sources of the model and the logic} -body {
    lmap bench {model logic flow} {sheet::bench_source [temporaryDirectory] $bench}
} -result {model {logic, Icarus} {logic, OpenROAD}}

test sheet-source-4 {schematic cells read as schematic} -setup {
    set folder [sheet_runs source4]
    write_text [file join $folder filter spec trim tt_temp_27_vdd_1.62 cells.spice] "* bias\n.subckt bias a\n.ends\n* opamp\n.subckt opamp a\n.ends\n"
} -body {
    sheet::bench_source [file join $folder filter] trim
} -result schematic

test sheet-source-5 {runs of one bench that disagree fail} -setup {
    set folder [sheet_runs source5]
    write_text [file join $folder filter spec tone ff_narrow_1 cells.spice] "* bias\n* opamp\n* clkgen\n"
} -body {
    sheet::bench_source [file join $folder filter] tone
} -returnCodes error -match glob -result {*runs of tone disagree*}

test sheet-source-6 {a run folder without its cell netlist fails} -setup {
    set folder [sheet_runs source6]
    file delete [file join $folder filter spec tone ff_narrow_1 cells.spice]
} -body {
    sheet::bench_source [file join $folder filter] tone
} -returnCodes error -match glob -result {datasheet: no cell netlist at *ff_narrow_1*cells.spice}

test sheet-source-7 {a cell netlist without the bias fails} -setup {
    set folder [sheet_runs source7]
    write_text [file join $folder filter spec trim tt_temp_27_vdd_1.62 cells.spice] "* opamp, extracted by Magic\n"
} -body {
    sheet::bench_source [file join $folder filter] trim
} -returnCodes error -match glob -result {*holds no bias cell}

test sheet-source-8 {an unknown bench fails} -body {
    sheet::bench_source [file join $sheet_cases runs filter] noise
} -returnCodes error -result {datasheet: no source is known for the bench noise}

# make sim and make trim name the source from their own run folders, through the reader above.
test sheet-source-9 {make sim and make trim read their source from the run} -body {
    set recipes [exec make -s -n -C $root sim trim CORNER=tt MODE=fast]
    list [regexp {doc/datasheet.tcl source build/signoff/dulbq.sim.tone tone} $recipes] \
        [regexp {doc/datasheet.tcl source build/signoff/dulbq.sim.trim trim} $recipes] \
        [regexp {schematic} $recipes]
} -result {1 1 0}

# WHOLE DATASHEET
test sheet-write-1 {known values give known rows and sources} -body {
    set text [sheet_text [sheet_runs write1]]
    list \
        [has_line $text "| Gain at the corner fs/20, 0.5 Vpp, wide | -3.1 | -3.03 | -2.9 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |"] \
        [has_line $text "| Gain at the corner fs/20, 0.5 Vpp, narrow | -3.2 | -3.02 | -2.95 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |"] \
        [has_line $text "| Op-amp DC gain | 69 | 74 | 75 | dB | at least 66 | met | extracted core |"] \
        [has_line $text "| Bias error after trim, both supply ends | 1.5 | 2.5, worst over vdd | 3 | % | at most 5 | met | extracted core |"] \
        [has_line $text "| Bias error at code 1000, before trim | -4 | -4, largest over vdd | 12 | % | no limit | reported | extracted core |"] \
        [has_line $text "| Supply power, corner tone, wide | tt only | 0.5 | tt only | mW | at most 2.5 | met | extracted core in the filter |"] \
        [has_line $text "| Phase margin of the drawn core alone, wide | 60 | 70 | 70 | deg | at least 55 | met | extracted core |"]
} -result {1 1 1 1 1 1 1}

test sheet-write-2 {unmet and unmeasured rows are printed plainly with their reasons} -body {
    set text [sheet_text [sheet_runs write2]]
    list \
        [has_line $text "| Model against transistors, gain at fc | not measured | not measured | not measured | dB | at most 0.25 | not measured | model |"] \
        [has_line $text "| Switch stress, any two terminals, wide | 2 | 2 | 2.2 | V | at most 1.98 | missed | extracted core in the filter |"] \
        [has_line $text "- Switch stress, any two terminals (switch_stress): worst 2.2 V at ff narrow=0, against at most 1.98. The summing node dips below VSS at the start of phase 1."] \
        [has_line $text "- Model against transistors, gain at fc (model_agree): there is no \[\[bench\]\] named model yet. The model is not built yet."] \
        [has_line $text "- trim_mismatch: the trimmed bias misses 5% in 2 of 4 mismatch samples"]
} -result {1 1 1 1 1}

test sheet-write-3 {each run is named with its version and date} -body {
    set text [sheet_text [sheet_runs write3]]
    list [has_line $text "| filter | 1.6c | 2030-01-02 03:04 UTC | OPEN |"] \
        [has_line $text "| core | 1.6c | 2030-01-02 03:04 UTC | PASS |"]
} -result {1 1}

test sheet-write-4 {the drawn core's checks come from its report} -body {
    set text [sheet_text [sheet_runs write4]]
    has_line $text "| opamp | 2000.2 | 300 | pass, no violation | pass, 21 devices and 6 ports match |"
} -result 1

test sheet-write-5 {without the model's sweep the response plot is left out, saying why} -body {
    string match "*model's sweep, which is not built yet*" [sheet_text [sheet_runs write5]]
} -result 1

test sheet-write-6 {a sweep that is built without its plot fails} -setup {
    set runs [sheet_runs write6]
    set sweep [makeFile {} sweep.tcl]
} -body {
    sheet::write [sheet_options $runs [list sweep $sweep]]
} -returnCodes error -match glob -result {*sweep.tcl is built but *no_response.png is not drawn}

# MISSING AND GARBLED RUN FILES
test sheet-fail-1 {a missing report fails} -setup {
    set runs [sheet_runs fail1]
    file delete [file join $runs core report.json]
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {datasheet: no sign-off run of core in *}

test sheet-fail-2 {a missing values file fails} -setup {
    set runs [sheet_runs fail2]
    file delete [file join $runs filter spec values.csv]
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {datasheet: no values.csv at *values.csv}

test sheet-fail-3 {a missing table fails} -setup {
    set runs [sheet_runs fail3]
    file delete [file join $runs filter spec table.md]
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {datasheet: no sign-off table at *table.md}

test sheet-fail-4 {a garbled value fails with its line} -setup {
    set runs [sheet_runs fail4]
    append_line [file join $runs filter spec values.csv] "gain_fc,tt narrow=0,-3.0x,dB,schematic"
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {datasheet: *values.csv line 21: '-3.0x' is not a number}

test sheet-fail-5 {a short values line fails} -setup {
    set runs [sheet_runs fail5]
    append_line [file join $runs filter spec values.csv] "gain_fc,tt narrow=0,-3.03"
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*values.csv line 21 has 3 fields, expected 5}

test sheet-fail-6 {a garbled table line fails} -setup {
    set runs [sheet_runs fail6]
    append_line [file join $runs filter spec table.md] "| gain at the corner tone | at least -3.4 | -3.2 | dB |"
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*table.md line 10 has 4 cells, expected 8}

test sheet-fail-7 {a table whose extremes disagree with the values fails} -setup {
    set runs [sheet_runs fail7]
    set path [file join $runs filter spec values.csv]
    set text [tcltest::viewFile $path]
    write_text $path [string map {"ff narrow=1,-3.2," "ff narrow=1,-3.3,"} $text]\n
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*gain_fc reads least -3.2 in table.md but -3.3 in values.csv}

test sheet-fail-8 {a report that is not JSON fails} -setup {
    set runs [sheet_runs fail8]
    write_text [file join $runs filter report.json] {{"version": "1.6c", "name": }}
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*report.json is not readable JSON*}

test sheet-fail-9 {a table row that names no configured row fails} -setup {
    set runs [sheet_runs fail9]
    append_line [file join $runs filter spec table.md] "| some other row | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |"
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*line 10 names no \[\[spec\]\] row of *filter.toml: some other row}

test sheet-fail-10 {a measured row without values fails} -setup {
    set runs [sheet_runs fail10]
    set path [file join $runs filter spec values.csv]
    write_text $path [join [lsearch -all -inline -not [split [tcltest::viewFile $path] \n] power_wide*] \n]\n
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*power_wide is measured in table.md but has no line in values.csv}

test sheet-fail-11 {an unknown status fails} -setup {
    set runs [sheet_runs fail11]
    set path [file join $runs core spec table.md]
    write_text $path [string map {"| met |" "| fine |"} [tcltest::viewFile $path]]\n
} -body {
    sheet::write [sheet_options $runs]
} -returnCodes error -match glob -result {*table.md line 3 has the status 'fine'}

# MODEL FIGURES
set model_rows {{name model_agree bench model status met} {name sndr bench model status met}}

test sheet-model-1 {the model's printed figures are read per run} -setup {
    set folder [makeDirectory model1]
    write_text [file join $folder spec model tt_narrow_0 command.log] \
        "model run\na0_db = 74.4\nerr_db = 0.012\nsndr_db = 62.5\nnoise_nv_rthz = 21\n"
} -body {
    dict get [lindex [sheet::model_figures $folder $model_rows] 0] figures
} -result {a0_db 74.4 err_db 0.012 sndr_db 62.5 noise_nv_rthz 21}

test sheet-model-2 {a measured row whose figure is missing fails} -setup {
    set folder [makeDirectory model2]
    write_text [file join $folder spec model tt_narrow_0 command.log] "err_db = 0.012\n"
} -body {
    sheet::model_figures $folder $model_rows
} -returnCodes error -match glob -result {*command.log does not print sndr_db, the figure of sndr}

test sheet-model-3 {a garbled figure fails} -setup {
    set folder [makeDirectory model3]
    write_text [file join $folder spec model tt_narrow_0 command.log] "err_db = 0.01.2\nsndr_db = 62.5\n"
} -body {
    sheet::model_figures $folder $model_rows
} -returnCodes error -match glob -result {*reads '0.01.2' for err_db, not a number}

test sheet-model-4 {measured rows without a run folder fail} -body {
    sheet::model_figures [makeDirectory model4] $model_rows
} -returnCodes error -match glob -result {*model_agree, sndr measured, but there is no run folder*}

test sheet-model-5 {the model table shows tt in both modes} -setup {
    set folder [makeDirectory model5]
    write_text [file join $folder spec model tt_narrow_0 command.log] "err_db = 0.012\nsndr_db = 62.5\ncu_ff = 248.6\n"
    write_text [file join $folder spec model tt_narrow_1 command.log] "err_db = 0.02\nsndr_db = 63.1\n"
    write_text [file join $folder spec model ss_narrow_0 command.log] "err_db = 0.05\nsndr_db = 61.0\n"
} -body {
    set text [sheet::model_section [sheet::model_figures $folder $model_rows] $model_rows]
    list [has_line $text "| SNDR, 0.5 Vpp near fc/5, DC to fc | sndr_db | dB | 62.5 | 63.1 |"] \
        [has_line $text "| cu_ff | cu_ff | fF | 248.6 | not printed |"]
} -result {1 1}

# MODEL SWEEP
proc write_sweep {path first last points {columns 2}} {
    set lines {}
    for {set k 0} {$k < $points} {incr k} {
        set frequency [expr {$first * pow($last / $first, double($k) / ($points - 1))}]
        lappend lines [join [lrepeat [expr {$columns - 1}] -1.0] " "]
        set lines [lreplace $lines end end "$frequency [lindex $lines end]"]
    }
    write_text $path [join $lines \n]\n
}

test sheet-sweep-1 {a sweep from fc/20 to 10 fc passes} -setup {
    set path [makeFile {} sweep_good.txt]
    write_sweep $path 2500 500e3 61
} -body {
    sheet::check_sweep $path 1
} -result 61

test sheet-sweep-2 {a sweep of the other mode fails} -setup {
    set path [makeFile {} sweep_mode.txt]
    write_sweep $path 2500 500e3 61
} -body {
    sheet::check_sweep $path 0
} -returnCodes error -match glob -result {*spans 2500* to 500000* Hz, expected 10000* to 2000000* Hz}

test sheet-sweep-3 {a line with a third column fails} -body {
    sheet::check_sweep [file join $sheet_cases sweep_garbled.txt] 0
} -returnCodes error -match glob -result {*sweep_garbled.txt line 2 has 3 columns, expected 2}

test sheet-sweep-4 {a missing sweep fails} -body {
    sheet::check_sweep [file join $sheet_cases no_sweep.txt] 0
} -returnCodes error -match glob -result {datasheet: no model sweep at *no_sweep.txt}

test sheet-sweep-5 {a falling frequency fails} -setup {
    set path [makeFile {} sweep_back.txt]
    write_sweep $path 500e3 2500 61
} -body {
    sheet::check_sweep $path 1
} -returnCodes error -match glob -result {*not in rising frequency*}

# The written datasheets are not registered with tcltest, so they are removed here.
file delete -force [file join [temporaryDirectory] datasheet.md]
cleanupTests
