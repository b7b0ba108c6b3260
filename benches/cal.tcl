#!/usr/bin/env tclsh
# cal bench: the model's parameters from block runs at this corner and the stage-1 OTA's offset
# spread from a short mismatch run, then the model with gleak_digital in Icarus. The loop input
# during CAL is swept over every value a part can have, each case over ten seeds, with the
# offset left after wake-up; the tone runs with and without the correction at the part's own
# offset, at the sweep's worst points and on a coarser grid.

set here [file dirname [file normalize [info script]]]
source [file join $here lib model_run.tcl]
source [file join $here lib spectrum.tcl]
source [file join [file dirname $here] model offset_sigma.tcl]

# -6 dBFS is 0.5 FS peak
set amplitude 0.5

# zero input after ready, for the offset left
set hold_clocks 4096

# FS of the testbench's references, for figures in mV
set fs 0.8

# each seed sets the model's noise and the idle clocks before wake
set seeds {1 2 3 4 5 6 7 8 9 10}
set coarse_seeds {1 2}
set worst_points 2

# abs(k - mu) over its bound max(0.25 mu, 8e-4); at most 1 is a landing
proc k_error_ratio {k mu} {
    if {$mu <= 0} {
        error "model leak during calibration is $mu"
    }
    return [expr {abs($k - $mu) / max(0.25 * $mu, 8e-4)}]
}

# loop inputs during CAL in mV: 0.25 mV apart within 2 mV of zero, wider steps out to the limit
proc loop_inputs {limit} {
    if {![string is double -strict $limit] || $limit <= 2.0} {
        error "loop input limit of $limit mV does not reach past the fine grid"
    }
    set side {}
    for {set step 1} {$step <= 8} {incr step} {
        lappend side [expr {0.25 * $step}]
    }
    foreach value {2.5 3 4 5 6} {
        if {$value < $limit} {
            lappend side $value
        }
    }
    for {set value 9} {$value < $limit} {incr value 3} {
        lappend side $value
    }
    lappend side $limit
    set points {0.0}
    foreach value $side {
        lappend points $value [expr {-$value}]
    }
    return [lsort -real $points]
}

# the coarser grid of tone runs: every 0.5 mV within 2 mV, and both ends
proc coarse_inputs {points} {
    set ends [list [lindex $points 0] [lindex $points end]]
    set coarse {}
    foreach point $points {
        set half [expr {2.0 * $point}]
        if {($half == round($half) && abs($point) <= 2.0) || $point in $ends} {
            lappend coarse $point
        }
    }
    return $coarse
}

# value of the largest magnitude, sign kept
proc largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "largest of no values"
    }
    set largest [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# share of ratios at most 1
proc landed_share {ratios} {
    if {[llength $ratios] == 0} {
        error "share of no calibrations"
    }
    set landed 0
    foreach ratio $ratios {
        if {$ratio <= 1.0} {
            incr landed
        }
    }
    return [expr {double($landed) / [llength $ratios]}]
}

# a parameter file with the OTA offset that gives this loop input during CAL
proc loop_parameters {folder parameters loop_fs label} {
    dict set parameters offset1 [expr {$loop_fs - [dict get $parameters cal_input]}]
    params::write_file [file join $folder $label.params] $parameters {}
    return $label.params
}

proc calibrate {root folder file seed} {
    global hold_clocks
    return [model_run::vvp $root $folder cal [list +vin_wake=0.5 +bypass=0 +hold_clocks=$hold_clocks] $file $seed]
}

# SNDR of one tone run; the record is kept where a name is given
proc tone_sndr {root folder file seed bypass {kept ""}} {
    global amplitude
    set record [file join $folder [expr {$kept eq "" ? "tone.txt" : $kept}]]
    model_run::vvp $root $folder cal [list +vin_wake=0.5 +bypass=$bypass +tone_clocks=$spectrum::tone_clocks \
        +tone_bin=$spectrum::tone_bin +amplitude=$amplitude +out=$record] $file $seed
    set sndr [spectrum::sndr [spectrum::read_samples $record [expr {1.0 / 65536}]] $spectrum::tone_bin \
        $spectrum::band_bin]
    if {$kept eq ""} {
        file delete $record
    }
    return $sndr
}

proc cal_bench {root folder} {
    global seeds coarse_seeds worst_points fs

    set parameters [model_run::parameters $folder]
    set spread [offset_sigma::measure $folder]
    set sigma_fs [expr {[dict get $spread sigma] / $fs}]
    set cal_input [dict get $parameters cal_input]
    set limit_mv [expr {1000.0 * $fs * (3 * $sigma_fs + $cal_input)}]

    # cases: the part's own offset, offset 0 and +-3 sigma, and the sweep
    set cases [dict create \
        own [expr {$cal_input + [dict get $parameters offset1]}] \
        offset_zero $cal_input \
        offset_pos [expr {$cal_input + 3 * $sigma_fs}] \
        offset_neg [expr {$cal_input - 3 * $sigma_fs}]]
    set sweep [loop_inputs [format %.2f $limit_mv]]
    foreach millivolts $sweep {
        dict set cases [format loop_%+.2fmv $millivolts] [expr {$millivolts / (1000.0 * $fs)}]
    }

    # calibrations
    set ratios {}
    set residuals {}
    set worst [dict create]
    set figures [dict create cal_clocks 0 v1_peak_fs 0.0 v2_peak_fs 0.0 k_error_worst -1.0]
    set table [open [file join $folder cases.txt] w]
    puts $table "case loop_input_mv k_error_worst landed_of_[llength $seeds] offset_residual_worst_mv"
    dict for {label loop} $cases {
        set file [loop_parameters $folder $parameters $loop $label]
        set case_ratios {}
        set case_residuals {}
        foreach seed $seeds {
            set run [calibrate $root $folder $file $seed]
            set ratio [k_error_ratio [dict get $run k] [dict get $run mu]]
            set residual_mv [expr {1000.0 * $fs * [dict get $run residual_fs]}]
            lappend case_ratios $ratio
            lappend case_residuals $residual_mv
            if {$ratio > [dict get $figures k_error_worst]} {
                dict set figures k_error_worst $ratio
                dict set figures k_error_worst_loop_mv [expr {1000.0 * $fs * $loop}]
                dict set figures k_error_worst_seed $seed
            }
            foreach name {cal_clocks v1_peak_fs v2_peak_fs} {
                dict set figures $name [expr {max([dict get $figures $name], [dict get $run $name])}]
            }
            if {$label eq "own" && $seed == [lindex $seeds 0]} {
                foreach name {k mu mu_mean offset} {
                    dict set figures $name [dict get $run $name]
                }
            }
        }
        lappend ratios {*}$case_ratios
        lappend residuals {*}$case_residuals
        puts $table [format "%s %.3f %.3f %d %+.3f" $label [expr {1000.0 * $fs * $loop}] [measure::worst $case_ratios] \
            [expr {round([landed_share $case_ratios] * [llength $seeds])}] [largest_magnitude $case_residuals]]
        dict set worst $label [measure::worst $case_ratios]
        if {![string match loop_* $label]} {
            dict set figures k_error_$label [measure::worst $case_ratios]
            dict set figures offset_residual_${label}_mv [largest_magnitude $case_residuals]
        }
    }
    close $table
    dict set figures k_landed_share [landed_share $ratios]
    dict set figures offset_residual_mv [largest_magnitude $residuals]
    dict set figures offset_sigma_mv [expr {1000.0 * [dict get $spread sigma]}]
    dict set figures loop_limit_mv $limit_mv

    # tones at the part's own offset, with and without the correction
    set corrected {}
    set lifts {}
    set bypassed {}
    foreach seed $seeds {
        set kept [expr {$seed == [lindex $seeds 0] ? {tone_corrected.txt tone_bypass.txt} : {{} {}}}]
        set sndr [tone_sndr $root $folder own.params $seed 0 [lindex $kept 0]]
        set sndr_bypass [tone_sndr $root $folder own.params $seed 1 [lindex $kept 1]]
        if {$seed == [lindex $seeds 0]} {
            dict set figures sndr_own_first_db $sndr
        }
        lappend corrected $sndr
        lappend bypassed $sndr_bypass
        lappend lifts [expr {$sndr - $sndr_bypass}]
    }
    dict set figures sndr_own_db [tcl::mathfunc::min {*}$corrected]
    dict set figures sndr_bypass_db [tcl::mathfunc::min {*}$bypassed]
    dict set figures lift_db [tcl::mathfunc::min {*}$lifts]

    # tones at the sweep's worst points over every seed, and on the coarse grid
    set sweep_labels [lmap millivolts $sweep {format loop_%+.2fmv $millivolts}]
    set ranked [lsort -real -decreasing -index 1 [lmap label $sweep_labels {list $label [dict get $worst $label]}]]
    set tones [dict create]
    foreach pair [lrange $ranked 0 [expr {$worst_points - 1}]] {
        dict set tones [lindex $pair 0] $seeds
    }
    foreach millivolts [coarse_inputs $sweep] {
        set label [format loop_%+.2fmv $millivolts]
        if {![dict exists $tones $label]} {
            dict set tones $label $coarse_seeds
        }
    }
    set sndr_worst [dict get $figures sndr_own_db]
    dict set figures sndr_worst_loop_mv [expr {1000.0 * $fs * [dict get $cases own]}]
    dict for {label tone_seeds} $tones {
        foreach seed $tone_seeds {
            set sndr [tone_sndr $root $folder $label.params $seed 0]
            if {$sndr < $sndr_worst} {
                set sndr_worst $sndr
                dict set figures sndr_worst_loop_mv [expr {1000.0 * $fs * [dict get $cases $label]}]
            }
        }
    }
    dict set figures sndr_db $sndr_worst
    dict set figures tone_runs [expr {2 * [llength $seeds] + [llength [concat {*}[dict values $tones]]]}]
    dict set figures calibrations [llength $ratios]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set figures [cal_bench [pwd] [model_run::require_env SIGNOFF_DIR]]
    } message]} {
        puts stderr "cal: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
