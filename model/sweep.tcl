set here [file dirname [file normalize [info script]]]
source [file join $here icarus.tcl]
source [file join $here .. meas model.tcl]

if {[llength $argv] != 2 || [lindex $argv 0] ni {0 1}} {
    puts stderr "usage: tclsh model/sweep.tcl NARROW OUTFILE (NARROW is 0 or 1)"
    exit 2
}
lassign $argv narrow path
set fs [expr {4e6 / (1 + 3 * $narrow)}]
# fc/20 is fs/400, so a record of 4000 clock periods puts the lowest tone on bin 10 exactly.
set record 4000
set points 40

# Each tone is moved to the nearest whole-period bin of the record, the top one below fs/2.
set bins {}
for {set i 0} {$i < $points} {incr i} {
    set f [expr {$fs / 400.0 * 200.0 ** ($i / double($points - 1))}]
    set k [expr {min($record / 2 - 1, max(1, round($f / $fs * $record)))}]
    if {$k ni $bins} {lappend bins $k}
}

set scratch [file join [file dirname [file normalize $path]] sweep_model.txt]
set lines [list "# freq_hz gain_db"]
if {[catch {
    foreach k $bins {
        icarus::run tone_tb [list NARROW $narrow BIN $k RECORD $record SETTLE 400 NOISE 0] $scratch
        set data [wave::read $scratch]
        set gain [model::gain_db [wave::column $data vin] [wave::column $data vout] $k]
        lappend lines [format "%.6g %.5f" [expr {$k * $fs / $record}] $gain]
    }
} message]} {
    puts stderr "sweep: $message"
    exit 1
}
file delete $scratch [file rootname $scratch].vvp
set out [open $path w]
puts $out [join $lines \n]
close $out
