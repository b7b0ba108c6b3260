source tests/helpers.tcl
source benches/startup.tcl

# first-order settling of each signal from its own start, with its own time constant
proc write_startup {path taus} {
    set finals {0.75 1.0 1.0 0.8 0.9 0.9}
    set starts {0.0 0.0 1.8 1.8 0.0 1.8}
    set ten [expr {1.0 / 5.12e6 + 1e-9}]
    set fh [open $path w]
    for {set k 0} {$k < 20 * 40} {incr k} {
        set t [expr {$k / 5.12e6 / 20}]
        set values [list 1.8]
        foreach final $finals start $starts tau $taus {
            set value [expr {$t < $ten ? $start : $final + ($start - $final) * exp(-($t - $ten) / $tau)}]
            lappend values $value
        }
        # both halves of each output pair carry the same common mode
        lassign $values supply vbn vbnc vbp vbpc cm1 cm2
        set values [list $supply $vbn $vbnc $vbp $vbpc [expr {$cm1 + 0.1}] [expr {$cm1 - 0.1}] [expr {$cm2 - 0.2}] [expr {$cm2 + 0.2}]]
        wrdata_line $fh $t $values
    }
    close $fh
    return $path
}

proc startup {path} {
    return [startup_figures $path [expr {1.0 / 5.12e6 + 1e-9}] 0.01 2e-6]
}

# a 0.9 V start and a 10 mV band: ln(90) tau, to the next sample in phi1
proc test_slowest_signal_sets_the_figure {} {
    set f [startup [write_startup [scratch_file startup1.dat] {100e-9 100e-9 100e-9 100e-9 600e-9 100e-9}]]
    near [dict get $f settle_us] [expr {0.6 * log(90)}] 0.2 "settling"
    near [dict get $f settle_cm1_us] [expr {0.6 * log(90)}] 0.2 "stage-1 common mode"
    set f [startup [write_startup [scratch_file startup2.dat] {100e-9 100e-9 100e-9 100e-9 100e-9 600e-9}]]
    near [dict get $f settle_us] [expr {0.6 * log(90)}] 0.2 "settling"
    near [dict get $f settle_cm1_us] [expr {0.1 * log(90)}] 0.2 "stage-1 common mode"
}

proc test_bias_counts {} {
    set f [startup [write_startup [scratch_file startup3.dat] {100e-9 100e-9 400e-9 100e-9 100e-9 100e-9}]]
    near [dict get $f settle_us] [expr {0.4 * log(100)}] 0.2 "settling"
}

proc test_unsettled_output_fails {} {
    fails {startup [write_startup [scratch_file startup4.dat] {100e-9 100e-9 100e-9 100e-9 20e-6 100e-9}]} "never settled*" "a common mode still moving"
}
