source [file join [file dirname [info script]] .. meas logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sources {benches/logic_tb.sv rtl/dulbq_top.sv rtl/dulbq_ctrl.sv model/dulbq_model.sv}

# The model carries gbw_hz and slew_v_per_s, so the bench checks them against each written frame.
set defines {MODEL_DYNAMICS}

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# INPUTS
if {![info exists env(SIGNOFF_DIR)]} {
    stop "SIGNOFF_DIR is not set"
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}
set files {}
foreach source $sources {
    set path [file join $root $source]
    if {![file readable $path]} {
        stop "$source is missing"
    }
    lappend files $path
}

# COMPILE
cd $env(SIGNOFF_DIR)
set flags [lmap name $defines {string cat -D $name}]
if {[catch {exec iverilog -g2012 -s logic_tb -o logic_tb.vvp {*}$flags {*}$files 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}

# RUN
# Two minutes is a hundred times the bench's own run.
if {[catch {exec timeout 120 vvp -n logic_tb.vvp 2>@1} log]} {
    puts $log
    stop "vvp failed or timed out"
}
set out [open logic_tb.log w]
puts $out $log
close $out

if {[catch {logic::failures $log} failures]} {
    puts $log
    stop $failures
}
foreach line [split $log \n] {
    if {[string match "FAIL *" $line] || [string match "note: *" $line]} {
        puts $line
    }
}
puts "failures = $failures"
