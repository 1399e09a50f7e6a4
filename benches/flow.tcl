source [file join [file dirname [info script]] .. meas flow.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set threads 2
set start [clock seconds]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        stop "[file tail $path] is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# INPUTS
foreach name {FLOW_HOME PDK_ROOT SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
foreach tool {make openroad yosys klayout timeout find} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}
foreach source {rtl/dulbq_ctrl.sv flow/config.mk flow/constraint.sdc flow/timing.tcl} {
    if {![file readable [file join $root $source]]} {
        stop "$source is missing"
    }
}

# STOCK FLOW
# Make runs in a folder of its own under SIGNOFF_DIR, and a marker file shows afterwards
# whether anything under FLOW_HOME was written.
set work [file join $env(SIGNOFF_DIR) orfs]
file delete -force $work
file mkdir $work
cd $work
set marker [file join $work start.marker]
close [open $marker w]
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] DULBQ_ROOT=$root WORK_HOME=$work \
    NUM_CORES=$threads OPENROAD_EXE=[auto_execok openroad] YOSYS_EXE=[auto_execok yosys]]

if {[catch {exec timeout 1200 {*}$make > make.log 2>@1} message]} {
    puts [exec tail -n 40 make.log]
    stop "the flow failed ($message), see $work/make.log"
}
if {[catch {exec timeout 300 {*}$make drc > drc.log 2>@1} message]} {
    puts [exec tail -n 40 drc.log]
    stop "the flow's DRC failed ($message), see $work/drc.log"
}
set touched [exec find $env(FLOW_HOME) -newer $marker]
if {$touched ne ""} {
    stop "the flow wrote under FLOW_HOME: [lindex [split $touched \n] 0]"
}

set names {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR REPORTS_DIR LOG_DIR}
if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
    stop "make could not print the flow's variables"
}
if {[catch {flow::make_vars $printed $names} vars]} {
    stop $vars
}
set results [dict get $vars RESULTS_DIR]
set reports [dict get $vars REPORTS_DIR]

# VIOLATIONS
set route_keys {detailedroute__route__drc_errors detailedroute__antenna__violating__nets
    detailedroute__antenna__violating__pins}
if {[catch {flow::metrics [read_text [file join [dict get $vars LOG_DIR] 5_2_route.json]] $route_keys} route]} {
    stop $route
}
if {[catch {flow::lyrdb_items [read_text [file join $reports 6_drc.lyrdb]]} klayout_drc]} {
    stop $klayout_drc
}

# TIMING
# Each corner is timed in a session of its own. The platform's extraction rules hold a single
# RC corner, so both sessions read the same SPEF.
set figure_names {setup_slack hold_slack constraint_issues slew_violations capacitance_violations
    fanout_violations}
set timing [dict create]
foreach corner {slow fast} {
    set lib [dict get $vars [string toupper $corner]_LIB_FILES]
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_SPEF) [file join $results 6_final.spef]
    set env(TIMING_SDC) [file join $root flow constraint.sdc]
    set env(TIMING_LIB) $lib
    foreach path [list $env(TIMING_ODB) $env(TIMING_SPEF) $lib] {
        if {![file readable $path]} {
            stop "[file tail $path] is missing"
        }
    }
    set log [file join $work timing_$corner.log]
    if {[catch {exec timeout 300 openroad -no_init -threads 1 -exit [file join $root flow timing.tcl] \
            > $log 2>@1} message]} {
        stop "timing at the $corner corner failed ($message), see $log"
    }
    if {[catch {flow::figures [read_text $log] $figure_names} figures]} {
        stop "$figures at the $corner corner"
    }
    dict set timing $corner $figures
}

# FIGURES
if {[catch {flow::totals $route $klayout_drc $timing} totals]} {
    stop $totals
}
dict for {name value} $totals {
    puts "$name = $value"
}
puts "wall_time_s = [expr {[clock seconds] - $start}]"
