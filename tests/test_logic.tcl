source tests/helpers.tcl
source tb/logic.tcl

# a vvp log as the testbench writes it, with lines replaced or dropped by pattern
proc write_log {name args} {
    array set opt {mu 0.004 seed 3 k_fs 3.692627e-03 offset_lsb 2 landed 1 failures 0 unknowns 0 drop {} extra {}}
    array set opt $args
    set lines [list \
        "gleak_model: a1 0.50000 ga1 0.50000 leak1 0.004 to 0.004 offset1 0.0000 cal_input 0.0056" \
        "mu = $opt(mu)" "seed = $opt(seed)" "bypass = 0" "idle_clocks = 1906" "cal_clocks = 8192" \
        "k_lsb = 242" "k_fs = $opt(k_fs)" "offset_lsb = $opt(offset_lsb)" "offset_expected_fs = 3.05e-05" \
        "landed = $opt(landed)" \
        "sequence_failures = $opt(failures)" "reset_unknowns = $opt(unknowns)" {*}$opt(extra) \
        "end of run" {tb/logic_tb.sv:255: $finish called at 1925776320 (1ps)}]
    set kept {}
    foreach line $lines {
        if {$opt(drop) eq "" || ![string match $opt(drop) $line]} {
            lappend kept $line
        }
    }
    set path [scratch_file $name]
    set fh [open $path w]
    puts $fh [join $kept \n]
    close $fh
    return $path
}

proc run {mu landed {failures 0} {unknowns 0}} {
    return [dict create mu $mu landed $landed sequence_failures $failures reset_unknowns $unknowns]
}

proc test_log_fields {} {
    set run [logic::read_log [write_log good.log k_fs -1.25e-3 failures 2 unknowns 5]]
    near [dict get $run k_fs] -1.25e-3 1e-9 k_fs
    near [dict get $run mu] 0.004 1e-12 mu
    near [dict get $run sequence_failures] 2 0 sequence_failures
    near [dict get $run reset_unknowns] 5 0 reset_unknowns
    near [dict get $run cal_clocks] 8192 0 cal_clocks
    set run [logic::read_log [write_log offset.log offset_lsb -37]]
    near [dict get $run offset_lsb] -37 0 offset_lsb
    near [dict get $run offset_expected_fs] 3.05e-5 1e-12 offset_expected_fs
    fails {logic::read_log [write_log offset_fraction.log offset_lsb 2.5]} "*offset_lsb is not an integer" \
        "a fractional offset word"
}

proc test_missing_log_fails {} {
    fails {logic::read_log [scratch_file no_such.log]} "no log*" "a missing log"
}

proc test_unfinished_run_fails {} {
    fails {logic::read_log [write_log short.log drop "end of run"]} "*did not finish" "a log without its end"
}

proc test_missing_field_fails {} {
    fails {logic::read_log [write_log nofield.log drop "reset_unknowns = *"]} "*0 lines of reset_unknowns" \
        "a log without reset_unknowns"
}

proc test_garbled_number_fails {} {
    fails {logic::read_log [write_log garbled.log k_fs 1.2.3]} "*k_fs is '1.2.3'" "a garbled k_fs"
    fails {logic::read_log [write_log fraction.log failures 0.5]} "*sequence_failures is not an integer" \
        "a fractional failure count"
}

proc test_repeated_field_fails {} {
    fails {logic::read_log [write_log twice.log extra {"landed = 0"}]} "*2 lines of landed" "a repeated field"
}

proc test_simulator_error_fails {} {
    fails {logic::read_log [write_log vvp.log extra {"VVP ERROR: %load/v error"}]} "*VVP ERROR*" \
        "a log with a simulator error"
    fails {logic::read_log [write_log fatal.log extra {"FATAL: tb/logic_tb.sv:200: plusarg mu missing"}]} \
        "*FATAL*" "a log with a fatal message"
}

proc test_shares_per_leak {} {
    set runs [list [run 0.02 1] [run 5e-4 1] [run 0.02 0] [run 5e-4 1] [run 0.02 1] [run 0.02 1]]
    set shares [logic::shares $runs]
    near [dict get $shares 0.02] 0.75 1e-12 "share at 0.02"
    near [dict get $shares 5e-4] 1.0 1e-12 "share at 5e-4"
}

# a low share counts once, whichever leak has it
proc test_low_share_fails_in_either_order {} {
    set low_first [dict create 5e-4 0.7 0.02 0.9]
    set low_last [dict create 5e-4 0.9 0.02 0.7]
    set runs [list [run 5e-4 1 2] [run 0.02 1 1]]
    near [logic::failures $runs $low_first 0.8] 4 0 "failures, low share first"
    near [logic::failures $runs $low_last 0.8] 4 0 "failures, low share last"
    near [logic::failures $runs [dict create 5e-4 0.8 0.02 1.0] 0.8] 3 0 "failures at the bound"
}

proc test_unknowns_add_up {} {
    near [logic::unknowns [list [run 5e-4 1 0 3] [run 0.02 1 0 0] [run 0.02 1 0 37]]] 40 0 unknowns
}

proc test_params_set_both_leaks {} {
    set path [scratch_file case.params]
    logic::write_params tests/cases/model_ideal.params $path 2e-2
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp -line {^leak1 2e-2$} $text] || ![regexp -line {^leak1_edge 2e-2$} $text]} {
        error "leak lines not set: $text"
    }
    if {![regexp -line {^cal_input 0.0056$} $text]} {
        error "cal_input lost"
    }
}

proc test_params_without_edge_leak_fail {} {
    set base [scratch_file partial.params]
    set fh [open $base w]
    puts $fh "a1 0.5\nleak1 0"
    close $fh
    fails {logic::write_params $base [scratch_file out.params] 1e-3} "*not found once each" \
        "a base file without leak1_edge"
}
