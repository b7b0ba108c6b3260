source tests/helpers.tcl
source model/params.tcl

# model capacitance of the two unit sizes, as the tt corner gives them
proc unit_values {} {
    return [dict create {11.18 11.18} 0.2567e-12 {2.24 2.24} 11.42e-15]
}

proc role_farads {path} {
    return [params::role_values [params::read_capacitors $path] [unit_values]]
}

# capacitor reader

proc test_reader_eight_units {} {
    set capacitors [params::read_capacitors tests/cases/params_cf1_8_units.spice]
    foreach {role count} {Cs1 4 Cf1 8 Ccal 1 Cs2 2 Cd21 1 Cd22 1 Cf2 4} {
        near [llength [dict get $capacitors $role]] $count 0 "$role units"
    }
    set farads [params::role_values $capacitors [unit_values]]
    near [expr {[dict get $farads Cs1] / [dict get $farads Cf1]}] 0.5 1e-12 a1
    near [dict get $farads Ccal] 11.42e-15 1e-20 Ccal
    near [expr {[dict get $farads Cd21] / [dict get $farads Cf2]}] 0.25 1e-12 "Cd21/Cf2"
    lassign [dict get $capacitors parasitic gleak_integ1] shunt feedback
    near $shunt 102.5e-15 1e-20 "stage-1 summing-node shunt"
    near $feedback 90e-15 1e-20 "stage-1 summing-node feedback"
    lassign [dict get $capacitors parasitic gleak_integ2] shunt feedback
    near $shunt 20e-15 1e-20 "stage-2 summing-node shunt"
}

# plain capacitors on tp count as the top plates' own, in their cell only
proc test_reader_top_plate {} {
    set fh [open tests/cases/params_cf1_8_units.spice r]
    set text [read $fh]
    close $fh
    near [dict get [params::read_capacitors tests/cases/params_cf1_8_units.spice] top_plate gleak_integ1] 0.0 1e-20 "top plate without its capacitors"
    set first [string last ".ends" $text [string first ".subckt gleak_integ2" $text]]
    set second [string last ".ends" $text]
    set text "[string range $text 0 $first-1]Ctp1 tp VSS 60f\nCtp2 VCMI tp 6f\n[string range $text $first $second-1]Ctp3 tp VSS 25f\n[string range $text $second end]"
    set path [scratch_file params_top_plate.spice]
    set fh [open $path w]
    puts $fh $text
    close $fh
    set capacitors [params::read_capacitors $path]
    near [dict get $capacitors top_plate gleak_integ1] 66e-15 1e-20 "stage-1 top plate"
    near [dict get $capacitors top_plate gleak_integ2] 25e-15 1e-20 "stage-2 top plate"
    near [llength [params::unit_sizes $capacitors]] 2 0 "unit sizes beside the top plates"
}

proc test_reader_four_units {} {
    set farads [role_farads tests/cases/params_cf1_4_units.spice]
    near [expr {[dict get $farads Cs1] / [dict get $farads Cf1]}] 1.0 1e-12 "a1 with Cf1 of four units"
}

proc test_reader_missing_cf1 {} {
    fails {params::read_capacitors tests/cases/params_no_cf1.spice} "no Cf1 units*" "a netlist without Cf1"
}

proc test_reader_garbled_width {} {
    fails {params::read_capacitors tests/cases/params_garbled_width.spice} "MIM card with w=*" "a garbled unit"
}

proc test_reader_missing_file {} {
    fails {params::read_capacitors tests/cases/params_absent.spice} "no netlist*" "a missing netlist"
}

proc test_reader_missing_cell {} {
    set path [scratch_file params_stage1_only.spice]
    set fh [open tests/cases/params_cf1_8_units.spice r]
    set text [read $fh]
    close $fh
    set fh [open $path w]
    puts $fh [string range $text 0 [string first ".subckt gleak_integ2" $text]-1]
    close $fh
    fails {params::read_capacitors $path} "*holds no gleak_integ2*" "a netlist without stage 2"
}

proc test_spice_numbers {} {
    near [params::spice_number 20f] 20e-15 1e-22 20f
    near [params::spice_number 0.1p] 0.1e-12 1e-22 0.1p
    near [params::spice_number 10meg] 10e6 1e-6 10meg
    near [params::spice_number 2.5e-15] 2.5e-15 1e-24 2.5e-15
    fails {params::spice_number 1.2.3} "not a number*" "a garbled number"
}

# arithmetic

proc test_chord_gain {} {
    near [params::chord_gain 0.6 -2e-3 0.4 [expr {-2e-3 + 0.2 / 300.0}]] 300 1e-6 "chord gain"
    fails {params::chord_gain 0.6 2e-3 0.4 [expr {2e-3 - 0.2 / 300.0}]} "chord gain of*" "a chord of the wrong sign"
    fails {params::chord_gain 0.6 1e-3 0.4 1e-3} "chord with no*" "a chord with no summing-node change"
}

# unequal chords in both orders: 300 then 200, and 200 then 300
proc test_smallest_chord {} {
    set v1 {0.6 0.4 0.2}
    near [params::smallest_chord $v1 [list 0 [expr {0.2 / 300.0}] [expr {0.2 / 300.0 + 0.2 / 200.0}]]] 200 1e-6 "smallest chord, last"
    near [params::smallest_chord $v1 [list 0 [expr {0.2 / 200.0}] [expr {0.2 / 200.0 + 0.2 / 300.0}]]] 200 1e-6 "smallest chord, first"
}

# mu = (Cin/Cf) / (A + 1 + (Cin + Cp)/Cf): 0.5 / 301.55 at A = 300 with Cp = 0.1 Cf
proc test_leak {} {
    near [params::leak 300 1e-12 2e-12 0.2e-12] [expr {0.5 / 301.6}] 1e-12 "leak"
    near [params::leak 600 1e-12 2e-12 0.0] [expr {0.5 / 601.5}] 1e-12 "leak at twice the gain"
    fails {params::leak 0.5 1e-12 2e-12 0.0} "leak of gain*" "a gain below one"
}

# a walk whose secant gain is 300, 250 and 200 at 0.2, 0.4 and 0.6 V, with 1 mV of offset
proc walk_states {} {
    set v1 {0 0.6 0.4 0.2 0 -0.2 -0.4 -0.6 0}
    set gains [dict create 0.0 300.0 0.2 300.0 0.4 250.0 0.6 200.0]
    set vs {}
    foreach level $v1 {
        set key [format %.1f [expr {abs($level)}]]
        lappend vs [expr {1e-3 - $level / [dict get $gains $key]}]
    }
    return [list $v1 $vs]
}

proc test_walk_leaks {} {
    lassign [walk_states] v1 vs
    lassign [params::walk_leaks $v1 $vs 0.8 1.15e-12 2.1e-12 0.1e-12] levels leaks
    foreach level $levels wanted {0.25 0.5 0.75} {
        near $level $wanted 1e-12 "walk level"
    }
    foreach leak $leaks gain {300 250 200} {
        near $leak [params::leak $gain 1.15e-12 2.1e-12 0.1e-12] 1e-12 "leak at gain $gain"
    }
    fails {params::walk_leaks [lrange $v1 0 7] [lrange $vs 0 7] 0.8 1e-12 2e-12 0} "*nine states*" "a short walk"
    set reversed {}
    foreach state $vs {
        lappend reversed [expr {-$state}]
    }
    fails {params::walk_leaks $v1 $reversed 0.8 1e-12 2e-12 0} "chord gain of*" "a summing node of the wrong sign"
}

# 0.002 + 0.001 (v / 0.625)^2, levels in either order
proc test_leak_shape {} {
    set levels {0.25 0.5 0.75}
    set leaks {}
    foreach level $levels {
        lappend leaks [expr {0.002 + 0.001 * ($level / 0.625) ** 2}]
    }
    lassign [params::leak_shape $levels $leaks] centre edge
    near $centre 0.002 1e-12 "leak at the centre"
    near $edge 0.003 1e-12 "leak at the edge"
    lassign [params::leak_shape [lreverse $levels] [lreverse $leaks]] centre edge
    near $centre 0.002 1e-12 "leak at the centre, reversed"
    near $edge 0.003 1e-12 "leak at the edge, reversed"
    fails {params::leak_shape {0.5} {0.002}} "leak shape needs*" "a single level"
    fails {params::leak_shape {0.5 0.5} {0.002 0.003}} "fit is singular*" "two equal levels"
}

# the model's equation: a flat leak matches loop_states, the edge leak applies at 0.625 FS
proc test_stage1_states {} {
    set decisions {-1 1 1 1 1 1 1 -1}
    set inputs [lrepeat 8 0.5]
    set states [params::stage1_states 0.0 $decisions $inputs 0.002 0.002 0.497 0.0012]
    set wanted [loop_states 0.998 0.497 0.0012 0.5 $decisions]
    foreach state $states value $wanted {
        near $state $value 1e-12 "stage-1 state"
    }
    set step [params::stage1_states 0.625 {1} {1.0} 0.002 0.006 0.5 0.0]
    near [lindex $step 1] [expr {0.994 * 0.625}] 1e-12 "a step from the edge"
    fails {params::stage1_states 0.0 $decisions [lrange $inputs 0 6] 0.002 0.002 0.5 0} "*one input a decision" "a missing input"
}

proc loop_states {pole gain offset input decisions} {
    set v 0.0
    set states [list $v]
    foreach y $decisions {
        set v [expr {$pole * $v + $gain * ($input + $offset - $y)}]
        lappend states $v
    }
    return $states
}

proc test_step_fit {} {
    set decisions {-1 1 1 1 1 1 1 -1}
    set states [loop_states 0.998 0.497 0.0012 0.5 $decisions]
    lassign [params::step_fit $states $decisions 0.5] pole gain offset
    near $pole 0.998 1e-9 "fitted pole"
    near $gain 0.497 1e-9 "fitted g a1"
    near $offset 0.0012 1e-9 "fitted offset"
    set states [loop_states 0.998 0.497 -0.0012 0.5 $decisions]
    lassign [params::step_fit $states $decisions 0.5] pole gain offset
    near $offset -0.0012 1e-9 "fitted negative offset"
}

proc test_stage2_fit {} {
    set drive {
        {0.4 1 -1} {-0.4 -1 -1} {0.4 1 1} {-0.4 1 1} {0.4 -1 1} {0.4 -1 -1}
        {-0.4 1 -1} {0 1 1}
    }
    set v 0.0
    set states [list $v]
    foreach clock $drive {
        lassign $clock v1 y1 y2
        set v [expr {0.995 * $v + 0.49 * $v1 - 0.245 * $y1 - 0.25 * $y2 + 0.002}]
        lappend states $v
    }
    lassign [params::stage2_fit $states $drive] pole c21 cd21 cd22 offset
    near $pole 0.995 1e-9 "stage-2 pole"
    near $c21 0.49 1e-9 c21
    near $cd21 0.245 1e-9 cd21
    near $cd22 0.25 1e-9 cd22
    near $offset 0.002 1e-9 "stage-2 offset"
    fails {params::stage2_fit [lrange $states 0 end-1] $drive} "*N+1 states*" "a short record"
}

proc test_noise_sum {} {
    near [params::noise_sum 3e-4 4e-4] 5e-4 1e-12 "noise sum"
    fails {params::noise_sum 3e-4 nan} "noise part*" "a missing noise part"
}

# decisions as pwl: dp high for +1, dm for -1, changing 101.5 ns into the clock
proc test_decision_pwl {} {
    lassign [params::decision_pwl {1 1 -1}] dp dm
    set change [format %.7gn [expr {(2 * 195.3125e-9 + 101.5e-9) * 1e9}]]
    if {![string match "0 \{vdd\} *" $dp] || ![string match "0 0 *" $dm]} {
        error "first levels are dp '$dp' and dm '$dm'"
    }
    if {[lindex $dp 2] ne $change || [lindex $dp 5] ne 0 || [lindex $dm 5] ne "vdd"} {
        error "change at clock 2 is dp '$dp' and dm '$dm'"
    }
}

# the parameter file

proc ideal_set {} {
    return [dict create a1 0.5 ga1 0.5 leak1 0 leak1_edge 0 v1_clip 1.2 offset1 0 cal_input 0.0056 \
        noise1 0 comp1_offset 0 dither_pos 0.2 dither_neg 0.2 c21 0.5 cd21 0.25 cd22 0.25 \
        leak2 0 v2_clip 1.0 noise2 0 comp2_offset 0]
}

proc test_writer_round_trip {} {
    set path [scratch_file params_round_trip.params]
    set values [ideal_set]
    dict set values leak1 0.0017232
    dict set values comp1_offset -0.00024414
    params::write_file $path $values [dict create leak1 "a source"]
    set back [params::read_file $path]
    foreach name $params::names {
        near [dict get $back $name] [dict get $values $name] [expr {1e-6 * abs([dict get $values $name])}] $name
    }
}

proc test_writer_missing_value {} {
    set values [dict remove [ideal_set] dither_neg]
    set path [scratch_file params_missing.params]
    fails {params::write_file $path $values {}} "parameter dither_neg has no value" "a set without dither_neg"
    if {[file exists $path]} {
        error "a partial parameter file was left behind"
    }
}

proc test_reader_rejects {} {
    set path [scratch_file params_bad.params]
    params::write_file $path [ideal_set] {}
    set fh [open $path a]
    puts $fh "leak3 0.1"
    close $fh
    fails {params::read_file $path} "*unknown parameter leak3" "an unknown name"

    params::write_file $path [ideal_set] {}
    set fh [open $path a]
    puts $fh "leak1 0.0.1"
    close $fh
    fails {params::read_file $path} "*not a name and a number*" "a garbled value"
    fails {params::read_file [scratch_file params_absent.params]} "no parameter file*" "a missing file"
}
