source tests/helpers.tcl
source doc/datasheet.tcl
source doc/record.tcl

# the trimmed record of tests/cases, copied so that a test can damage one file
proc case_paths {{damage {}}} {
    set folder [scratch_file datasheet_record]
    file delete -force $folder
    file copy tests/cases/datasheet_record $folder
    if {$damage ne ""} {
        {*}$damage $folder
    }
    return [dict create record $folder config tests/cases/datasheet.toml \
        pending tests/cases/datasheet_pending readme README.md logic doc/logic.rst \
        rtl rtl/gleak_digital.sv plots doc/plots name gleak]
}

proc append_line {file line folder} {
    set fh [open [file join $folder $file] a]
    puts $fh $line
    close $fh
}

proc replace_text {file from to folder} {
    set path [file join $folder $file]
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    set fh [open $path w]
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
}

proc spec {min max} {
    return [dict create min $min max $max]
}

proc row_of {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc case_rows {} {
    set paths [case_paths]
    set config [datasheet::read_config [dict get $paths config]]
    set table [datasheet::read_table [file join [dict get $paths record] table.md]]
    set values [datasheet::read_values [file join [dict get $paths record] values.csv]]
    set pending [datasheet::read_pending [dict get $paths pending]]
    return [datasheet::rows $config $table $values $pending gleak]
}

proc test_margin_of_each_bound {} {
    near [datasheet::margin [spec 42 {}] 43.5] 1.5 1e-12 "margin above a lower limit"
    near [datasheet::margin [spec 42 {}] 40.0] -2.0 1e-12 "margin below a lower limit"
    near [datasheet::margin [spec {} 85] 55.0] 30.0 1e-12 "margin under an upper limit"
    near [datasheet::margin [spec {} 85] 90.0] -5.0 1e-12 "margin over an upper limit"
    near [datasheet::margin [spec -25 25] -15.0] 10.0 1e-12 "margin near the lower of two limits"
    near [datasheet::margin [spec -25 25] 18.0] 7.0 1e-12 "margin near the upper of two limits"
    near [datasheet::margin [spec -25 25] 27.0] -2.0 1e-12 "margin past the upper of two limits"
}

proc test_worst_in_either_order {} {
    near [datasheet::worst [spec 42 {}] {49.3 43.3 47.0}] 43.3 0 "lowest gain, low in the middle"
    near [datasheet::worst [spec 42 {}] {43.3 49.3}] 43.3 0 "lowest gain, low first"
    near [datasheet::worst [spec 42 {}] {49.3 43.3}] 43.3 0 "lowest gain, low last"
    near [datasheet::worst [spec {} 85] {55.0 44.0}] 55.0 0 "longest settling, long first"
    near [datasheet::worst [spec {} 85] {44.0 55.0}] 55.0 0 "longest settling, long last"
    near [datasheet::worst [spec -25 25] {-15.0 18.0}] 18.0 0 "common mode, nearer the upper limit"
    near [datasheet::worst [spec -25 25] {-20.0 18.0}] -20.0 0 "common mode, nearer the lower limit"
}

proc test_rows_of_the_record {} {
    set rows [case_rows]
    set gain [row_of $rows ota1_gain]
    near [dict get $gain margin] 1.32 1e-9 "ota1_gain margin"
    foreach {key expected} {source {extracted layout} corners {tt, ss, ss_cold, ff} status met own 0} {
        if {[dict get $gain $key] ne $expected} {
            error "ota1_gain $key is '[dict get $gain $key]', expected '$expected'"
        }
    }

    set current [row_of $rows supply_current]
    near [dict get $current margin] 411 1e-9 "supply_current margin"
    if {[dict get $current corners] ne "tt; vin -0.5, 0.0, 0.5" || [dict get $current source] ne "schematic"} {
        error "supply_current reads '[dict get $current corners]' from '[dict get $current source]'"
    }

    set offset [row_of $rows ota1_offset]
    near [dict get $offset margin] -11.0 1e-9 "ota1_offset margin"
    if {[dict get $offset status] ne "missed" || [dict get $offset reason] ne "best figure 14.0 mV against 3 mV"} {
        error "ota1_offset is '[dict get $offset status]' with reason '[dict get $offset reason]'"
    }
    if {![dict get $offset own]} {
        error "ota1_offset is taken as a row of the specification"
    }

    near [dict get [row_of $rows comp_offset_mismatch] margin] 0.0114 1e-9 "comp_offset_mismatch margin"

    set sndr [row_of $rows sndr]
    if {[dict get $sndr source] ne "model" || [dict get $sndr reason] ne "the cal bench on the model is not built yet"} {
        error "sndr comes from '[dict get $sndr source]' with reason '[dict get $sndr reason]'"
    }
    set logic [row_of $rows logic_bench]
    if {[dict get $logic source] ne "model and RTL" || [dict get $logic reason] ne "logic_bench comes with the logic bench"} {
        error "logic_bench comes from '[dict get $logic source]' with reason '[dict get $logic reason]'"
    }
}

proc test_whole_datasheet {} {
    set text [datasheet::build [case_paths]]
    foreach expected {
        "gleak datasheet"
        "   * - Stage-1 OTA DC gain\n     - at least 42 dB\n     - 43.319 dB at ss\n     - 1.32 dB"
        "     - -11 mV\n     - ff; 30 samples\n     - extracted layout\n     - missed\n     - e3c599c"
        "   * - 8215\n     - high\n     - low\n     - low\n     - low\n     - high"
        "   * - dout\n     - out\n     - 20"
        "   * - VREFP, VREFN\n     - in\n     - 1.3 V, 0.5 V"
        "run of commit e3c599c, ``signoff run signoff/gleak.toml``"
        "The cells simulated from their layout are gleak_integ1,"
    } {
        if {[string first $expected $text] < 0} {
            error "the datasheet lacks '$expected'"
        }
    }
}

proc test_missing_record_file_fails {} {
    foreach {file pattern} {values.csv "no values file*" table.md "no table*" run.txt "no run file*"} {
        set paths [case_paths]
        file delete [file join [dict get $paths record] $file]
        fails {datasheet::build $paths} $pattern "a record without $file"
    }
}

proc test_garbled_values_fail {} {
    fails {datasheet::build [case_paths {append_line values.csv {ota1_gain,tt,4.3.1,dB,configured}}]} \
        "*value '4.3.1' is not a number" "a garbled number"
    fails {datasheet::build [case_paths {append_line values.csv {ota1_gain,tt,43.1,dB}}]} \
        "*4 fields, expected 5" "a short line"
    fails {datasheet::build [case_paths {append_line values.csv {ota1_offset,"ff, 3sigma,13.0,mV,configured}}]} \
        "*unterminated quote" "an open quote"
    fails {datasheet::build [case_paths {append_line values.csv {ota1_gain,tt,43.1,dB,guessed}}]} \
        "*unknown netlist 'guessed'" "an unknown netlist"
}

# a value that the table does not show means that the two files are not of one run
proc test_values_and_table_disagree {} {
    fails {datasheet::build [case_paths {append_line values.csv {ota1_gain,tt,41.0,dB,configured}}]} \
        "row ota1_gain: worst 41 in values.csv, 43.319 in the table" "a worse value than the table's"
    fails {datasheet::build [case_paths {replace_text table.md "| 14.014 | missed |" "| 14.014 | met |"}]} \
        "row ota1_offset: margin -11 and status 'met' disagree" "a missed row marked met"
}

proc test_record_of_another_configuration_fails {} {
    fails {datasheet::build [case_paths {replace_text table.md "| Stage-1 OTA DC gain |" "| Stage-1 OTA gain |"}]} \
        "row ota1_gain: the record reads*" "a renamed row"
    fails {datasheet::build [case_paths {replace_text table.md "| at least 42 |" "| at least 40 |"}]} \
        "row ota1_gain: the record's limit*" "a changed limit"
    fails {datasheet::build [case_paths {replace_text table.md "| Active supply current, typical, 27 C | at most 800 | 389.1 | uA | tt vin=0.5 | 388.75 | 389.1 | met on the schematic |\n" ""}]} \
        "the record has 5 rows and the configuration 6*" "a dropped row"
}

proc test_garbled_run_file_fails {} {
    fails {datasheet::build [case_paths {replace_text run.txt "commit: e3c599cbf6116c9f2d0b6b4395af38e10f802b63" "commit: e3c599c"}]} \
        "*is not a full hash" "a short commit"
}

# a fake run folder whose report lists README.md with the given digest
proc fake_run {digest} {
    set run [scratch_file record_run]
    file delete -force $run
    file mkdir [file join $run spec]
    foreach file {values.csv table.md} {
        file copy [file join tests cases datasheet_record $file] [file join $run spec $file]
    }
    set fh [open [file join $run report.json] w]
    puts $fh "{\"name\": \"gleak\", \"verdict\": \"OPEN\", \"inputs\": {\"README.md\": \"$digest\", \"build/x.spice\": \"00\"}}"
    close $fh
    return $run
}

proc test_record_names_the_commit_of_its_inputs {} {
    set head [record::git rev-parse HEAD]
    set digest [sha2::sha256 -hex [record::committed_bytes HEAD README.md]]
    set out [scratch_file record_out]
    file delete -force $out
    record::make [fake_run $digest] HEAD $out
    set run [datasheet::read_run [file join $out run.txt]]
    if {[dict get $run commit] ne $head || [dict get $run verdict] ne "SIGNOFF OPEN"} {
        error "run.txt names [dict get $run commit] with [dict get $run verdict]"
    }
    if {[dict get $run inputs] ne "1 tracked files equal to that commit, 1 built files not compared"} {
        error "run.txt reads '[dict get $run inputs]'"
    }
}

proc test_record_of_other_files_fails {} {
    set digest [sha2::sha256 -hex "not the README"]
    fails {record::make [fake_run $digest] HEAD [scratch_file record_bad]} \
        "inputs of the run differ from commit *: README.md" "a run of other files"
    set run [fake_run $digest]
    file delete [file join $run report.json]
    fails {record::make $run HEAD [scratch_file record_bad]} "no report *" "a run without its report"
}

proc test_plots_name_their_run {} {
    set plots [scratch_file datasheet_plots]
    file delete -force $plots
    file mkdir $plots
    close [open [file join $plots sndr.png] w]
    fails {datasheet::plot_lines $plots} "no run file *" "plots without their run file"

    set fh [open [file join $plots run.txt] w]
    puts $fh "commit: e3c599cbf6116c9f2d0b6b4395af38e10f802b63\ndate: 2026-12-21 10:27 UTC"
    puts $fh "command: make plots CAL_RECORDS=build/cal/ss\ntree: clean\ngenerated: by make plots"
    close $fh
    set text [join [datasheet::plot_lines $plots] \n]
    foreach expected {
        ".. figure:: plots/sndr.png"
        "SNDR of the model against input amplitude, from make plots CAL_RECORDS=build/cal/ss on commit e3c599c (2026-12-21 10:27 UTC)."
        "The model plots (spectrum, k_trace) are not made yet"
    } {
        if {[string first $expected $text] < 0} {
            error "the plot section lacks '$expected'"
        }
    }
}

proc test_library_layout_draws_every_cell {} {
    set path [scratch_file datasheet_library.toml]
    set fh [open $path w]
    puts $fh "\[library\]\ncells = \[\"gleak_integ1\", \"gleak_comp\", \"gleak_bias\"\]"
    puts $fh "layout = \"build/layout/{cell}.gds\"\n\n\[\[cell\]\]\nname = \"gleak_comp\"\nlayout = \"\""
    puts $fh "\n\[\[cell\]\]\nname = \"sky130_fd_sc_hd__dfxtp_1\"\nlayout = \"kit.mag\""
    close $fh
    set drawn [dict get [datasheet::read_config $path] drawn]
    if {$drawn ne {gleak_integ1 gleak_bias sky130_fd_sc_hd__dfxtp_1}} {
        error "drawn cells read as '$drawn'"
    }
}
