source tests/helpers.tcl

# the clkgen bench on a stand-in whose edges are known, without the kit's capacitors
proc run_clkgen_bench {gap12 gap21} {
    set handle [open benches/clkgen.sp]
    set lines [split [read $handle] \n]
    close $handle
    set deck [scratch_file clkgen_${gap12}_${gap21}.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".param vdd = 1.8"
    puts $out ".param gap12 = ${gap12}n gap21 = ${gap21}n"
    puts $out ".include [file normalize tests/cases/clkgen_known_gaps.spice]"
    foreach line [lrange $lines 1 end] {
        if {[string match *sky130_fd_pr__cap_mim* $line]} continue
        puts $out $line
    }
    close $out
    set init [open [file join [file dirname $deck] .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1"
    close $init
    set log [exec sh -c "cd [file dirname $deck] && ngspice -b [file tail $deck] 2>&1"]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc test_gap_min_takes_the_gap_after_p2 {} {
    set figures [run_clkgen_bench 3.0 2.5]
    near [dict get $figures edge_faults] 0 0 "edge faults"
    near [dict get $figures gap12_min_ns] 3.0 0.01 "gap after P1"
    near [dict get $figures gap21_min_ns] 2.5 0.01 "gap after P2"
    near [dict get $figures gap_min_ns] 2.5 0.01 "smaller gap"
}

proc test_gap_min_takes_the_gap_after_p1 {} {
    set figures [run_clkgen_bench 2.2 3.3]
    near [dict get $figures gap12_min_ns] 2.2 0.01 "gap after P1"
    near [dict get $figures gap21_min_ns] 3.3 0.01 "gap after P2"
    near [dict get $figures gap_min_ns] 2.2 0.01 "smaller gap"
}
