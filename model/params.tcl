#!/usr/bin/env tclsh

namespace eval :: [list source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]]

namespace eval params {
    variable here [file dirname [file normalize [info script]]]
    variable period 195.3125e-9
    variable sample_fraction [expr {93e-9 / 195.3125e-9}]
    variable reset_clocks 8

    # stage-1 pattern at +0.5 FS: v1 walks 0, 0.6, 0.4 ... -0.6 V and back to 0,
    # then three dm clocks drive the ota into its swing limit
    variable stage1_pattern {-1 1 1 1 1 1 1 -1}
    variable stage1_clip {-1 -1 -1}

    # stage-2 drive: v1 in FS, y1, y2 for each clock; v2 stays within 0.5 FS
    # while the five loop terms are fitted, then three clocks drive it into its swing
    variable stage2_drive {
        {0.4 1 -1} {-0.4 -1 -1} {0.4 1 1} {-0.4 1 1} {0.4 -1 1} {0.4 -1 -1}
        {-0.4 1 -1} {0 1 1}
    }
    variable stage2_clip {{0.5 -1 -1} {0.5 -1 -1} {0.5 -1 -1}}

    # capacitor roles by cell and the pair of nets across the unit (p side)
    variable roles {
        Cs1  gleak_integ1 {tp bp}
        Cf1  gleak_integ1 {sp outp}
        Ccal gleak_integ1 {tp bcalp}
        Cs2  gleak_integ2 {tp bp}
        Cd21 gleak_integ2 {tp d1pn}
        Cd22 gleak_integ2 {tp d2pn}
        Cf2  gleak_integ2 {sp outp}
    }

    variable names {
        a1 ga1 leak1 leak1_edge v1_clip offset1 cal_input noise1 comp1_offset
        dither_pos dither_neg c21 cd21 cd22 leak2 v2_clip noise2 comp2_offset
    }
}

# netlist reading

# continuation lines joined, comments dropped, names in lower case
proc params::netlist_cards {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set cards {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path: continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards [string tolower $line]
    }
    return $cards
}

# a SPICE number with its scale suffix, in SI
proc params::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# one MIM unit card: nodes and its W, L and multiplier
proc params::mim_unit {card} {
    set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
    set nodes [lrange $fields 1 2]
    set width ""; set length ""; set multiplier 1.0
    foreach field [lrange $fields 4 end] {
        if {![regexp {^([a-z]+)=(.*)$} $field -> key value]} {
            error "MIM card without key=value: $card"
        }
        if {$key in {w l m mf mult}} {
            if {![string is double -strict $value] || $value <= 0} {
                error "MIM card with $key=$value: $card"
            }
        }
        switch -- $key {
            w {set width $value}
            l {set length $value}
            m - mf - mult {set multiplier [expr {$multiplier * $value}]}
        }
    }
    if {$width eq "" || $length eq ""} {
        error "MIM card without W and L: $card"
    }
    return [list $nodes $width $length $multiplier]
}

# units of every role, and the plain capacitors on the summing nodes and on the
# input top plates of both integrators (an extracted cell has them, a schematic has none)
proc params::read_capacitors {path} {
    variable roles
    set cell ""
    set found {}
    set mims [dict create]
    set parasitic [dict create gleak_integ1 {0.0 0.0} gleak_integ2 {0.0 0.0}]
    set top_plate [dict create gleak_integ1 0.0 gleak_integ2 0.0]
    foreach card [netlist_cards $path] {
        set fields [regexp -all -inline {\S+} $card]
        if {[lindex $fields 0] eq ".subckt"} {
            set cell [lindex $fields 1]
            lappend found $cell
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell ni {gleak_integ1 gleak_integ2}} {
            continue
        }
        if {[string match x* [lindex $fields 0]] && [string match *cap_mim_m3_* $card]} {
            dict lappend mims $cell [mim_unit $card]
        } elseif {[string match c* [lindex $fields 0]]} {
            if {[llength $fields] < 4 || [catch {spice_number [lindex $fields 3]} farads]} {
                error "capacitor card not understood: $card"
            }
            set nodes [lrange $fields 1 2]
            if {"sp" in $nodes} {
                lassign [dict get $parasitic $cell] shunt feedback
                if {"outp" in $nodes} {
                    set feedback [expr {$feedback + $farads}]
                } else {
                    set shunt [expr {$shunt + $farads}]
                }
                dict set parasitic $cell [list $shunt $feedback]
            } elseif {"tp" in $nodes} {
                dict set top_plate $cell [expr {[dict get $top_plate $cell] + $farads}]
            }
        }
    }
    foreach cell {gleak_integ1 gleak_integ2} {
        if {$cell ni $found} {
            error "$path holds no $cell"
        }
    }
    set result [dict create]
    foreach {role cell pair} $roles {
        set units {}
        if {[dict exists $mims $cell]} {
            foreach unit [dict get $mims $cell] {
                lassign $unit nodes
                if {[lsort $nodes] eq [lsort $pair]} {
                    lappend units [lrange $unit 1 end]
                }
            }
        }
        if {[llength $units] == 0} {
            error "no $role units ([join $pair " to "]) in $cell of $path"
        }
        dict set result $role $units
    }
    dict set result parasitic $parasitic
    dict set result top_plate $top_plate
    return $result
}

# distinct unit sizes, as "w l"
proc params::unit_sizes {capacitors} {
    set sizes {}
    dict for {role units} $capacitors {
        if {$role in {parasitic top_plate}} {
            continue
        }
        foreach unit $units {
            set size [lrange $unit 0 1]
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
    }
    return $sizes
}

# farads of each role from the model capacitance of each unit size
proc params::role_values {capacitors unit_values} {
    set values [dict create]
    dict for {role units} $capacitors {
        if {$role in {parasitic top_plate}} {
            continue
        }
        set sum 0.0
        foreach unit $units {
            lassign $unit width length multiplier
            set key [list $width $length]
            if {![dict exists $unit_values $key]} {
                error "no model capacitance for a $width x $length unit"
            }
            set sum [expr {$sum + $multiplier * [dict get $unit_values $key]}]
        }
        dict set values $role $sum
    }
    return $values
}

# arithmetic of the figures

# The chord gain of the ota over two settled states at the end of phi1, where
# the summing nodes float and v1 = -A vs.
proc params::chord_gain {v1_first vs_first v1_second vs_second} {
    set dvs [expr {$vs_second - $vs_first}]
    if {$dvs == 0} {
        error "chord with no summing-node change"
    }
    set gain [expr {-($v1_second - $v1_first) / $dvs}]
    if {$gain <= 1} {
        error "chord gain of $gain"
    }
    return $gain
}

# smallest chord gain between neighbouring states
proc params::smallest_chord {v1 vs} {
    if {[llength $v1] != [llength $vs] || [llength $v1] < 2} {
        error "chords need two or more matching states"
    }
    set smallest ""
    for {set index 1} {$index < [llength $v1]} {incr index} {
        set before [expr {$index - 1}]
        set gain [chord_gain [lindex $v1 $before] [lindex $vs $before] [lindex $v1 $index] [lindex $vs $index]]
        if {$smallest eq "" || $gain < $smallest} {
            set smallest $gain
        }
    }
    return $smallest
}

# Leak of a parasitic-insensitive integrator with a finite gain A. Charge at the
# summing node is kept from the end of phi1 (Cf holds v, Cp holds vs = -v/A,
# the input top plates sit at VCMI) to the end of phi2 (every input top plate
# on the summing node), so with D = Cf (1 + 1/A) + (Cin + Cp) / A
#   v[n+1] = (Cf (1 + 1/A) + Cp / A) / D v[n] + sum of Ci (bottom-plate steps) / D
# and mu = 1 - p = (Cin / Cf) / (A + 1 + (Cin + Cp) / Cf), near a1 / A.
# Cin is everything that the top plates carry between VCMI and the summing node
# (Cs1, Ccal and the top plates' own parasitics), Cp what else loads the summing
# node. A is the secant gain v / vs at the state, offset removed, because the
# charge lost each clock is Cin vs itself and not its change.
proc params::leak {gain input feedback shunt} {
    if {$gain <= 1 || $feedback <= 0 || $input <= 0 || $shunt < 0} {
        error "leak of gain $gain with Cin $input, Cf $feedback and Cp $shunt"
    }
    set ratio [expr {$input / $feedback}]
    return [expr {$ratio / ($gain + 1.0 + $ratio + $shunt / $feedback)}]
}

# levels (FS) and leaks of the walk 0, 0.6, 0.4, 0.2, 0, -0.2, -0.4, -0.6, 0 V,
# each level's gain taken as the chord between its two signs
proc params::walk_leaks {v1 vs scale input feedback shunt} {
    if {[llength $v1] != 9 || [llength $vs] != 9} {
        error "the walk needs nine states of v1 and vs"
    }
    set levels {}
    set leaks {}
    foreach {high low} {3 5 2 6 1 7} {
        set gain [chord_gain [lindex $v1 $low] [lindex $vs $low] [lindex $v1 $high] [lindex $vs $high]]
        lappend levels [expr {([lindex $v1 $high] - [lindex $v1 $low]) / (2 * $scale)}]
        lappend leaks [leak $gain $input $feedback $shunt]
    }
    return [list $levels $leaks]
}

# leak(v) = centre + (edge - centre) (v / 0.625)^2 through the leaks at the
# walk's levels (FS) by least squares; returns centre and edge
proc params::leak_shape {levels leaks} {
    if {[llength $levels] != [llength $leaks] || [llength $levels] < 2} {
        error "leak shape needs two or more levels with their leaks"
    }
    set rows {}
    foreach level $levels {
        lappend rows [list 1.0 [expr {($level / 0.625) ** 2}]]
    }
    lassign [measure::least_squares $rows $leaks "the levels are not distinct"] centre rise
    return [list $centre [expr {$centre + $rise}]]
}

# the model's stage-1 equation from a first state over given decisions and inputs
proc params::stage1_states {first decisions inputs centre edge gain offset} {
    if {[llength $inputs] != [llength $decisions]} {
        error "stage-1 states need one input a decision"
    }
    set v $first
    set states [list $v]
    foreach y $decisions x $inputs {
        set leak [expr {$centre + ($edge - $centre) * ($v / 0.625) ** 2}]
        set v [expr {(1.0 - $leak) * $v + $gain * ($x + $offset - $y)}]
        lappend states $v
    }
    return $states
}

# v[n+1] = p v[n] + ga (x + offset - y[n]) fitted with x known; returns p, ga
# and the offset that adds to x
proc params::step_fit {states decisions input} {
    lassign [::measure::fit_loop $states $decisions] pole gain seen
    return [list $pole $gain [expr {$seen - $input}]]
}

# stage 2: v2[n+1] = p v2 + c21 v1 - cd21 y1 - cd22 y2 + offset, least squares
proc params::stage2_fit {states drive} {
    set count [llength $drive]
    if {[llength $states] != $count + 1} {
        error "stage-2 fit needs N drive clocks and N+1 states"
    }
    if {$count < 6} {
        error "stage-2 fit needs at least six clocks"
    }
    set rows {}
    set targets {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $drive $n] v1 y1 y2
        lappend rows [list [lindex $states $n] $v1 [expr {-$y1}] [expr {-$y2}] 1.0]
        lappend targets [lindex $states [expr {$n + 1}]]
    }
    return [least_squares $rows $targets]
}

# normal equations with partial pivoting
proc params::least_squares {rows targets} {
    return [measure::least_squares $rows $targets "the drive does not move every term"]
}

# the parameter file

proc params::write_file {path values sources} {
    variable names
    set fh [open $path w]
    puts $fh "# gleak model parameters, written by model/params.tcl from block simulations"
    foreach name $names {
        if {![dict exists $values $name]} {
            close $fh
            file delete $path
            error "parameter $name has no value"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            close $fh
            file delete $path
            error "parameter $name is $value"
        }
        if {[dict exists $sources $name]} {
            puts $fh "# $name: [dict get $sources $name]"
        }
        puts $fh [format "%s %.6g" $name $value]
    }
    close $fh
}

proc params::read_file {path} {
    variable names
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]
                || [regexp -nocase {nan|inf} [lindex $fields 1]]} {
            error "$path line $number: not a name and a number: $line"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $values $name]} {
            error "$path line $number: $name given twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# decks

# dp and dm as ngspice pwl points for one decision a clock, each valid from
# 101.5 ns of its clock
proc params::decision_pwl {decisions} {
    variable period
    set level {{0} {{vdd}}}
    set first [lindex $decisions 0]
    set dp "0 [lindex $level [expr {$first > 0}]]"
    set dm "0 [lindex $level [expr {$first < 0}]]"
    for {set n 1} {$n < [llength $decisions]} {incr n} {
        set before [lindex $decisions [expr {$n - 1}]]
        set now [lindex $decisions $n]
        if {$now == $before} {
            continue
        }
        set start [format %.7gn [expr {($n * $period + 101.5e-9) * 1e9}]]
        set end [format %.7gn [expr {($n * $period + 102e-9) * 1e9}]]
        append dp " $start [lindex $level [expr {$before > 0}]] $end [lindex $level [expr {$now > 0}]]"
        append dm " $start [lindex $level [expr {$before < 0}]] $end [lindex $level [expr {$now < 0}]]"
    }
    return [list $dp $dm]
}

# v1 (or any differential level in volts) as a pwl that moves in phi2
proc params::level_pwl {levels} {
    variable period
    set points [list 0 [lindex $levels 0]]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        set start [expr {(($n - 1) * $period + 110e-9) * 1e9}]
        lappend points [format %.7gn $start] [lindex $levels [expr {$n - 1}]]
        lappend points [format %.7gn [expr {$start + 5}]] [lindex $levels $n]
    }
    return [join $points]
}

proc params::unit_cards {sizes} {
    set cards {}
    set reads {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        lappend cards "xunit$index unit$index 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1 m=1"
        lappend cards "vunit$index unit$index 0 0"
        lappend reads "let unit$index = @c.xunit$index.c1\[capacitance\]"
        lappend reads "echo \"unit_$index = \$&unit$index\""
        incr index
    }
    return [list [join $cards "\n"] [join $reads "\n"]]
}

proc params::sample_lines {clocks vectors} {
    variable period
    variable sample_fraction
    set lines {}
    foreach n $clocks {
        set time [format %.6gn [expr {($n + $sample_fraction) * $period * 1e9}]]
        foreach vector $vectors {
            lappend lines "meas tran ${vector}_$n find $vector at=$time"
        }
    }
    return [join $lines "\n"]
}

proc params::fill {template map} {
    variable here
    set fh [open [file join $here $template] r]
    set text [read $fh]
    close $fh
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "$template: $token left unfilled"
    }
    return $text
}

# runs one deck in the folder; every "name = number" that it prints, with the
# deck's wall and cpu seconds (bash's times gives ngspice's cpu time)
proc params::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    set start [clock milliseconds]
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script bash $deck $log} times]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        error "$name: ngspice failed, see $log"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} $times -> um us sm ss]} {
        error "$name: no cpu time in '$times'"
    }
    set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    set fh [open $log r]
    set output [read $fh]
    close $fh
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp -nocase {(^|\s)(error|fatal)\y} $line]} {
            error "$name: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> key value]
            && [string is double -strict $value]} {
            dict set figures [string tolower $key] $value
        }
    }
    dict set figures seconds $seconds
    dict set figures cpu_seconds $cpu
    return $figures
}

proc params::need {figures names deck} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$deck printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# the whole parameter set

proc params::make {folder} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set capacitors [read_capacitors $netlist]
    file mkdir $folder
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $fh

    set here [pwd]
    cd $folder
    try {
        set values [dict create]
        set sources [dict create]
        set stage1 [stage1 $header $netlist $capacitors values sources]
        set stage2 [stage2 $header $netlist $capacitors values sources]
        set comp [comparator $header $netlist values sources]
        set noise [noise $header $netlist [dict get $stage1 farads] values sources]
    } finally {
        cd $here
    }
    write_file [file join $folder gleak.params] $values $sources

    set report [dict get $stage1 report]
    dict set report stage2_offset_fs [dict get $stage2 offset2]
    foreach role {Cs1 Cf1 Ccal Cs2 Cd21 Cd22 Cf2} {
        dict set report [string tolower $role]_ff [expr {1e15 * [dict get $stage1 farads $role]}]
    }
    set total 0.0
    foreach deck {stage1 stage2 comp1 noise} figures [list $stage1 $stage2 $comp $noise] {
        dict set report ${deck}_cpu_s [dict get $figures cpu_seconds]
        set total [expr {$total + [dict get $figures cpu_seconds]}]
    }
    dict set report simulation_cpu_s $total
    foreach name {noise1 noise2} {
        dict set report ${name}_sampled_fs [dict get $noise sampled[string index $name end]]
        dict set report ${name}_transfer_fs [dict get $noise transfer[string index $name end]]
    }
    return [list $values $sources $report]
}

proc params::stage1 {header netlist capacitors valuesName sourcesName} {
    upvar 1 $valuesName values $sourcesName sources
    variable reset_clocks
    variable stage1_pattern
    variable stage1_clip
    variable period

    set decisions [concat [lrepeat $reset_clocks 1] $stage1_pattern $stage1_clip]
    set last [llength $decisions]
    lassign [decision_pwl $decisions] dp dm
    set clocks {}
    for {set n $reset_clocks} {$n <= $last} {incr n} {
        lappend clocks $n
    }
    set sizes [unit_sizes $capacitors]
    lassign [unit_cards $sizes] cards reads

    # FS shrinks with a larger a1, so that the walk keeps its 0.2 V steps
    set area [dict create]
    foreach role {Cs1 Cf1} {
        set sum 0.0
        foreach unit [dict get $capacitors $role] {
            lassign $unit width length multiplier
            set sum [expr {$sum + $multiplier * $width * $length}]
        }
        dict set area $role $sum
    }
    set shrink [expr {min(1.0, 0.5 * [dict get $area Cf1] / [dict get $area Cs1])}]

    set text [fill stage1.sp [list \
        @HEADER@ $header @NETLIST@ $netlist @SCALE@ [format %.6g $shrink] \
        @RESET_END@ [format %.6gn [expr {$reset_clocks * $period * 1e9}]] \
        @DP@ $dp @DM@ $dm @UNITS@ $cards @UNIT_READ@ $reads \
        @OPTIONS@ "reltol=1e-3 abstol=1e-12 vntol=1e-6" \
        @TSTOP@ [format %.6gn [expr {($last + 0.5) * $period * 1e9}]] \
        @SAMPLES@ [sample_lines $clocks {v1 vs fs lift vo}]]]
    set figures [run [pwd] stage1 $text]

    # unit capacitances and the roles
    set unit_values [dict create]
    set index 0
    foreach size $sizes {
        dict set unit_values $size [need $figures unit_$index stage1]
        incr index
    }
    set farads [role_values $capacitors $unit_values]
    dict set figures farads $farads

    # states at the end of phi1 in FS, and the chord gains
    set first $reset_clocks
    set v1 {}; set vs {}; set fsv {}; set lifts {}; set commons {}
    foreach n $clocks {
        lassign [need $figures [list v1_$n vs_$n fs_$n lift_$n vo_$n] stage1] level summing scale lift common
        lappend commons $common
        lappend v1 $level
        lappend vs $summing
        lappend fsv $scale
        lappend lifts $lift
    }
    set scale [::measure::mean $fsv]
    set count [llength $stage1_pattern]
    set states {}
    foreach level [lrange $v1 0 $count] {
        lappend states [expr {$level / $scale}]
    }
    lassign [step_fit $states $stage1_pattern 0.5] pole ga1 offset

    # chords: 0.6 and 0.4 V, -0.4 and -0.6 V for the edge, 0.2 and -0.2 V near zero
    set centre [chord_gain [lindex $v1 5] [lindex $vs 5] [lindex $v1 3] [lindex $vs 3]]
    foreach {index wanted} {1 0.6 2 0.4 3 0.2 5 -0.2 6 -0.4 7 -0.6} {
        if {abs([lindex $v1 $index] - $wanted) > 0.06} {
            error "stage1: v1 is [lindex $v1 $index] V where the pattern puts $wanted V"
        }
    }

    # leak at each level from the chord between its two signs, the secant gain
    # with the offset and the even part taken out
    set cs1 [dict get $farads Cs1]
    set cf1 [dict get $farads Cf1]
    set ccal [dict get $farads Ccal]
    lassign [dict get $capacitors parasitic gleak_integ1] shunt feedback
    set top_plate [dict get $capacitors top_plate gleak_integ1]
    set input [expr {$cs1 + $ccal + $top_plate}]
    set feedback_total [expr {$cf1 + $feedback}]
    lassign [walk_leaks [lrange $v1 0 $count] [lrange $vs 0 $count] $scale $input $feedback_total $shunt] levels leaks
    lassign [leak_shape $levels $leaks] leak_centre leak_edge

    # the model's equation over the walk, fitted as the steps are
    set walk [stage1_states [lindex $states 0] $stage1_pattern [lrepeat $count 0.5] \
        $leak_centre $leak_edge $ga1 $offset]
    set model_pole [lindex [step_fit $walk $stage1_pattern 0.5] 0]

    # offset from the summing node at v1 = 0, as the gain bench takes it
    set ota_offset [expr {[lindex $vs 4] + [lindex $v1 4] / $centre}]

    set clip [lindex $v1 end]
    if {$clip < [lindex $v1 1]} {
        error "stage1: v1 fell to $clip V while driven into its swing"
    }

    dict set values a1 [expr {$cs1 / $cf1}]
    dict set values ga1 $ga1
    dict set values leak1 $leak_centre
    dict set values leak1_edge $leak_edge
    dict set values v1_clip [expr {$clip * $shrink / $scale}]
    dict set values offset1 [expr {$offset * $shrink}]
    dict set values cal_input [expr {$ccal * [::measure::mean $lifts] / ($cs1 * $scale)}]
    dict set sources a1 "Cs1/Cf1 from the MIM units of the netlist, model capacitance at this corner"
    dict set sources ga1 "stage1 deck, least-squares fit of the eight driven steps"
    dict set sources leak1 "stage1 deck, secant gains at v1 of 0.2, 0.4 and 0.6 V with Cs1, Ccal, the top plates, Cf1 and the summing node, fitted value at 0"
    dict set sources leak1_edge "stage1 deck, the same fit at 0.625 FS"
    dict set sources v1_clip "stage1 deck, v1 after three dm clocks from 0 at +0.5 FS"
    dict set sources offset1 "stage1 deck, fitted loop input less the applied +0.5 FS"
    dict set sources cal_input "Ccal (VREFP - VCM) / (Cs1 FS), MIM units and the stage1 deck's references"

    # the gain bench's figure: the smallest 0.2 V chord from 0.6 to -0.6 V
    set smallest [smallest_chord [lrange $v1 1 7] [lrange $vs 1 7]]

    dict set figures report [dict create \
        stage1_gain_db [expr {20 * log10($smallest)}] \
        stage1_gain_centre_db [expr {20 * log10($centre)}] \
        stage1_ota_offset_mv [expr {1000 * $ota_offset}] \
        stage1_leak_fit [expr {1.0 - $pole}] \
        stage1_leak_model_fit [expr {1.0 - $model_pole}] \
        stage1_top_plate_ff [expr {1e15 * $top_plate}] \
        stage1_cm_mv [expr {1000 * ([::measure::mean [list [lindex $commons 0] [lindex $commons 4] [lindex $commons 8]]] - 0.9)}]]
    dict set figures fs $scale
    return $figures
}

proc params::stage2 {header netlist capacitors valuesName sourcesName} {
    upvar 1 $valuesName values $sourcesName sources
    variable reset_clocks
    variable stage2_drive
    variable stage2_clip
    variable period

    set drive [concat $stage2_drive $stage2_clip]
    set v1 [lrepeat $reset_clocks 0]
    set y1 [lrepeat $reset_clocks 1]
    set y2 [lrepeat $reset_clocks 1]
    foreach clock $drive {
        lassign $clock level first second
        lappend v1 [expr {$level * 0.8}]
        lappend y1 $first
        lappend y2 $second
    }
    set last [llength $v1]
    lassign [decision_pwl $y1] d1p d1m
    lassign [decision_pwl $y2] d2p d2m
    set half {}
    foreach level $v1 {
        lappend half [expr {$level / 2}]
    }
    set clocks {}
    for {set n $reset_clocks} {$n <= $last} {incr n} {
        lappend clocks $n
    }
    set text [fill stage2.sp [list \
        @HEADER@ $header @NETLIST@ $netlist \
        @RESET_END@ [format %.6gn [expr {$reset_clocks * $period * 1e9}]] \
        @D1P@ $d1p @D1M@ $d1m @D2P@ $d2p @D2M@ $d2m @V1HALF@ [level_pwl $half] \
        @OPTIONS@ "reltol=1e-3 abstol=1e-12 vntol=1e-6" \
        @TSTOP@ [format %.6gn [expr {($last + 0.5) * $period * 1e9}]] \
        @SAMPLES@ [sample_lines $clocks {v2 fs}]]]
    set figures [run [pwd] stage2 $text]

    set v2 {}; set fsv {}
    foreach n $clocks {
        lassign [need $figures [list v2_$n fs_$n] stage2] level scale
        lappend v2 $level
        lappend fsv $scale
    }
    set scale [::measure::mean $fsv]
    set count [llength $stage2_drive]
    set states {}
    foreach level [lrange $v2 0 $count] {
        lappend states [expr {$level / $scale}]
    }
    lassign [stage2_fit $states $stage2_drive] pole c21 cd21 cd22 offset2
    set clip [lindex $v2 end]
    if {$clip < [lindex $v2 end-1] - 0.05} {
        error "stage2: v2 fell while driven into its swing"
    }
    dict set values c21 $c21
    dict set values cd21 $cd21
    dict set values cd22 $cd22
    dict set values leak2 [expr {1.0 - $pole}]
    dict set values v2_clip [expr {$clip / $scale}]
    foreach name {c21 cd21 cd22 leak2} {
        dict set sources $name "stage2 deck, least-squares fit of eight driven clocks"
    }
    dict set sources v2_clip "stage2 deck, v2 after three clocks of +0.5 FS with y1 and y2 low"
    dict set figures offset2 $offset2
    return $figures
}

proc params::comparator {header netlist valuesName sourcesName} {
    upvar 1 $valuesName values $sourcesName sources
    set text [fill comp1.sp [list @HEADER@ $header @NETLIST@ $netlist]]
    set figures [run [pwd] comp1 $text]
    lassign [need $figures {threshold_off threshold_pos threshold_neg search_at_limit fs} comp1] \
        off pos neg edge fs
    if {$edge != 0} {
        error "comp1: a threshold search ended at its limit"
    }
    dict set values comp1_offset [expr {$off / $fs}]
    dict set values dither_pos [expr {-($pos - $off) / $fs}]
    dict set values dither_neg [expr {($neg - $off) / $fs}]
    dict set values comp2_offset [expr {$off / $fs}]
    dict set sources comp1_offset "comp1 deck, threshold with DEN low, strobe 1.5 ns after P1E"
    dict set sources dither_pos "comp1 deck, threshold shift with DEN and DITH high"
    dict set sources dither_neg "comp1 deck, threshold shift with DEN high and DITH low"
    dict set sources comp2_offset "comp1 deck, the same cell with DEN low, as stage 2 ties it"
    return $figures
}

# Noise a sample from .noise, an estimate. At the end of each phase the input
# plates leave with a charge error, and the summing-node island keeps its
# opposite: the charge sampled in phi1 (switches and source), and the one left
# when the top plates open at the end of phi2 (the ota's input noise and the
# transfer switches). Both add to v every clock, so each is referred to the
# input as charge over Cs. The ota's noise that merely rides on v when phi2
# ends is not accumulated and is shaped by the loop, so it is left out.
# Stage 1 is referred to its input, stage 2 to v2 (charge over Cf2), as the
# model adds them.
proc params::noise {header netlist farads valuesName sourcesName} {
    upvar 1 $valuesName values $sourcesName sources
    foreach role {Cs1 Ccal Cs2 Cd21 Cd22 Cf2} {
        set $role [dict get $farads $role]
    }
    set text [fill noise1.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @CCAL_RATIO@ [format %.6g [expr {$Ccal / $Cs1}]]]]
    set first [run [pwd] noise1 $text]
    set text [fill noise2.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @CS2_RATIO@ [format %.6g [expr {$Cs2 / $Cf2}]] \
        @CD21_RATIO@ [format %.6g [expr {$Cd21 / $Cf2}]] \
        @CD22_RATIO@ [format %.6g [expr {$Cd22 / $Cf2}]]]]
    set second [run [pwd] noise2 $text]

    set figures [dict create \
        seconds [expr {[dict get $first seconds] + [dict get $second seconds]}] \
        cpu_seconds [expr {[dict get $first cpu_seconds] + [dict get $second cpu_seconds]}]]
    foreach stage {1 2} record [list $first $second] {
        lassign [need $record {hold_v1 hold_cm sampled_rms transfer_rms fs} noise$stage] held common sampled transfer scale
        if {abs($held) > 0.01 || abs($common - 0.9) > 0.05} {
            error "noise$stage: the holds left v at $held V and the common mode at $common V"
        }
        dict set figures sampled$stage [expr {$sampled / $scale}]
        dict set figures transfer$stage [expr {$transfer / $scale}]
    }
    dict set values noise1 [noise_sum [dict get $figures sampled1] [dict get $figures transfer1]]
    dict set values noise2 [noise_sum [dict get $figures sampled2] [dict get $figures transfer2]]
    dict set sources noise1 "estimate, noise1 deck: .noise of the charge on Cs1 and Ccal over Cs1 at the end of phi1 and of phi2"
    dict set sources noise2 "estimate, noise2 deck: .noise of the charge on Cs2, Cd21 and Cd22 over Cf2 at the end of phi1 and of phi2"
    return $figures
}

proc params::noise_sum {args} {
    set sum 0.0
    foreach part $args {
        if {[catch {expr {$part >= 0}} positive] || !$positive} {
            error "noise part $part"
        }
        set sum [expr {$sum + $part * $part}]
    }
    return [expr {sqrt($sum)}]
}

# a command bench: prints every parameter and exits non-zero on any failure
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/model"}]
    if {[catch {params::make $folder} result]} {
        puts stderr "params: $result"
        exit 1
    }
    lassign $result values sources report
    foreach name $params::names {
        puts [format "%s = %.6g" $name [dict get $values $name]]
    }
    dict for {name value} $report {
        puts [format "%s = %.6g" $name $value]
    }
    puts ""
    puts [format "%-13s %-12s %s" Parameter Value Source]
    foreach name $params::names {
        puts [format "%-13s %-12.6g %s" $name [dict get $values $name] [dict get $sources $name]]
    }
    puts ""
    puts "Noise estimates from .noise, rms FS a sample (noise1 at the input, noise2 on v2):"
    foreach name {noise1 noise2} {
        puts [format "  %s: %.3g, of which %.3g sampled in phi1 and %.3g left in phi2" $name \
            [dict get $values $name] [dict get $report ${name}_sampled_fs] [dict get $report ${name}_transfer_fs]]
    }
    puts "Parameter file: [file join $folder gleak.params]"
}
