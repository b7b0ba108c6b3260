source tests/helpers.tcl
source model/offset_sigma.tcl

proc case_logs {args} {
    set logs {}
    foreach name $args {
        lappend logs tests/cases/offset1_$name.txt
    }
    return $logs
}

# statistics

proc test_statistics_known_list {} {
    lassign [offset_sigma::statistics {1e-3 2e-3 3e-3 4e-3 5e-3}] mean sigma
    near $mean 3e-3 1e-12 "mean of 1 to 5 mV"
    near $sigma [expr {sqrt(2.5) * 1e-3}] 1e-12 "sample sigma of 1 to 5 mV"
}

proc test_statistics_negative_list {} {
    lassign [offset_sigma::statistics {-4e-3 2e-3 -7e-3}] mean sigma
    near $mean -3e-3 1e-12 "mean of -4, 2 and -7 mV"
    near $sigma [expr {sqrt(21.0) * 1e-3}] 1e-12 "sample sigma of -4, 2 and -7 mV"
}

proc test_statistics_too_few {} {
    fails {offset_sigma::statistics {1e-3}} "*two or more*" "a single sample"
    fails {offset_sigma::statistics {1e-3 nan}} "*not a number*" "a nan sample"
}

# offset from the two states: gain 200 over the step, so v1 / A adds 0.01 mV

proc test_offset_states {} {
    lassign [offset_sigma::offset [offset_sigma::read_log tests/cases/offset1_plus1mv.txt]] value gain
    near $gain 200 1e-6 "chord gain"
    near $value 1e-3 1e-9 "offset with v1 / A added"
}

proc test_offset_negative {} {
    lassign [offset_sigma::offset [offset_sigma::read_log tests/cases/offset1_minus1mv.txt]] value gain
    near $value -1e-3 1e-9 "negative offset"
}

proc test_offset_dead_state {} {
    fails {offset_sigma::offset [offset_sigma::read_log tests/cases/offset1_dead.txt]} "chord gain of*" "a chord gain of 4"
}

proc test_offset_wrong_states {} {
    set states [offset_sigma::read_log tests/cases/offset1_plus1mv.txt]
    fails {offset_sigma::offset [dict replace $states vo_release 0.45]} "output common mode*" "a collapsed common mode"
    fails {offset_sigma::offset [dict replace $states v1_release 0.3 v1_step 0.1]} "v1 of*" "v1 away from zero at the release"
    fails {offset_sigma::offset [dict replace $states v1_step 0.202]} "the dac step moved*" "a step of the wrong sign"
    fails {offset_sigma::offset [dict replace $states vs_step 0.00099]} "*unchanged" "a step with no summing-node change"
}

# a set of logs: +1, +3 and -1 mV, in two orders

proc test_summary_known_set {} {
    foreach order [list [case_logs plus1mv plus3mv minus1mv] [case_logs minus1mv plus3mv plus1mv]] {
        set result [offset_sigma::summarise $order]
        near [dict get $result mean] 1e-3 1e-9 "mean of +1, +3 and -1 mV"
        near [dict get $result sigma] 2e-3 1e-9 "sigma of +1, +3 and -1 mV"
        near [dict get $result samples] 3 0 "sample count"
    }
}

# broken logs

proc test_log_garbled {} {
    fails {offset_sigma::summarise [case_logs plus1mv nan]} "*vs_step is not a number*" "a nan figure"
}

proc test_log_missing_figure {} {
    fails {offset_sigma::summarise [case_logs plus1mv missing]} "*prints vs_step 0 times*" "a log without vs_step"
}

proc test_log_failed_measure {} {
    fails {offset_sigma::read_log tests/cases/offset1_failed_measure.txt} "*Error: measure*" "a failed measure"
}

proc test_log_transient_op {} {
    fails {offset_sigma::read_log tests/cases/offset1_optran.txt} "*Transient op started*" "a fallback operating point"
}

proc test_log_absent {} {
    fails {offset_sigma::summarise [case_logs plus1mv absent]} "*no log*" "a missing log"
}

proc test_log_twice {} {
    set path [scratch_file offset1_twice.log]
    set fh [open tests/cases/offset1_plus1mv.txt r]
    set text [read $fh]
    close $fh
    set fh [open $path w]
    puts $fh "$text\nvs_step = 2e-3"
    close $fh
    fails {offset_sigma::read_log $path} "*prints vs_step 2 times*" "a figure printed twice"
}

# sample headers

proc test_sample_header {} {
    set fh [open tests/cases/offset1_header.spice r]
    set text [read $fh]
    close $fh
    set header [offset_sigma::sample_header $text 7]
    if {![regexp -line {^\.param MC_MM_SWITCH=1$} $header] || [regexp {MC_MM_SWITCH=0} $header]} {
        error "mismatch not switched on"
    }
    if {![regexp -line {^\.option seed=7$} $header] || [regexp {seed=1\y} $header]} {
        error "seed 7 not set"
    }
    near [llength [split $header "\n"]] [llength [split $text "\n"]] 0 "header lines"
}

proc test_sample_header_broken {} {
    set fh [open tests/cases/offset1_header.spice r]
    set text [read $fh]
    close $fh
    fails {offset_sigma::sample_header [regsub -line {^\.option seed.*$} $text ""] 3} "*seed option 0 times*" "a header without a seed"
    fails {offset_sigma::sample_header "$text\n.option seed=5" 3} "*seed option 2 times*" "a header with two seeds"
    fails {offset_sigma::sample_header [regsub -line {^\.param MC_MM_SWITCH.*$} $text ""] 3} "*MC_MM_SWITCH 0 times*" "a header without the mismatch switch"
    fails {offset_sigma::sample_header $text 0} "*positive integer*" "seed 0"
}

# the bench without its corner

proc test_measure_without_header {} {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    try {
        fails {offset_sigma::measure [scratch_file offset_none] 3} "SIGNOFF_HEADER is not set" "a run without a header"
    } finally {
        array set env $saved
    }
}
