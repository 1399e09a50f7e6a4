package require json

namespace eval flow {}

# Values of ORFS make variables from its print-NAME targets ("NAME: value" lines). Every name
# must be printed with a value.
proc flow::make_vars {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "flow: make variable $name is not set"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# Numbers from a metrics JSON of the flow. Every key must be present with a number.
proc flow::metrics {text keys} {
    if {[catch {json::json2dict $text} data] || [catch {dict size $data}]} {
        error "flow: metrics are not a JSON object"
    }
    set result [dict create]
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "flow: metric $key is missing"
        }
        set value [dict get $data $key]
        if {![string is double -strict $value]} {
            error "flow: metric $key is '$value', not a number"
        }
        dict set result $key $value
    }
    return $result
}

# Items of a KLayout report database, one for each DRC marker.
proc flow::lyrdb_items {text} {
    if {![regexp {<report-database>.*<items>.*</items>.*</report-database>} $text]} {
        error "flow: not a whole KLayout report database"
    }
    return [regexp -all {<item>} $text]
}

# Figures printed as "name = number" by the timing session. Each name must appear once,
# with a finite number, because OpenSTA prints INF where nothing is constrained.
proc flow::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "flow: $name printed twice"
            }
            dict set found $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "flow: $name is missing"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
                || [string match -nocase *nan* $value]} {
            error "flow: $name is '$value', not a finite number"
        }
        dict set result $name $value
    }
    return $result
}

# Totals of a run: route is the route metrics, klayout_drc the marker count, and timing holds
# each corner's figures. Returns the printed figures in order, the worst slack being the
# lowest setup or hold slack at any corner.
proc flow::totals {route klayout_drc timing} {
    set result [dict create]
    set slacks {}
    set electrical 0
    set constraint_issues 0
    dict for {corner figures} $timing {
        foreach name {setup_slack hold_slack} {
            dict set result ${name}_${corner}_ns [dict get $figures $name]
            lappend slacks [dict get $figures $name]
        }
        incr constraint_issues [expr {int([dict get $figures constraint_issues])}]
        foreach name {slew_violations capacitance_violations fanout_violations} {
            incr electrical [expr {int([dict get $figures $name])}]
        }
    }
    if {$slacks eq ""} {
        error "flow: no corner was timed"
    }
    set route_drc [expr {int([dict get $route detailedroute__route__drc_errors])}]
    set antenna [expr {int([dict get $route detailedroute__antenna__violating__nets])
                       + int([dict get $route detailedroute__antenna__violating__pins])}]
    dict set result route_drc $route_drc
    dict set result antenna $antenna
    dict set result klayout_drc $klayout_drc
    dict set result electrical_violations $electrical
    dict set result constraint_issues $constraint_issues
    dict set result violations [expr {$route_drc + $antenna + $klayout_drc + $electrical + $constraint_issues}]
    dict set result worst_slack_ns [tcl::mathfunc::min {*}$slacks]
    return $result
}
