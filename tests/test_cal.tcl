source tests/helpers.tcl
source benches/cal.tcl

# each case sits exactly on its bound, on either side of mu and on either branch of the max
proc test_k_error_ratio {} {
    near [k_error_ratio 0.005 0.004] 1.0 1e-9 "k above mu by 0.25 mu"
    near [k_error_ratio 0.003 0.004] 1.0 1e-9 "k below mu by 0.25 mu"
    near [k_error_ratio 0.0018 0.001] 1.0 1e-9 "k above a small mu by 8e-4"
    near [k_error_ratio 0.0002 0.001] 1.0 1e-9 "k below a small mu by 8e-4"
    near [k_error_ratio 0.02 0.02] 0.0 1e-12 "k on mu"
    near [k_error_ratio 0.04 0.02] 4.0 1e-9 "k at twice mu"
    fails {k_error_ratio 0.004 0.0} "*leak during calibration*" "a model with no leak"
}

proc test_loop_inputs {} {
    set points [loop_inputs 18.35]
    near [llength $points] 37 0 "points out to 18.35 mV"
    near [lindex $points 0] -18.35 1e-12 "lowest point"
    near [lindex $points end] 18.35 1e-12 "highest point"
    near [lindex $points 18] 0.0 0 "middle point"
    near [lindex $points 19] 0.25 1e-12 "first step"
    near [lindex $points 26] 2.0 1e-12 "last fine step"
    near [lindex $points 27] 2.5 1e-12 "first wide step"
    near [lindex $points 32] 9.0 1e-12 "first step of 3 mV"
    set fine 0
    foreach point $points {
        if {abs($point) <= 2.0} {
            incr fine
        }
    }
    near $fine 17 0 "points within 2 mV"
    near [llength [loop_inputs 5.5]] 27 0 "points out to 5.5 mV"
    near [lindex [loop_inputs 5.5] end] 5.5 1e-12 "end of a short sweep"
    fails {loop_inputs 1.5} "*does not reach past the fine grid" "a limit inside the fine grid"
    fails {loop_inputs x} "*does not reach past the fine grid" "a garbled limit"
}

proc test_coarse_inputs {} {
    set coarse [coarse_inputs [loop_inputs 18.35]]
    if {$coarse ne {-18.35 -2.0 -1.5 -1.0 -0.5 0.0 0.5 1.0 1.5 2.0 18.35}} {
        error "coarse grid is $coarse"
    }
}

proc test_largest_magnitude {} {
    near [largest_magnitude {0.2 -1.08 0.5}] -1.08 0 "negative largest"
    near [largest_magnitude {-0.5 1.2 -0.3}] 1.2 0 "positive largest"
    near [largest_magnitude {-0.9 0.1}] -0.9 0 "largest first"
    near [largest_magnitude {0.1 -0.9}] -0.9 0 "largest last"
    fails {largest_magnitude {}} "largest of no values" "an empty list"
}

proc test_landed_share {} {
    near [landed_share {0.2 1.0 1.3 0.9}] 0.75 1e-12 "three of four on or inside the bound"
    near [landed_share {1.01 2}] 0.0 0 "none inside"
    fails {landed_share {}} "share of no calibrations" "no calibrations"
}

proc test_loop_parameters {} {
    set folder [file dirname [scratch_file x]]
    set parameters [params::read_file tests/cases/model_ideal.params]
    set file [loop_parameters $folder $parameters -0.0011 loop_test]
    set written [params::read_file [file join $folder $file]]
    near [dict get $written offset1] [expr {-0.0011 - 0.0056}] 1e-9 "offset that gives the loop input"
    near [dict get $written cal_input] 0.0056 0 "imbalance kept"
    dict unset parameters noise1
    fails {loop_parameters $folder $parameters 0.0 loop_bad} "parameter noise1 has no value" \
        "a parameter set without noise1"
}
