package require csv

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config benches/crossings.toml
    variable scratch build/crossings
    # CROSSINGS_CORES raises the budget on a machine with nothing else to run.
    variable cores [expr {[info exists ::env(CROSSINGS_CORES)] ? $::env(CROSSINGS_CORES) : 3}]
    variable finished 0
    variable records {}
}

source [file join $crossings::root benches kit_header.tcl]
source [file join $crossings::root meas figures.tcl]

# CORNERS
# The crossing corners repeat benches/crossings.toml, which signoff reads, for the labels and for
# the switch deck, which runs without signoff.
set crossings::corners {
    ss_hot     {process ss vdd 1.62 temp 85 res high cap high label {ss, res and cap high, 1.62 V, 85 C}}
    ff_low_vdd {process ff vdd 1.62 temp 85 res low cap low label {ff, res and cap low, 1.62 V, 85 C}}
    ff_rc_high {process ff vdd 1.98 temp 85 res high cap high label {ff fets, res and cap high, 1.98 V, 85 C}}
    ss_rc_low  {process ss vdd 1.62 temp -40 res low cap low label {ss fets, res and cap low, 1.62 V, -40 C}}
    ss         {process ss vdd 1.62 temp -40 res high cap high label {ss, res and cap high, 1.62 V, -40 C}}
    ff         {process ff vdd 1.98 temp 85 res low cap low label {ff, res and cap low, 1.98 V, 85 C}}
    tt         {process tt vdd 1.8 temp 27 res nom cap nom label {tt, 1.8 V, 27 C}}
}

proc crossings::corner {name key} {
    variable corners
    return [dict get $corners $name $key]
}

# CASES
# Each case is one signoff sim (or one switch deck) with its own folder. The cost is a rough
# count of core minutes, used only to start the longest first.
proc crossings::cases {} {
    set cases {}
    foreach name {ss_hot ff_low_vdd ff_rc_high ss_rc_low} {
        set group [expr {$name in {ff_rc_high ss_rc_low} ? "passives" : "corners"}]
        set temp [corner $name temp]
        set vdd [corner $name vdd]
        set crossing [corner $name label]
        lappend cases [case ${name}_tone $group $crossing tone 1 8 --corner $name]
        lappend cases [case ${name}_settle $group $crossing settle 1 5 --corner $name --at temp=$temp]
        lappend cases [case ${name}_opamp_ac $group $crossing opamp_ac 1 0.1 --corner $name --at temp=$temp]
        lappend cases [case ${name}_trim $group $crossing trim 1 0.5 --corner $name --at vdd=$vdd]
        lappend cases [case ${name}_startup $group $crossing startup 1 0.3 --corner $name]
        lappend cases [case ${name}_vref $group $crossing vref 1 1 --corner $name]
        lappend cases [dict create id ${name}_switches group switches crossing $crossing bench switches \
            cores 1 cost 0.1 corner $name kind deck command {} rows {}]
    }
    foreach name {ss ff} {
        foreach {ramp suffix words} {1e-7 100ns {100 ns} 1e-3 1ms {1 ms}} {
            lappend cases [case ${name}_ramp_$suffix ramps "[corner $name label], $words ramp" startup 1 0.5 \
                --corner $name --at ramp=$ramp]
        }
    }
    foreach name {tt ss} {
        lappend cases [case ${name}_bond bond "[corner $name label], bond wires" tone 1 8.5 \
            --corner $name --at bond=1]
    }
    lappend cases [dict replace [case tt_tone_mismatch mismatch "[corner tt label], mismatch" tone 2 14 \
        --corner tt --at narrow=0 --samples 6] rows gain_fc_mismatch]
    foreach name {tt ff} {
        lappend cases [dict replace [case ${name}_trim_mismatch mismatch "[corner $name label], mismatch" \
            trim 1 2 --corner $name --samples 4] rows trim_mismatch]
    }
    return $cases
}

# One signoff sim. Every case but the mismatch ones leaves the sampled rows out.
proc crossings::case {id group crossing bench cores cost args} {
    variable config
    variable scratch
    if {"--samples" ni $args} {lappend args --samples 0}
    set command [list signoff sim $config $bench {*}$args -j $cores --out $scratch/$id]
    return [dict create id $id group $group crossing $crossing bench $bench cores $cores cost $cost \
        command $command kind sim rows {}]
}

# PARSING SIGNOFF'S OUTPUT
# The "row NAME, VERDICT: ..." lines that signoff sim prints, by row name.
proc crossings::row_lines {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> name verdict rest]} continue
        set entry [dict create verdict $verdict limit "" worst "" where "" count 0 outside 0 reason ""]
        if {[string match "not measured*" $verdict]} {
            dict set entry reason $rest
        } elseif {[regexp {^(\S+)(?: (\S+))? \(([^)]*)\) at ([^;]+)(?:; (\d+) values? from \S+ to \S+(?:, (\d+) outside)?)?$} \
                $rest -> worst unit limit where count outside]} {
            dict set entry worst $worst
            dict set entry limit $limit
            dict set entry where $where
            dict set entry count [expr {$count eq "" ? 1 : $count}]
            dict set entry outside [expr {$outside ne "" ? $outside : [string match "missed*" $verdict] ? 1 : 0}]
        } else {
            error "cannot read the row line '$line'"
        }
        dict set rows $name $entry
    }
    return $rows
}

# Runs that gave no figures: "BENCH WHERE: reason" where a figure line reads "name=value, ...".
proc crossings::failed_runs {text benches} {
    set failed {}
    foreach line [split $text \n] {
        if {![regexp {^(\S+) ([^:]+): ?(.*)$} $line -> bench where rest]} continue
        if {$bench ni $benches} continue
        if {[regexp {^[][\w().]+=\S} $rest]} continue
        if {$rest eq ""} {set rest "printed no figures"}
        lappend failed "$bench $where: $rest"
    }
    return $failed
}

# signoff's closing line names the cells that ran from their schematics.
proc crossings::circuit {text} {
    foreach line [split $text \n] {
        if {[regexp {^Not a sign-off\. (.*); runs in } $line -> phrase]} {return $phrase}
    }
    return ""
}

# The drawn core is bias and opamp. signoff writes each cell's netlist into the run folder, as
# CELL.schematic.spice from the schematic and as CELL.spice from an extracted layout.
proc crossings::core_state {folder} {
    set states {}
    foreach cell {bias opamp} {
        set schematic [file exists [file join $folder netlists $cell.schematic.spice]]
        set extracted [file exists [file join $folder netlists $cell.spice]]
        if {$schematic == $extracted} {return "unknown"}
        lappend states [expr {$schematic ? "schematic" : "extracted"}]
    }
    lassign $states bias opamp
    if {$bias ne $opamp} {return "bias $bias, opamp $opamp"}
    return [expr {$bias eq "schematic" ? "schematic" : "extracted core"}]
}

# A post's Tcl error reaches signoff's line as the command that raised it. Its message is the
# line of the log above the trace.
proc crossings::explain {failure} {
    if {![regexp {^(.*?): the post of bench \S+ exited with \d+: .*; see (\S+)$} $failure -> run log]} {
        return $failure
    }
    if {[catch {open $log r} in]} {return $failure}
    set lines [split [read $in] \n]
    close $in
    set trace [lsearch -exact $lines "    while executing"]
    if {$trace < 1} {return $failure}
    return "$run: [lindex $lines [expr {$trace - 1}]] (see $log)"
}

proc crossings::mode {bench where} {
    if {[regexp {(?:^| )narrow=([01])(?:\.0)?(?: |$)} $where -> narrow]} {
        return [expr {$narrow ? "narrow" : "wide"}]
    }
    if {$bench eq "trim"} {return "both"}
    return "wide"
}

# A figure's standing within its row at one crossing, taken from signoff's row line alone: when
# one figure is outside it is the worst one, and when all are, each is.
proc crossings::standing {figure row} {
    set verdict [dict get $row verdict]
    if {[string match "measured*" $verdict]} {return "reported"}
    set outside [dict get $row outside]
    set count [dict get $row count]
    if {$outside == 0} {return "met"}
    if {$outside == $count} {return "missed"}
    set worst [expr {[dict get $row where] eq [dict get $figure where]}]
    if {$outside == 1} {return [expr {$worst ? "missed" : "met"}]}
    return [expr {$worst ? "missed" : "row missed, $outside of $count outside"}]
}

# RECORD OF ONE CASE
# Collects the figures of a finished signoff sim. A run that could not run is a failure with its
# reason, while a figure outside its limit is only recorded.
proc crossings::record_sim {case output status seconds} {
    variable root
    set record [dict merge $case [dict create seconds $seconds failures {} figures {} phrase "" state "" left 0]]
    set folder [file join $root [lindex [dict get $case command] end]]
    if {$status ni {0 1}} {
        set last [lindex [split [string trim $output] \n] end]
        dict lappend record failures "signoff sim exited with $status: $last"
    }
    foreach failure [failed_runs $output [list [dict get $case bench]]] {
        dict lappend record failures [explain $failure]
    }
    if {[catch {row_lines $output} rows]} {
        dict lappend record failures $rows
        set rows {}
    }
    dict for {name row} $rows {
        if {[string match "not measured*" [dict get $row verdict]]} {
            set reason [dict get $row reason]
            regexp {^\d+ of \d+ runs gave no value} $reason reason
            dict lappend record failures "row $name not measured: $reason"
        }
    }
    dict set record phrase [circuit $output]
    dict set record state [core_state $folder]
    if {$status in {0 1}} {
        if {[catch {figures::read_values [file join $folder spec values.csv]} figures]} {
            dict lappend record failures $figures
            return $record
        }
        set wanted [dict get $case rows]
        foreach figure $figures {
            set name [dict get $figure row]
            if {[llength $wanted] && $name ni $wanted} {
                dict incr record left
                continue
            }
            if {![dict exists $rows $name]} {
                dict lappend record failures "row $name has figures but no row line"
                continue
            }
            set row [dict get $rows $name]
            dict set figure limit [dict get $row limit]
            if {[string match "not measured*" [dict get $row verdict]]} {
                dict set figure standing "not judged, a run of its row failed"
            } else {
                dict set figure standing [standing $figure $row]
            }
            dict set figure mode [mode [dict get $case bench] [dict get $figure where]]
            dict lappend record figures $figure
        }
        if {![llength [dict get $record figures]] && ![llength [dict get $record failures]]} {
            dict lappend record failures "no figure of [expr {[llength $wanted] ? [join $wanted {, }] : "any row"}] in values.csv"
        }
    }
    return $record
}

# Switch deck at one corner, without signoff, as make switches runs it.
proc crossings::prepare_deck {case} {
    variable root
    variable scratch
    set name [dict get $case corner]
    set folder [file join $scratch [dict get $case id]]
    file delete -force $folder
    file mkdir $folder
    set header [kit::header [corner $name process] [corner $name res] [corner $name cap] \
        [corner $name temp] [corner $name vdd]]
    write_file [file join $folder hdr.spice] $header
    write_file [file join $folder cells.spice] [kit::cells $root]
    set deck [file join $root benches switches.sp]
    dict set case command [list sh -c "cd '[file join $root $folder]' && exec ngspice -b '$deck'"]
    dict set case folder $folder
    return $case
}

proc crossings::record_deck {case output status seconds} {
    set record [dict merge $case [dict create seconds $seconds failures {} figures {} \
        phrase "Schematic of bootsw, tgate, nsw" state schematic left 0]]
    write_file [file join [dict get $case folder] run.log] $output
    if {$status != 0} {
        dict lappend record failures "ngspice exited with $status"
        return $record
    }
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        dict lappend record failures "ngspice reported '$line'"
        return $record
    }
    set limits {
        ron_bootsw_max_kohm {bootstrapped switch, worst from 0.25 to 0.95 V} 2
        ron_tgate_max_kohm {transmission gate, worst from 0.25 to 0.95 V} ""
        ron_tgate_vcm_kohm {transmission gate at 0.6 V} 2
        ron_nsw_vss_kohm {summing-node nfet at 0 V} 2
    }
    foreach {name where limit} $limits {
        if {[catch {figures::value $output $name} value]} {
            dict lappend record failures $value
            continue
        }
        set standing [expr {$limit eq "" ? "reported" : $value <= $limit ? "within budget" : "over budget"}]
        dict lappend record figures [dict create row $name where $where value $value unit kohm \
            netlist schematic limit [expr {$limit eq "" ? "no limit" : "at most $limit"}] \
            standing $standing mode either]
    }
    return $record
}

# POOL
# Cases start longest first while their cores fit in the budget, and each signoff sim runs its
# ngspice jobs one thread each. The case of two cores comes first, or it would wait behind the
# single-core cases for two free cores.
proc crossings::run_all {cases} {
    variable cores
    variable records
    set ranked [lmap case $cases {list $case [dict get $case cost]}]
    set waiting [lmap pair [lsort -real -decreasing -index 1 $ranked] {lindex $pair 0}]
    set started {}
    while {[llength $waiting] || [llength $started] > [llength $records]} {
        set used 0
        foreach case $started {incr used [dict get $case cores]}
        foreach record $records {incr used -[dict get $record cores]}
        set next [lsearch -exact [lmap case $waiting {expr {$used + [dict get $case cores] <= $cores}}] 1]
        if {$next >= 0} {
            set case [lindex $waiting $next]
            set waiting [lreplace $waiting $next $next]
            lappend started $case
            start $case
            continue
        }
        vwait crossings::finished
    }
}

proc crossings::start {case} {
    variable records
    if {[dict get $case kind] eq "deck"} {
        if {[catch {prepare_deck $case} prepared]} {
            lappend records [dict merge $case [dict create seconds 0 failures [list "preparing the deck: $prepared"] \
                figures {} phrase "" state unknown left 0 folder {}]]
            return
        }
        set case $prepared
    }
    puts "start [dict get $case id]: [join [dict get $case command]]"
    if {[catch {open |[list {*}[dict get $case command] 2>@1] r} channel]} {
        lappend records [dict merge $case [dict create seconds 0 failures [list "could not start: $channel"] \
            figures {} phrase "" state unknown left 0 folder {}]]
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    set begin [clock milliseconds]
    fileevent $channel readable [list crossings::collect $channel $case $begin ""]
}

proc crossings::collect {channel case begin output} {
    variable records
    variable finished
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list crossings::collect $channel $case $begin $output]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    write_file [file join $crossings::root $crossings::scratch [dict get $case id].out] $output
    set reader [expr {[dict get $case kind] eq "deck" ? "record_deck" : "record_sim"}]
    if {[catch {$reader $case $output $status $seconds} record]} {
        set record [dict merge $case [dict create seconds $seconds failures [list "reading the run: $record"] \
            figures {} phrase "" state unknown left 0]]
    }
    lappend records $record
    set outcome [expr {[llength [dict get $record failures]] ? "FAILED" : "ran"}]
    puts [format "done %s: %s in %.0f s, %d figures" [dict get $case id] $outcome $seconds \
        [llength [dict get $record figures]]]
    foreach failure [dict get $record failures] {puts "  $failure"}
    incr finished
}

proc crossings::write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# DOCUMENT
proc crossings::command_text {case} {
    if {[dict get $case kind] eq "deck"} {
        return "ngspice -b benches/switches.sp, run in [dict get $case folder]"
    }
    return [join [dict get $case command]]
}

proc crossings::cell {text} {
    return [string map {| \\|} $text]
}

proc crossings::figure_table {records} {
    set lines [list "| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach record $records {
        set circuit [dict get $record state]
        foreach figure [dict get $record figures] {
            set value "[dict get $figure value] [dict get $figure unit]"
            lappend lines "| [cell [dict get $record crossing]] | [dict get $record bench] | [dict get $figure row] |\
                [cell [dict get $figure where]] | [dict get $figure mode] | [string trim $value] |\
                [cell [dict get $figure limit]] | [dict get $figure standing] | $circuit | [dict get $record id] |"
        }
        foreach failure [dict get $record failures] {
            lappend lines "| [cell [dict get $record crossing]] | [dict get $record bench] | | | | failed | |\
                failed: [cell $failure] | $circuit | [dict get $record id] |"
        }
    }
    return [join $lines \n]
}

# Markdown text wrapped at 100 columns. A bullet's lines hang under its text.
proc crossings::wrap {text {bullet ""}} {
    set indent [string repeat " " [string length $bullet]]
    set lines {}
    set line $bullet
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne $bullet && $line ne $indent && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "$indent$word"
        } elseif {$line eq $bullet || $line eq $indent} {
            append line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc crossings::document {records seconds} {
    set figures 0
    set missed {}
    set failed {}
    foreach record $records {
        foreach figure [dict get $record figures] {
            incr figures
            set standing [dict get $figure standing]
            if {$standing ni {met reported {within budget}} && ![string match "not judged*" $standing]} {
                lappend missed "[dict get $record id], [dict get $figure row] at [dict get $figure where]:\
                    [dict get $figure value] [dict get $figure unit] against [dict get $figure limit]\
                    ([dict get $figure standing])"
            }
        }
        foreach failure [dict get $record failures] {
            lappend failed "[dict get $record id]: $failure"
        }
    }
    set states {}
    foreach record $records {
        if {[dict get $record kind] eq "sim"} {lappend states [dict get $record state]}
    }
    set states [lsort -unique $states]

    set text "# Crossings of the operating ranges\n\n"
    append text [wrap "dulbq is signed off at three locked corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C,\
        res and cap high) and ff (1.98 V, 85 C, res and cap low). The specification's ranges (1.62 to\
        1.98 V, -40 to 85 C, every process and passive corner) also allow combinations that none of them\
        covers. Before the corners count as closed, each block's shortest bench is run once at those\
        crossings, outside CI, as the specification asks under \"Sign-off check\". This note records\
        that run."]
    append text "\n## How the runs are made\n\n"
    append text [wrap "`make crossings` runs benches/crossings.tcl, which starts one `signoff sim` for each\
        bench and crossing on benches/crossings.toml, with at most $crossings::cores cores busy and one ngspice thread\
        a run. That configuration includes signoff/dulbq.toml and adds the crossing corners and two\
        mismatch rows, so every figure below is held to the same row as in CI, the specification's or\
        the project's own. Each run keeps\
        its folder under build/crossings, and its printed output beside it (RUN.out). The figures are\
        read from the run's spec/values.csv, the limit and the standing from signoff's row line."]
    append text \n
    foreach item [list \
        "Slow and hot is ss with res and cap high at 1.62 V and 85 C. Fast and hot at low supply is ff\
        with res and cap low at 1.62 V and 85 C." \
        "Passives against transistors: ff fets with res and cap high at 1.98 V and 85 C, where the least\
        bias current meets the lowest output resistance and the most leakage, and ss fets with res and\
        cap low at 1.62 V and -40 C, where the largest current meets the least headroom and the smallest\
        capacitors bring the loop crossover nearest the second pole." \
        "At these four crossings we run opamp_ac, settle, trim, startup and tone. The op-amp and\
        integrator benches take the crossing's temperature in place of their rows' sweep. The trim\
        bench searches at 27 C and 1.8 V and judges at 27 C by design, so only its process, passives\
        and supply follow the crossing, and at the first two crossings it repeats the locked ss and ff\
        cases at 1.62 V." \
        "Start-up also runs with supply ramps of 100 ns and 1 ms from 0 V, at ss and ff in both modes,\
        in place of the bench's 10 us (its ramp parameter)." \
        "Bond wires: the tone bench feeds VDD and the filter's VSS each through 1 nH and 0.2 ohm (the\
        fixture's bond parameter), at tt and ss in both modes. No on-chip decoupling is drawn beyond\
        the cells' own capacitance, so none is added. With bond at 0 the fixture keeps plain shorts." \
        "Mismatch: the corner tone in the wide mode over 6 samples at tt, for the capacitor ratios, and\
        the trim bench over 4 samples at tt and at ff, for the trim ladder. signoff runs sample k under\
        seed k. Only the sampled rows are recorded from these runs, because their nominal figures\
        repeat the locked tt and ff cases, and the tone run, held in the wide mode, would hold its\
        narrow power row to a wide figure." \
        "The switch deck of `make switches` runs at the four crossing corners straight in ngspice, on\
        the schematic switches. Its 2 kohm limits are the design budgets of the\
        switch on-resistance rather than rows of the specification." \
        "Not run: the response bench, the offset bench and the model. The response bench would add\
        two whole-filter transients a crossing to a run whose tone runs already take most of its time.\
        The op-amp offset is CI's own mismatch row, and the model bench runs at every corner in CI." \
    ] {
        append text [wrap $item "- "]
    }
    append text \n[wrap "A figure's standing is signoff's verdict on its row in that run. Where one figure\
        of a row is outside, it is the one that signoff names as the worst."]

    append text "\n## Outcome\n\n"
    append text [wrap [format "The last run made %d figures in %d runs and took %.1f minutes of wall time on\
        $crossings::cores cores. The Circuit column gives the drawn core (bias and op-amp) of each signoff run, here\
        %s. Every other cell ran from its schematic, as did the switch deck." $figures [llength $records] [expr {$seconds / 60.0}] \
        [join $states " or "]]]
    append text \n
    if {[llength $missed]} {
        append text "Figures that missed their limit, or stand in a row that did:\n\n"
        foreach item $missed {append text [wrap $item "- "]}
    } else {
        append text "No figure is outside its limit.\n"
    }
    append text \n
    if {[llength $failed]} {
        append text "Runs that failed:\n\n"
        foreach item $failed {append text [wrap $item "- "]}
    } else {
        append text "Every run ran.\n"
    }

    foreach {group title} {
        corners  {Slow and hot, fast and hot at low supply}
        passives {Passives against transistors}
        ramps    {Supply ramps}
        bond     {Bond wires}
        mismatch {Mismatch}
        switches {Switch on-resistance}
    } {
        set chosen {}
        foreach record $records {
            if {[dict get $record group] eq $group} {lappend chosen $record}
        }
        if {![llength $chosen]} continue
        append text "\n## $title\n\n[figure_table $chosen]\n"
    }

    append text "\n## Runs\n\n| Run | Command | Wall time (s) | Outcome | Circuit, as signoff names it |\n"
    append text "|---|---|---|---|---|\n"
    foreach record $records {
        set outcome [expr {[llength [dict get $record failures]] ? "failed" : "ran"}]
        append text "| [dict get $record id] | `[cell [command_text $record]]` |\
            [format %.0f [dict get $record seconds]] | $outcome | [cell [dict get $record phrase]] |\n"
    }
    return $text
}

# MAIN
# Run names (glob patterns) as arguments run only those cases, and then no record is written.
proc crossings::main {patterns} {
    variable root
    variable scratch
    variable records
    cd $root
    file mkdir $scratch
    set cases [cases]
    if {[llength $patterns]} {
        set chosen {}
        foreach case $cases {
            foreach pattern $patterns {
                if {[string match $pattern [dict get $case id]]} {
                    lappend chosen $case
                    break
                }
            }
        }
        if {![llength $chosen]} {error "no run matches [join $patterns {, }]"}
        set cases $chosen
    }
    set begin [clock milliseconds]
    run_all $cases
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

    set order [lmap case $cases {dict get $case id}]
    set records [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [dict get $a id]] - [lsearch $order [dict get $b id]]}
    }} $order] $records]
    if {![llength $patterns]} {
        write_file [file join $root doc crossings.md] [document $records $seconds]
        puts "wrote doc/crossings.md"
    }
    set failed [lmap record $records {expr {[llength [dict get $record failures]] ? [dict get $record id] : [continue]}}]
    puts [format "crossings: %d runs in %.1f min, %d failed%s" [llength $records] [expr {$seconds / 60.0}] \
        [llength $failed] [expr {[llength $failed] ? ": [join $failed {, }]" : ""}]]
    return [expr {[llength $failed] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [crossings::main $argv]
}
