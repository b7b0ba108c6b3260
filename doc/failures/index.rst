Design failures
===============

Each note records a design failure met while building the first whole circuit, with what was
seen, its cause and its fix. Every figure in these notes comes from the schematic (xschem
netlists with estimated wire loads), simulated by ``signoff sim`` with the bench named here,
except the layout notes, whose results come from the sign-off checks and extractions of the drawn
cells, and
the notes on the calibration engine, whose figures come from the logic bench and the cal bench (RTL
and model in Icarus), from Icarus runs of the same model and RTL outside the project, and from a
behavioural run of the loop equations, and the note on the flow's run time,
whose figures come from the logs of the stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Note
     - Bench
   * - clkgen_complement_skew, clkgen_early_mismatch, clkgen_gap_spread
     - clkgen
   * - clkgen_fast_cold
     - clkgen, at ff with 1.9 V and -40 C
   * - clkgen_drawn_delay_wiring
     - clkgen at tt, ss and ff, each also at -40 C, on the extracted clock generator
   * - comp_preamp_headroom
     - operating points of single devices at ss, -40 C, 1.7 V, then comp
   * - comp_sample_injection, comp_bench_search
     - comp
   * - comp_offset_mismatch
     - comp, 30 mismatch samples at tt and no mismatch at every corner, and threshold searches
       with one gate offset at a time, run in ngspice outside signoff (the note says how)
   * - ota_offset_mismatch
     - operating points of the ota1_gain deck at ff and of single devices at ff and ss, then ota1_gain
       with 30 mismatch samples at ff, and integ1_step, integ1_loop and cm_step1 at ff and ss
   * - ota_gain_spread
     - ota1_gain
   * - loop_gain_feedforward
     - integ1_loop
   * - reset_gate_ron
     - switch_ron
   * - summing_node_drift
     - integ1_loop and integ1_step
   * - integ1_step_window
     - integ1_step, on the stage-1 schematic without wire loads
   * - modulator_run_time, flip_flop_miss
     - modulator
   * - shared_fixture_slowdown
     - cal_dither, in CI
   * - layout_mim_spacing, layout_unused_ports
     - drc and lvs of signoff/gleak_integ1.toml
   * - bias_layout_width_bin
     - integ2_loop and the crossing runs, on the extracted bias generator
   * - extracted_bench_probes
     - switch_ron and cal_dither, on the extracted core
   * - cm_step2_extracted_kick
     - cm_step2, on the extracted gleak_integ2 at the four corners and on its schematic at tt
   * - lms_single_lowpass
     - a behavioural run of the loop equations and the update, outside the project, then logic
   * - logic_seed_repeat
     - logic
   * - cal_zero_input
     - cal at the four corners, then Icarus runs of the model and the RTL outside the project
   * - cal_dead_zone
     - Icarus runs of tb/cal_tb.sv with the model and the RTL on the cal bench's parameter files,
       the loop input swept, then cal at the four corners and logic
   * - offset_estimate_routing
     - flow, through make flow
   * - ratio_cal_pair
     - ratio1 with 30 mismatch samples at tt, on the extracted core
   * - noise_operating_point
     - model, the noise1 deck on the extracted core
   * - modulator_reltol
     - modulator, in CI
   * - model_leak_ss_edge
     - modulator at the four corners and three inputs, refitted offline on the runs' own stage1
       logs and waveforms
   * - flow_pin_access_time
     - flow, through flow/run.tcl
   * - range_gain_and_common_mode
     - ota1_gain, integ1_loop and integ2_loop at the four corners and the four crossings, run in
       ngspice outside signoff on edited extractions, then signoff sim of the block benches
   * - ota_gain_mismatch_slow
     - ota1_gain with 30 mismatch samples at ss and ff, run in ngspice outside signoff on edited
       extractions
   * - offset_word_range
     - cal at the four corners in sign-off runs, then logic
   * - comp_layout_clock_coupling, comp_layout_dither_loss
     - comp, on the extracted comparator, then ngspice runs outside signoff on edited copies of
       the extraction
   * - layout_resistor_via
     - lvs of signoff/gleak_comp.toml
   * - comp_track_switch_ron
     - switch_ron at ss_cold and comp at tt and ff, on the extracted comparator
   * - cmfb_node_coupling
     - signoff extract of both integrators, then ota1_gain, integ1_loop, cm_step1, cm_step2 and
       integ2_loop at tt, and the CI run of 707d4cc
