# ngspice runs of the bias block with its op-amp loads, for the trim and startup benches.
# Both modes are simulated side by side: one bias block wide and one narrow, each output
# sunk through an ammeter from the ib pin of an op-amp.
source [file join [file dirname [info script]] .. meas trim.tcl]
source [file join [file dirname [info script]] .. meas figures.tcl]

namespace eval bias {
    variable target {10e-6 10e-6 2.5e-6 2.5e-6}
    variable outputs {wide1 wide2 narrow1 narrow2}
    variable counter 0
}

# The sign-off header without its own temperature and supply, which each run sets.
proc bias::header {} {
    set in [open $::env(SIGNOFF_HEADER) r]
    set lines {}
    foreach line [split [read $in] \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} continue
        lappend lines $line
    }
    close $in
    return [join $lines \n]
}

# Trim pins t3 to t0 at a code, each through 1 kohm. With a ramp the levels rise with the supply.
proc bias::trim_pins {code supply {ramp ""}} {
    set lines ""
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? $supply : 0}]
        set value [expr {$ramp eq "" ? $level : "pwl(0 0 $ramp $level)"}]
        append lines "Vt$bit t${bit}_src 0 $value\nRt$bit t${bit}_src t$bit 1k\n"
    }
    return $lines
}

proc bias::fixture {code supply} {
    return [trim_pins $code $supply][string map [list @S $supply] {
Vnarrow_on narrow_src 0 @S
Rnarrow_on narrow_src narrow_on 1k
Rnarrow_off narrow_off 0 1k

Xwide vdd 0 narrow_off t3 t2 t1 t0 sw1 sw2 bias
Xnarrow vdd 0 narrow_on t3 t2 t1 t0 sn1 sn2 bias
Vwide1 aw1 sw1 0
Vwide2 aw2 sw2 0
Vnarrow1 an1 sn1 0
Vnarrow2 an2 sn2 0
Xaw1 vdd 0 0 0 ow1 aw1 opamp
Xaw2 vdd 0 0 0 ow2 aw2 opamp
Xan1 vdd 0 0 0 on1 an1 opamp
Xan2 vdd 0 0 0 on2 an2 opamp
Cow1 ow1 0 1p
Cow2 ow2 0 1p
Con1 on1 0 1p
Con2 on2 0 1p
}]
}

proc bias::run {name deck} {
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "bias: ngspice failed on $name.sp ($message), see $log"
    }
    set in [open $log r]
    set text [read $in]
    close $in
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "bias: ngspice reported '$line' in $log"
    }
    return $text
}

# Ratios I/I_target of every output in both modes at one code, supply and temperature.
proc bias::ratios {code supply temp} {
    variable counter
    variable target
    variable outputs
    set name [format "op_%03d" [incr counter]]
    set deck "* bias operating point, code $code, $supply V, $temp C\n[header]\n"
    append deck ".include $::env(SIGNOFF_NETLIST)\n.temp $temp\nVdd vdd 0 $supply\n"
    append deck [fixture $code $supply]
    append deck ".control\nset num_threads=1\nop\n"
    foreach output $outputs {append deck "print i(v$output)\n"}
    append deck ".endc\n.end\n"
    set text [run $name $deck]
    set result {}
    foreach output $outputs goal $target {
        lappend result [expr {[figures::value $text "i(v$output)"] / $goal}]
    }
    return $result
}

# Trim code at 27 C and 1.8 V, whatever supply and temperature the row judges.
proc bias::search_code {} {
    return [lindex [trim::search [list bias::ratios_at_trim]] 0]
}

proc bias::ratios_at_trim {code} {
    return [ratios $code 1.8 27]
}
