namespace eval offset_sigma {
    variable here [file dirname [file normalize [info script]]]
    variable names {v1_release vs_release vo_release v1_step vs_step}

    # bounds of a working release state: output common mode, v1 before the dac step, the
    # step itself (-0.2 V with a1 = 0.5) and the chord gain
    variable common_range {0.75 1.05}
    variable release_limit 0.1
    variable step_range {-0.45 -0.1}
    variable least_gain 20.0
}

# a finite number, as Tcl also reads nan and inf as doubles
proc offset_sigma::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# The corner's header with mismatch switched on and the sample's seed. Signoff's own samples
# differ from the nominal header in these two lines alone, and take seeds 1 to N.
proc offset_sigma::sample_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed $seed is not a positive integer"
    }
    set out {}
    set switches 0
    set seeds 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$} $line]} {
            set line ".param MC_MM_SWITCH=1"
            incr switches
        } elseif {[regexp -nocase {^\s*\.option\s+seed\s*=\s*\d+\s*$} $line]} {
            set line ".option seed=$seed"
            incr seeds
        }
        lappend out $line
    }
    if {$switches != 1 || $seeds != 1} {
        error "header holds MC_MM_SWITCH $switches times and a seed option $seeds times, not once each"
    }
    return [join $out "\n"]
}

# the five states of one run; a failed run, an error, a fallback operating point or a
# missing or unreadable figure fails
proc offset_sigma::read_log {path} {
    variable names
    if {![file readable $path]} {
        error "no log $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    foreach line [split $text "\n"] {
        if {[regexp -nocase {(^|\s)(error|fatal)\y|stepping failed|transient op|timestep too small} $line]} {
            error "$path: [string trim $line]"
        }
    }
    set states [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "$path prints $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set states $name $value
    }
    return $states
}

# input-referred offset vs + v1 / A at the release, with A the chord gain over the dac step,
# as ota1_gain takes it; returns the offset and the gain
proc offset_sigma::offset {states} {
    variable common_range
    variable release_limit
    variable step_range
    variable least_gain
    dict with states {}
    lassign $common_range low high
    if {$vo_release < $low || $vo_release > $high} {
        error "output common mode of $vo_release V at the release"
    }
    if {abs($v1_release) > $release_limit} {
        error "v1 of $v1_release V at the release"
    }
    set step [expr {$v1_step - $v1_release}]
    lassign $step_range low high
    if {$step < $low || $step > $high} {
        error "the dac step moved v1 by $step V"
    }
    set summing [expr {$vs_step - $vs_release}]
    if {$summing == 0} {
        error "the dac step left the summing nodes unchanged"
    }
    set gain [expr {-$step / $summing}]
    if {$gain < $least_gain} {
        error "chord gain of $gain over the dac step"
    }
    return [list [expr {$vs_release + $v1_release / $gain}] $gain]
}

# mean and sample standard deviation
proc offset_sigma::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two or more samples, got $count"
    }
    set sum 0.0
    foreach value $values {
        if {![is_number $value]} {
            error "sample value $value is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# offsets, gains, mean and sigma from a list of run logs
proc offset_sigma::summarise {logs} {
    set offsets {}
    set gains {}
    foreach log $logs {
        if {[catch {offset [read_log $log]} result]} {
            error "$log: $result"
        }
        lassign $result value gain
        lappend offsets $value
        lappend gains $gain
    }
    lassign [statistics $offsets] mean sigma
    return [dict create mean $mean sigma $sigma samples [llength $offsets] offsets $offsets gains $gains]
}

# one ngspice run in its folder; returns its cpu seconds (bash's times gives the child's)
proc offset_sigma::simulate {folder deck log} {
    set here [pwd]
    cd $folder
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script bash $deck $log} times]
    cd $here
    if {$failed} {
        error "ngspice on [file join $folder $deck] failed (log [file join $folder $log])"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} $times -> um us sm ss]} {
        error "no cpu time in '$times'"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# The stage-1 ota over seeds 1 to samples at the corner of $SIGNOFF_HEADER, on the cells of
# $SIGNOFF_NETLIST, in folder/offset1. Returns a dict: mean and sigma in volts, samples, offsets
# and gains a seed, and the cpu seconds of the runs. Every run must pass, or the whole fails.
proc offset_sigma::measure {folder {samples 30}} {
    global env
    variable here
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "$key is not set"
        }
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be an integer of 2 or more, got $samples"
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set fh [open $env(SIGNOFF_HEADER) r]
    set header [read $fh]
    close $fh
    set fh [open [file join $here offset1.sp] r]
    set lines [split [read $fh] "\n"]
    close $fh

    set folder [file normalize [file join $folder offset1]]
    file mkdir $folder
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $fh

    # one header and deck a seed, run one after another
    set logs {}
    set cpu 0.0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set fh [open [file join $folder header_$seed.spice] w]
        puts $fh [sample_header $header $seed]
        close $fh
        set deck [list [lindex $lines 0] ".include header_$seed.spice" ".include $netlist" \
            {*}[lrange $lines 1 end]]
        set fh [open [file join $folder offset1_$seed.sp] w]
        puts $fh [join $deck "\n"]
        close $fh
        set cpu [expr {$cpu + [simulate $folder offset1_$seed.sp offset1_$seed.log]}]
        lappend logs [file join $folder offset1_$seed.log]
    }

    set result [summarise $logs]
    dict set result cpu_seconds $cpu

    set fh [open [file join $folder offsets.txt] w]
    puts $fh [format "%-5s %-10s %s" seed offset_mv gain]
    set seed 0
    foreach value [dict get $result offsets] gain [dict get $result gains] {
        puts $fh [format "%-5d %-10.4f %.1f" [incr seed] [expr {1000 * $value}] $gain]
    }
    puts $fh [format "mean %.4f mV, sigma %.4f mV, %.1f s of cpu" \
        [expr {1000 * [dict get $result mean]}] [expr {1000 * [dict get $result sigma]}] $cpu]
    close $fh
    return $result
}
