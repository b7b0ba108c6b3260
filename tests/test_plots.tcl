source tests/helpers.tcl
source doc/plots.tcl

# a sine at a whole bin with seeded uniform noise of the given rms, as dout integers (LSB 2^-16)
proc tone {amplitude bin rms {count 65536}} {
    expr {srand(7)}
    set spread [expr {$rms * sqrt(12)}]
    set step [expr {2 * acos(-1) * $bin / $count}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {round(65536 * ($amplitude * sin($step * $n) + $spread * (rand() - 0.5)))}]
    }
    return $samples
}

proc write_dout {name amplitude bin rms} {
    return [write_lines $name [tone $amplitude $bin $rms]]
}

proc write_lines {name lines} {
    set path [scratch_file $name]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

proc peak {rows} {
    set best [lindex $rows 1]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] > [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# 10 kHz is bin 128 of 2^16 at 5.12 MHz
proc test_spectrum_of_a_known_tone {} {
    set rows [plots::spectrum [plots::read_record [write_dout tone.txt 0.5 128 0] dout]]
    if {[llength $rows] != 32769} {
        error "[llength $rows] bins, expected 32769"
    }
    lassign [peak $rows] frequency level
    near $frequency 10000 1e-6 "tone frequency"
    near $level -6.02 0.02 "tone level"

    set rows [plots::spectrum [tone 0.25 40 0 4096]]
    lassign [peak $rows] frequency level
    near $frequency 50000 1e-6 "second tone frequency"
    near $level -12.04 0.02 "second tone level"
}

# noise of rms 0.01 FS spread evenly to fs/2 puts 1e-4 (505 / 32768) FS^2 in the
# 505 noise bins of the band, against 0.125 of a 0.5 FS tone: 49.07 dB. The cal bench's
# measure takes the tone at bin 127 (9.92 kHz).
proc test_sndr_of_a_known_tone {} {
    set result [plots::sndr [plots::read_record [write_dout noisy.txt 0.5 127 0.01] dout]]
    near [dict get $result sndr_db] 49.07 0.5 "SNDR"
    near [dict get $result amplitude_dbfs] -6.02 0.05 "amplitude"
    near [dict get $result frequency] 9921.875 1e-6 "frequency"
}

proc test_sndr_is_the_benchs {} {
    set samples [tone 0.5 127 0.01]
    set scaled [lmap sample $samples {expr {$sample / 65536.0}}]
    near [dict get [plots::sndr $samples] sndr_db] [spectrum::sndr $scaled 127 512] 1e-9 \
        "the plot's SNDR against the cal bench's"
}

proc test_sweep_sorted_by_amplitude {} {
    set low [write_dout sweep_low.txt 0.125 127 0.01]
    set high [write_dout sweep_high.txt 0.5 127 0.01]
    set out [scratch_file sweep.dat]
    plots::main [list sndr $out $high $low]
    set fh [open $out]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] != 3 || [lindex $lines 0] ne "# amplitude_dbfs sndr_db"} {
        error "sweep file reads '[join $lines |]'"
    }
    near [lindex $lines 1 0] -18.06 0.05 "first amplitude"
    near [lindex $lines 1 1] 37.03 0.5 "SNDR 12 dB lower"
    near [lindex $lines 2 0] -6.02 0.05 "second amplitude"
    near [lindex $lines 2 1] 49.07 0.5 "SNDR at the second amplitude"
}

proc test_k_trace {} {
    set rows [plots::k_trace [plots::read_record [write_lines k.txt {0 16 262 -3}] k]]
    near [lindex $rows 2 0] 2 0 "clock of the third k"
    near [lindex $rows 2 1] [expr {262 / 65536.0}] 1e-15 "third k"
    near [lindex $rows 3 1] [expr {-3 / 65536.0}] 1e-15 "negative k"
}

proc test_bad_records_fail {} {
    fails {plots::read_record [scratch_file no_record.txt] dout} "no record*" "a missing record"
    fails {plots::read_record [write_lines short.txt {1 2 3}] dout} "*3 lines, expected 65536" "a short record"
    fails {plots::read_record [write_lines real_k.txt {0 0.004 1}] k} "*'0.004' is not an integer" "a k in FS"
    fails {plots::read_record [write_lines wide_k.txt {0 2048}] k} "*2048 is outside -2048 to 2047" "a k out of range"
    fails {plots::read_record [write_lines empty_k.txt {}] k} "*: empty" "an empty trace"
    set path [write_dout garbled.txt 0.5 128 0]
    set fh [open $path a]
    puts $fh "12x"
    close $fh
    fails {plots::read_record $path dout} "*line 65537: '12x' is not an integer" "a garbled line"
}

proc test_tone_off_its_bin {} {
    set value [dict get [plots::sndr [tone 0.5 31 0.01]] sndr_db]
    if {$value > 0} {
        error "a tone away from the bench's bin still gave $value dB"
    }
    fails {plots::sndr [tone 0.5 127 0.01 512]} "*do not fit a record of 512" "a record too short for the band"
}

proc is_png {path} {
    if {![file exists $path]} {
        error "no picture $path"
    }
    set fh [open $path rb]
    set head [read $fh 8]
    close $fh
    if {$head ne "\x89PNG\r\n\x1a\n" || [file size $path] < 2000} {
        error "$path is not a PNG picture"
    }
}

# the gnuplot scripts on synthetic data; a machine without gnuplot fails here
proc test_gnuplot_scripts {} {
    set spectrum [scratch_file spectrum.dat]
    set trace [scratch_file k_trace.dat]
    set sweep [scratch_file sweep_plot.dat]
    plots::write_rows $spectrum "frequency_hz dbfs" [plots::spectrum [tone 0.5 8 0.001 4096]]
    plots::write_rows $trace "clock k_fs" [plots::k_trace {0 64 96 80 88 84}]
    plots::write_rows $sweep "amplitude_dbfs sndr_db" {{-40 24} {-20 44} {-6 58}}
    foreach {script settings output} [list \
            spectrum "before='$spectrum'; after='$spectrum'" spectrum.png \
            sndr "data='$sweep'" sndr.png \
            k_trace "data='$trace'" k_trace.png] {
        set picture [scratch_file $output]
        file delete $picture
        exec gnuplot -e "$settings; output='$picture'" doc/plots/$script.gp 2>@1
        is_png $picture
    }
}
