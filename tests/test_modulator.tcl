source tests/helpers.tcl
source benches/modulator.tcl

# behavioural 1-1 cascade written out as the bench's sampled data: x is the
# input the data reports, drive the input the loop really sees
proc write_loop {path args} {
    array set opt {x 0.3 drive {} p 1.0 ga1 0.5 a2 0.25 u_offset 0.0 invert 0 clocks 282 vdd 1.8 step_scale 1.0 flop_miss -1}
    array set opt $args
    if {$opt(drive) eq ""} {
        set opt(drive) $opt(x)
    }
    set fs 0.8
    set v1 0.0; set v2 0.0
    set states {}
    for {set n 0} {$n < $opt(clocks)} {incr n} {
        set y1 [expr {$v1 >= 0 ? 1 : -1}]
        set y2 [expr {$v2 >= 0 ? 1 : -1}]
        lappend states [list $v1 $v2 $y1 $y2]
        set u [expr {$v1 / 0.5 - $y1 + $opt(u_offset)}]
        set v1 [expr {$opt(p) * $v1 + $opt(ga1) * ($opt(drive) - $y1)}]
        set v2 [expr {$v2 + $opt(a2) * ($u - $y2)}]
    }
    set step [expr {$opt(step_scale) / 5.12e6 / 20}]
    set fh [open $path w]
    for {set k 0} {$k < 20 * $opt(clocks)} {incr k} {
        set n [expr {$k / 20}]
        lassign [lindex $states $n] s1 s2
        if {$n == 0} {
            set q1 0.0; set q2 0.0
        } else {
            lassign [lindex $states [expr {$n - 1}]] - - b1 b2
            if {$opt(invert)} {
                set b1 [expr {-$b1}]
            }
            set q1 [expr {$b1 > 0 ? $opt(vdd) : 0.0}]
            set q2 [expr {$b2 > 0 ? $opt(vdd) : 0.0}]
        }
        set flop1 [expr {$n == $opt(flop_miss) ? $opt(vdd) - $q1 : $q1}]
        set values [list $opt(vdd) \
            [expr {0.9 + $opt(x) * $fs / 2}] [expr {0.9 - $opt(x) * $fs / 2}] 1.3 0.5 \
            [expr {0.9 + $s1 * $fs / 2}] [expr {0.9 - $s1 * $fs / 2}] \
            [expr {0.9 + $s2 * $fs / 2}] [expr {0.9 - $s2 * $fs / 2}] $q1 $q2 $flop1 $q2]
        wrdata_line $fh [expr {$k * $step}] $values
    }
    close $fh
    return $path
}

proc figures {path} {
    return [modulator_figures $path 0.5 0.25 24 256]
}

proc test_ideal_loop_has_no_error {} {
    set f [figures [write_loop [scratch_file ideal.dat] x 0.3]]
    near [dict get $f dc_error_fs_pct] 0.0 0.01 "dc error"
    near [dict get $f x_fs] 0.3 1e-9 "input"
    near [dict get $f ones1_density] 0.65 0.005 "ones density"
    near [dict get $f leak_mu] 0.0 1e-9 "leak"
    near [dict get $f gain_ga1] 0.5 1e-9 "gain"
}

proc test_negative_input {} {
    set f [figures [write_loop [scratch_file negative.dat] x -0.5]]
    near [dict get $f dc_error_fs_pct] 0.0 0.01 "dc error"
    near [dict get $f ones1_density] 0.25 0.005 "ones density"
}

proc test_one_percent_input_error {} {
    set f [figures [write_loop [scratch_file offset.dat] x 0.30 drive 0.31]]
    near [dict get $f dc_error1_fs_pct] 1.0 0.02 "stage-1 error"
    near [dict get $f dc_error_fs_pct] 1.0 0.02 "dc error"
}

proc test_inverted_bitstream_is_caught {} {
    set f [figures [write_loop [scratch_file inverted.dat] x 0.3 invert 1]]
    if {[dict get $f dc_error_fs_pct] < 50} {
        error "an inverted stage-1 bitstream gave only [dict get $f dc_error_fs_pct] %FS"
    }
}

proc test_leak_fit {} {
    set f [figures [write_loop [scratch_file leak.dat] x 0.2 p 0.99 ga1 0.49]]
    near [dict get $f leak_mu] 0.01 1e-6 "leak"
    near [dict get $f gain_ga1] 0.49 1e-6 "gain"
}

# the worst of the two stages, with the larger error in either stage
proc test_worst_stage_either_order {} {
    foreach {name drive offset error1 error2} {worst1 0.32 0.01 2.0 1.0 worst2 0.31 0.02 1.0 2.0} {
        set f [figures [write_loop [scratch_file $name.dat] x 0.30 drive $drive u_offset $offset]]
        near [dict get $f dc_error1_fs_pct] $error1 0.05 "stage-1 error"
        near [dict get $f dc_error2_fs_pct] $error2 0.05 "stage-2 error"
        near [dict get $f dc_error_fs_pct] 2.0 0.05 "worst error"
    }
}

# a flip-flop that misses a bit is counted, and the decisions still come from Y
proc test_flop_miss_is_counted {} {
    set f [figures [write_loop [scratch_file flop.dat] x 0.3 flop_miss 100]]
    near [dict get $f flop_misses] 1 0 "flip-flop misses"
    near [dict get $f dc_error_fs_pct] 0.0 0.01 "dc error"
    set f [figures [write_loop [scratch_file noflop.dat] x 0.3]]
    near [dict get $f flop_misses] 0 0 "flip-flop misses"
}

proc test_cut_and_misspelt_records_fail {} {
    fails {figures tests/cases/modulator_short_line.dat} "*line 3: 22 fields, expected 26" "a line cut short"
    fails {figures tests/cases/modulator_bad_number.dat} "*line 2: not a number: 1.3OOOOOe+00" "a misspelt number"
}

proc test_missing_file_fails {} {
    fails {figures [scratch_file none.dat]} "no data file*" "a missing file"
}

proc test_garbled_line_fails {} {
    set path [write_loop [scratch_file garbled.dat] x 0.3]
    set fh [open $path a]
    puts $fh "1.0e-6 0.9 nan"
    close $fh
    fails {figures $path} "*fields*" "a short line"
    set fh [open $path r]; set text [read $fh]; close $fh
    set fh [open $path w]; puts -nonewline $fh [string map {"e-07 1.8" "e-07 x1.8"} $text]; close $fh
    fails {figures $path} "*not a number*" "a garbled number"
}

proc test_short_record_fails {} {
    fails {figures [write_loop [scratch_file short.dat] x 0.3 clocks 200]} "*outside the data*" "a record cut short"
}

proc test_wrong_time_grid_fails {} {
    fails {figures [write_loop [scratch_file grid.dat] x 0.3 step_scale 2.0]} "*expected*" "a record on another grid"
}

proc test_undecided_level_fails {} {
    fails {measure::bits {0.0 0.9 1.8} 1.8} "*neither low nor high*" "a mid-rail decision"
}

proc test_differences {} {
    near [measure::differences {1 -1 1 1} {1 1 1 -1}] 2 0 "differences"
    near [measure::differences {-1 -1} {-1 -1}] 0 0 "differences"
    fails {measure::differences {1 -1} {1}} "bitstreams of*" "bitstreams of unequal length"
}

# the correction adds k times stage 2's loop input, so an offset at stage 2's input
# moves the corrected error by k times that offset
proc test_corrected_error {} {
    set clean [figures [write_loop [scratch_file corrected0.dat] x 0.3]]
    set shifted [figures [write_loop [scratch_file corrected1.dat] x 0.3 u_offset 0.02]]
    near [corrected_error $clean 0.5 0.25 0.0 0.0] 0.0 1e-4 "uncorrected error of an ideal loop"
    set moved [expr {[corrected_error $shifted 0.5 0.25 0.5 0.0] - [corrected_error $clean 0.5 0.25 0.5 0.0]}]
    near $moved 0.01 1e-4 "corrected error moved by k times the stage-2 offset"
    set moved [expr {[corrected_error $shifted 0.5 0.25 -0.5 0.0] - [corrected_error $clean 0.5 0.25 -0.5 0.0]}]
    near $moved -0.01 1e-4 "corrected error with k negative"
    near [corrected_error $clean 0.5 0.25 0.0 0.004] -0.004 1e-4 "an offset estimate taken out"
    near [corrected_error $clean 0.5 0.25 0.0 -0.004] 0.004 1e-4 "a negative offset estimate taken out"
}

proc test_agreement {} {
    near [agreement 192 190 256] 1.5625 1e-9 "agreement"
    near [agreement 190 192 256] 1.5625 1e-9 "agreement, counts swapped"
    near [agreement 128 128 256] 0.0 0 "agreement of equal counts"
    fails {agreement 257 128 256} "*out of 0 to 256" "a count above the window"
    fails {agreement 12x 128 256} "*out of 0 to 256" "a garbled count"
}

# the model's leak through the same fit as the transistors': a flat leak comes back
# exactly, a curved one as the fit of states made with it, and swapping centre and
# edge moves it (the states reach 0.75 FS)
proc test_model_leak_replays_the_fit {} {
    set f [figures [write_loop [scratch_file model_leak.dat] x 0.5 p 0.99 ga1 0.49]]
    set v1 [dict get $f v1]
    set x [dict get $f x]
    set y1 [dict get $f y1]
    near [model_leak [dict create leak1 0.01 leak1_edge 0.01 ga1 0.49] $v1 $x $y1] 0.01 1e-9 "flat leak"
    near [model_leak [dict create leak1 0.005 leak1_edge 0.005 ga1 0.49] $v1 $x $y1] 0.005 1e-9 "half the flat leak"

    set curved [dict create leak1 0.002 leak1_edge 0.006 ga1 0.5]
    set states [params::stage1_states [lindex $v1 0] $y1 $x 0.002 0.006 0.5 0.0]
    lassign [measure::fit_leak $states $x $y1] pole
    set leak [model_leak $curved $v1 $x $y1]
    near $leak [expr {1.0 - $pole}] 1e-12 "curved leak"
    if {$leak <= 0.002 || $leak >= 0.002 + 0.004 * (0.8 / 0.625) ** 2} {
        error "curved leak $leak outside its range over 0.8 FS"
    }
    set swapped [model_leak [dict create leak1 0.006 leak1_edge 0.002 ga1 0.5] $v1 $x $y1]
    if {abs($swapped - $leak) < 1e-4} {
        error "swapping centre and edge left the leak at $swapped"
    }
}

proc test_model_leak_rejects {} {
    set f [figures [write_loop [scratch_file model_leak_bad.dat] x 0.5 p 0.99 ga1 0.49]]
    set v1 [dict get $f v1]
    set x [dict get $f x]
    set y1 [dict get $f y1]
    fails {model_leak [dict create leak1 0.01 ga1 0.49] $v1 $x $y1} "*leak1_edge*" "parameters without leak1_edge"
    fails {model_leak [dict create leak1 0.01 leak1_edge 0.01 ga1 0.49] $v1 [lrange $x 1 end] $y1} "*one input a decision" "a short input record"
}
