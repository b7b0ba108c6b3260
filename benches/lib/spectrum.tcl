# Spectrum of a coherent tone record: Hann window, FFT from tcllib, SNDR in band.

package require math::fourier

namespace eval spectrum {
    # the test tone of the cal bench and the plots: -6 dBFS near 10 kHz, coherent in 2^16
    # clocks, with the 40 kHz band at bin 512
    variable tone_clocks 65536
    variable tone_bin 127
    variable band_bin 512
}

# one integer or real a line
proc spectrum::read_samples {path scale} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] "\n"]
    close $fh
    set samples {}
    set row 0
    foreach line $lines {
        incr row
        set value [string trim $line]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path line $row: not a number: $value"
        }
        lappend samples [expr {$value * $scale}]
    }
    return $samples
}

# SNDR in dB over bins 3 to band, the tone at bin with two bins either side, and the tone's
# amplitude in dBFS (a sine of amplitude 1 reads 0). Bins 0 to 2 hold the window's image of DC.
proc spectrum::measure {samples bin band} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "record of $count samples, expected a power of 2 from 64"
    }
    if {$band >= $count / 2 || $bin < 6 || $bin > $band - 3} {
        error "tone bin $bin and band $band do not fit a record of $count"
    }

    set windowed {}
    set energy 0.0
    set index 0
    set pi [expr {acos(-1)}]
    foreach value $samples {
        set weight [expr {0.5 * (1 - cos(2 * $pi * $index / $count))}]
        lappend windowed [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
        incr index
    }
    set spectrum [::math::fourier::dft $windowed]

    set signal 0.0
    set noise 0.0
    for {set k 3} {$k <= $band} {incr k} {
        lassign [lindex $spectrum $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($k - $bin) <= 2} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$noise <= 0 || $signal <= 0} {
        error "no noise or no signal in band"
    }
    set amplitude_square [expr {4 * $signal / ($count * $energy)}]
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
        amplitude_dbfs [expr {10 * log10($amplitude_square)}]]
}

proc spectrum::sndr {samples bin band} {
    return [dict get [measure $samples $bin $band] sndr_db]
}
