namespace eval icarus {
    variable here [file dirname [file normalize [info script]]]
    variable sndr {BIN 163 RECORD 16384 SETTLE 1024 NOISE 1}
}

# Compiles the testbench with its parameters (name value ...) and runs it, writing its record
# to path. A failed compile or run, or a record that was never written, is an error.
proc icarus::run {bench parameters path} {
    variable here
    set sources [list [file join $here tone_tb.sv] [file join $here dulbq_model.sv]]
    set flags {}
    foreach {name value} $parameters {lappend flags -P$bench.$name=$value}
    set image [file rootname $path].vvp
    file delete $path $image
    if {[catch {exec iverilog -g2012 -Wall -s $bench {*}$flags -o $image {*}$sources 2>@1} message]} {
        error "icarus: $bench did not compile: $message"
    }
    if {[string trim $message] ne ""} {
        error "icarus: $bench did not compile cleanly: $message"
    }
    if {[catch {exec vvp -n $image +out=$path 2>@1} message]} {
        error "icarus: $bench failed: $message"
    }
    if {![file exists $path]} {
        error "icarus: $bench wrote no record $path: $message"
    }
    return $message
}

# The SNDR record: 2^14 clock periods of a 0.5 Vpp tone in bin 163 (fs/100.5, near fc/5), noise
# on unless the parameters say otherwise.
proc icarus::sndr {parameters path} {
    variable sndr
    return [run tone_tb [dict merge $sndr $parameters] $path]
}
