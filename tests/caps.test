package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

set scratch [makeDirectory caps_out]
set report [exec tclsh [file join $root cells caps.tcl] $scratch]

foreach name {caps1.spice caps2.spice caps_units.spice} {
    test caps-rebuilt-$name "committed $name equals the script's output" -body {
        expr {[slurp [file join $root cells $name]] eq [slurp [file join $scratch $name]]}
    } -result 1
}

test caps-coefficients {every coefficient within 0.5% after rounding to units} -body {
    set worst 0.0
    foreach line [split $report \n] {
        if {[regexp {^(d =|bc =|a/b).*\s(-?[0-9.]+)%$} $line -> name error]} {
            set worst [expr {max($worst, abs($error))}]
        }
    }
    expr {$worst > 0.0 && $worst < 0.5}
} -result 1

test caps-total {total capacitance under 12 pF} -body {
    regexp {([0-9.]+) pF in all} $report -> total
    expr {$total < 12.0}
} -result 1

cleanupTests
