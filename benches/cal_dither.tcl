#!/usr/bin/env tclsh
# post script of the cal_dither bench: reads cal_dither.dat in the run folder

source [file join [file dirname [info script]] lib measure.tcl]

# share of calibration clocks whose stage-1 decision follows the dither sign;
# Y1 holds decision n through phi1 of clock n+1, where the flip-flop takes it
proc dither_figures {path first count} {
    set columns [measure::read_wrdata $path 4]
    lassign $columns times vdd dith out1 q1
    measure::check_grid $times
    set supply [measure::mean $vdd]

    set signs {}; set levels {}; set flops {}
    for {set n $first} {$n < $first + $count} {incr n} {
        lappend signs [measure::at_clock $dith $n 0.4]
        lappend levels [measure::at_clock $out1 [expr {$n + 1}] 0.4]
        lappend flops [measure::at_clock $q1 [expr {$n + 1}] 0.4]
    }
    set signs [measure::bits $signs $supply]
    set decisions [measure::bits $levels $supply]
    set misses [measure::differences $decisions [measure::bits $flops $supply]]

    set agree 0; set ones 0; set dither_ones 0
    foreach sign $signs decision $decisions {
        if {$sign == $decision} {
            incr agree
        }
        if {$decision > 0} {
            incr ones
        }
        if {$sign > 0} {
            incr dither_ones
        }
    }
    return [dict create \
        dither_agree_pct [expr {100.0 * $agree / $count}] \
        ones1_density [expr {double($ones) / $count}] \
        dither_density [expr {double($dither_ones) / $count}] \
        flop_misses $misses]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {dither_figures [file join $folder cal_dither.dat] 24 64} figures]} {
        puts stderr "cal_dither: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
