source [file join [file dirname [info script]] wave.tcl]

namespace eval stress {}

# DEVICES OF A CELL
# Returns {name type drain gate source body} for every MOS of the subcircuit in a cell file, and
# the subcircuit's ports, as {ports devices}.
proc stress::cell {path cell} {
    if {![file exists $path]} {error "stress: no cell file $path"}
    set in [open $path r]
    set text [read $in]
    close $in
    set ports ""
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {[string index $first 0] ne "x"} continue
        set model [lindex $words 5]
        if {[regexp {^sky130_fd_pr__(n|p)fet_} $model -> type]} {
            lappend devices [list [lindex $words 0] ${type}fet {*}[lrange $words 1 4]]
        }
    }
    if {$ports eq ""} {error "stress: no subcircuit $cell in $path"}
    if {![llength $devices]} {error "stress: subcircuit $cell in $path has no MOS"}
    return [list $ports $devices]
}

# WORST STRESS OF ONE INSTANCE
# nets maps each local net of the cell to a vector name of data, or to a number for a fixed net.
# Returns {terminal_v forward_v terminal_at forward_at}: the largest voltage between any two
# terminals of one device, and the largest forward bias of a drain or source junction (body
# above an nfet's drain or source, or below a pfet's), each with its device and time, from the
# time from on.
proc stress::worst {data devices nets {from 0}} {
    set times [wave::column $data time]
    set terminal -1e9
    set forward -1e9
    set terminal_at ""
    set forward_at ""
    foreach device $devices {
        lassign $device name type drain gate source body
        set columns {}
        foreach net [list $drain $gate $source $body] {
            if {![dict exists $nets $net]} {error "stress: no vector for net $net of $name"}
            set vector [dict get $nets $net]
            if {[wave::is_number $vector]} {
                lappend columns [lrepeat [llength $times] $vector]
            } else {
                lappend columns [wave::column $data $vector]
            }
        }
        lassign $columns drains gates sources bodies
        foreach t $times vd $drains vg $gates vs $sources vb $bodies {
            if {$t < $from} continue
            set across [tcl::mathfunc::max [expr {abs($vd - $vg)}] [expr {abs($vd - $vs)}] \
                [expr {abs($vd - $vb)}] [expr {abs($vg - $vs)}] [expr {abs($vg - $vb)}] [expr {abs($vs - $vb)}]]
            if {$across > $terminal} {
                set terminal $across
                set terminal_at [list $name $t]
            }
            if {$type eq "nfet"} {
                set bias [expr {$vb - min($vd, $vs)}]
            } else {
                set bias [expr {max($vd, $vs) - $vb}]
            }
            if {$bias > $forward} {
                set forward $bias
                set forward_at [list $name $t]
            }
        }
    }
    return [list $terminal $forward $terminal_at $forward_at]
}

# INSTANCES OF A CELL
# Number of subcircuit instance lines in a netlist file that place cell, so that a table of
# switches written out elsewhere can be checked against the netlist.
proc stress::count_instances {path cell} {
    if {![file exists $path]} {error "stress: no netlist file $path"}
    set in [open $path r]
    set text [read $in]
    close $in
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[llength $words] < 2 || ![string match -nocase x* [lindex $words 0]]} continue
        if {[string equal -nocase [lindex $words end] $cell]} {incr count}
    }
    return $count
}
