namespace eval icarus {
    variable here [file dirname [file normalize [info script]]]
}

# Compiles the testbench with its parameters (name value ...) and runs it, writing its record
# to path. A failed compile or run, or a record that was never written, is an error.
proc icarus::run {bench parameters path} {
    variable here
    set sources [list [file join $here tone_tb.sv] [file join $here dulbq_model.sv]]
    if {$bench eq "sndr_tb"} {lappend sources [file join $here sndr_tb.sv]}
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
