package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas stress.tcl]
set cell [file join $root tests cases stress_cell.spice]

proc write_record {path names rows} {
    set out [open $path w]
    puts $out [join $names " "]
    foreach row $rows {puts $out [join $row " "]}
    close $out
}

# Nets a, b, on and onb of the two-device cell over four time points, with vdd at 1.8 V and
# vss at 0. At 2 ns a is 2.1 V above the nfet gate and 0.3 V above the pfet well; at 3 ns b
# dips 0.25 V under the nfet body and 2.05 V under the pfet well.
proc pair_record {path} {
    write_record $path {time v(a) v(b) v(on) v(onb)} {
        {0 0.6 0.6 1.8 0}
        {1e-9 0.6 0.6 1.8 0}
        {2e-9 2.1 0.6 0 1.8}
        {3e-9 0.6 -0.25 0 1.8}
    }
}

proc pair_nets {} {
    return {a v(a) b v(b) on v(on) onb v(onb) vdd 1.8 vss 0}
}

# CELL
test stress-1 {every MOS of the cell with its terminals, the capacitor left out} -body {
    stress::cell $cell pair
} -result {{a b on onb vdd vss} {{XMN nfet a on b vss} {XMP pfet a onb b vdd}}}

test stress-2 {a missing subcircuit fails} -body {
    stress::cell $cell nokit_pair
} -returnCodes error -match glob -result {*no subcircuit nokit_pair*}

test stress-3 {a missing cell file fails} -body {
    stress::cell [file join [temporaryDirectory] none.spice] pair
} -returnCodes error -match glob -result {*no cell file*}

# WORST OF
test stress-4 {drain to gate of 2.1 V and a pfet drain 0.3 V above its well, with device and time} -setup {
    set path [makeFile {} pair.txt]
    pair_record $path
} -body {
    lassign [stress::cell $cell pair] ports devices
    lassign [stress::worst [wave::read $path] $devices [pair_nets]] across bias across_at bias_at
    format "%.3f %.3f %s %s" $across $bias $across_at $bias_at
} -result {2.100 0.300 XMN 2e-9 XMP 2e-9}

test stress-5 {the same worst with the devices in the other order} -setup {
    set path [makeFile {} pair_swapped.txt]
    pair_record $path
} -body {
    lassign [stress::cell $cell pair] ports devices
    set swapped [list [lindex $devices 1] [lindex $devices 0]]
    lassign [stress::worst [wave::read $path] $swapped [pair_nets]] across bias
    format "%.3f %.3f" $across $bias
} -result {2.100 0.300}

test stress-6 {a pfet junction forward biased when its drain rises above the well} -setup {
    set path [makeFile {} pfet.txt]
    write_record $path {time v(a) v(b) v(on) v(onb)} {{0 0.6 0.6 0 1.8} {1e-9 2.0 0.6 0 1.8}}
} -body {
    lassign [stress::cell $cell pair] ports devices
    lassign [stress::worst [wave::read $path] [lrange $devices 1 1] [pair_nets]] across bias across_at bias_at
    format "%.3f %s" $bias $bias_at
} -result {0.200 XMP 1e-9}

test stress-7 {times before the start are left out} -setup {
    set path [makeFile {} late.txt]
    pair_record $path
} -body {
    lassign [stress::cell $cell pair] ports devices
    lassign [stress::worst [wave::read $path] $devices [pair_nets] 2.5e-9] across bias
    format "%.3f %.3f" $across $bias
} -result {2.050 0.250}

test stress-8 {a net with no vector fails} -setup {
    set path [makeFile {} short.txt]
    pair_record $path
} -body {
    lassign [stress::cell $cell pair] ports devices
    stress::worst [wave::read $path] $devices {a v(a) b v(b) on v(on) vdd 1.8 vss 0}
} -returnCodes error -match glob -result {*no vector for net onb*}

test stress-9 {a garbled record fails} -setup {
    set path [makeFile {} garbled.txt]
    write_record $path {time v(a) v(b) v(on) v(onb)} {{0 0.6 0.6 x 0} {1e-9 0.6 0.6 1.8 0}}
} -body {
    wave::read $path
} -returnCodes error -match glob -result {*is not a number*}

# INSTANCE COUNT
test stress-10 {the filter places four of each switch} -body {
    set netlist [file join $root cells dulbq.spice]
    list [stress::count_instances $netlist bootsw] [stress::count_instances $netlist tgate] \
        [stress::count_instances $netlist nsw] [stress::count_instances $netlist nokit_switch]
} -result {4 4 4 0}

test stress-11 {a missing netlist fails} -body {
    stress::count_instances [file join [temporaryDirectory] none.spice] nsw
} -returnCodes error -match glob -result {*no netlist file*}

cleanupTests
