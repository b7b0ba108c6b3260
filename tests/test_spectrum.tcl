source tests/helpers.tcl
source benches/lib/spectrum.tcl

# tone of amplitude 0.5 at bin 31 of 4096, with uniform noise of variance u^2/3
proc tone_record {amplitude bin noise {count 4096}} {
    expr {srand(7)}
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $count} {incr n} {
        set uniform [expr {2.0 * rand() - 1.0}]
        lappend samples [expr {$amplitude * sin(2 * $pi * $bin * $n / $count) + $noise * $uniform}]
    }
    return $samples
}

# white noise puts 2 (band - 7) / count of its power in the noise bins
proc test_known_sndr {} {
    set noise 0.01
    set expected [expr {10 * log10(0.125 / ($noise * $noise / 3 * 2 * (128 - 7) / 4096.0))}]
    near [spectrum::sndr [tone_record 0.5 31 $noise] 31 128] $expected 1.0 "SNDR of a tone in white noise"
}

proc test_half_amplitude {} {
    set full [spectrum::sndr [tone_record 0.5 31 0.01] 31 128]
    set half [spectrum::sndr [tone_record 0.25 31 0.01] 31 128]
    near [expr {$full - $half}] 6.02 0.5 "SNDR lost at half the amplitude"
}

proc test_wrong_bin {} {
    set value [spectrum::sndr [tone_record 0.5 41 0.01] 31 128]
    if {$value > 0} {
        error "a tone away from the given bin still gave $value dB"
    }
}

proc test_harmonic_counts {} {
    set clean [tone_record 0.5 31 0.001]
    set distorted {}
    foreach value $clean {
        lappend distorted [expr {$value + 0.01 * $value * $value * $value / 0.125}]
    }
    set drop [expr {[spectrum::sndr $clean 31 128] - [spectrum::sndr $distorted 31 128]}]
    if {$drop < 10} {
        error "a third harmonic at -40 dBc moved SNDR by only $drop dB"
    }
}

proc test_bad_length {} {
    fails {spectrum::sndr [lrange [tone_record 0.5 31 0.01] 0 999] 31 128} "*power of 2*" "a record of 1000 samples"
}

proc test_garbled_record {} {
    set path [scratch_file spectrum_garbled.txt]
    set fh [open $path w]
    puts $fh "65536\n12x\n-3"
    close $fh
    fails {spectrum::read_samples $path 1.0} "*line 2: not a number*" "a garbled record"
    set fh [open $path w]
    puts $fh "65536\nnan\n-3"
    close $fh
    fails {spectrum::read_samples $path 1.0} "*line 2: not a number*" "a garbled record"
    fails {spectrum::read_samples [scratch_file no_such_record.txt] 1.0} "no record*" "a missing record"
}

proc test_amplitude {} {
    near [dict get [spectrum::measure [tone_record 0.5 31 0.001] 31 128] amplitude_dbfs] -6.02 0.05 \
        "a tone of amplitude 0.5"
    near [dict get [spectrum::measure [tone_record 0.25 31 0.001] 31 128] amplitude_dbfs] -12.04 0.05 \
        "a tone of amplitude 0.25"
}
