#!/usr/bin/env tclsh
# logic bench of gleak_digital around gleak_model: tclsh tb/logic.tcl ?RUN_FOLDER?

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leaks {5e-4 1e-3 4e-3 2e-2}
    variable seeds {1 2 3 4 5 6 7 8 9 10}
    variable least_share 0.8
    variable offsets {-0.08 -0.0171 -0.00375 -0.0006 0.0006 0.00375 0.0171 0.08}
    variable offset_leak 4e-3
    variable offset_seeds {1 2}
    variable fields {mu seed bypass cal_clocks k_lsb k_fs offset_lsb offset_expected_fs landed
        sequence_failures reset_unknowns}
}

# fields of one vvp log; anything short of a whole, readable run is an error
proc logic::read_log {path} {
    variable fields
    if {![file readable $path]} {
        error "no log $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    if {[regexp -line {^(VVP ERROR|FATAL|ERROR).*$} $text line]} {
        error "$path: $line"
    }
    if {![regexp -line {^end of run$} $text]} {
        error "$path: the run did not finish"
    }
    set result [dict create]
    foreach name $fields {
        set matches [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $matches] != 2} {
            error "$path: [expr {[llength $matches] / 2}] lines of $name"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "$path: $name is '$value'"
        }
        dict set result $name $value
    }
    foreach name {seed bypass cal_clocks k_lsb offset_lsb landed sequence_failures reset_unknowns} {
        if {![string is integer -strict [dict get $result $name]]} {
            error "$path: $name is not an integer"
        }
    }
    return $result
}

# share of runs at each leak whose k landed, from the logs of the landing cases
proc logic::shares {runs} {
    set landed [dict create]
    set total [dict create]
    foreach run $runs {
        set mu [dict get $run mu]
        dict incr total $mu
        dict incr landed $mu [dict get $run landed]
    }
    set result [dict create]
    foreach mu [lsort -real [dict keys $total]] {
        dict set result $mu [expr {double([dict get $landed $mu]) / [dict get $total $mu]}]
    }
    return $result
}

# sequence failures of every run, plus each leak that too few runs found
proc logic::failures {runs shares least} {
    set count 0
    foreach run $runs {
        incr count [dict get $run sequence_failures]
    }
    dict for {mu share} $shares {
        if {$share < $least} {
            incr count
        }
    }
    return $count
}

proc logic::unknowns {runs} {
    set count 0
    foreach run $runs {
        incr count [dict get $run reset_unknowns]
    }
    return $count
}

# case parameter file: the ideal set with a flat stage-1 leak and an input offset
proc logic::write_params {base path mu {offset 0}} {
    set fh [open $base]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set out {}
    set replaced 0
    foreach line $lines {
        if {[regexp {^(leak1|leak1_edge)\s} $line -> name]} {
            set line "$name $mu"
            incr replaced
        } elseif {[regexp {^offset1\s} $line]} {
            set line "offset1 $offset"
            incr replaced
        }
        lappend out $line
    }
    if {$replaced != 3} {
        error "$base: leak1, leak1_edge and offset1 not found once each"
    }
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
}

proc logic::simulate {folder name mu seed bypass {offset 0}} {
    variable root
    set params [file join $folder $name.params]
    set log [file join $folder $name.log]
    write_params [file join $root tests cases model_ideal.params] $params $mu $offset
    if {[catch {exec vvp -n [file join $folder logic.vvp] +gleak_params=$params +gleak_seed=$seed \
            +mu=$mu +bypass=$bypass >& $log} message]} {
        error "vvp failed in $name: $message"
    }
    return [read_log $log]
}

proc logic::main {folder} {
    variable root
    variable leaks
    variable seeds
    variable least_share
    variable offsets
    variable offset_leak
    variable offset_seeds

    set start [clock milliseconds]
    file mkdir $folder
    set sources [lmap file {rtl/gleak_digital.sv model/gleak_model.sv tb/logic_tb.sv} {
        file join $root $file
    }]
    if {[catch {exec iverilog -g2012 -Wall -o [file join $folder logic.vvp] {*}$sources \
            >& [file join $folder compile.log]} message]} {
        error "iverilog failed: $message"
    }

    # bypass
    set runs {}
    set bypass [simulate $folder bypass 4e-3 1 1]
    puts "bypass run: sequence failures [dict get $bypass sequence_failures], k [dict get $bypass k_lsb]"
    lappend runs $bypass

    # landing of k at each leak
    set landing {}
    foreach mu $leaks {
        foreach seed $seeds {
            set run [simulate $folder "mu${mu}_seed$seed" $mu $seed 0]
            lappend landing $run
            if {![dict get $run landed]} {
                puts [format "miss: mu %g seed %d k %.6f" $mu $seed [dict get $run k_fs]]
            }
        }
    }
    lappend runs {*}$landing

    # offset estimate, out to both ends of its word
    foreach offset $offsets {
        foreach seed $offset_seeds {
            set run [simulate $folder "offset${offset}_seed$seed" $offset_leak $seed 0 $offset]
            lappend runs $run
            puts [format "offset %g seed %d: %d LSB against %.1f, sequence failures %d" $offset $seed \
                [dict get $run offset_lsb] [expr {65536 * [dict get $run offset_expected_fs]}] \
                [dict get $run sequence_failures]]
        }
    }

    set shares [shares $landing]
    if {[dict size $shares] != [llength $leaks]} {
        error "landing shares for [dict size $shares] of [llength $leaks] leaks"
    }
    dict for {mu share} $shares {
        set ks [lmap run $landing {
            if {[dict get $run mu] != $mu} continue
            format %.5f [dict get $run k_fs]
        }]
        puts [format "mu %g: %.0f %% landed, k %s" $mu [expr {100 * $share}] [join $ks " "]]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "runs %d in %.0f s" [llength $runs] $seconds]
    puts "failures = [failures $runs $shares $least_share]"
    puts "reset_unknowns = [unknowns $runs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/logic"}]
    if {[catch {logic::main $folder} message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
