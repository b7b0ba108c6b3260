#!/usr/bin/env tclsh
# plot data from model records:
#   tclsh doc/plots.tcl spectrum RECORD OUT
#   tclsh doc/plots.tcl sndr OUT RECORD...
#   tclsh doc/plots.tcl k RECORD OUT
#   tclsh doc/plots.tcl stamp OUT COMMAND

package require math::fourier
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib spectrum.tcl]

# the cal bench's measure and tone, named as this file was sourced
namespace eval plots [list variable measure [namespace which spectrum::measure] \
    tone_bin $spectrum::tone_bin band_bin $spectrum::band_bin]

namespace eval plots {
    variable fclk 5.12e6
    variable points 65536
    variable lsb [expr {2.0 ** -16}]
    variable ranges {dout {-524288 524287} k {-2048 2047}}
    # blackman-harris, four terms, for the spectrum picture alone
    variable window_terms {0.35875 0.48829 0.14128 0.01168}
}

# integers one a line; dout records hold exactly 2^16 of them
proc plots::read_record {path kind} {
    variable points
    variable ranges
    if {![file readable $path]} {
        error "no record $path"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    lassign [dict get $ranges $kind] low high
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string is entier -strict $line]} {
            error "$path line $number: '$line' is not an integer"
        }
        if {$line < $low || $line > $high} {
            error "$path line $number: $line is outside $low to $high"
        }
        lappend values $line
    }
    if {$kind eq "dout" && [llength $values] != $points} {
        error "$path: [llength $values] lines, expected $points"
    }
    if {[llength $values] == 0} {
        error "$path: empty"
    }
    return $values
}

proc plots::window {count} {
    variable window_terms
    lassign $window_terms a0 a1 a2 a3
    set weights {}
    set step [expr {2 * acos(-1) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        lappend weights [expr {$a0 - $a1 * cos($step * $n) + $a2 * cos(2 * $step * $n) - $a3 * cos(3 * $step * $n)}]
    }
    return $weights
}

# power of each bin from 0 to N/2 of a windowed record in full-scale units
proc plots::bin_powers {samples} {
    variable lsb
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "$count samples, not a power of two from 64"
    }
    set weights [window $count]
    set windowed {}
    foreach sample $samples weight $weights {
        lappend windowed [expr {$sample * $lsb * $weight}]
    }
    set powers {}
    set half [expr {$count / 2}]
    set bin 0
    foreach pair [::math::fourier::dft $windowed] {
        if {$bin > $half} {
            break
        }
        lassign $pair re im
        lappend powers [expr {$re * $re + $im * $im}]
        incr bin
    }
    return [list $powers $weights]
}

# bin frequency and dBFS, where a full-scale sine (amplitude 1) reads 0 dBFS at its bin
proc plots::spectrum {samples} {
    variable fclk
    lassign [bin_powers $samples] powers weights
    set count [llength $samples]
    set gain [tcl::mathop::+ {*}$weights]
    set rows {}
    set bin 0
    foreach power $powers {
        set level [expr {$power > 0 ? 20 * log10(2 * sqrt($power) / $gain) : -400.0}]
        lappend rows [list [expr {$bin * $fclk / $count}] $level]
        incr bin
    }
    return $rows
}

# SNDR and amplitude of a tone record by the cal bench's own measure, at its tone bin
proc plots::sndr {samples} {
    variable fclk
    variable lsb
    variable measure
    variable tone_bin
    variable band_bin
    set scaled [lmap sample $samples {expr {$sample * $lsb}}]
    set result [{*}$measure $scaled $tone_bin $band_bin]
    dict set result frequency [expr {$tone_bin * $fclk / [llength $samples]}]
    return $result
}

proc plots::k_trace {values} {
    variable lsb
    set rows {}
    set clock 0
    foreach value $values {
        lappend rows [list $clock [expr {$value * $lsb}]]
        incr clock
    }
    return $rows
}

proc plots::write_rows {path header rows} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "# $header"
    foreach row $rows {
        puts $fh [join [lmap value $row {format %.9g $value}] " "]
    }
    close $fh
}

# provenance of the plots for the datasheet
proc plots::stamp {path command} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set commit [exec git -C $root rev-parse HEAD]
    # the pictures beside the stamp are this run's own output, so they do not count as changes
    set folder [file dirname [file normalize $path]]
    set outputs [string range $folder [string length $root]+1 end]
    if {$outputs eq ""} {
        set outputs .
    }
    set changed [exec git -C $root status --porcelain --untracked-files=no -- . ":(exclude)$outputs"]
    set fh [open $path w]
    puts $fh "commit: $commit"
    puts $fh "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    puts $fh "command: $command"
    puts $fh "tree: [expr {$changed eq {} ? {clean} : {with uncommitted changes}}]"
    puts $fh "generated: by make plots, which wrote this file; do not edit"
    close $fh
}

proc plots::main {arguments} {
    set rest [lassign $arguments action]
    switch -- $action {
        spectrum {
            lassign $rest record out
            write_rows $out "frequency_hz dbfs" [spectrum [read_record $record dout]]
        }
        sndr {
            set records [lassign $rest out]
            if {$records eq ""} {
                error "no records"
            }
            set rows {}
            foreach record $records {
                set result [sndr [read_record $record dout]]
                lappend rows [list [dict get $result amplitude_dbfs] [dict get $result sndr_db]]
            }
            write_rows $out "amplitude_dbfs sndr_db" [lsort -real -index 0 $rows]
        }
        k {
            lassign $rest record out
            write_rows $out "clock k_fs" [k_trace [read_record $record k]]
        }
        stamp {
            lassign $rest out command
            stamp $out $command
        }
        default {
            error "unknown action '$action'"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
