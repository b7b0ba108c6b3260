#!/usr/bin/env tclsh
# builds doc/datasheet.rst from doc/record: tclsh doc/datasheet.tcl ?OUT?

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fclk 5.12e6
    variable values_header {row where value unit netlist}
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable netlists {schematic schematic configured {extracted layout} layout {extracted layout}}
    variable statuses {met missed measured {not measured}}
    variable model_benches {cal {model} logic {model and RTL} flow {RTL}}
    variable model_figures {modulator.agree_* modulator.leak_error_* modulator.gain_error_*}
}

proc datasheet::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# one CSV line; quoted fields may hold commas and doubled quotes
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set after_quote 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
                set after_quote 1
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
            set after_quote 0
        } elseif {$char eq "\""} {
            if {$field ne "" || $after_quote} {
                error "stray quote"
            }
            set quoted 1
        } elseif {$after_quote} {
            error "text after a closing quote"
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

proc datasheet::read_values {path} {
    variable values_header
    variable netlists
    set lines [split [string trimright [read_text $path "values file"] \n] \n]
    if {[split_csv [lindex $lines 0]] ne $values_header} {
        error "$path: header is not [join $values_header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {split_csv $line} fields]} {
            error "$path line $number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row]} {
            error "$path line $number: row name '$row'"
        }
        if {![string is double -strict $value] || [string is alpha $value]} {
            error "$path line $number: value '$value' is not a number"
        }
        if {![dict exists $netlists $netlist]} {
            error "$path line $number: unknown netlist '$netlist'"
        }
        if {$where eq ""} {
            error "$path line $number: no place"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

proc datasheet::read_table {path} {
    variable table_header
    variable statuses
    set rows {}
    set number 0
    foreach line [split [read_text $path "table"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$path line $number: not a table line"
        }
        set cells {}
        foreach cell [split [string map {\\| \x01} $inner] |] {
            lappend cells [string map {\x01 |} [string trim $cell]]
        }
        if {[llength $cells] != 8} {
            error "$path line $number: [llength $cells] cells, expected 8"
        }
        if {$number == 1} {
            if {$cells ne $table_header} {
                error "$path: header is not [join $table_header { | }]"
            }
            continue
        }
        if {$number == 2} {
            continue
        }
        lassign $cells text limit worst unit where least greatest status
        set stretch [regsub { \(stretch\)$} $status {} status]
        set schematic [regsub { on the schematic$} $status {} status]
        if {$status ni $statuses} {
            error "$path line $number: unknown status '$status'"
        }
        foreach name {worst least greatest} {
            set value [set $name]
            if {$value ne "" && ![string is double -strict $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
        }
        lappend rows [dict create text $text limit $limit worst $worst unit $unit where $where \
            least $least greatest $greatest status $status stretch $stretch schematic $schematic]
    }
    if {$number < 2} {
        error "$path: no table"
    }
    return $rows
}

proc datasheet::read_run {path {required {commit date command verdict generated}}} {
    set run [dict create]
    foreach line [split [string trim [read_text $path "run file"]] \n] {
        if {![regexp {^(\w+): (.+)$} $line -> key value]} {
            error "$path: unreadable line '$line'"
        }
        dict set run $key $value
    }
    foreach key $required {
        if {![dict exists $run $key]} {
            error "$path: no $key"
        }
    }
    if {![regexp {^[0-9a-f]{40}$} [dict get $run commit]]} {
        error "$path: commit '[dict get $run commit]' is not a full hash"
    }
    return $run
}

# the few TOML forms the configurations use: strings, numbers, booleans, one-line arrays
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $body] {
            lappend items [toml_value $item]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "cannot read value $text"
}

# specs in file order, an included file's first, with where each was defined
proc datasheet::read_config {path} {
    variable root
    set config [dict create specs {} corners {} drawn {}]
    set library {}
    set layouts [dict create]
    set section ""
    set entry {}
    set number 0
    set lines [split [read_text $path configuration] \n]
    lappend lines {[[end]]}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            switch -- $section {
                spec { dict lappend config specs [dict merge {min {} max {} unit {} corners {} at {} samples {} stretch false} $entry [list file $path]] }
                corner { dict lappend config corners [dict get $entry name] }
                library { set library $entry }
                cell { dict set layouts [dict get $entry name] [expr {[dict exists $entry layout] ? [dict get $entry layout] : ""}] }
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[catch {toml_value $value} parsed]} {
            error "$path line $number: $parsed"
        }
        if {$section eq "" && $key eq "include"} {
            set included [read_config [file join $root $parsed]]
            foreach part {specs corners drawn} {
                dict set config $part [concat [dict get $config $part] [dict get $included $part]]
            }
            continue
        }
        dict set entry $key $parsed
    }

    # a cell is drawn when its own layout, or else the library's, names a file
    set names [expr {[dict exists $library cells] ? [dict get $library cells] : {}}]
    foreach name [dict keys $layouts] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        if {[dict exists $layouts $name]} {
            set layout [dict get $layouts $name]
        } elseif {[dict exists $library layout]} {
            set layout [dict get $library layout]
        } else {
            set layout ""
        }
        if {$layout ne ""} {
            dict lappend config drawn $name
        }
    }
    return $config
}

# pending rows as key and reason
proc datasheet::read_pending {path} {
    set pending {}
    foreach line [split [read_text $path "pending list"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$path: a row without a reason: $line"
        }
        lappend pending [list $key [string trim $reason]]
    }
    return $pending
}

proc datasheet::limit_text {spec} {
    set parts {}
    if {[dict get $spec min] ne ""} {
        lappend parts "at least [format %.7g [dict get $spec min]]"
    }
    if {[dict get $spec max] ne ""} {
        lappend parts "at most [format %.7g [dict get $spec max]]"
    }
    if {$parts eq ""} {
        return "no limit"
    }
    return [join $parts {, }]
}

# distance inside the limit, negative outside; the nearer bound counts
proc datasheet::margin {spec value} {
    set distances {}
    if {[dict get $spec min] ne ""} {
        lappend distances [expr {$value - [dict get $spec min]}]
    }
    if {[dict get $spec max] ne ""} {
        lappend distances [expr {[dict get $spec max] - $value}]
    }
    if {$distances eq ""} {
        return ""
    }
    return [tcl::mathfunc::min {*}$distances]
}

# the value nearest to or furthest past the limit
proc datasheet::worst {spec numbers} {
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {[margin $spec $value] < [margin $spec $worst]} {
            set worst $value
        }
    }
    return $worst
}

proc datasheet::source {spec used} {
    variable model_benches
    variable model_figures
    variable netlists
    set figure [dict get $spec figure]
    set bench [lindex [split $figure .] 0]
    if {[dict exists $model_benches $bench]} {
        return [dict get $model_benches $bench]
    }
    set labels {}
    foreach netlist $used {
        set label [dict get $netlists $netlist]
        if {$label ni $labels} {
            lappend labels $label
        }
    }
    set text [join $labels " and "]
    foreach pattern $model_figures {
        if {[string match $pattern $figure]} {
            return "model against [expr {$text eq {} ? {transistors} : $text}]"
        }
    }
    return $text
}

# corners, conditions and sample counts of the places in values.csv
proc datasheet::coverage {places corners} {
    set seen {}
    set conditions [dict create]
    set samples 0
    foreach place $places {
        if {![regexp {^(\w+)} $place -> corner]} {
            error "unreadable place '$place'"
        }
        if {$corner ni $seen} {
            lappend seen $corner
        }
        foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $place] {
            if {![dict exists $conditions $name] || $value ni [dict get $conditions $name]} {
                dict lappend conditions $name $value
            }
        }
        if {[regexp {of (\d+) samples} $place -> count]} {
            set samples [expr {max($samples, $count)}]
        } elseif {[regexp {sample (\d+)} $place]} {
            incr samples
        }
    }
    set ordered {}
    foreach corner $corners {
        if {$corner in $seen} {
            lappend ordered $corner
        }
    }
    foreach corner $seen {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    set text [join $ordered {, }]
    dict for {name values} $conditions {
        append text "; $name [join $values {, }]"
    }
    if {$samples > 0} {
        append text "; $samples samples"
    }
    return $text
}

proc datasheet::label {text} {
    if {[regexp {^(.*?)\.\s} $text -> first]} {
        return $first
    }
    return [string trimright $text .]
}

proc datasheet::number {value} {
    return [format %.3g $value]
}

# the row of every spec, joined with its values and table line
proc datasheet::rows {config table values pending name} {
    set specs [dict get $config specs]
    if {[llength $specs] != [llength $table]} {
        error "the record has [llength $table] rows and the configuration [llength $specs]; make record again"
    }
    set result {}
    foreach spec $specs line $table {
        set row [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]
        if {[dict get $line text] ne $about} {
            error "row $row: the record reads '[dict get $line text]'; make record again"
        }
        if {[dict get $line limit] ne [limit_text $spec]} {
            error "row $row: the record's limit '[dict get $line limit]' is not the configuration's"
        }

        set numbers {}
        set places {}
        set netlists {}
        foreach value $values {
            if {[dict get $value row] eq $row} {
                lappend numbers [dict get $value value]
                lappend places [dict get $value where]
                if {[dict get $value netlist] ni $netlists} {
                    lappend netlists [dict get $value netlist]
                }
            }
        }

        set entry [dict create name $row label [label $about] limit [dict get $line limit] \
            unit [dict get $line unit] status [dict get $line status] \
            stretch [dict get $line stretch] schematic [dict get $line schematic] \
            own [expr {![string match *.limits.toml [dict get $spec file]]}] \
            source [source $spec $netlists] worst "" where "" margin "" corners "" reason ""]

        if {[dict get $line status] eq "not measured"} {
            if {$numbers ne ""} {
                error "row $row: not measured in the table, but values.csv has [llength $numbers] values"
            }
            set corners [dict get $spec corners]
            if {$corners eq ""} {
                set corners [dict get $config corners]
            }
            dict set entry corners [join $corners {, }]
        } else {
            if {$numbers eq ""} {
                error "row $row: no values in values.csv"
            }
            set worst [worst $spec $numbers]
            foreach {key value} [list worst $worst least [tcl::mathfunc::min {*}$numbers] \
                    greatest [tcl::mathfunc::max {*}$numbers]] {
                if {[format %.5g $value] ne [format %.5g [dict get $line $key]]} {
                    error "row $row: $key [format %.5g $value] in values.csv, [dict get $line $key] in the table"
                }
            }
            set margin [margin $spec $worst]
            set missed [expr {$margin ne "" && $margin < 0}]
            if {$missed != ([dict get $line status] eq "missed")} {
                error "row $row: margin [number $margin] and status '[dict get $line status]' disagree"
            }
            dict set entry worst [dict get $line worst]
            dict set entry where [dict get $line where]
            dict set entry margin [expr {$margin eq "" ? "" : [number $margin]}]
            dict set entry corners [coverage $places [dict get $config corners]]
        }
        dict set entry reason [pending_reason $pending $name $row]
        lappend result $entry
    }
    return $result
}

# reason from the row's own key, or from a key without a colon that names the row
proc datasheet::pending_reason {pending name row} {
    foreach item $pending {
        lassign $item key reason
        if {[string match $key "$name:spec:$row"]} {
            return $reason
        }
    }
    foreach item $pending {
        lassign $item key reason
        if {[string first : $key] < 0 && [regexp "\\m$row\\M" $reason]} {
            return $reason
        }
    }
    return ""
}

proc datasheet::rst_escape {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
}

proc datasheet::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set cell [string trim $cell]
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# opening paragraph, block diagram and pin table of the README
proc datasheet::readme_parts {path} {
    set text [read_text $path README]
    if {![regexp {^# [^\n]*?\n\n(.+?)\n\n} $text -> intro]} {
        error "$path: no opening paragraph"
    }
    if {![regexp {\n## Block diagram\n\n```\n(.+?)\n```} $text -> diagram]} {
        error "$path: no block diagram"
    }
    if {![regexp {\n## Ports of gleak_mod\n\n(\|.+?)\n\n} $text -> ports]} {
        error "$path: no port table of gleak_mod"
    }
    set rows {}
    foreach line [split $ports \n] {
        if {[regexp {^\|[-| ]+\|$} $line]} {
            continue
        }
        set cells {}
        foreach cell [split [string trim $line |] |] {
            lappend cells [rst_escape [string trim $cell]]
        }
        if {[llength $cells] != 4} {
            error "$path: port line '$line'"
        }
        lappend rows $cells
    }
    return [dict create intro [string map {\n " "} $intro] diagram $diagram ports $rows]
}

# the port table of the logic, as the logic document gives it
proc datasheet::logic_ports {path} {
    set text [read_text $path "logic document"]
    if {![regexp {\nPorts\n-+?\n\n(\.\. list-table::.+?)\n\n(?=\S)} $text -> table]} {
        error "$path: no port table"
    }
    if {[string first "   * - clk" $table] < 0} {
        error "$path: the port table has no clk"
    }
    return [split $table \n]
}

proc datasheet::rtl_parameter {text name path} {
    if {![regexp "localparam int $name = (\\d+);" $text -> value]} {
        error "$path: no $name"
    }
    return $value
}

# wake-up in rising clock edges, counted from the edge on which en rises
proc datasheet::wakeup {path} {
    variable fclk
    set text [read_text $path RTL]
    set reset [rtl_parameter $text RESET_CLOCKS $path]
    set cal [rtl_parameter $text CAL_CLOCKS $path]
    set start [rtl_parameter $text UPDATE_START $path]
    set cal_rise [expr {$reset - 1}]
    set micro [expr {1e6 / $fclk}]
    set rows {}
    lappend rows [list "before" low high low low low "power-down while wake is low"]
    lappend rows [list 0 high high low low low "en rises on the second rising edge after wake"]
    lappend rows [list $cal_rise high high high LFSR low "input at VCM, dither on"]
    lappend rows [list $reset high low high LFSR low \
        [format "integrators released after %d clocks (%.2f us)" $reset [expr {$reset * $micro}]]]
    lappend rows [list [expr {$cal_rise + $start}] high low high LFSR low "updates of k start"]
    lappend rows [list [expr {$cal_rise + $cal / 2}] high low high LFSR low "offset window opens"]
    lappend rows [list [expr {$cal_rise + $cal}] high low low low high \
        [format "calibration done after %d clocks (%.2f ms from en), k and the offset estimate frozen" $cal \
            [expr {($cal_rise + $cal) * $micro / 1000}]]]
    return [dict create rows $rows reset $reset cal $cal]
}

proc datasheet::row_cells {entry run} {
    set worst ""
    if {[dict get $entry worst] ne ""} {
        set worst [string trim "[dict get $entry worst] [dict get $entry unit]"]
        if {[dict get $entry where] ne ""} {
            append worst " at [dict get $entry where]"
        }
    }
    set margin [dict get $entry margin]
    if {$margin ne ""} {
        set margin [string trim "$margin [dict get $entry unit]"]
    }
    set status [dict get $entry status]
    if {[dict get $entry stretch]} {
        append status " (stretch)"
    }
    return [list [rst_escape [dict get $entry label]] \
        [rst_escape [string trim "[dict get $entry limit] [dict get $entry unit]"]] \
        [rst_escape $worst] [rst_escape $margin] [rst_escape [dict get $entry corners]] \
        [dict get $entry source] $status [string range [dict get $run commit] 0 6]]
}

proc datasheet::plot_lines {plots} {
    variable root
    set lines {}
    set layout [file join $root doc gleak_integ1_layout.png]
    if {![file exists $layout]} {
        error "no layout picture $layout"
    }
    if {[catch {exec git -C $root log -1 --format=%h -- doc/gleak_integ1_layout.png} commit] || $commit eq ""} {
        set committed "not committed yet"
    } else {
        set committed "committed in $commit"
    }
    lappend lines ".. figure:: gleak_integ1_layout.png" "   :width: 90%" "" \
        "   Drawn layout of gleak_integ1 from the GDS that the layout scripts write, plotted by make layout-plot ($committed)." ""

    set captions {
        spectrum {Output spectrum of the model at ss before and after correction}
        sndr {SNDR of the model against input amplitude}
        k_trace {k during calibration, model}
    }
    set made {}
    set missing {}
    dict for {name caption} $captions {
        if {[file exists [file join $plots $name.png]]} {
            lappend made $name
        } else {
            lappend missing $name
        }
    }
    if {$made ne ""} {
        set run [read_run [file join $plots run.txt] {commit date command tree generated}]
        set from "[dict get $run command] on commit [string range [dict get $run commit] 0 6] ([dict get $run date])"
        if {[dict get $run tree] ne "clean"} {
            append from ", [dict get $run tree]"
        }
        foreach name $made {
            lappend lines ".. figure:: plots/$name.png" "   :width: 70%" "" \
                "   [dict get $captions $name], from $from." ""
        }
    }
    if {$missing ne ""} {
        lappend lines "The model plots ([join $missing {, }]) are not made yet, because they take their records from the cal bench, which is not built." ""
    }
    return $lines
}

proc datasheet::build {paths} {
    set record [dict get $paths record]
    set run [read_run [file join $record run.txt]]
    set values [read_values [file join $record values.csv]]
    set table [read_table [file join $record table.md]]
    set config [read_config [dict get $paths config]]
    set pending [read_pending [dict get $paths pending]]
    set readme [readme_parts [dict get $paths readme]]
    set ports [logic_ports [dict get $paths logic]]
    set wakeup [wakeup [dict get $paths rtl]]
    set name [dict get $paths name]
    set rows [rows $config $table $values $pending $name]

    set commit [string range [dict get $run commit] 0 6]
    set lines {}
    lappend lines ".. generated by make datasheet (doc/datasheet.tcl) from doc/record, the README, the logic document, the RTL and the sign-off configuration; edit those, not this file" ""
    lappend lines "gleak datasheet" "===============" ""
    lappend lines [dict get $readme intro] ""

    lappend lines "Block diagram" "-------------" "" "::" ""
    foreach line [split [dict get $readme diagram] \n] {
        lappend lines "   $line"
    }
    lappend lines ""

    lappend lines "Pins of gleak_mod" "-----------------" ""
    lappend lines {*}[list_table {Pin Direction Level Use} [lrange [dict get $readme ports] 1 end]]
    lappend lines "Pins of gleak_digital" "---------------------" ""
    lappend lines {*}$ports ""

    lappend lines "Wake-up sequence" "----------------" ""
    lappend lines "gleak_digital drives EN, RST, CAL and DITH of gleak_mod and reports ready. Clocks are\
rising edges of CLK at 5.12 MHz, counted from the edge on which EN rises. LFSR means that DITH\
follows the dither sequence." ""
    lappend lines {*}[list_table {Clock EN RST CAL DITH ready Event} [dict get $wakeup rows]]
    foreach entry $rows {
        if {[dict get $entry name] eq "startup" && [dict get $entry worst] ne ""} {
            lappend lines "RST is held for [dict get $wakeup reset] clocks. In the recorded run the startup row\
([dict get $entry label]) reached [dict get $entry worst] [dict get $entry unit] at [dict get $entry where],\
against a limit of [dict get $entry limit] [dict get $entry unit]." ""
        }
    }

    lappend lines "Results" "-------" ""
    lappend lines "Every figure comes from the run of commit $commit, ``[dict get $run command]``\
([dict get $run date], [dict get $run verdict]), copied into doc/record by make record. Margin is the\
distance of the worst figure from its limit and is negative when the limit is missed. The source says\
whether a figure comes from the model or the RTL, from an extracted layout (every cell of the bench\
simulated from its extraction) or from the schematic (at least one cell simulated from its schematic\
with estimated wire loads)."
    set drawn [dict get $config drawn]
    if {$drawn ne ""} {
        lappend lines "The cells simulated from their layout are [join $drawn {, }], and every bench that uses\
them simulates their extraction (capacitance only)."
    }
    lappend lines ""
    set header {Row Limit Worst Margin Corners Source Status Run}
    foreach {title own} {"Rows of the specification" 0 "Rows of the project's own" 1} {
        lappend lines $title [string repeat ~ [string length $title]] ""
        set cells {}
        foreach entry $rows {
            if {[dict get $entry own] == $own} {
                lappend cells [row_cells $entry $run]
            }
        }
        lappend lines {*}[list_table $header $cells]
    }

    lappend lines "Open rows" "---------" ""
    lappend lines "These rows were missed or not measured in the recorded run. The reasons are those of the\
pending list." ""
    set open {}
    foreach entry $rows {
        if {[dict get $entry status] ni {met measured}} {
            set reason [dict get $entry reason]
            if {$reason eq ""} {
                set reason "not measured in the recorded run, and not on the pending list"
            }
            lappend open [list "``[dict get $entry name]``" [dict get $entry status] [rst_escape $reason]]
        }
    }
    lappend lines {*}[list_table {Row Status Reason} $open]
    set parts {}
    foreach item $pending {
        lassign $item key reason
        if {[string first : $key] < 0} {
            lappend parts [list "``$key``" [rst_escape $reason]]
        }
    }
    if {$parts ne ""} {
        lappend lines "Other open items of the pending list:" ""
        lappend lines {*}[list_table {Item Reason} $parts]
    }

    lappend lines "Plots" "-----" ""
    lappend lines {*}[plot_lines [dict get $paths plots]]
    return [join $lines \n]
}

proc datasheet::default_paths {} {
    variable root
    return [dict create record [file join $root doc record] config [file join $root signoff gleak.toml] \
        pending [file join $root signoff pending] readme [file join $root README.md] \
        logic [file join $root doc logic.rst] rtl [file join $root rtl gleak_digital.sv] \
        plots [file join $root doc plots] name gleak]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $datasheet::root doc datasheet.rst]}]
    if {[catch {datasheet::build [datasheet::default_paths]} text]} {
        puts stderr "datasheet: $text"
        exit 1
    }
    set fh [open $out w]
    puts $fh $text
    close $fh
    puts "datasheet: $out"
}
