Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through the plan and kept only the faults that they could show. A second reading of
the plan against the specification added four cases (S1 to S4). Every fix below is in the design.
No limit was eased.

The figures in the failing cases come from the review itself: arithmetic, behavioural runs of
the loop equations, and operating-point runs of single kit devices and of one transmission gate
at the kit's corners. None comes from the schematic of this design, whose own figures are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A regular transmission gate passing 0.9 V at ss, -40 C, 1.7 V has both devices near
       threshold with body effect (65 kOhm for a 4/8 um gate against 1.9 kOhm at tt). Top-plate,
       summing-node, CMFB, input and v1 switches would all sit in that dead zone.
     - critical
     - The OTA input common mode VCMI is 0.5 V with a pfet_01v8_lvt input pair. Switches on the
       VCMI side are NMOS alone. Mid-rail bottom-plate switches are low-threshold transmission
       gates. Every switch is sized for Ron*C of at most 3 ns at ss_cold.
     - switch_ron bench (own row, ss_cold); integ1_step, startup and function at ss_cold.
   * - R2
     - The DAC switches close 3 to 6 ns after the strobe, while a 1 mV decision may take 5 ns.
       Cs1 would first go to the previous reference and reverse a 0.8 V step, and VREFP and VREFN
       could share a path.
     - major
     - The latch holds both outputs low until it decides, and each DAC switch closes on phi2 and
       its own decision.
     - comp bench, decision time for 1 mV at every corner; clkgen bench, strobe and phase timing;
       integ1_step timed from the decision.
   * - R3
     - With the strobe and the dither step on the same edge, the latch regenerates the imbalance
       from before the step, so the effective dither is about 0.002 FS and k is never found.
     - major
     - The input is held at the fall of phi1e, the dither step follows, and the strobe comes 1.5
       to 3 ns later from gleak_clkgen.
     - comp bench, threshold shift with the real strobe timing at every corner (own row, 0.16 to
       0.24 FS); cal_dither bench on the whole modulator at tt.
   * - R4
     - Treating E1 as white overstated the uncorrected leak by about 6 dB. The uncorrected output
       also clears 60 dB, so a calibration that does nothing would pass.
     - major
     - Budget rebuilt from runs of the loop equations with a tone. The stage-1 OTA aims at 43 to
       45 dB at every corner. The cal bench prints k against the model's leak.
     - cal bench at every corner: nine calibrations, each held by an own row on abs(k - mu) over
       its bound, and the SNDR with and without the correction (rows sndr and cal_lift).
   * - R5
     - A 12-bit k stepped at its own LSB wanders by about 9e-4, and at mu = 5e-4 the 8192 clocks
       hold too little information for 0.2 mu.
     - major
     - Accumulator with at least 22 fractional bits, geometric step from 2^-14 to 2^-21, updates
       from about clock 512, target abs(k - mu) <= max(0.25 mu, 8e-4).
     - The logic bench lands k at mu = 5e-4, 1e-3, 4e-3 and 2e-2 over 10 seeds each and prints the
       share that lands (row logic_bench). The cal bench calibrates at each corner's own leak.
   * - R6
     - At exactly zero input the sign-sign fixed point lands 35 to 80 % above mu.
     - major
     - The CAL select samples VCM with a known imbalance of about 0.005 FS, and the model carries
       the OTA input offset.
     - Imbalance built into gleak_integ1. cal bench at input offsets of 0, +-1 and +-3 mV and at
       +-3 sigma of the OTA's offset, own rows; -3 mV at ss misses (signoff/pending).
   * - R7
     - At the three DC inputs the loop locks into short patterns, so a wrong model parameter gives
       the same ones count and the agreement row cannot see it.
     - major
     - The modulator bench fits p and g*a1 to the sampled v1 of the transistors by least squares.
     - Own rows model_leak_fit and model_gain_fit on every modulator run, against the model's
       parameters from the block runs at that corner.
   * - R8
     - A dither above a1/2 drives v2 to 1.44 FS, beyond the OTA's range.
     - minor
     - delta = 0.2 FS +- 20 %, calibration starting from reset.
     - comp bench holds delta. Own rows cal_v1_peak and cal_v2_peak on the cal bench.
   * - R9
     - Model parameters remade inside every bench add about 128 core-minutes to CI.
     - minor
     - The whole parameter set stays under one minute of simulation a corner.
     - model/params.tcl takes about 40 s of ngspice CPU a corner (doc/model.rst). CI prints its
       own time at the end of every run.
   * - R10
     - Regular minimum-length PMOS leak 99 nA/um at ff, 105 C. A clock generator with 50 um of
       them would use half of the 10 uA power-down budget.
     - major
     - PMOS in the clock generator, gates, latches and mirrors are pfet_01v8_hvt or L >= 0.25 um.
       pfet_01v8_lvt stands only where power-down leaves no voltage across it.
     - powerdown bench at ff, 105 C.
   * - S1
     - Dropping wake and stopping CLK before the next rising edge leaves a registered en high, so
       the analog blocks draw hundreds of microamps through the clock-stopped power-down.
     - major
     - en must clear asynchronously when wake is low, with its release synchronized to clk.
     - The logic bench stops clk low, then drops wake and requires en to fall with no clock
       (row logic_bench).
   * - S2
     - One DITH bit cannot give plus, minus and no dither. With low meaning none, the dither is
       only +-0.1 FS about its centre, and with low meaning minus both comparators carry a
       0.2 FS offset in conversion.
     - major
     - gleak_comp has a dither enable (DEN), driven by CAL in stage 1 and tied low in stage 2.
       delta is the shift from the undithered threshold.
     - comp bench, shifts for DITH high, DITH low and DEN low at every corner (own rows).
   * - S3
     - With cal rising one clock after rst_int falls, a live sample at +0.5 FS moves v1 to about
       0.25 FS, beyond the reach of a 0.16 FS dither, and k is never measured.
     - major
     - CAL rises at least one clock before RST falls.
     - cal_dither bench runs that sequence with +0.5 FS at the input. The logic bench requires cal
       to rise at least one clock before rst_int falls (row logic_bench). Pending: the cal bench.
   * - S4
     - The stage-1 gain, settling and phase margin rows are binding on the extracted layout, but a
       configuration of kind models judges the schematic, whose estimated wire loads can be lighter
       than the routed capacitor array.
     - major
     - gleak_integ1 and gleak_bias are drawn. signoff/gleak_integ1.toml, of kind analog, holds
       the settling row on their extraction, and signoff/gleak.toml simulates the extraction in
       every bench that uses them.
     - drc, lvs and pex of both cells, and integ1_step at four corners, in signoff/gleak_integ1.toml.
       ota1_gain, integ1_step and integ1_loop on the extraction in signoff/gleak.toml.

Budgets that the review recomputed and found to close are not repeated here: settling, kT/C and
OTA noise, capacitor mismatch, switching current, output swing and the stage-2 gain.

Review of the first circuit
---------------------------

The schematic circuit and its benches were reviewed once they had landed. The failing cases below
come from that review (netlists and benches read, short block runs at ss_cold, runs of the loop
equations over 200 seeds). The test or run column gives the figures of this design.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Nothing measured the CAL select or its imbalance. The only row on the CAL path, stage-1
       decisions that follow the dither at +0.5 FS input, still passed in 29 to 68 % of seeds of
       the loop equations with a select that let the input through. The imbalance that the model
       needs (about 0.0056 FS) was on no list.
     - major
     - The cal_dither bench saves v1, fits the stage-1 loop input over the 64 CAL clocks and
       compares it with Ccal (VREFP - VCM) / (Cs1 FS), read from the run's own MIM model. It also
       prints the stage-1 ones density.
     - Own rows cal_input (within 0.002 FS of the capacitor ratio) and cal_ones1_density (0.4 to
       0.6) at tt, ss_cold and ff. On the extracted core the fitted input is within 5.2e-5 FS of
       the ratio at all three (0.0055114 FS against 0.0055622 FS at tt, CI run of commit
       19f0983), with a ones density of 0.5. The planted fault
       cal_select_ignored, in which the input switch follows P1 alone, gives an input of 0.152 FS at
       tt and fails cal_input by 0.146 FS. Its ones density of 0.578 and dither agreement of 70 %
       still pass, as the review expected of the old row.
   * - D2
     - With trtol = 15 the kit flip-flops on Y1 and Y2 kept their old state through a rising CLK
       edge after 95 ns of steady data in 3 of 12 modulator runs, and no row held flop_misses,
       so a wrongly solved run still signed off. The testbench reference said the decisions were
       read from the flip-flops.
     - major
     - The modulator bench runs at the default truncation tolerance. The same three runs then
       solve every flip-flop edge, at about 1.6 times the timepoints. With the extracted core the
       modulator-level decks use the trapezoidal rule with device bypass, which keeps every edge
       solved at 0.4 of the time of gear.
     - Own row flop_misses = 0 at every corner and input. The three runs at both tolerances,
       figure by figure, in the testbench reference, which now says that the decisions are read
       from Y1 and Y2.
   * - D3
     - The stage-1 output common mode sat 45 to 51 mV below VCM at ss_cold, with and without RST,
       and no row held it.
     - minor
     - The top sources of both OTAs are widened a few percent so that their current at VBP
       matches the sinks less half the tail at the middle of the corners. The stage-1 width is
       centred on the extraction, which moves the common mode up by about 10 mV.
     - Own rows at every corner: integ1_cm and integ2_cm (loop benches, RST high) and
       integ1_cm_clocked (gain bench, integrating) within +-25 mV. The comparator bench decides
       at 0.875 V and 0.925 V as well as 0.9 V.
   * - D4
     - The stage-1 gain cleared 42 dB at ff by 0.16 dB on the 0.4 to 0.6 V chord, on the
       schematic, before extraction and mismatch.
     - major
     - The gain bench walks v1 over +-0.6 V in 0.2 V chords and takes the smallest. The NMOS
       cascodes went from L = 0.17 um to 0.2 um (W = 8 um).
     - ota1_gain at every corner on the extraction, and own row ota1_gain_mismatch over 30
       fixed-seed samples at ff.
   * - D5
     - The CMFB loops of both integrators had no stability bench. Their settling showed only in
       the start-up bench, while the specification asks that each feedback amplifier's stability
       be shown.
     - minor
     - A common-mode step bench for each integrator, bounded by what the CMFB's charge-sharing
       ratio predicts (CR = CC in both, so an ideal SC CMFB halves the error each clock).
     - cm_step1 and cm_step2 benches, own rows at every corner: clocks to 1 mV after a 50 mV
       output step at most 8, overshoot at most 10 %.
   * - D6
     - switch_ron left out the stage-2 Cd switches to VCM, the CMFB switches, the CAL switches and
       the comparator's track and dither switches. bias_settle left out the comparators' load on
       VBN, about 10 % of it.
     - minor
     - Both benches completed. switch_ron reads 59 switch settings, bias_settle carries both
       comparators.
     - switch_ron row unchanged (2.48 ns at ss_cold, still set by the stage-2 output reset switch
       against Cf2). The added switches reach at most 1.90 ns (comparator track switch at 0.9 V,
       54 kOhm with 35 fF). bias_settle 0.079 us at tt to 0.128 us at ss_cold.
   * - D7
     - The leaf schematics had no wires. gleak_integ1 held 470 labels and its devices sat on a
       grid, so a reader could not see the topology.
     - minor
     - gleak_integ1 is drawn as a schematic: OTA and CMFB wired in their topology, capacitor
       arrays and switches grouped by function, labels only for ports, phases, decisions, bias
       and probed nodes. Its estimated wire loads are gone, since the extraction of the drawn
       cell carries the real ones.
     - netgen finds the new netlist equal to the old one without its wire loads (same devices,
       sizes, connections and port order). gleak_integ2, gleak_comp, gleak_clkgen and gleak_bias
       were drawn the same way later. Their netlists keep every device line in its old order
       (gleak_integ2 and gleak_clkgen byte for byte, gleak_comp and gleak_bias with a few unprobed
       inner nets renamed by xschem), and their shortest benches at tt give the same figures to
       the printed digits. Read at the next review.

Review of the built specification
---------------------------------

The whole that met the specification (model, calibration engine, flow, datasheet and drawn
stage-1 core) was reviewed once more after its sign-off run. The failing cases below come from
that reading and from runs of the landed cal testbench at other OTA offsets.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The calibration was never run near zero loop input during CAL (the CAL imbalance plus the
       OTA offset, which cancel for a part about one sigma of offset below zero). There k landed
       up to 11 times its bound away from mu at every corner, with either sign, and at ss the
       SNDR after calibration fell to 59.5 dB.
     - critical
     - The first loop has a dead zone of about mu delta / (g a1) (0.95 mV at ss), at whose edges
       a slow slipping pattern reached the update through the 1.6 kHz high-pass. The high-pass
       corner moved to 6.4 kHz, and the low-pass sections to 25 kHz, which also took most of
       the bias of k at large loop inputs away. The offset estimate takes the mean of Yc, in
       which the correction returns what the dead zone holds back
       (doc/failures/cal_dead_zone.rst).
     - The cal bench sweeps the loop input over +-(3 sigma + c0), 0.25 mV apart within 2 mV of
       zero, ten seeds a point. The sndr row takes the worst tone of the sweep's two worst points
       over every seed, of a coarser grid and of the part's own offset. Own row cal_k_share.
   * - E2
     - Every k figure was one draw: one noise seed and an LFSR restarted a fixed four clocks
       before wake.
     - major
     - Every calibration case runs over ten fixed seeds, each setting the model's noise and the
       idle clocks before wake as the logic bench draws them.
     - sndr and cal_lift take the worst seed. Own row cal_k_share (share of k within its bound,
       at least 0.9). The worst k ratio is printed with its loop input and seed.
   * - E3
     - The model's leak left out the top plates' parasitic and was adjusted until it matched,
       and the leak fitted to the transistors' v1 spanned -15.8 % (ss, +-0.5 FS) to +19.8 %
       (ff, 0 FS) of it.
     - major
     - The leak is the secant gain of the stage-1 OTA at three walk levels with every capacitor
       on the summing node, top plates included, compared with the transistors through the same
       fit (doc/model.rst). tt, ss_cold and ff now agree within -5.0 to +5.3 %. At ss, +-0.5 FS
       the transistors still read 15 to 16 % below the model, for a reason not found yet
       (doc/failures/model_leak_ss_edge.rst), so the row stays at +-25 %. With the bias
       generator redrawn for E7 the sign-off run of 48ad59e reads -10.0 to +7.3 % at every
       corner and input, -10.0 % at ss and -0.5 FS, too close to +-10 % to tighten the row.
     - model_leak_fit at every corner and input, and own row model_step_leak_fit (the stage-1
       deck's step-fit leak against the model's, +-10 %).
   * - E4
     - The common-mode step rows cannot fail, because the step never reaches the switched-capacitor
       refresh.
     - major
     - cm_step1 and cm_step2 put a charge step on the CMFB control node, so that the error sits
       on CC and only the refresh removes it. The error is sampled before each refresh, and its
       decay ratio is printed beside the settling (doc/benches.rst).
     - Own rows cm_decay1 and cm_decay2 (0.4 to 0.6, from CC/(CC+CR) = 0.5 with half a unit of
       parasitics either side) and cm_settle1 and cm_settle2 (4 to 8 clocks from that ratio) at
       every corner. The planted fault cmfb_refresh_phases_swapped (stage-2 refresh switches on
       the CMFB side on each other's phases) passes the old bench and fails cm_settle2.
   * - E5
     - The model's wake-up row at -0.5 FS repeated the +0.5 FS row, since the model holds v1 at
       zero under RST.
     - minor
     - The model row is gone. cal_dither runs on transistors at -0.5 FS as well as +0.5 FS.
     - cal_input, cal_ones1_density and cal_input_c0 at tt, ss_cold and ff, both inputs.
   * - E6
     - The power-down bench held RST low, a state the logic never leaves the modulator in.
     - minor
     - The bench holds RST high with EN low, as gleak_digital holds rst_int, and reads the
       current into each reference, common-mode and bias pin through a zero-volt source.
     - powerdown_current (ff) unchanged, and own rows at every corner: powerdown_vcm,
       powerdown_vcmi, powerdown_vrefp and powerdown_vrefn within +-0.1 uA, powerdown_ibias
       9.5 to 10.5 uA and powerdown_ibias_level at most 1 V.
   * - E7
     - At ff, 1.7 V, 105 C the stage-1 gain on its last chord is 41.25 dB, and at ff, 1.9 V,
       -40 C both output common modes sit 27 to 29 mV above VCM.
     - major
     - The NMOS sinks, in 5 um fingers, mirrored a 2 um bias device, so their ratio moved by
       +-5 % over the corners and set most of a 43 mV spread of the common mode. The bias now
       mirrors through a 5 um finger (MN1, 25 uA) and PMOS units of the OTAs' finger and
       cascode length, MP2 at 2/1.5 raises VBPC for the PMOS cascodes' headroom at 1.7 V, and
       the top sources narrow to 16.5/1 and 8.25/1 to centre the common mode
       (doc/failures/range_gain_and_common_mode.rst).
     - Own rows at the crossings on the ff corner: ota1_gain_fast_low (1.7 V), integ1_cm_fast_cold,
       integ1_cm_clocked_fast_cold and integ2_cm_fast_cold (-40 C). make crossings reruns the
       crossings table (doc/crossings.rst). The gain over mismatch at ss, found on the way, is
       own row ota1_gain_mismatch_slow, pending with its three attempts.
   * - E8
     - doc/plots.tcl measured SNDR with its own window and peak search, and the 3 sigma offset
       of the cal bench was typed in.
     - minor
     - The plots take the cal bench's measure (Hann window, tone bin 127, bins 3 to 512). The
       cal bench measures the OTA's offset spread at its own corner over 30 fixed-seed mismatch
       samples (offset_sigma, doc/model.rst).
     - make plots checks that the -6 dBFS point equals the cal bench's figure for the same run
       (sndr_own_first_db). tests/test_plots.tcl holds the two measures equal on one record.

Review of the plan beyond the specification
-------------------------------------------

The plan's additions beyond the specification were reviewed before any of them was built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A plain mean of the stage-1 bitstream over 4096 clocks errs by up to 0.57 mV, and a fixed
       C0 against the transistors' c0 adds up to 0.3 mV.
     - major
     - gleak_digital averages the corrected output Yc in a triangular window over the second
       half of CAL and subtracts C0 = 365 x 2^-16 FS. After ready the estimate is taken out of
       dout. Yc rather than Y1, because near zero loop input the leak holds Y1's mean at zero
       (doc/failures/cal_dead_zone.rst). The CAL select is not reversed, so c0 stays assumed.
     - Own row cal_offset_residual (+-1 mV at every corner over every calibration of the cal
       bench). Own row cal_input_c0 (the transistors' c0 against C0 within 5e-4 FS at tt,
       ss_cold and ff, both inputs). Own row cal_ratio (Ccal/Cs1 over 30 samples). The logic
       bench checks the estimate bit for bit and against the model's loop input.
   * - F2 to F5
     - The vibration mode's figures at the calibration's bound, its noise and distortion, the
       transistor wake-up run and the decimated words.
     - major
     - Not built yet.
     - None yet.
