source tests/helpers.tcl
source benches/cal_dither.tcl

# dither signs and the decisions that the flip-flop shows one clock later
proc write_dither {path signs decisions} {
    set fh [open $path w]
    set clocks [expr {[llength $signs] + 1}]
    for {set k 0} {$k < 20 * $clocks} {incr k} {
        set n [expr {$k / 20}]
        set t [expr {$k / 5.12e6 / 20}]
        set sign [lindex $signs [expr {min($n, [llength $signs] - 1)}]]
        set decision [expr {$n == 0 ? -1 : [lindex $decisions [expr {$n - 1}]]}]
        set level [expr {$decision > 0 ? 1.8 : 0.0}]
        puts $fh [format "%.12e 1.8 %.12e %.1f %.12e %.1f %.12e %.1f" $t $t [expr {$sign > 0 ? 1.8 : 0.0}] $t $level $t $level]
    }
    close $fh
    return $path
}

proc test_decisions_that_follow_the_dither {} {
    set signs {1 -1 -1 1 1 -1 1 -1}
    set f [dither_figures [write_dither [scratch_file dither1.dat] $signs $signs] 0 8]
    near [dict get $f dither_agree_pct] 100 1e-9 "agreement"
    near [dict get $f ones1_density] 0.5 1e-9 "ones"
}

proc test_decisions_against_the_dither {} {
    set signs {1 -1 -1 1 1 -1 1 -1}
    set decisions {1 1 -1 -1 1 1 -1 -1}
    set f [dither_figures [write_dither [scratch_file dither2.dat] $signs $decisions] 0 8]
    near [dict get $f dither_agree_pct] 50 1e-9 "agreement"
}

proc test_one_clock_late_is_wrong {} {
    set signs {1 -1 1 -1 1 -1 1 -1}
    set late {-1 1 -1 1 -1 1 -1 1}
    set f [dither_figures [write_dither [scratch_file dither3.dat] $signs $late] 0 8]
    near [dict get $f dither_agree_pct] 0 1e-9 "agreement"
}

proc test_missing_record_fails {} {
    fails {dither_figures [scratch_file none.dat] 0 8} "no data file*" "a missing file"
}
