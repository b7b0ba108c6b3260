#!/usr/bin/env tclsh
# runs every tests/test_*.tcl; each test is a proc named test_* that raises on failure

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
foreach file [lsort [glob -directory tests test_*.tcl]] {
    namespace eval ::case [list source $file]
    foreach name [lsort [info procs ::case::test_*]] {
        if {[catch {$name} message]} {
            incr failed
            puts "FAIL [file tail $file] [namespace tail $name]: $message"
        } else {
            incr passed
            puts "ok   [file tail $file] [namespace tail $name]"
        }
    }
    namespace delete ::case
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
