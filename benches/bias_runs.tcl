# ngspice runs of the bias block with its op-amp loads, for the trim and startup benches.
# One bias block runs wide and then narrow in the same ngspice run, as the IP has one block for
# both modes, so that a mismatch sample holds for both. Each output sinks through an ammeter from
# the ib pin of an op-amp.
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

# The bias with an op-amp on each output, NARROW and the trim pins through 1 kohm. With a ramp the
# pins rise with the supply.
proc bias::fixture {code supply {narrow 0} {ramp ""}} {
    set level [expr {$narrow * $supply}]
    set value [expr {$ramp eq "" ? $level : "pwl(0 0 $ramp $level)"}]
    set deck "Vnarrow narrow_src 0 $value\nRnarrow narrow_src narrow 1k\n[trim_pins $code $supply $ramp]"
    append deck {
Xbias vdd 0 narrow t3 t2 t1 t0 s1 s2 vref vrefa bias
Vout1 a1 s1 0
Vout2 a2 s2 0
Xamp1 vdd 0 vrefa vrefa o1 a1 opamp
Xamp2 vdd 0 vrefa vrefa o2 a2 opamp
Co1 o1 0 1p
Co2 o2 0 1p
}
    return $deck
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
    append deck ".control\nset num_threads=1\nop\nlet wide1 = i(vout1)\nlet wide2 = i(vout2)\nprint wide1\nprint wide2\n"
    append deck "alter vnarrow dc=$supply\nop\nlet narrow1 = i(vout1)\nlet narrow2 = i(vout2)\nprint narrow1\nprint narrow2\n"
    append deck ".endc\n.end\n"
    set text [run $name $deck]
    set result {}
    foreach output $outputs goal $target {
        lappend result [expr {[figures::value $text $output] / $goal}]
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
