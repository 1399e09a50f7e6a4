# Drawn core of dulbq: the bias with its trim ladder, and the op-amp.
# Run from the output folder as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl [CELL ...]
# Each cell is saved as CELL.mag with its generated devices, and written as CELL.gds.
set here [file dirname [file normalize [info script]]]
source [file join $here bias.tcl]
source [file join $here opamp.tcl]

# CELLS NAMED AFTER THE SCRIPT
set cells {}
set script_seen 0
foreach word $argv {
    if {$script_seen} {lappend cells $word}
    if {[file tail $word] eq "core.tcl"} {set script_seen 1}
}
if {$cells eq {}} {set cells {bias opamp}}

foreach cell $cells {
    if {[info procs draw_$cell] eq ""} {
        puts stderr "core.tcl: no drawing for cell '$cell'"
        quit -noprompt
    }
    draw_$cell
    select top cell
    writeall force
    gds write $cell
}
quit -noprompt
