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
