source [file join [file dirname [info script]] wave.tcl]

namespace eval figures {}

proc figures::log {path} {
    if {![file exists $path]} {error "figures: no simulation log $path"}
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Last value printed as "name = number" in an ngspice log.
proc figures::value {text name} {
    set matches [regexp -all -inline -line "^\\s*[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S+)" $text]
    if {![llength $matches]} {error "figures: $name was not printed"}
    set value [lindex $matches end]
    if {![wave::is_number $value]} {error "figures: $name reads '$value', not a number"}
    return $value
}

proc figures::values {text prefix instances} {
    set result {}
    foreach instance $instances {lappend result [value $text $prefix$instance]}
    return $result
}

# values.csv as signoff sim leaves it: one row per figure.
proc figures::read_values {path} {
    package require csv
    if {![file exists $path]} {error "no values.csv at $path"}
    set in [open $path r]
    set text [read $in]
    close $in
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set figures {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {error "$path line $number has no row or no place"}
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
            error "$path line $number: '$value' is not a number"
        }
        lappend figures [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $figures
}
