source tests/helpers.tcl
source benches/cal_dither.tcl

# first-order loop with a dithered comparator, written out as the bench's
# record: drive is the input the loop sees, ccal and cs1 what the model gives
proc write_cal {path args} {
    array set opt {drive 0.005562 delta 0.2 ccal 11.4242e-15 cs1 1.0269512e-12 ga1 0.5 p 1.0
        clocks 10 signs {} swap 0 late 0 flop_miss -1 vdd 1.8 garble -1}
    array set opt $args
    set fs 0.8
    set v1 0.0
    set states {}
    set decisions {}
    for {set n 0} {$n < $opt(clocks)} {incr n} {
        set sign [lindex $opt(signs) [expr {$n % [llength $opt(signs)]}]]
        set y [expr {$v1 + $opt(delta) * $sign >= 0 ? 1 : -1}]
        lappend states $v1
        lappend decisions $y
        set v1 [expr {$opt(p) * $v1 + $opt(ga1) * ($opt(drive) - $y)}]
    }
    lappend states $v1
    set fh [open $path w]
    for {set k 0} {$k < 20 * ($opt(clocks) + 1)} {incr k} {
        set n [expr {$k / 20}]
        set state [lindex $states $n]
        if {$opt(swap)} {
            set state [expr {-$state}]
        }
        set sign [lindex $opt(signs) [expr {$n % [llength $opt(signs)]}]]
        set shown [expr {$n - 1 - $opt(late)}]
        set decision [expr {$shown < 0 ? -1 : [lindex $decisions $shown]}]
        set level [expr {$decision > 0 ? $opt(vdd) : 0.0}]
        set flop [expr {$n == $opt(flop_miss) ? $opt(vdd) - $level : $level}]
        set values [list $opt(vdd) [expr {$sign > 0 ? $opt(vdd) : 0.0}] $level $flop \
            [expr {0.9 + $state * $fs / 2}] [expr {0.9 - $state * $fs / 2}] 1.3 0.5 0.9 \
            $opt(ccal) $opt(cs1)]
        set time [expr {$k / 5.12e6 / 20}]
        if {$k == $opt(garble)} {
            set fields {}
            foreach value $values {
                lappend fields [format %.12e $time] [format %.12e $value]
            }
            puts $fh [join [lreplace $fields 9 9 1.2.3]]
            continue
        }
        wrdata_line $fh $time $values
    }
    close $fh
    return $path
}

proc dither {} {
    return {1 -1 -1 1 1 -1 1 -1 -1 -1 1 1 -1 1 1 1 -1 -1 1 -1 1 1 -1 -1}
}

proc cal {path {constant 0.0055695}} {
    return [cal_figures $path 1 64 0.5 $constant]
}

proc write_logic {name lines} {
    set path [scratch_file $name]
    set fh [open $path w]
    puts $fh "module gleak_digital ();"
    foreach line $lines {
        puts $fh "    $line"
    }
    puts $fh "endmodule"
    close $fh
    return $path
}

proc test_input_at_the_capacitor_ratio {} {
    set f [cal [write_cal [scratch_file cal_ratio.dat] clocks 66 signs [dither]]]
    near [dict get $f cal_input_expected_fs] 0.0055621 1e-6 "expected input"
    near [dict get $f cal_input_fs] 0.005562 1e-9 "input"
    near [dict get $f cal_input_error_fs] 0.0 2e-7 "input error"
    near [dict get $f ccal_ff] 11.4242 1e-6 "Ccal"
    near [dict get $f cs1_pf] 1.0269512 1e-9 "Cs1"
    near [dict get $f flop_misses] 0 0 "flip-flop misses"
}

proc test_twice_the_input_is_caught {} {
    set f [cal [write_cal [scratch_file cal_double.dat] clocks 66 signs [dither] drive 0.011124]]
    near [dict get $f cal_input_error_fs] 0.005562 1e-6 "input error"
}

proc test_reversed_input_is_caught {} {
    set f [cal [write_cal [scratch_file cal_reversed.dat] clocks 66 signs [dither] drive -0.005562]]
    near [dict get $f cal_input_error_fs] -0.011124 1e-6 "input error"
}

proc test_half_the_capacitor_is_caught {} {
    set f [cal [write_cal [scratch_file cal_half.dat] clocks 66 signs [dither] ccal 5.7121e-15]]
    near [dict get $f cal_input_expected_fs] 0.002781 1e-6 "expected input"
    near [dict get $f cal_input_error_fs] 0.002781 1e-6 "input error"
}

proc test_input_let_through_moves_both_figures {} {
    set f [cal [write_cal [scratch_file cal_through.dat] clocks 66 signs [dither] drive 0.5]]
    near [dict get $f cal_input_fs] 0.5 1e-9 "input"
    if {abs([dict get $f ones1_density] - 0.75) > 0.05} {
        error "ones density [dict get $f ones1_density] with half of full scale at the input"
    }
}

# v1 read with its halves swapped flips the state change, not the decisions
proc test_swapped_v1_fails {} {
    set path [write_cal [scratch_file cal_swap.dat] clocks 66 signs [dither] swap 1]
    fails {cal $path} "loop fit gives a gain of -*" "v1 with its halves swapped"
}

proc test_leak_stays_small {} {
    set f [cal [write_cal [scratch_file cal_leak.dat] clocks 66 signs [dither] p 0.9975 ga1 0.496]]
    near [dict get $f cal_input_error_fs] 0.0 1e-6 "input error with a leak of 0.0025"
    near [dict get $f cal_leak_mu] 0.0025 1e-9 "leak"
    near [dict get $f cal_gain_ga1] 0.496 1e-9 "gain"
    if {abs([dict get $f cal_input_sum_fs] - 0.005562) < 1e-4} {
        error "the leak left the summed input at [dict get $f cal_input_sum_fs] FS, so the test has no leak"
    }
}

proc test_decisions_that_follow_the_dither {} {
    set f [cal [write_cal [scratch_file cal_follow.dat] clocks 66 signs {1 -1} delta 0.6]]
    near [dict get $f dither_agree_pct] 100 1e-9 "agreement"
    near [dict get $f ones1_density] 0.5 1e-9 "ones"
    near [dict get $f dither_density] 0.5 1e-9 "dither ones"
}

proc test_decisions_against_the_dither {} {
    set f [cal [write_cal [scratch_file cal_against.dat] clocks 66 signs {1 1 -1 -1} delta 0.0]]
    near [dict get $f dither_agree_pct] 50 1e-9 "agreement"
}

proc test_decisions_one_clock_late_fail {} {
    set path [write_cal [scratch_file cal_late.dat] clocks 66 signs {1 -1} delta 0.6 late 1]
    fails {cal $path} "loop fit gives a gain of -*" "decisions read one clock late"
}

proc test_flop_miss_is_counted {} {
    set f [cal [write_cal [scratch_file cal_miss.dat] clocks 66 signs [dither] flop_miss 5]]
    near [dict get $f flop_misses] 1 0 "flip-flop misses"
}

proc test_missing_record_fails {} {
    fails {cal [scratch_file none.dat]} "no data file*" "a missing file"
}

proc test_garbled_record_fails {} {
    set path [write_cal [scratch_file cal_garbled.dat] clocks 66 signs [dither] garble 300]
    fails {cal $path} "*not a number: 1.2.3" "a garbled number"
}

proc test_short_record_fails {} {
    set path [write_cal [scratch_file cal_short.dat] clocks 40 signs [dither]]
    fails {cal $path} "clock * is outside the data*" "a record shorter than the window"
}

proc test_old_record_fails {} {
    set path [scratch_file cal_old.dat]
    set fh [open $path w]
    wrdata_line $fh 0.0 {1.8 0.0 0.0 0.0}
    close $fh
    fails {cal $path} "*8 fields, expected 22" "a record without v1 and the capacitors"
}

proc test_missing_capacitor_fails {} {
    set path [write_cal [scratch_file cal_nocap.dat] clocks 66 signs [dither] ccal 0.0]
    fails {cal $path} "the CAL capacitor is 0* F" "a zero CAL capacitor"
}

proc test_constant_from_the_logic {} {
    set path [write_logic cal_logic.sv {
        "localparam int CAL_CLOCKS = 8192;"
        "// CAL_INPUT = 512 before the ratio was redrawn"
        "localparam int CAL_INPUT = 365;"
        "localparam int CAL_INPUT_MARGIN = 9;"
    }]
    near [cal_constant $path] 0.00556946 1e-8 "C0"
}

proc test_input_against_the_constant {} {
    set path [write_cal [scratch_file cal_constant.dat] clocks 66 signs [dither] drive 0.0060]
    set f [cal $path [cal_constant [write_logic cal_low.sv {"localparam int CAL_INPUT = 300;"}]]]
    near [dict get $f cal_constant_fs] 0.00457764 1e-8 "C0"
    near [dict get $f cal_constant_error_fs] 0.00142236 1e-6 "input less C0"
    set f [cal $path [cal_constant [write_logic cal_high.sv {"localparam int CAL_INPUT = 600;"}]]]
    near [dict get $f cal_constant_error_fs] -0.00315527 1e-6 "input less C0"
}

proc test_project_constant_is_read {} {
    set constant [cal_constant rtl/gleak_digital.sv]
    if {$constant < 0.003 || $constant > 0.009} {
        error "C0 of the RTL is $constant FS"
    }
}

proc test_missing_constant_fails {} {
    set path [write_logic cal_none.sv {"localparam int CAL_CLOCKS = 8192;" "// localparam int CAL_INPUT = 365;"}]
    fails {cal_constant $path} "CAL_INPUT is defined 0 times*" "a logic source without C0"
}

proc test_constant_given_twice_fails {} {
    set path [write_logic cal_twice.sv {"localparam int CAL_INPUT = 365;" "localparam int CAL_INPUT = 366;"}]
    fails {cal_constant $path} "CAL_INPUT is defined 2 times*" "C0 given twice"
}

proc test_garbled_constant_fails {} {
    set path [write_logic cal_garbled_logic.sv {"localparam int CAL_INPUT = 3x65;"}]
    fails {cal_constant $path} "CAL_INPUT is not an integer: 3x65" "a garbled C0"
}

proc test_missing_logic_fails {} {
    fails {cal_constant [scratch_file no_logic.sv]} "no logic source*" "a missing logic source"
}
