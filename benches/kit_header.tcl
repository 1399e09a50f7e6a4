# Model header for runs made outside sign-off (crossings and sweeps), as sign-off writes it.
namespace eval kit {}

proc kit::header {process res cap temp supply} {
    if {![info exists ::env(PDK_ROOT)]} {error "kit: PDK_ROOT is not set"}
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $combined]} {error "kit: no sky130A models under $combined"}
    set rescap [dict get {nom typical high high low low} $res]
    set capname [dict get {nom typical high high low low} $cap]
    set lines {}
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    lappend lines ".include $combined/continuous/parameters_fet_$process.spice"
    lappend lines ".include $combined/continuous/parameters_res_$res.spice"
    lappend lines ".include $combined/continuous/parameters_cap_$cap.spice"
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $combined/continuous/models_$part.spice"
    }
    lappend lines ".include $combined/corners/$process.spice"
    lappend lines ".include $combined/corners/$process/specialized_cells.spice"
    lappend lines ".include $combined/rescap/res_${rescap}__cap_${capname}.spice"
    lappend lines ".include $combined/rescap/res_${rescap}__cap_${capname}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$supply"
    return [join $lines \n]
}

# Every cell netlist of the library, for a deck that includes cells.spice.
proc kit::cells {root} {
    set text ""
    foreach cell {bias opamp tgate bootsw nsw clkgen caps1 caps2} {
        set in [open [file join $root cells $cell.spice] r]
        append text [read $in] \n
        close $in
    }
    return $text
}
