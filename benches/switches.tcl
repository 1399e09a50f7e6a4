# On-resistance of the signal-side switches from 0 to 1.25 V at ss, 1.62 V, -40 and 85 C.
# Writes doc/switches.md from the runs in build/switches.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches kit_header.tcl]
source [file join $root meas figures.tcl]

proc write_file {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

set rows {}
foreach temp {-40 85} {
    set dir [file join $root build switches ss_$temp]
    file mkdir $dir
    write_file [file join $dir hdr.spice] [kit::header ss high high $temp 1.62]
    write_file [file join $dir cells.spice] [kit::cells $root]
    set log [file join $dir run.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$root/benches/switches.sp'" > $log 2>@1} message]} {
        error "switches: ngspice failed at $temp C ($message), see $log"
    }
    set text [figures::log $log]
    set figures {}
    foreach name {ron_bootsw_max_kohm ron_tgate_max_kohm ron_tgate_vcm_kohm ron_nsw_vss_kohm} {
        lappend figures [format %.3g [figures::value $text $name]]
    }
    lappend rows [list $temp {*}$figures]
    puts "ss, 1.62 V, $temp C: bootsw max [lindex $figures 0] kohm, tgate max [lindex $figures 1] kohm, tgate at 0.6 V [lindex $figures 2] kohm, nsw at 0 V [lindex $figures 3] kohm"
}

set doc "# Switch on-resistance\n\n"
append doc "Made by `make switches` (benches/switches.tcl running benches/switches.sp) on the schematic cells "
append doc "at ss, res and cap high, 1.62 V. The maxima are taken from 0.25 to 0.95 V, the limit is 2 kohm "
append doc "for the bootstrapped switch there, for the transmission gate at 0.6 V and for the summing-node nfet at 0 V.\n\n"
append doc "| Temperature (C) | bootsw max (kohm) | tgate max (kohm) | tgate at 0.6 V (kohm) | nsw at 0 V (kohm) |\n|---|---|---|---|---|\n"
foreach row $rows {
    append doc "| [join $row { | }] |\n"
}
write_file [file join $root doc switches.md] $doc
