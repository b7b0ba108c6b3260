#!/usr/bin/env tclsh
# records for the datasheet's model plots, from a run folder of the cal bench:
# the tone with and without the correction, k during calibration, and the tone at other levels

set here [file dirname [file normalize [info script]]]
source [file join $here lib model_run.tcl]
source [file join $here lib spectrum.tcl]

set levels_dbfs {-60 -50 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1}

proc cal_records {root folder out} {
    global levels_dbfs
    foreach file {own.params command.log tone_corrected.txt tone_bypass.txt} {
        if {![file exists [file join $folder $file]]} {
            error "no $file in $folder: run the cal bench there first"
        }
    }
    file mkdir [file join $out sweep]
    file copy -force [file join $folder tone_corrected.txt] [file join $out dout_corrected.txt]
    file copy -force [file join $folder tone_bypass.txt] [file join $out dout_bypass.txt]

    # the bench's own case on its first seed, so that the -6 dBFS point repeats its tone
    model_run::vvp $root $folder cal [list +vin_wake=0.5 +bypass=0 +k_trace=[file join $out k_trace.txt]] own.params
    foreach level $levels_dbfs {
        set amplitude [expr {$level == -6 ? 0.5 : pow(10, $level / 20.0)}]
        set record [file join $out sweep [format "%+03d_dbfs.txt" $level]]
        model_run::vvp $root $folder cal [list +vin_wake=0.5 +bypass=0 +tone_clocks=$spectrum::tone_clocks \
            +tone_bin=$spectrum::tone_bin +amplitude=$amplitude +out=$record] own.params
    }

    set bench [model_run::figure [file join $folder command.log] sndr_own_first_db]
    set record [file join $out sweep -06_dbfs.txt]
    set plotted [spectrum::sndr [spectrum::read_samples $record [expr {1.0 / 65536}]] $spectrum::tone_bin \
        $spectrum::band_bin]
    if {abs($plotted - $bench) > 0.01} {
        error "the -6 dBFS record reads $plotted dB against the bench's $bench dB"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: cal_records.tcl CAL_RUN_FOLDER OUT"
        exit 2
    }
    if {[catch {cal_records [pwd] {*}$argv} message]} {
        puts stderr "cal_records: $message"
        exit 1
    }
}
