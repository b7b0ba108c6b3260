source tests/helpers.tcl
source benches/lib/model_run.tcl

proc write_text {name text} {
    set path [scratch_file $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc test_figure_from_log {} {
    set path [write_text figure.log "idd_ua = 3.0e+02\nother = 1\nidd_ua = 3.891046e+02\n"]
    near [model_run::figure $path idd_ua] 389.1046 1e-9 "last idd_ua"
    fails {model_run::figure $path k} "*prints no k" "a missing figure"
    set path [write_text figure_bad.log "idd_ua = nan\n"]
    fails {model_run::figure $path idd_ua} "*not a number*" "a figure that is not a number"
}

proc test_printed_lines {} {
    set figures [model_run::printed "gleak_model: a1 0.5\nk = 0.0037231\ncal_clocks = 8192\n"]
    near [dict get $figures k] 0.0037231 0 "k"
    near [dict get $figures cal_clocks] 8192 0 "cal_clocks"
    fails {model_run::printed "k = 0.00x"} "*not a number*" "a garbled printed value"
    fails {model_run::printed "k = -nan"} "*not a number*" "a printed nan"
}

proc test_unknown_bench_fails {} {
    fails {model_run::vvp . [scratch_file ""] nosuch {}} "no Icarus bench*" "an unknown Icarus bench"
}

proc test_deck_drops_supplied_cells {} {
    global env
    set template [write_text template.sp "deck title\n.include spice/gleak_mod.spice\n.include build/kit/sky130_fd_sc_hd__dfxtp_1.spice\nxff clk y 0 0 vd vd q sky130_fd_sc_hd__dfxtp_1\n.control\nrun\n.endc\n.end\n"]
    set env(SIGNOFF_HEADER) [write_text header.spice "* header\n"]
    set folder [file dirname $template]

    set env(SIGNOFF_NETLIST) [write_text with_flop.spice ".subckt gleak_comp a b\n.ends\n.SUBCKT sky130_fd_sc_hd__dfxtp_1 CLK D\n.ends\n"]
    set text [read_text [model_run::spice_deck /root $template $folder]]
    if {[string first "dfxtp_1.spice" $text] >= 0} {
        error "the kit copy of a supplied flip-flop is still included"
    }
    if {[string first ".include /root/spice/gleak_mod.spice" $text] < 0} {
        error "the template's own gleak_mod include was dropped"
    }

    set env(SIGNOFF_NETLIST) [write_text without_flop.spice ".subckt gleak_comp a b\n.ends\n"]
    set text [read_text [model_run::spice_deck /root $template $folder]]
    if {[string first ".include /root/build/kit/sky130_fd_sc_hd__dfxtp_1.spice" $text] < 0} {
        error "the kit flip-flop is missing when the netlist does not supply it"
    }
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
}
