#!/usr/bin/env tclsh
# modulator bench: the transistor run, the model's parameters from block runs at the same
# corner, the model at the same DC input, and the calibration on the model applied to Y1 and Y2

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib model_run.tcl]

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
        ones1 $ones \
        ones1_density [expr {double($ones) / $nmeas}] \
        leak_mu [expr {1.0 - $p}] \
        gain_ga1 $ga1 \
        flop_misses $misses \
        fs_v [measure::mean $fs] \
        x $x y1 $y1 y2 $y2 v1 $v1 v2 $v2]
}

# DC of dout = Yc - offset, Yc = z^-1 Y1 + (1 - z^-1) Y2 + k z^-m Y2, against the input, each
# stage's window residue removed through its integrator's end states as for the stage errors
proc corrected_error {figures a1 a2 k offset} {
    set stage1 [measure::loop_input [dict get $figures y1] [dict get $figures v1] $a1]
    set stage2 [measure::loop_input [dict get $figures y2] [dict get $figures v2] $a2]
    return [expr {$stage1 + $k * $stage2 - $offset - [dict get $figures x_fs]}]
}

# stage-1 ones density of the transistors against the model's, in %FS
proc agreement {ones_transistors ones_model clocks} {
    foreach count [list $ones_transistors $ones_model] {
        if {![string is integer -strict $count] || $count < 0 || $count > $clocks} {
            error "ones count $count out of 0 to $clocks"
        }
    }
    return [expr {100.0 * abs(2.0 * ($ones_transistors - $ones_model) / $clocks)}]
}

# The model's stage-1 equation run over the transistors' decisions and input from
# their first state, and fitted as their states are, so that both leaks are seen through
# the same weighting of v1. The offset is left out, because the fit has no offset term
# and would read the model's offset as leak.
proc model_leak {parameters v1 x y1} {
    set states [params::stage1_states [lindex $v1 0] $y1 $x \
        [dict get $parameters leak1] [dict get $parameters leak1_edge] [dict get $parameters ga1] 0.0]
    lassign [measure::fit_leak $states $x $y1] pole
    return [expr {1.0 - $pole}]
}

proc modulator_bench {root folder vin} {
    global a1 a2 nreset nmeas

    # transistors
    set deck [model_run::spice_deck $root [file join $root benches modulator.sp] $folder]
    set log [model_run::ngspice $deck $folder]
    set idd [model_run::figure $log idd_ua]
    set figures [modulator_figures [file join $folder modulator.dat] $a1 $a2 $nreset $nmeas]

    # model at the same corner and input
    lassign [params::make $folder] - - report
    set parameters [params::read_file [file join $folder gleak.params]]
    set ones_model [dict get [model_run::vvp $root $folder model_dc \
        [list +vin=$vin +reset_clocks=$nreset +clocks=$nmeas]] ones1]
    set ones [dict get $figures ones1]

    # calibration on the model, applied to the transistors' decisions
    set calibration [model_run::vvp $root $folder cal [list +vin_wake=$vin +bypass=0]]
    set k [dict get $calibration k]
    set offset [dict get $calibration offset]
    set error_corrected [corrected_error $figures $a1 $a2 $k $offset]

    set leak_model [model_leak $parameters [dict get $figures v1] [dict get $figures x] [dict get $figures y1]]
    set ga1_model [dict get $parameters ga1]
    return [dict create \
        idd_ua $idd \
        x_fs [dict get $figures x_fs] \
        dc_error1_fs_pct [dict get $figures dc_error1_fs_pct] \
        dc_error2_fs_pct [dict get $figures dc_error2_fs_pct] \
        dc_error_corrected_fs_pct [expr {100.0 * abs($error_corrected)}] \
        dc_error_fs_pct [measure::worst [list [dict get $figures dc_error_fs_pct] [expr {100.0 * abs($error_corrected)}]]] \
        ones1_density [dict get $figures ones1_density] \
        ones1_model [expr {double($ones_model) / $nmeas}] \
        agree_fs_pct [agreement $ones $ones_model $nmeas] \
        k_model $k \
        offset_model $offset \
        leak_mu [dict get $figures leak_mu] \
        leak_model $leak_model \
        leak_error_pct [expr {100.0 * ([dict get $figures leak_mu] - $leak_model) / $leak_model}] \
        leak_step [dict get $report stage1_leak_fit] \
        leak_step_model [dict get $report stage1_leak_model_fit] \
        leak_step_error_pct [expr {100.0 * ([dict get $report stage1_leak_fit] - [dict get $report stage1_leak_model_fit]) / [dict get $report stage1_leak_model_fit]}] \
        gain_ga1 [dict get $figures gain_ga1] \
        gain_ga1_model $ga1_model \
        gain_error_pct [expr {100.0 * ([dict get $figures gain_ga1] - $ga1_model) / $ga1_model}] \
        flop_misses [dict get $figures flop_misses] \
        fs_v [dict get $figures fs_v]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [pwd]
    if {[catch {
        set folder [model_run::require_env SIGNOFF_DIR]
        set figures [modulator_bench $root $folder [model_run::require_env SIGNOFF_VIN]]
    } message]} {
        puts stderr "modulator: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
