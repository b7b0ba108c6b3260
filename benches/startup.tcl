#!/usr/bin/env tclsh
# post script of the startup bench: reads startup.dat in the run folder

source [file join [file dirname [info script]] lib measure.tcl]

# bias and output common modes sampled in phi1 of each clock, each settled to
# 10 mV of its last value for at least the last 2 us; the figure is the latest, counted from EN
proc startup_figures {path ten tol hold} {
    set columns [measure::read_wrdata $path 9]
    lassign $columns times vdd vbn vbnc vbp vbpc v1p v1m v2p v2m
    measure::check_grid $times

    set clocks [expr {[llength $times] / $measure::points_per_clock}]
    set sample_times {}
    foreach name {vbn vbnc vbp vbpc cm1 cm2} {
        set samples($name) {}
    }
    for {set n 0} {$n < $clocks} {incr n} {
        set t [expr {($n + 0.4) / $measure::fclk}]
        if {$t < $ten} {
            continue
        }
        lappend sample_times $t
        foreach name {vbn vbnc vbp vbpc} {
            lappend samples($name) [measure::at_clock [set $name] $n 0.4]
        }
        lappend samples(cm1) [expr {([measure::at_clock $v1p $n 0.4] + [measure::at_clock $v1m $n 0.4]) / 2}]
        lappend samples(cm2) [expr {([measure::at_clock $v2p $n 0.4] + [measure::at_clock $v2m $n 0.4]) / 2}]
    }

    set figures [dict create]
    set all {}
    foreach name {vbn vbnc vbp vbpc cm1 cm2} {
        set settle [expr {[measure::settle_time $sample_times $samples($name) $tol $hold] - $ten}]
        dict set figures settle_${name}_us [expr {1e6 * $settle}]
        lappend all $settle
    }
    dict set figures settle_us [expr {1e6 * [measure::worst $all]}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set ten [expr {1.0 / $measure::fclk + 1e-9}]
    if {[catch {startup_figures [file join $folder startup.dat] $ten 0.01 2e-6} figures]} {
        puts stderr "startup: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
