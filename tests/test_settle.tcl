source tests/helpers.tcl
source benches/lib/measure.tcl

proc exponential {tau sign} {
    set times {}; set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [expr {0.9 + $sign * 0.5 * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

# 0.5 V step, 10 mV band: ln(50) tau
proc test_rising_exponential {} {
    lassign [exponential 200e-9 1] times values
    near [measure::settle_time $times $values 0.01 1e-6] [expr {200e-9 * log(50)}] 10e-9 "settling"
}

proc test_falling_exponential {} {
    lassign [exponential 100e-9 -1] times values
    near [measure::settle_time $times $values 0.01 1e-6] [expr {100e-9 * log(50)}] 10e-9 "settling"
}

proc test_late_glitch_counts {} {
    lassign [exponential 100e-9 1] times values
    lset values 300 [expr {[lindex $values 300] + 0.05}]
    near [measure::settle_time $times $values 0.01 0.5e-6] 3.01e-6 1e-12 "settling after a glitch"
}

proc test_unsettled_fails {} {
    lassign [exponential 10e-6 1] times values
    fails {measure::settle_time $times $values 1e-6 1e-6} "never settled*" "a signal still moving"
}

proc test_worst_either_order {} {
    near [measure::worst {1.0 3.0 2.0}] 3.0 0 "worst"
    near [measure::worst {3.0 1.0 2.0}] 3.0 0 "worst"
    near [measure::worst {-2.0 -1.0}] -1.0 0 "worst"
    fails {measure::worst {}} "worst of no values" "an empty list"
}
