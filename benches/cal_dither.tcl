#!/usr/bin/env tclsh
# post script of the cal_dither bench: reads cal_dither.dat in the run folder and C0 from the RTL

source [file join [file dirname [info script]] lib measure.tcl]

set a1 0.5
set nreset 24
set ncal 64

# C0 is the logic's constant, CAL_INPUT in LSB 2^-16 of full scale
proc cal_constant {path} {
    if {![file exists $path]} {
        error "no logic source $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found [regexp -all -inline -line {^\s*localparam\s+int\s+CAL_INPUT\s*=\s*(\S+?)\s*;} $text]
    if {[llength $found] != 2} {
        error "CAL_INPUT is defined [expr {[llength $found] / 2}] times in $path, expected once"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value]} {
        error "CAL_INPUT is not an integer: $value"
    }
    return [expr {$value / 65536.0}]
}

# a capacitor column holds one value of the run's model
proc constant_column {column what} {
    set value [lindex $column 0]
    if {$value <= 0} {
        error "$what is $value F"
    }
    foreach other $column {
        if {abs($other - $value) > 1e-9 * $value} {
            error "$what is not constant over the run"
        }
    }
    return $value
}

# Y1 holds decision n through phi1 of clock n+1, where the flip-flop takes it.
# The loop input is fitted with the leak, since mean(y1) + (v1[N] - v1[0]) /
# (a1 N) read 0.0006 FS low at tt and 0.0008 FS at ff. The CAL path puts Ccal (VREFP - VCM) on the positive side each clock,
# an input of Ccal (VREFP - VCM) / (Cs1 FS), with FS = VREFP - VREFN.
proc cal_figures {path first count a1 constant} {
    set columns [measure::read_wrdata $path 11]
    lassign $columns times vdd dith out1 q1 v1p v1m vrefp vrefn vcm ccal_column cs1_column
    measure::check_grid $times
    set supply [measure::mean $vdd]
    set ccal [constant_column $ccal_column "the CAL capacitor"]
    set cs1 [constant_column $cs1_column "Cs1"]

    set signs {}; set levels {}; set flops {}; set v1 {}; set fs {}; set lift {}
    for {set n $first} {$n <= $first + $count} {incr n} {
        set scale [expr {[measure::at_clock $vrefp $n 0.4] - [measure::at_clock $vrefn $n 0.4]}]
        if {$scale <= 0} {
            error "references reversed or shorted at clock $n"
        }
        lappend fs $scale
        lappend lift [expr {[measure::at_clock $vrefp $n 0.4] - [measure::at_clock $vcm $n 0.4]}]
        lappend v1 [expr {([measure::at_clock $v1p $n 0.4] - [measure::at_clock $v1m $n 0.4]) / $scale}]
        if {$n < $first + $count} {
            lappend signs [measure::at_clock $dith $n 0.4]
            lappend levels [measure::at_clock $out1 [expr {$n + 1}] 0.4]
            lappend flops [measure::at_clock $q1 [expr {$n + 1}] 0.4]
        }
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

    lassign [measure::fit_loop $v1 $decisions] p ga1 input
    set expected [expr {$ccal * [measure::mean $lift] / ($cs1 * [measure::mean $fs])}]
    return [dict create \
        cal_input_fs $input \
        cal_input_sum_fs [measure::loop_input $decisions $v1 $a1] \
        cal_leak_mu [expr {1.0 - $p}] \
        cal_gain_ga1 $ga1 \
        cal_input_expected_fs $expected \
        cal_input_error_fs [expr {$input - $expected}] \
        cal_constant_fs $constant \
        cal_constant_error_fs [expr {$input - $constant}] \
        ones1_density [expr {double($ones) / $count}] \
        dither_agree_pct [expr {100.0 * $agree / $count}] \
        dither_density [expr {double($dither_ones) / $count}] \
        flop_misses $misses \
        ccal_ff [expr {$ccal * 1e15}] \
        cs1_pf [expr {$cs1 * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set logic [file join [file dirname [info script]] .. rtl gleak_digital.sv]
    if {[catch {
        cal_figures [file join $folder cal_dither.dat] $nreset $ncal $a1 [cal_constant $logic]
    } figures]} {
        puts stderr "cal_dither: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
