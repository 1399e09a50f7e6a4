package require json
source [file join [file dirname [file normalize [info script]]] .. meas figures.tcl]

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable labels {
        gain_fc         {Gain at the corner fs/20, 0.5 Vpp}
        passband_tt     {Gain at fc/4}
        stopband        {Gain at 4 fc}
        power_wide      {Supply power, corner tone}
        power_narrow    {Supply power, corner tone}
        opamp_dc_gain   {Op-amp DC gain}
        opamp_pm        {Op-amp phase margin, worse phase}
        core_pm         {Phase margin of the drawn core alone}
        offset          {Op-amp input offset, sigma of 30 samples}
        settle          {Integrator settling to 0.1%, 0.4 V rising step, wide}
        settle_falling  {Integrator settling to 0.1%, 0.4 V falling step, wide}
        settle_narrow   {Integrator settling to 0.1%, 0.4 V steps}
        startup         {Start-up after a 10 us supply ramp}
        bias_trim       {Bias error after trim, both supply ends}
        bias_spread     {Bias error at code 1000, before trim}
        bias_drift      {Trimmed bias drift, larger end of 27 to -40 C and 27 to 85 C}
        bias_drift_cold {Trimmed bias drift, 27 to -40 C}
        bias_drift_hot  {Trimmed bias drift, 27 to 85 C}
        switch_stress   {Switch stress, any two terminals}
        switch_forward  {Switch junction forward bias}
        clock_peak      {Highest clock output, share of VDD}
        phase1_step     {VOUT step at the start of phase 1}
        phase1_settle   {VOUT back within 1 mV in phase 1}
        mode_change_slip  {Integrator error, narrow bias at 4 MHz (mode change out of order)}
        mode_change_order {Integrator error, wide bias at 1 MHz (mode change in order)}
        tail_headroom   {Op-amp tail source-drain voltage}
        opamp_well_forward {Op-amp junction forward bias}
        vref_phase_end  {VREF error at the end of a phase}
        vref_recovery   {VREF back within 1 mV after a 0.7 pC reset}
        vref_supply     {VREF move for a 20 mV supply step}
        vrefa_supply    {VREFA move for a 20 mV supply step}
        model_agree     {Model against transistors, gain at fc}
        sndr            {SNDR, 0.5 Vpp near fc/5, DC to fc (estimate)}
        logic_bench     {Control register bench, failures}
        flow_violations {Control register, routing and DRC violations}
        flow_slack      {Control register, worst slack}
    }

    # Rows that the characteristics table places right after another row of their configuration:
    # the project's own rows for each end of the drift stand beside the specification's drift row.
    variable beside {bias_drift {bias_drift_cold bias_drift_hot}}

    # Benches whose circuit is the bias and op-amps alone, and benches that hold the whole filter
    variable core_benches {opamp_ac offset startup trim}
    variable filter_benches {tone response settle mode_change vref}
    variable fixed_sources {model model logic {logic, Icarus} flow {logic, OpenROAD}}
    variable core_cells {bias opamp}

    variable model_labels {
        err_db     {Model against transistors, gain at fc}
        sndr_db    {SNDR, 0.5 Vpp near fc/5, DC to fc}
        sdr_db     {Distortion alone, same tone (noise off)}
        a0_db      {Op-amp DC gain fed to the model}
        a0_low_db  {Op-amp DC gain, output 0.25 V below VCM}
        a0_high_db {Op-amp DC gain, output 0.25 V above VCM}
        gbw_mhz    {Op-amp GBW fed to the model}
        slew_v_us  {Op-amp slew rate fed to the model}
        noise_nv_rthz        {Op-amp input white noise (.noise)}
        flicker_nv_rthz_1khz {Op-amp input flicker at 1 kHz (.noise)}
        noise_nv_rthz_1khz   {Op-amp input noise density at 1 kHz (.noise)}
        noise_nv_rthz_1mhz   {Op-amp input noise density at 1 MHz (.noise)}
        gbw2_mhz     {Op-amp GBW with integrator 2's load, fed to the model}
        hd3_model_db {Third harmonic at fc, model, same window as the transistors}
        hd3_tone_db  {Third harmonic at fc, transistors}
        ref_nv_rthz_1khz {VREFA against VREF, noise density at 1 kHz (.noise)}
        ref_nv_rthz_1mhz {VREFA against VREF, noise density at 1 MHz (.noise)}
        sndr_db_seed1 {SNDR, noise seed 1}
        sndr_db_seed2 {SNDR, noise seed 2}
        sndr_db_seed3 {SNDR, noise seed 3}
        tone_gain_fc_db {Transistors' gain at fc over the model's window}
        window_gain_fc_db {Model's gain at fc over the same window}
        gain_fc_db {Model's gain at fc in steady state}
    }
    variable model_required {err_db model_agree sndr_db sndr}
}

# FILES
proc sheet::slurp {path what} {
    if {![file isfile $path]} {error "datasheet: no $what at $path"}
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc sheet::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
        && ![string match -nocase *inf* $text]}
}

proc sheet::number {text where} {
    set text [string trim $text]
    if {![is_number $text]} {error "datasheet: $where reads '$text', not a number"}
    return $text
}

# CONFIGURATION
# Only the keys of [[spec]] that the datasheet needs are read, one "key = value" a line. An include
# is named from the project's root, which is the parent of the configuration's own folder.
proc sheet::config_rows {path} {
    set rows {}
    set row {}
    set inside 0
    set count 0
    foreach line [split [slurp $path "sign-off configuration"] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {lappend rows $row}
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set row [dict create name {} figure {} about {} unit {} stretch 0]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {!$inside} {
            if {$key eq "include"} {
                if {![regexp {^"([^"]+)"$} $value -> included]} {
                    error "datasheet: $path line $count: include is not a quoted path"
                }
                set rows [concat [config_rows [file join [file dirname [file dirname $path]] $included]] $rows]
            }
            continue
        }
        switch -- $key {
            name - figure - about - unit {
                if {![regexp {^"((?:[^"\\]|\\.)*)"$} $value -> text]} {
                    error "datasheet: $path line $count: $key is not a quoted string"
                }
                dict set row $key [string map {\\\" \" \\\\ \\} $text]
            }
            min - max {dict set row $key [number $value "$path line $count, $key"]}
            stretch {dict set row stretch [expr {$value eq "true"}]}
        }
    }
    if {$inside} {lappend rows $row}
    foreach row $rows {
        if {[dict get $row name] eq "" || ![regexp {^(\w+)\.\w+$} [dict get $row figure]]} {
            error "datasheet: $path holds a \[\[spec\]\] row without a name or a BENCH.NAME figure"
        }
    }
    return $rows
}

# RUN FILES
proc sheet::read_report {path} {
    set text [slurp $path "sign-off report"]
    if {[catch {json::json2dict $text} report]} {error "datasheet: $path is not readable JSON ($report)"}
    foreach key {version name verdict checks} {
        if {![dict exists $report $key]} {error "datasheet: $path has no '$key'"}
    }
    if {![dict exists $report checks spec items]} {error "datasheet: $path has no spec check"}
    dict set report date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return $report
}

proc sheet::table_cells {line} {
    set cells {}
    foreach cell [split [string map {\\| \x01} [string range $line 1 end-1]] |] {
        lappend cells [string map {\x01 |} [string trim $cell]]
    }
    return $cells
}

proc sheet::read_table {path} {
    set lines [split [string trim [slurp $path "sign-off table"]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {![llength $lines] || [table_cells [lindex $lines 0]] ne $header} {
        error "datasheet: $path does not begin with the header | [join $header { | }] |"
    }
    set rows {}
    set count 2
    foreach line [lrange $lines 2 end] {
        incr count
        if {![regexp {^\|.*\|$} $line]} {error "datasheet: $path line $count is not a table row"}
        set cells [table_cells $line]
        if {[llength $cells] != 8} {
            error "datasheet: $path line $count has [llength $cells] cells, expected 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $status -> word]} {
            error "datasheet: $path line $count has the status '$status'"
        }
        foreach key {worst least greatest} {
            set value [set $key]
            if {$word ne "not measured" && ![is_number $value]} {
                error "datasheet: $path line $count, $key reads '$value', not a number"
            }
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where \
            least $least greatest $greatest status $word stretch [string match *(stretch) $status]]
    }
    return $rows
}

proc sheet::read_values {path} {
    if {[catch {figures::read_values $path} figures]} {error "datasheet: $figures"}
    set values {}
    set count 1
    foreach figure $figures {
        incr count
        dict lappend values [dict get $figure row] [dict create \
            where [parse_where [dict get $figure where] "$path line $count"] \
            value [dict get $figure value] unit [dict get $figure unit]]
    }
    return $values
}

proc sheet::parse_where {text context} {
    if {![regexp {^(\w+)(,\s*(.*)|(( \w+=\S+)*))$} $text -> corner - note pairs]} {
        error "datasheet: $context has the place '$text'"
    }
    set params {}
    foreach pair $pairs {
        lassign [split $pair =] key value
        dict set params $key [number $value "$context, $key"]
    }
    return [dict create corner $corner params $params note $note]
}

# Folder names of a bench's runs: tt_narrow_0_temp_-40
proc sheet::parse_folder {name} {
    set parts [split $name _]
    if {[llength $parts] % 2 != 1} {error "datasheet: run folder '$name' is not CORNER_KEY_VALUE..."}
    set params {}
    foreach {key value} [lrange $parts 1 end] {dict set params $key $value}
    return [dict create corner [lindex $parts 0] params $params]
}

proc sheet::read_pending {path} {
    set rows {}
    foreach line [split [slurp $path "pending list"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {error "datasheet: $path has the line '$line'"}
        lappend rows $key [string trim $reason]
    }
    return $rows
}

proc sheet::pending_reason {pending config name} {
    foreach {key reason} $pending {
        if {[string match $key $config:spec:$name]} {return $reason}
    }
    return ""
}

# Last "name = number" of each name that a command bench printed
proc sheet::printed {text} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(.*?)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# PICKS
# The value nearest its limit, or the largest magnitude where the row has no limit
proc sheet::worst {values row} {
    if {![llength $values]} {error "datasheet: no values to pick from"}
    set best {}
    foreach value $values {
        set margins {}
        if {[dict exists $row min]} {lappend margins [expr {$value - [dict get $row min]}]}
        if {[dict exists $row max]} {lappend margins [expr {[dict get $row max] - $value}]}
        set margin [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : -abs($value)}]
        if {$best eq "" || $margin < [lindex $best 0]} {set best [list $margin $value]}
    }
    return [lindex $best 1]
}

proc sheet::figure {value {digits 5}} {
    set text [format %.${digits}g $value]
    if {$text eq "-0"} {set text 0}
    return $text
}

# Five significant digits, or more where unequal values would print alike
proc sheet::digits {values} {
    for {set digits 5} {$digits < 9} {incr digits} {
        set texts [lsort -unique [lmap value $values {figure $value $digits}]]
        if {[llength $texts] == [llength [lsort -unique -real $values]]} break
    }
    return $digits
}

proc sheet::mode_word {narrow} {
    expr {$narrow == 0 ? "wide" : "narrow"}
}

# One line per mode: min and max over corners and temperatures, typ at tt and 27 C
proc sheet::summary {row entries} {
    set modes {}
    foreach entry $entries {
        set params [dict get $entry where params]
        set mode [expr {[dict exists $params narrow] ? [mode_word [dict get $params narrow]] : ""}]
        dict lappend modes $mode $entry
    }
    set lines {}
    foreach mode [lsort -command {apply {{a b} {
        expr {[lsearch {{} wide narrow} $a] - [lsearch {{} wide narrow} $b]}
    }}} [dict keys $modes]] {
        set group [dict get $modes $mode]
        set values [lmap entry $group {dict get $entry value}]
        set typical [lmap entry $group {
            expr {[dict get $entry where corner] eq "tt" ? $entry : [continue]}
        }]
        set line [dict create mode $mode]
        set digits [digits $values]
        if {[llength $typical] == [llength $group]} {
            dict set line min "tt only"
            dict set line max "tt only"
        } else {
            dict set line min [figure [wave::lowest $values] $digits]
            dict set line max [figure [wave::highest $values] $digits]
        }
        set warm [lmap entry $typical {
            set params [dict get $entry where params]
            expr {![dict exists $params temp] || [dict get $params temp] == 27 ? $entry : [continue]}
        }]
        if {![llength $typical]} {
            dict set line typ "no tt run"
        } elseif {![llength $warm]} {
            dict set line typ "no run at 27 C"
        } elseif {[llength $warm] == 1} {
            dict set line typ [figure [dict get [lindex $warm 0] value] $digits]
        } else {
            set varied {}
            foreach entry $warm {
                dict for {key value} [dict get $entry where params] {
                    if {$key ni {narrow temp}} {dict lappend varied $key $value}
                }
            }
            set keys [lmap {key seen} $varied {
                expr {[llength [lsort -unique -real $seen]] > 1 ? $key : [continue]}
            }]
            set value [worst [lmap entry $warm {dict get $entry value}] $row]
            set word [expr {[dict exists $row min] || [dict exists $row max] ? "worst" : "largest"}]
            dict set line typ "[figure $value $digits], $word over [join $keys {, }]"
        }
        lappend lines $line
    }
    return $lines
}

# SOURCES
# The run folders' cells.spice say which cells ran extracted. Every run of a bench must agree.
proc sheet::cells_extracted {path} {
    variable core_cells
    set text [slurp $path "cell netlist"]
    set extracted {}
    set schematic {}
    foreach {- cell rest} [regexp -all -inline -line {^\* (\w+)(.*)$} $text] {
        if {[regexp {^, extracted\M} $rest]} {
            lappend extracted $cell
        } elseif {[string trim $rest] eq ""} {
            lappend schematic $cell
        }
    }
    foreach cell $core_cells {
        if {$cell ni $extracted && $cell ni $schematic} {error "datasheet: $path holds no $cell cell"}
    }
    return [list [lsort $extracted] [lsort $schematic]]
}

proc sheet::bench_source {folder bench} {
    variable core_benches
    variable filter_benches
    variable fixed_sources
    variable core_cells
    if {[dict exists $fixed_sources $bench]} {return [dict get $fixed_sources $bench]}
    if {$bench ni $core_benches && $bench ni $filter_benches} {
        error "datasheet: no source is known for the bench $bench"
    }
    set runs [lsort [glob -nocomplain -type d -directory [file join $folder spec $bench] *]]
    if {![llength $runs]} {error "datasheet: no run of $bench under [file join $folder spec $bench]"}
    set seen {}
    foreach run $runs {
        lassign [cells_extracted [file join $run cells.spice]] extracted schematic
        if {$extracted eq [lsort $core_cells]} {
            set label [expr {$bench in $core_benches ? "extracted core" : "extracted core in the filter"}]
        } elseif {![llength $extracted]} {
            set label schematic
        } else {
            error "datasheet: $run ran [join $extracted {, }] extracted, which no source names"
        }
        dict set seen $label $run
    }
    if {[dict size $seen] > 1} {
        error "datasheet: the runs of $bench disagree: [join [dict keys $seen] { and }]"
    }
    return [lindex [dict keys $seen] 0]
}

# ONE CONFIGURATION
proc sheet::read_run {folder config_path pending} {
    set report [read_report [file join $folder report.json]]
    set table [read_table [file join $folder spec table.md]]
    set values [read_values [file join $folder spec values.csv]]
    set config [dict get $report name]

    set items {}
    foreach item [dict get $report checks spec items] {dict set items [dict get $item name] $item}

    # Stretch rows are not items of the report, only notes
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\w+), [^:]*: (.*)$} $note -> name text]} {
                dict set items $name [dict create name $name text $text]
            }
        }
    }
    set specs {}
    foreach spec [config_rows $config_path] {
        dict set specs [dict get $spec about] $spec
        if {[dict get $spec about] eq ""} {dict set specs [dict get $spec name] $spec}
    }

    set rows {}
    set count 2
    foreach line $table {
        incr count
        set about [dict get $line about]
        if {![dict exists $specs $about]} {
            error "datasheet: [file join $folder spec table.md] line $count names no \[\[spec\]\] row of $config_path: $about"
        }
        set row [dict merge [dict get $specs $about] $line]
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        dict set row bench $bench
        dict set row config $config
        dict set row reason [pending_reason $pending $config $name]
        dict set row text [expr {[dict exists $items $name] ? [dict get $items $name text] : ""}]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]

        if {[dict get $row status] eq "not measured"} {
            if {[llength $entries]} {error "datasheet: $name is not measured in table.md but has values in values.csv"}
            dict set row lines {}
            if {[file isdirectory [file join $folder spec $bench]] || $bench in {model logic flow}} {
                dict set row source [bench_source $folder $bench]
            } else {
                dict set row source "not run"
            }
        } else {
            if {![llength $entries]} {error "datasheet: $name is measured in table.md but has no line in values.csv"}
            set numbers [lmap entry $entries {dict get $entry value}]
            foreach {key value} [list least [wave::lowest $numbers] greatest [wave::highest $numbers]] {
                set printed [dict get $row $key]
                if {abs($value - $printed) > 1e-4 * max(abs($value), abs($printed)) + 1e-12} {
                    error "datasheet: $name reads $key $printed in table.md but [figure $value] in values.csv"
                }
            }
            dict set row lines [summary $row $entries]
            dict set row source [bench_source $folder $bench]
        }
        lappend rows $row
    }

    set named [lmap row $rows {dict get $row name}]
    dict for {about spec} $specs {
        if {[dict get $spec name] ni $named} {
            error "datasheet: [file join $folder spec table.md] has no line for the row [dict get $spec name]"
        }
    }
    dict for {name -} $values {
        if {$name ni $named} {error "datasheet: values.csv holds $name, which table.md does not list"}
    }
    return [dict create report $report rows $rows folder $folder]
}

# MODEL FIGURES
# Each run of the model bench prints "name = number" lines into its command.log.
proc sheet::model_figures {folder rows} {
    variable model_required
    set measured {}
    foreach row $rows {
        if {[dict get $row bench] eq "model" && [dict get $row status] ne "not measured"} {
            lappend measured [dict get $row name]
        }
    }
    set base [file join $folder spec model]
    set runs [lsort [glob -nocomplain -type d -directory $base *]]
    if {[llength $measured] && ![llength $runs]} {
        error "datasheet: [join $measured {, }] measured, but there is no run folder under $base"
    }
    set figures {}
    foreach run $runs {
        set log [file join $run command.log]
        set printed [printed [slurp $log "model bench log"]]
        foreach {name row} $model_required {
            if {$row ni $measured} continue
            if {![dict exists $printed $name]} {error "datasheet: $log does not print $name, the figure of $row"}
        }
        set kept {}
        dict for {name value} $printed {
            if {[is_number $value]} {
                dict set kept $name $value
            } elseif {[dict exists $model_required $name]} {
                error "datasheet: $log reads '$value' for $name, not a number"
            }
        }
        lappend figures [dict merge [parse_folder [file tail $run]] [dict create figures $kept]]
    }
    return $figures
}

proc sheet::unit_of {name} {
    foreach {suffix unit} {
        _nv_rthz_1khz nV/rtHz _nv_rthz_1mhz nV/rtHz _db_seed1 dB _db_seed2 dB _db_seed3 dB _db dB _mhz MHz _khz kHz _hz Hz _v_us V/us _nv_rthz nV/rtHz _uv_rthz uV/rtHz _v_rthz V/rtHz
        _ff fF _pf pF _pct % _mv mV _uv uV _v V _us us _ns ns _mw mW _uw uW
    } {
        if {[string match *$suffix [string tolower $name]]} {return $unit}
    }
    return "as printed"
}

# DOCUMENT
proc sheet::row_label {row mode} {
    variable labels
    set name [dict get $row name]
    set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : [dict get $row about]}]
    if {$mode ne ""} {append label ", $mode"}
    return $label
}

proc sheet::met_word {row} {
    set word [dict get $row status]
    set limited [expr {[dict exists $row min] || [dict exists $row max]}]
    switch -- $word {
        measured {set text [expr {$limited ? "measured, not judged" : "reported"}]}
        default {set text $word}
    }
    if {[dict get $row stretch] && $limited} {append text " (stretch)"}
    return $text
}

# The rows in their run's order, but each row named in beside right after its leading row
proc sheet::placed {rows} {
    variable beside
    set present [lmap row $rows {string cat [dict get $row config]:[dict get $row name]}]
    set order {}
    foreach row $rows {
        set name [dict get $row name]
        set config [dict get $row config]
        set moved [lmap {leader names} $beside {
            expr {$name in $names && "$config:$leader" in $present ? 1 : [continue]}
        }]
        if {[llength $moved]} continue
        lappend order $row
        if {![dict exists $beside $name]} continue
        foreach follower [dict get $beside $name] {
            lappend order {*}[lmap other $rows {
                expr {[dict get $other name] eq $follower && [dict get $other config] eq $config ? $other : [continue]}
            }]
        }
    }
    return $order
}

proc sheet::characteristics {rows} {
    set lines [list "| Parameter | Min | Typ | Max | Unit | Limit | Met | Source |" "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set limit [dict get $row limit]
        set unit [dict get $row unit]
        if {![llength [dict get $row lines]]} {
            lappend lines "| [row_label $row {}] | not measured | not measured | not measured | $unit | $limit | [met_word $row] | [dict get $row source] |"
            continue
        }
        foreach line [dict get $row lines] {
            dict with line {
                lappend lines "| [row_label $row $mode] | $min | $typ | $max | $unit | $limit | [met_word $row] | [dict get $row source] |"
            }
        }
    }
    return [join $lines \n]
}

proc sheet::exceptions {rows} {
    set missed {}
    set absent {}
    foreach row $rows {
        set name [dict get $row name]
        set reason [dict get $row reason]
        if {$reason eq "" && [dict get $row stretch]} {
            set reason "A stretch row, which gates nothing"
        } elseif {$reason eq ""} {
            set reason "No reason is listed in the pending list"
        }
        switch -- [dict get $row status] {
            missed {
                lappend missed "- [row_label $row {}] ($name): worst [figure [dict get $row worst]] [dict get $row unit] at [dict get $row where], against [dict get $row limit]. [string toupper $reason 0 0]."
            }
            "not measured" {
                set text [dict get $row text]
                if {$text eq ""} {set text "no figure in this run"}
                lappend absent "- [row_label $row {}] ($name): $text. [string toupper $reason 0 0]."
            }
        }
    }
    return [list $missed $absent]
}

proc sheet::model_section {figures rows} {
    variable model_labels
    set measured [lmap row $rows {
        expr {[dict get $row bench] eq "model" && [dict get $row status] ne "not measured" ? $row : [continue]}
    }]
    set text {}
    lappend text "## Noise and SNDR" ""
    lappend text "Noise is not simulated by ngspice in a clocked circuit, so every noise figure comes from the" \
        "real-number model in Icarus. The model adds the kT/C of each switched capacitor and the op-amp's" \
        "white and flicker noise, whose densities are taken from a .noise run of the corner's op-amp," \
        "with the noise of VREFA against VREF added in power (the reference's common noise cancels). Its" \
        "distortion comes from the op-amp's DC gain over the output swing alone. These figures are" \
        "estimates."
    set typical [lmap run $figures {expr {[dict get $run corner] eq "tt" ? $run : [continue]}}]
    if {![llength $measured] && ![llength $typical]} {
        set reasons [lmap row $rows {
            expr {[dict get $row bench] eq "model" ? "[dict get $row name] ([dict get $row text])" : [continue]}
        }]
        lappend text "" "The model bench did not run in this sign-off run, so no noise or SNDR figure is given:\
            [join $reasons {, }]."
        return [join $text \n]
    }
    if {![llength $typical]} {error "datasheet: the model bench has no run at tt"}
    set names {}
    foreach run $typical {
        foreach name [dict keys [dict get $run figures]] {
            if {$name ni $names} {lappend names $name}
        }
    }
    set known [lmap name [dict keys $model_labels] {expr {$name in $names ? $name : [continue]}}]
    set names [concat $known [lsort [lmap name $names {expr {$name ni $known ? $name : [continue]}}]]]
    set header "| Figure | Printed as | Unit |"
    set rule "|---|---|---|"
    foreach run $typical {
        set params [dict get $run params]
        set mode [expr {[dict exists $params narrow] ? [mode_word [dict get $params narrow]] : "tt"}]
        append header " $mode |"
        append rule "---|"
    }
    lappend text "" "Model figures at tt (model bench, estimates):" "" $header $rule
    foreach name $names {
        set label [expr {[dict exists $model_labels $name] ? [dict get $model_labels $name] : $name}]
        set line "| $label | $name | [unit_of $name] |"
        foreach run $typical {
            set printed [dict get $run figures]
            append line " [expr {[dict exists $printed $name] ? [figure [dict get $printed $name]] : {not printed}}] |"
        }
        lappend text $line
    }
    return [join $text \n]
}

proc sheet::core_section {run} {
    set report [dict get $run report]
    set checks [dict get $report checks]
    foreach check {drc lvs} {
        if {![dict exists $checks $check items]} {error "datasheet: the [dict get $report name] report has no $check check"}
    }
    set lines [list "| Cell | Area (um2) | Extracted wiring (fF) | DRC | LVS |" "|---|---|---|---|---|"]
    set figures [dict get $report figures]
    foreach item [dict get $checks lvs items] {
        set cell [dict get $item name]
        set drc [lmap one [dict get $checks drc items] {
            expr {[dict get $one name] eq $cell ? "[dict get $one status], [dict get $one text]" : [continue]}
        }]
        if {![llength $drc]} {error "datasheet: the DRC check has no item for $cell"}
        foreach key {area_um2 wiring_fF} {
            set $key [expr {[dict exists $figures $cell.$key] ? [figure [dict get $figures $cell.$key]] : "not reported"}]
        }
        lappend lines "| $cell | $area_um2 | $wiring_fF | [lindex $drc 0] | [dict get $item status], [dict get $item text] |"
    }
    return [join $lines \n]
}

proc sheet::open_items {pending} {
    set lines {}
    foreach {key reason} $pending {
        if {[string match *:* $key]} continue
        lappend lines "- $key: $reason"
    }
    return $lines
}

proc sheet::document {runs options} {
    set pending [dict get $options pending]
    set main [lindex $runs 0]
    set all_rows [concat {*}[lmap run $runs {dict get $run rows}]]
    set model [model_figures [dict get $main folder] [dict get $main rows]]
    lassign [exceptions $all_rows] missed absent
    set response [file exists [dict get $options sweep]]
    if {$response && ![file isfile [dict get $options response]]} {
        error "datasheet: [dict get $options sweep] is built but [dict get $options response] is not drawn"
    }

    set text {}
    lappend text "# dulbq datasheet" ""
    lappend text "This file is written by \`make datasheet\` (doc/datasheet.tcl) from the sign-off runs listed" \
        "below. Edit the generator, not this file." ""
    lappend text \
        "dulbq is a second-order switched-capacitor low-pass filter on SKY130 for the zero-IF baseband of a" \
        "sub-GHz narrowband receiver. Its -3 dB corner sits at fs/20: 200 kHz from a 4 MHz clock in the" \
        "wide mode and 50 kHz from 1 MHz in the narrow mode, where the op-amp bias is cut fourfold. Two" \
        "stray-insensitive integrators form an LDI loop with Butterworth damping (Q of 0.707) and 0 dB DC" \
        "gain. The signal is referred to a 0.6 V ground (VCM) from outside, and the op-amp inputs and the" \
        "resets of their capacitor plates sit on VREF, about 0.23 to 0.35 V, made on chip. The Miller" \
        "nulling resistor of each op-amp is a triode nfet whose gate follows a replica of" \
        "the second stage, so one compensation serves both speeds at every corner." ""

    lappend text "## Pins" ""
    lappend text {| Pin | Direction | Function | Conditions |} {|---|---|---|---|}
    lappend text \
        {| VDD, VSS | supply | supply and ground | 1.62 to 1.98 V |} \
        {| VIN | input | signal around VCM | 0.5 Vpp full scale, characterised through 1 kohm |} \
        {| VCM | input | signal ground | 0.6 V from outside, characterised through 50 ohm |} \
        {| CLK | input | sampling clock fs | 4 MHz wide or 1 MHz narrow, 50% duty, characterised through 50 ohm with 1 ns edges |} \
        {| NARROW | input | 1 selects the narrow mode | characterised through 1 kohm |} \
        {| TRIM[3:0] | input | bias trim code | 1000 after reset, characterised through 1 kohm |} \
        {| VOUT | output | filter output, valid at the end of phase 2 | load 1 pF |}
    lappend text "" "The temperature range is -40 to 85 C. Every figure below is taken at trim code 1000, except" \
        "the bias trim rows and start-up, which use the code that the trim search picks for the process." \
        "When the control register is fitted, NARROW and TRIM\[3:0\] come from its outputs and the" \
        "register adds SCK, SDI, CSB and RSTB." ""

    lappend text "## Control register" ""
    lappend text "The register is written over a three-wire port. A frame is 5 bits, MSB first, and SDI is" \
        "taken on the rising edge of SCK while CSB is low. The outputs change on the rising edge of CSB." \
        "A frame of any other length is ignored and the outputs keep their value. RSTB low clears the" \
        "register to the wide mode and code 1000 at once, and the rest of a frame that was open at the" \
        "reset is ignored. SCK runs at up to 10 MHz. CSB must fall at least 20 ns before the first" \
        "rising edge of SCK, and CSB must be high and SCK low before RSTB rises, because an unknown" \
        "CSB at the release of the reset leaves the register unknown until the next reset." ""
    lappend text "The filter meets its rows at code 1000, where the bias is untrimmed and lies as far from its" \
        "target as the row of the bias error at code 1000 gives, and drifts over temperature as the drift" \
        "rows give for each end of the range (27 to -40 C and 27 to 85 C). Writing the code that the trim" \
        "search picks brings the bias within 5% of its target (bias trim rows), and it must be written" \
        "again after every reset." ""
    lappend text "The control register's flow times the port with CSB rising at least 50 ns after the last" \
        "rising edge of SCK and SDI held until 10 ns after SCK falls. A faster port is not timed." ""
    lappend text {| Bit | Field | Reset | Function |} {|---|---|---|---|}
    lappend text {| 4 (first) | NARROW | 0 | 1 selects the narrow mode |} \
        {| 3 to 0 | TRIM[3:0] | 1000 | bias trim code, bit 0 last |}
    lappend text "" {| Pin | Direction | Function |} {|---|---|---|}
    lappend text {| SCK | input | serial clock |} {| SDI | input | serial data |} \
        {| CSB | input | frame select, active low |} {| RSTB | input | reset, active low |} ""

    lappend text "## Sign-off runs" ""
    lappend text {| Configuration | signoff version | Date of the run | Verdict |} {|---|---|---|---|}
    foreach run $runs {
        set report [dict get $run report]
        lappend text "| [dict get $report name] | [dict get $report version] | [dict get $report date] | [dict get $report verdict] |"
    }
    lappend text "" "The date is the time at which the run wrote its report. Each figure names its source:" ""
    lappend text \
        "- extracted core: a testbench of the bias and op-amps alone, both simulated from their extracted layouts" \
        "- extracted core in the filter: the whole filter with the extracted bias and op-amps, and the switches," \
        "  clock generator and capacitor arrays as schematics with junction areas and estimated wire loads" \
        "- schematic: every cell from its schematic" \
        "- model: the real-number model in Icarus, fed by the corner's block runs" \
        "- logic, Icarus: the control register's self-checking testbench" \
        "- logic, OpenROAD: the control register through the stock OpenROAD flow" ""

    lappend text "## Electrical characteristics" ""
    lappend text "Min and max are taken over the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high)" \
        "and ff (1.98 V, 85 C, res and cap low), and over the temperatures that a row lists. Typ is the tt" \
        "corner at 27 C. Where tt has more than one run at 27 C (the two supply ends of the bias rows)" \
        "the worst of them is given. A row that the specification names at the typical corner alone reads" \
        "tt only under min and max. Met is the verdict of the sign-off run on the whole row, both modes" \
        "together." ""
    lappend text [characteristics [placed $all_rows]]
    if {[llength $missed]} {
        lappend text "" "These rows are not met, with their worst figure and the reason:" "" {*}$missed
    }
    if {[llength $absent]} {
        lappend text "" "These rows are not measured yet:" "" {*}$absent
    }
    lappend text "" [model_section $model [dict get $main rows]] ""

    lappend text "## Output timing" ""
    lappend text "VOUT is updated in phase 2 (CLK low) and is valid at the end of phase 2 only. At the start of" \
        "phase 1 the loop capacitor connects to VOUT, which moves and settles back as the rows of the VOUT" \
        "step at the start of phase 1 give (tone bench, every corner and mode). The gains above are" \
        "sampled at the end of phase 2." ""

    lappend text "## Changing the mode" ""
    lappend text "The bias follows NARROW at once, while the clock comes from outside. Between the two steps of" \
        "a mode change the bias and the clock disagree. Out of order, the narrow bias runs at 4 MHz and" \
        "the first integrator misses a 0.4 V step at the end of its phase by the share that the row of" \
        "the narrow bias at 4 MHz gives. In order, the wide bias runs at 1 MHz, which the other mode-change" \
        "row shows to be harmless (mode_change bench, the settle bench's circuit and step). So:" ""
    lappend text "- When narrowing, lower the clock to 1 MHz first, then set NARROW." \
        "- When widening, clear NARROW first, then raise the clock to 4 MHz." ""

    lappend text "## Drawn core" ""
    set core [lindex $runs end]
    set report [dict get $core report]
    lappend text "The bias with its trim ladder and the op-amp are drawn in Magic and extracted. From the" \
        "[dict get $report name] run of [dict get $report date]:" ""
    lappend text [core_section $core] ""
    lappend text "!\[Drawn core: bias (left) and op-amp (right), from make layout\](core_layout.png)" ""

    lappend text "## Plots" ""
    if {$response} {
        lappend text "The response in both modes, from the model's sweep (model):" "" \
            "!\[Response over frequency, both modes, model\](response.png)" ""
    } else {
        lappend text "The response over frequency is drawn from the model's sweep, which is not built yet, so" \
            "it is not shown." ""
    }
    set tone [lmap row [dict get $main rows] {expr {[dict get $row name] eq "gain_fc" ? $row : [continue]}}]
    set tone_source [expr {[llength $tone] ? [dict get [lindex $tone 0] source] : "not run"}]
    set report [dict get $main report]
    lappend text "The corner tone at tt in the wide mode, from the [dict get $report name] run of" \
        "[dict get $report date] ($tone_source):" "" \
        "!\[Corner tone, tt, wide mode, $tone_source\](tone_tt_wide.png)" ""

    set items [open_items $pending]
    if {[llength $items]} {
        lappend text "## Open items" "" "These items of the pending list stand against a release:" "" {*}$items ""
    }
    return [join $text \n]
}

proc sheet::write {options} {
    set pending [read_pending [dict get $options pending]]
    set runs {}
    foreach {name config} [dict get $options configs] {
        set folder [file join [dict get $options runs] $name]
        if {![file isfile [file join $folder report.json]]} {
            error "datasheet: no sign-off run of $name in $folder (make test, or signoff run $config)"
        }
        lappend runs [read_run $folder $config $pending]
    }
    dict set options pending $pending
    set text [document $runs $options]
    set out [open [dict get $options out] w]
    puts -nonewline $out $text
    close $out
    return $runs
}

# MODEL SWEEP
# The sweep must span fc/20 to 10 fc in two numeric columns before it is drawn.
proc sheet::check_sweep {path narrow} {
    set fc [expr {$narrow ? 50e3 : 200e3}]
    set points {}
    set count 0
    foreach line [split [slurp $path "model sweep"] \n] {
        incr count
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {error "datasheet: $path line $count has [llength $fields] columns, expected 2"}
        lassign $fields frequency gain
        lappend points [number $frequency "$path line $count, freq_hz"] [number $gain "$path line $count, gain_db"]
    }
    if {[llength $points] < 40} {error "datasheet: $path holds [expr {[llength $points] / 2}] points, at least 20 are needed"}
    set previous 0
    foreach {frequency gain} $points {
        if {$frequency <= $previous} {error "datasheet: $path is not in rising frequency at $frequency Hz"}
        set previous $frequency
    }
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {abs($first / ($fc / 20) - 1) > 0.01 || abs($last / ($fc * 10) - 1) > 0.01} {
        error "datasheet: $path spans $first to $last Hz, expected [expr {$fc / 20}] to [expr {$fc * 10}] Hz"
    }
    return [expr {[llength $points] / 2}]
}

# DRAWN CORE PICTURE
# The picture is drawn from build/layout, which must hold the GDS that the core run signed off.
proc sheet::check_layout {folder root} {
    package require sha256
    set report [read_report [file join $folder report.json]]
    if {![dict exists $report inputs]} {error "datasheet: [file join $folder report.json] lists no inputs"}
    set checked 0
    dict for {path hash} [dict get $report inputs] {
        if {![string match *.gds $path]} continue
        set file [file join $root $path]
        if {![file isfile $file]} {error "datasheet: no $path, run make layout"}
        if {[sha2::sha256 -hex -filename $file] ne $hash} {
            error "datasheet: $path is not the layout that the [dict get $report name] run of [dict get $report date] signed off"
        }
        incr checked
    }
    if {!$checked} {error "datasheet: the [dict get $report name] run lists no GDS among its inputs"}
    return $checked
}

proc sheet::label {folder bench} {
    set report [read_report [file join $folder report.json]]
    return "[dict get $report name] run of [dict get $report date], [bench_source $folder $bench]"
}

# COMMAND LINE
proc sheet::main {arguments} {
    variable root
    cd $root
    set options [dict create runs build/signoff configs {dulbq signoff/dulbq.toml core signoff/core.toml} \
        pending signoff/pending out doc/datasheet.md sweep model/sweep.tcl response doc/response.png]
    switch -- [lindex $arguments 0] {
        source {
            lassign $arguments - folder bench
            puts [bench_source $folder $bench]
        }
        label {
            lassign $arguments - folder bench
            puts [label $folder $bench]
        }
        layout {
            lassign $arguments - folder
            puts "datasheet: [check_layout $folder .] GDS in build/layout match the run in $folder"
        }
        sweep {
            lassign $arguments - path narrow
            puts "datasheet: $path holds [check_sweep $path $narrow] points of the [mode_word $narrow] mode"
        }
        runs {
            foreach {name config} [dict get $options configs] {
                set folder [file join [dict get $options runs] $name]
                if {![file isfile [file join $folder report.json]]} {
                    error "datasheet: no sign-off run of $name in $folder (make test, or signoff run $config)"
                }
            }
        }
        "" {
            set runs [write $options]
            foreach run $runs {
                set report [dict get $run report]
                puts "datasheet: read [dict get $report name], signoff [dict get $report version], run of [dict get $report date]"
            }
            puts "datasheet: wrote [dict get $options out]"
        }
        default {error "datasheet: unknown command '[lindex $arguments 0]', use source, label, layout, sweep or runs"}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
