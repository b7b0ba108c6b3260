#!/usr/bin/env tclsh
# post script of the modulator bench: reads modulator.dat in the run folder

source [file join [file dirname [info script]] lib measure.tcl]

set a1 0.5
set a2 0.25
set nreset 24
set nmeas 256

proc modulator_figures {path a1 a2 nreset nmeas} {
    set columns [measure::read_wrdata $path 13]
    lassign $columns times vdd vinp vinm vrefp vrefn v1p v1m v2p v2m out1 out2 q1 q2
    measure::check_grid $times

    # integrator states in phi1; Y1 and Y2 hold each decision until the next one,
    # so decision n is read in phi1 of clock n+1, as the flip-flops take it
    set last [expr {$nreset + $nmeas}]
    set fs {}; set x {}; set v1 {}; set v2 {}; set level1 {}; set level2 {}; set flop1 {}; set flop2 {}
    for {set n $nreset} {$n <= $last} {incr n} {
        set scale [expr {[measure::at_clock $vrefp $n 0.4] - [measure::at_clock $vrefn $n 0.4]}]
        if {$scale <= 0} {
            error "references reversed or shorted at clock $n"
        }
        lappend fs $scale
        lappend v1 [expr {([measure::at_clock $v1p $n 0.4] - [measure::at_clock $v1m $n 0.4]) / $scale}]
        lappend v2 [expr {([measure::at_clock $v2p $n 0.4] - [measure::at_clock $v2m $n 0.4]) / $scale}]
        if {$n < $last} {
            lappend x [expr {([measure::at_clock $vinp $n 0.4] - [measure::at_clock $vinm $n 0.4]) / $scale}]
            lappend level1 [measure::at_clock $out1 [expr {$n + 1}] 0.4]
            lappend level2 [measure::at_clock $out2 [expr {$n + 1}] 0.4]
            lappend flop1 [measure::at_clock $q1 [expr {$n + 1}] 0.4]
            lappend flop2 [measure::at_clock $q2 [expr {$n + 1}] 0.4]
        }
    }
    set supply [measure::mean [lrange $vdd 1 end]]
    set y1 [measure::bits $level1 $supply]
    set y2 [measure::bits $level2 $supply]
    set misses [expr {[measure::differences $y1 [measure::bits $flop1 $supply]] + [measure::differences $y2 [measure::bits $flop2 $supply]]}]

    # stage 1 against the input, stage 2 against -E1 = v1/a1 - y1
    set xmean [measure::mean $x]
    set error1 [expr {[measure::loop_input $y1 $v1 $a1] - $xmean}]
    set u {}
    foreach state [lrange $v1 0 end-1] bit $y1 {
        lappend u [expr {$state / $a1 - $bit}]
    }
    set error2 [expr {[measure::loop_input $y2 $v2 $a2] - [measure::mean $u]}]

    set ones 0
    foreach bit $y1 {
        if {$bit > 0} {
            incr ones
        }
    }
    lassign [measure::fit_leak $v1 $x $y1] p ga1

    return [dict create \
        x_fs $xmean \
        dc_error1_fs_pct [expr {100.0 * abs($error1)}] \
        dc_error2_fs_pct [expr {100.0 * abs($error2)}] \
        dc_error_fs_pct [expr {100.0 * [measure::worst [list [expr {abs($error1)}] [expr {abs($error2)}]]]}] \
        ones1_density [expr {double($ones) / $nmeas}] \
        leak_mu [expr {1.0 - $p}] \
        gain_ga1 $ga1 \
        flop_misses $misses \
        fs_v [measure::mean $fs]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {modulator_figures [file join $folder modulator.dat] $a1 $a2 $nreset $nmeas} figures]} {
        puts stderr "modulator: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
