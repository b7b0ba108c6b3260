Testbenches
===========

Most benches are plain ngspice decks in ``benches/``. The modulator and cal benches are command
benches (Tcl scripts that signoff runs once for each corner and input) because they run the
model's block decks and Icarus beside or in place of the transistors, and the logic and flow
benches are commands with no corners. Block benches instantiate one leaf cell, or a cell with the
bias generator and its real loads. The modulator, startup, powerdown and
cal_dither benches instantiate ``gleak_mod`` with every block as transistors and a kit
``sky130_fd_sc_hd__dfxtp_1`` on each of Y1 and Y2. Sources follow one rule throughout: the input
through 500 Ohm and 20 pF a side, references and common modes through 50 Ohm with 100 pF, clocks
and logic through 100 Ohm with 0.5 ns edges, and IBIAS from 10 uA with 10 MOhm beside it on a rail
of its own. The flip-flops have a supply of their own, so that the supply current is the IP's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
     - Time
   * - ota1_gain
     - dc_gain_db
     - gleak_bias with gleak_integ1 in a clocked transient. The gain is the ratio of the settled
       output difference to the settled summing-node difference at two output levels.
     - 33 to 55 s a run, 34 runs in 25 minutes
   * - integ1_step
     - settle_ns
     - a 0.5 V differential output step in one phi2, timed from the decision edge to 0.1 %
     - 106 to 113 s
   * - integ1_loop, integ2_loop
     - pm_deg
     - return ratio of the input pair in the phi2 configuration, from two AC runs. A transient
       settles the CMFB first, and its node and the summing nodes are then held through 1 GOhm.
     - 71 to 73 s, 25 to 29 s
   * - ratio1
     - a1
     - one clock of charge transfer; signoff runs 30 fixed-seed mismatch samples at tt
     - 16 to 31 s a sample
   * - switch_ron
     - ron_c_ns
     - operating points of every switch of both integrators and of the comparator at its signal
       level, times its capacitor
     - 16 s
   * - bias_settle
     - settle_us
     - gleak_bias loaded by both integrators and both comparators, from EN rising
     - 18 to 21 s
   * - bias_wake
     - settle_us
     - gleak_bias alone, each output loaded by MOS capacitors that copy the gates it drives in
       the modulator (full channel under each gate, so the load errs high), from EN rising
     - 2 s in signoff/gleak_bias.toml, CI run of 707d4cc
   * - kickback
     - kickback_fs, kickback_left_fs
     - two equal stage-1 integrators with the real clock generator, each read by its own
       comparator, the second comparator's strobe held low and both integrators' DAC taken from
       the first comparator. The largest difference of their outputs within 5 ns of the strobe,
       over six clocks at 0.1 FS, is the kick, and what is left of it at the next sampling
       instant is printed beside it. The stage-2 sampling capacitor is left off v1, so the kick
       reads high.
     - 78 to 85 s
   * - comp
     - decide_ns, dither_pos_fs, dither_neg_fs, dither_off_fs
     - thresholds by bisection in 12 fixed steps with the real strobe timing, then a four-clock
       run at 1 mV either side of the threshold, with the inputs at the common mode vic
     - 12 to 17 s a run
   * - clkgen
     - gap, early phase, strobe, skew and current figures, and gap_min_ns, the smaller of the
       two gaps
     - 8 clocks, then power-down with CLK held low, each output loaded by a kit MIM capacitor
       and 100 fF for its top-level trunk
     - 12 to 16 s
   * - modulator
     - idd_ua, dc_error_fs_pct, agree_fs_pct, leak_error_pct, gain_error_pct, flop_misses
     - 24 clocks of wake-up with RST high, then 256 measured clocks at one DC input, then the
       model's block decks, the model at the same input and its calibration (doc/model.rst)
     - 1297 to 1556 s, of which about 40 s in the block decks (142 to 218 s in the CI run of
       1e3af87)
   * - cal
     - cal_clocks, sndr_db, lift_db, k_landed_share, offset_residual_mv, v1_peak_fs, v2_peak_fs
     - the model's block decks and 30 mismatch samples of the OTA's offset, then 390 to 410
       calibrations and 62 tones of 2^16 clocks of the model with gleak_digital in Icarus
       (doc/calibration.rst)
     - 436 to 452 s in the CI run of 1e3af87
   * - logic
     - failures, reset_unknowns
     - gleak_digital around the model in Icarus, 57 runs (doc/logic.rst)
     - 24 s in the CI run of 1e3af87
   * - flow
     - route_violations, setup_slack_ns, hold_slack_ns
     - the stock OpenROAD flow on sky130hd at the slow and fast corners (doc/flow.rst)
     - 444 s in the CI run of a6e3f64, with pin access in the router again (241 s in the CI run of 1e3af87 without it)
   * - startup
     - settle_us
     - EN rises one clock after the clock starts, with RST high for 40 clocks
     - 209 to 237 s
   * - powerdown
     - idd_ua, vcm_ua, vcmi_ua, vrefp_ua, vrefn_ua, ibias_ua, ibias_v
     - 3 us transient with EN low, RST high as gleak_digital holds it, and CLK held low. VDD
       current and the current into each reference, common-mode and bias pin (through a
       zero-volt source at the pin) averaged over the last 1 us
     - 5 s
   * - cal_dither
     - dither_agree_pct, cal_input_error_fs, cal_constant_error_fs, ones1_density
     - CAL high from one clock before RST falls, DITH from a seeded random source, -0.5 or
       +0.5 FS at the input, 64 clocks
     - 275 to 302 s
   * - cm_step1, cm_step2
     - cm_step_mv, cm_decay, cm_settle_clocks, cm_overshoot_pct
     - two equal copies of one integrator, one of them given a charge step on its CMFB control
       node in phi2. The difference of their output common modes at the end of each phi2 is the
       step response.
     - 37 to 50 s, 32 to 33 s in runs of commits bd2fe43 and d8f9308, four at a time on a
       shared machine

In the CI run of commit 707d4cc, with every cell extracted and eight runs sharing the eight
cores, the modulator runs took 473 to 593 s, the cal bench 566 to 587 s a corner, cal_dither 119
to 171 s, startup 72 to 88 s, kickback 78 to 85 s, cm_step1 and cm_step2 41 to 45 s and 63 to
68 s, ota1_gain 12 to 21 s, integ1_step 27 to 28 s, integ1_loop and integ2_loop 18 to 25 s and
12 to 15 s, ratio1 10 to 17 s, comp 7 to 11 s, clkgen 7 to 9 s, bias_settle 7 to 11 s,
switch_ron 9 s, powerdown 3 to 5 s, logic 27 s and flow 468 s. The benches took 1638 s and the
faults 742 s.

The times are the wall time of one run in the CI run of commit 8c4b5dc on a clean clone, with
the extracted gleak_integ1 and gleak_bias and eight runs sharing the eight cores, except where a
row names the CI run of commit 1e3af87, which ran on a machine of the same kind about three times
faster and took 27.5 minutes in all. The benches took
50 minutes and the planted faults 9, and CI 61 minutes in all. The twelve modulator runs take 280
of the 400 minutes that all runs took together. Benches that did not change since the CI run of
e3c599c ran 1.2 to 2.3 times longer than there, on the same machine. Before the modulator-level
decks moved from gear integration to the trapezoidal rule with device bypass, each modulator run
took 36 to 46 minutes and CI 90.

Measurements
------------

The modulator-level benches write their nodes on a grid of 20 points a clock, and Tcl scripts in
``benches/`` read them. Integrator states are taken at 0.4 of each clock, in phi1. Each decision
is read from Y1 or Y2, the outputs of gleak_mod, at 0.4 of the next clock, where the flip-flops
take it. The kit flip-flops stay on Y1 and Y2 as their load, and flop_misses counts the clocks in
which the Q of either one differs from the bit at its input. The row flop_misses holds it at zero
at every corner and input, because a flip-flop that misses data held for 95 ns marks a run that
the simulator solved wrongly.

The DC error of stage 1 is the input that its bitstream and its integrator's end states give,
mean(y1) + (v1[N] - v1[0]) / (a1 N), less the measured input. Stage 2 is held against -E1 =
v1/a1 - y1 in the same way, with a2. The figure is the larger of the two, so that it shows
analog error and not the window's quantization residue. The bench also fits
v1[n+1] = p v1[n] + g a1 (x - y1[n]) by least squares and prints the leak 1 - p and g a1.

The cal_dither bench checks the CAL select. With CAL high the input is held at VCM, and the
CAL capacitor (XCCALP) takes Ccal (VREFP - VCM) onto the positive side each clock, an input of
Ccal (VREFP - VCM) / (Cs1 FS) with FS = VREFP - VREFN. The bench reads the capacitance of XCCALP
and of the four XCSP units from the run's own MIM model and writes them beside the samples. The
script fits v1[n+1] = p v1[n] + g a1 (x - y1[n]) with x unknown over the 64 CAL clocks and prints
x as cal_input_fs, the capacitor-ratio value as cal_input_expected_fs and their difference as
cal_input_error_fs. The fit carries the leak because the summed estimate mean(y1) + (v1[N] -
v1[0]) / (a1 N), printed as cal_input_sum_fs, reads 0.0006 FS low at tt. A select that lets the
input through gives an input near the input's +-0.5 FS and a ones density near 0.75 or 0.25. The
script also reads C0 from the localparam CAL_INPUT of rtl/gleak_digital.sv, the constant that the
offset estimate subtracts, and prints the fitted input less C0 as cal_constant_error_fs, which
the row cal_input_c0 holds within 0.0005 FS. It fails when CAL_INPUT is not found exactly once.

The ratio1 bench follows its DAC step pair with a second reset, CAL high from one clock before
its end, and a second pair. The change over that pair less the change over the first, over
2 a1 FS, is c0, printed with Ccal/Cs1 = c0 FS / (VREFP - VCM) as ccal_cs1, whose spread over
the 30 mismatch samples the row cal_ratio holds. Both pairs start from a reset, because the leak
times a start moved by the OTA offset doubled the spread of c0 in a first version of the deck
that ran the CAL pair straight after the DAC pair (0.44 % against 0.22 %).

The comparator bench feeds its inputs at the common mode vic, 0.9 V unless the row sets it,
while VCM, to which the dither plates return, stays at 0.9 V. The decision-time row runs it at
0.875, 0.9 and 0.925 V, the band in which the integrator outputs are held. The offset and dither
rows over mismatch run the same bench for 30 fixed-seed samples at tt, and the offset row holds
the mean and 3 sigma of the threshold with DEN low.

The switch bench holds the clocks, CAL, the decisions, DEN and DITH at DC in each phase and forces
1 uA through one closed switch at a time, with the OTAs and the preamp biased off and floating
nodes held through 1 GOhm. Each switch is read at its signal levels, as listed below, and its
resistance is multiplied by the capacitor that it charges, taken from the kit's MIM model with its
wire and gate loads. The two comparators are one cell, so one instance stands for both.

.. list-table::
   :header-rows: 1

   * - Switches
     - Levels (V)
     - Capacitor
   * - input and comparator track switches
     - 0.6, 0.75, 0.9, 1.05, 1.2
     - Cs1 or Cs2, or the two hold units with the dither unit, 30 fF of extracted wiring and
       about 35 fF of preamp gate
   * - top plate, summing node
     - 0.5
     - Cs with the summing-node wire
   * - DAC references, stage-1 and stage-2
     - 1.3, 0.5
     - Cs1, or one Cd unit
   * - stage-2 bottom plates and Cd plates to VCM, CAL plate to VCM
     - 0.9
     - Cs2, one Cd unit, Ccal
   * - CAL plate to VREFP, input select to VCM
     - 1.3, 0.9
     - Ccal, Cs1
   * - CMFB sensing capacitors to the outputs, to cmc, to VCM and to VBP
     - 0.6, 0.9, 1.2 at the outputs, 0.3 and 0.6 at cmc and VBP, 0.9 at VCM
     - the CMFB unit of each stage
   * - comparator dither plates to VCM, VREFP and VREFN, each sign
     - 0.9, 1.3, 0.5
     - one dither unit and 23 fF of extracted wiring
   * - reset of the summing nodes and the outputs
     - 0.5, 0.9
     - Cf

Settling in the startup bench is the latest time after which every bias output and both output
common modes stay within 10 mV of their last value, with that settled tail lasting at least 2 us.

``make test`` runs the tests of these scripts. They feed each script records with a known answer
(an ideal loop, a leaky one, a 1 % input error, an inverted bitstream, each stage the worse in
turn) and garbled, short, mis-gridded and missing records, which must fail.

Truncation tolerance of the modulator bench
-------------------------------------------

Until the first circuit was reviewed, the modulator-level decks ran with trtol=15, which halved
their run time. In 3 of the 12 modulator runs of that CI run (ss_cold at 0 and +0.5 FS, ff at
0 FS) both kit flip-flops kept their old Q through a rising CLK edge after 95 ns of steady data,
and the bench printed flop_misses without a row to hold it. The three decks of those runs, with
the schematic netlists of that time, were run again at the default truncation tolerance and at
trtol=15, one ngspice run each (schematic, figures from benches/modulator.tcl):

.. list-table::
   :header-rows: 1

   * - Run
     - trtol
     - flop_misses
     - Stage-1 DC error
     - Stage-2 DC error
     - Timepoints
   * - ss_cold, 0 FS
     - 15
     - 0
     - 0.076 %FS
     - 0.186 %FS
     - 125,079
   * - ss_cold, 0 FS
     - default
     - 0
     - 0.076 %FS
     - 0.169 %FS
     - 193,981
   * - ss_cold, +0.5 FS
     - 15
     - 2
     - 0.118 %FS
     - 0.025 %FS
     - 125,042
   * - ss_cold, +0.5 FS
     - default
     - 0
     - 0.117 %FS
     - 0.011 %FS
     - 194,360
   * - ff, 0 FS
     - 15
     - 0
     - 0.119 %FS
     - 0.264 %FS
     - 108,313
   * - ff, 0 FS
     - default
     - 0
     - 0.119 %FS
     - 0.247 %FS
     - 169,513

In this rerun only the ss_cold run at +0.5 FS missed at trtol=15, two bits, while all three had
missed in CI. The DC errors read from Y1 and Y2 hardly move with the tolerance, which is why a
wrongly solved run could sign off before the row existed. The default tolerance takes about 1.6
times the timepoints.

At the default tolerance every flip-flop edge is solved, so the modulator bench runs there, and
the row flop_misses holds every corner and input at zero. The solver step that went wrong at
trtol=15 was not isolated.

Integration method and device bypass
------------------------------------

With the extracted core, a modulator run at the default tolerance took 36 to 46 minutes with gear
integration in ``signoff run -j 8 signoff/gleak.toml`` of commit 49c34fb, and the twelve of them
set CI at 90 minutes. In the 40-clock gear run below, about 390 of the 420 timepoints of each clock
fall in the 7 ns after each clock edge, where the clock generator, the latches, the DAC gates and
the flip-flops switch one after another, and three quarters of the analysis is spent evaluating the
kit's transistor models. Short runs of 40 clocks at ff and -0.5 FS (the deck of that sign-off run
on the extracted core, with only its options changed and 16 measured clocks, one ngspice run each)
gave:

.. list-table::
   :header-rows: 1

   * - Options, all at the default trtol
     - Analysis time
     - Timepoints
     - flop_misses
   * - gear, chgtol=1e-15 (the reference)
     - 358 s
     - 16,549
     - 0
   * - gear, chgtol=1e-14
     - 247 s
     - 9,443
     - 0
   * - trapezoidal, chgtol=1e-15
     - 224 s
     - 9,393
     - 0
   * - trapezoidal, chgtol=1e-14
     - 172 s
     - 6,065
     - 1
   * - gear with device bypass
     - 198 s
     - 16,650
     - 0
   * - trapezoidal with device bypass
     - 135 s
     - 9,425
     - 0

The looser charge tolerance lets the small nodes of the flip-flops through with fewer steps,
and it missed a bit with the trapezoidal rule, so chgtol stays at 1e-15. Device bypass skips
the evaluation of a transistor whose terminal voltages have not moved beyond the tolerances
and reuses its linearised currents. The trapezoidal rule with device bypass was then run over
the whole bench at four of the twelve cases, against the gear runs of the same sign-off run
(extracted core, one ngspice run each, eight runs sharing the cores):

.. list-table::
   :header-rows: 1

   * - Run
     - Options
     - Time
     - flop_misses
     - Stage-1 DC error
     - Stage-2 DC error
     - Fitted leak
     - g a1
   * - ss_cold, 0 FS
     - gear
     - 2762 s
     - 0
     - 0.066 %FS
     - 0.171 %FS
     - 0.00161
     - 0.50254
   * - ss_cold, 0 FS
     - trapezoidal, bypass
     - 1152 s
     - 0
     - 0.070 %FS
     - 0.203 %FS
     - 0.00173
     - 0.50242
   * - ss_cold, +0.5 FS
     - gear
     - 2765 s
     - 0
     - 0.102 %FS
     - 0.052 %FS
     - 0.00170
     - 0.50243
   * - ss_cold, +0.5 FS
     - trapezoidal, bypass
     - 1031 s
     - 0
     - 0.106 %FS
     - 0.083 %FS
     - 0.00166
     - 0.50241
   * - ff, 0 FS
     - gear
     - 2313 s
     - 0
     - 0.099 %FS
     - 0.272 %FS
     - 0.00276
     - 0.50225
   * - ff, 0 FS
     - trapezoidal, bypass
     - 995 s
     - 0
     - 0.095 %FS
     - 0.314 %FS
     - 0.00261
     - 0.50230
   * - tt, +0.5 FS
     - gear
     - 2384 s
     - 0
     - 0.121 %FS
     - 0.060 %FS
     - 0.00207
     - 0.50247
   * - tt, +0.5 FS
     - trapezoidal, bypass
     - 1021 s
     - 0
     - 0.125 %FS
     - 0.020 %FS
     - 0.00206
     - 0.50247

Every flip-flop edge is solved, the stage-1 DC error moves by at most 0.004 %FS and g a1 by
0.03 %. The stage-2 error and the fitted leak move by up to 0.04 %FS and 8 %, about as much as
they move between two inputs at one corner, because a decision taken at a slightly different
instant sends the loop along another trajectory. The modulator, startup and cal_dither decks
therefore run with the trapezoidal rule and device bypass at the default truncation tolerance.

Relative tolerance of the modulator-level decks
-----------------------------------------------

The truncation tolerance trtol scales every local error bound, the charge tolerance of the
flip-flops' small nodes included, and trtol=15 made them miss bits. The relative tolerance only
scales the part of each bound that grows with the node's own charge or voltage, and for nodes of
a few femtofarads chgtol=1e-15 is the larger part, so reltol=2e-3 was tried on the modulator
deck. The three cases that had missed bits at trtol=15 were run with it (`signoff sim` on a
scratch configuration with the extracted core, one ngspice run each, beside other simulations)
against the same cases in the CI run of e3c599c at reltol=1e-3:

.. list-table::
   :header-rows: 1

   * - Run
     - Options
     - Timepoints
     - flop_misses
     - Stage-1 DC error
     - Stage-2 DC error
     - Fitted leak
     - g a1
   * - ss_cold, +0.5 FS
     - reltol=1e-3
     - 99,032
     - 0
     - 0.104 %FS
     - 0.029 %FS
     - 0.00165
     - 0.50243
   * - ss_cold, +0.5 FS
     - reltol=2e-3
     - 60,433
     - 0
     - 0.106 %FS
     - 0.079 %FS
     - 0.00167
     - 0.50244
   * - ss_cold, +0.5 FS
     - reltol=1e-3, trtol=10
     - 74,788
     - 0
     - 0.096 %FS
     - 0.030 %FS
     - 0.00164
     - 0.50244
   * - ss_cold, 0 FS
     - reltol=1e-3
     - 101,337
     - 0
     - 0.067 %FS
     - 0.174 %FS
     - 0.00163
     - 0.50247
   * - ss_cold, 0 FS
     - reltol=2e-3
     - 62,166
     - 0
     - 0.068 %FS
     - 0.176 %FS
     - 0.00165
     - 0.50248
   * - ff, 0 FS
     - reltol=1e-3
     - 92,141
     - 0
     - 0.100 %FS
     - 0.292 %FS
     - 0.00278
     - 0.50219
   * - ff, 0 FS
     - reltol=2e-3
     - 58,016
     - 0
     - 0.102 %FS
     - 0.271 %FS
     - 0.00286
     - 0.50228

The CI run of 5890888 then ran all twelve cases at reltol=2e-3. No flip-flop missed a bit, but
the leak fitted to v1 rose by 1.5 to 5 % at ss_cold, ss and ff and at +-0.5 FS at tt, and by
13 % at tt and 0 FS, against the reltol=1e-3 runs of e3c599c. At 0 FS the loop settles into a
period-2 pattern, so v1[n] and the decision move together and the fit of the leak rests on a
residue of a few tenths of a millivolt a clock, which the Newton tolerance of 2e-3 of the node
voltage (1.8 mV at the output common mode) can bias. The own row model_leak_fit then read 25.9 %
at ff and 0 FS. The modulator deck therefore stays at reltol=1e-3 (failure note
modulator_reltol).

The cal_dither deck does take reltol=2e-3, since its figures are a loop input over 64 clocks and
decision counts, with no leak fit. Its three corners at reltol=2e-3, run the same way, against
the CI run of e3c599c:

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_input_error_fs, 1e-3 and 2e-3
     - ones1_density and dither_agree_pct, both runs
     - Timepoints, 1e-3 and 2e-3
   * - tt
     - -5.76e-05, -6.49e-05
     - 0.5, 76.6 %
     - 31,594, 19,891
   * - ss_cold
     - -4.65e-05, -6.17e-05
     - 0.5, 76.6 %
     - 34,413, 19,269
   * - ff
     - -3.25e-05, -1.55e-05
     - 0.5, 76.6 %
     - 29,996, 21,255

The startup bench at reltol=2e-3 failed its post script at ff (a bias or common-mode trace never
stayed within 10 mV for 2 us), so it keeps reltol=1e-3.

Integration method of the block benches
---------------------------------------

The 30-sample rows make ota1_gain and ratio1 the largest block benches in CI (34 and 30 runs,
61 and 32 minutes of CPU in the CI run of e3c599c). Both measure settled states at the end of
phi1, so the integration error of the switching edges does not reach their figures. They run with
the trapezoidal rule at reltol=1e-4, and with a largest step of 5 ns (ota1_gain, 1 ns print step)
and 2 ns (ratio1), in place of gear at reltol=1e-5 with 0.5 ns. Runs of the changed decks with
`signoff sim` on the extracted core (scratch configuration, one ngspice run each, with other
simulations sharing the machine), against the same runs in that CI run:

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Gear, reltol=1e-5
     - Trapezoidal
     - Time, gear against trapezoidal
   * - ota1_gain, ss
     - dc_gain_db, offset_mv
     - 43.3192, -0.00869
     - 43.319, -0.00879
     - 86 s, 38 s
   * - ota1_gain, ff sample 2
     - dc_gain_db, offset_mv
     - 44.222, 1.68981
     - 44.2237, 1.69004
     - 95 s (sample 1), 31 s
   * - ratio1, tt samples 1 to 3
     - a1
     - 0.502918, 0.502818, 0.502848
     - 0.502916, 0.502816, 0.502846
     - 55 to 70 s, 26 to 27 s
   * - cm_step1, tt
     - cm_settle_clocks, cm_overshoot_pct
     - 0.325176, 0.0223318
     - 0.32511, 0.02236
     - 217 s, 122 s
   * - cm_step1, ss_cold
     - cm_settle_clocks, cm_overshoot_pct
     - 0.303145, 0.0179647
     - 0.30304, 0.017988
     - 212 s (ss), 98 s

The common-mode step bench of stage 1 takes the same change (trapezoidal rule, 2 ns largest
step, its reltol of 1e-4 kept). The cm_step1 rows of the table above come from the earlier
deck, which stepped the outputs through 1 pF (section Common-mode step benches). Its step size,
read as the peak of a sampled waveform, moves by 0.07 mV of 42 mV. The stage-2 bench was not
rerun this way and keeps gear.

Common-mode step benches
------------------------

Both integrators hold their output common mode with a switched-capacitor CMFB. Two sense
capacitors CC tie the outputs to the control node CMC, which drives the gates of the PMOS top
sources, so an error at the outputs reaches CMC at once and the continuous loop answers it within
a fraction of a clock. The level shift across CC is set by the refresh. In phi2 each refresh
capacitor CR is charged to VCM - VBP through XSRV and XSRB, and in phi1 XSRO and XSRC put it across
CC. An error held on CC therefore falls by CC/(CC+CR) at each phi1. Both stages have CR = CC, 5 by
5 um (53.8 fF) in stage 1 and 3.54 by 3.54 um (27.7 fF) in stage 2 from the kit's MIM formula, so
the error halves each clock.

cm_step1 and cm_step2 each run two equal copies of one integrator, each with its own gleak_bias and
loads. After 12 clocks of reset the loop runs at zero input with the decisions alternating. Four
clocks later, 10 ns into phi2, a bench source steps down by vkick and puts charge onto CMC of the
first copy through a capacitor the size of one CC unit. The second copy has the same capacitor from
a steady source at the same level, so the difference of the two output common modes is the response
without the clock ripple that both copies share. The continuous loop holds CMC at the level that
balances the top sources, so the charge moves onto CC and the outputs rise by vkick Cb / (2 CC),
which is vkick / 2. Stage 1 takes vkick = 0.11 V because its extraction puts another 16 fF
between cmc and the outputs, which leaves about 45 mV on the extraction and 54 mV on the schematic
(scaled from a schematic run at tt with 0.12 V). Stage 2 takes 0.115 V because its extraction puts
another 11 fF there (failure note "Stage-2 common-mode step below its window on the extraction"),
which leaves 43.9 to 46.2 mV on the extraction and 55.8 mV on the schematic at tt. The decks reach
the node as xdut.cmc, a label of both drawn integrators.

The earlier decks stepped both outputs through 1 pF instead. That step reaches CMC through CC and
leaves the charge on CC as it was, so the continuous path removed it in 0.3 to 0.9 clocks and the
refresh was never exercised. The stage-2 deck passed its rows at tt with the refresh of stage 2
on the wrong phases (see the planted fault below).

The benches sample the difference at the end of each phi2, 185 ns into the clock and just before
the next refresh, from the step's own clock on. The error e(n) is the n-th sample less the sample
11 clocks after the first.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cm_step_mv
     - e(0), the error held on CC once the continuous loop has answered and before the first
       refresh
   * - cm_decay
     - (e(4) / e(0))^(1/4), the mean ratio per clock over the first four refreshes
   * - cm_settle_clocks
     - refresh clocks from e(0) until the sampled error stays below 1 mV, interpolated on a log
       scale between the last sample at 1 mV or more and the next one
   * - cm_overshoot_pct
     - the largest excursion of the waveform past its final value from e(0) on, as a share of
       e(0)
   * - cm_wave_clocks
     - clocks from the step to the last moment at which the waveform is 1 mV or more from its
       final value, without a row

A run in which e(0) lies outside 40 to 60 mV, e(4) is not positive, the sampled error has not
settled by the tenth refresh or the undershoot exceeds the step prints an "out of range" line in
place of the first four figures, so that its rows fail.

The bounds follow from the charge sharing. CR = CC gives a ratio of 0.5. Parasitic capacitance
beside CC, between CMC and the outputs, raises it, and parasitic capacitance beside CR lowers it.
Half a unit on either side gives 1.5/2.5 = 0.6 or 1/2.5 = 0.4, the bounds of cm_decay1 and
cm_decay2. The extraction of stage 1 adds 16 fF beside CC, 15 % of the two units. An error of 40 to
60 mV that falls by 0.4 to 0.6 each clock is below 1 mV after ln(e(0) / 1 mV) / ln(1/r) clocks,
from ln(40)/ln(2.5) = 4.0 to ln(60)/ln(1/0.6) = 8.0, the bounds of cm_settle1 and cm_settle2. The
refresh alone has one real pole and does not overshoot. The overshoot rows keep their 10 %, what a
continuous loop with about 60 degrees of phase margin would add, and would show a refresh that
overcorrects or rings with the summing nodes.

The figures below come from the sign-off run (``signoff run signoff/gleak.toml``) of commit
48ad59e, with the bias generator redrawn for the range (doc/crossings.rst). The times are those
of single runs of the same decks on the trees of commits bd2fe43 and d8f9308, before that change,
with ``signoff sim signoff/gleak.toml BENCH --corner C -j 1`` and four runs at a time on a machine
shared with other simulations. Stage 1 is simulated from the extraction of gleak_integ1 and
stage 2 from the gleak_integ2 schematic, both with gleak_bias extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - cm_step_mv
     - cm_decay
     - cm_settle_clocks
     - cm_overshoot_pct
     - cm_wave_clocks
     - Time
   * - cm_step1, tt
     - 45.03
     - 0.4978
     - 5.27
     - 0.11
     - 8.97
     - 46 s
   * - cm_step1, ss
     - 45.49
     - 0.5025
     - 5.35
     - 0.08
     - 8.98
     - 37 s
   * - cm_step1, ss_cold
     - 45.42
     - 0.5013
     - 5.32
     - 0.07
     - 8.98
     - 42 s
   * - cm_step1, ff
     - 43.93
     - 0.4977
     - 5.22
     - 0.15
     - 8.00
     - 50 s
   * - cm_step2, tt
     - 48.56
     - 0.4972
     - 5.51
     - 0
     - 7.97
     - 32 s
   * - cm_step2, ss
     - 48.09
     - 0.5032
     - 5.57
     - 0
     - 7.97
     - 33 s
   * - cm_step2, ss_cold
     - 48.11
     - 0.4961
     - 5.46
     - 0
     - 7.97
     - 32 s
   * - cm_step2, ff
     - 48.51
     - 0.5006
     - 5.56
     - 0
     - 7.97
     - 32 s

The ratio stays within 0.496 to 0.504 at every corner, 0.1 inside either bound, and the sampled
error is below 1 mV after 5.2 to 5.6 refreshes, 1.2 clocks above the lower bound and 2.4 below the
upper one. In the later clocks the ratio falls somewhat below 0.5, and the waveform of stage 1
passes its final value by 0.03 to 0.07 mV (cm_overshoot_pct 0.07 to 0.15 %).

The waveform itself settles later. At the start of each phi2 the sampling capacitors, reset to VCMI
in phi1, join the summing nodes, whose common mode had followed the outputs through Cf, and the
output common mode rises for about 50 ns before the continuous loop takes it back. The rise follows
the summing nodes' common mode, a second switched state that decays more slowly than the refresh.
Waveforms of one tt run of each deck were written out before the runs above (stage 1 with vkick =
0.1 V and 41 mV on CC, stage 2 as above). There the rise peaked at 5.5 mV in the third phi2 after
the step in stage 1 and at 8.8 mV in the second in stage 2, and it then fell by about 0.7 a clock
in stage 1 and 0.6 in stage 2. In stage 2, whose summing nodes were written out too, their
common-mode difference fell at that rate. In the runs above the last moment 1 mV off lies on this
rise, in the eighth or ninth phi2 after the step, so the rise sets cm_wave_clocks, which has no row
for that reason. The phi2 samples lie after it has gone.

With gleak_integ2 drawn, single runs of ``signoff sim signoff/gleak.toml cm_step2 --corner C
--samples 0`` on commit 5d38f60, two at a time, give on its extraction (vkick = 0.115 V):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - cm_step_mv
     - cm_decay
     - cm_settle_clocks
     - cm_overshoot_pct
     - cm_wave_clocks
   * - cm_step2, tt
     - 45.45
     - 0.4793
     - 5.15
     - 0
     - 7.00
   * - cm_step2, ss
     - 45.68
     - 0.4893
     - 5.29
     - 0.002
     - 7.02
   * - cm_step2, ss_cold
     - 46.19
     - 0.4824
     - 5.20
     - 0
     - 7.00
   * - cm_step2, ff
     - 43.85
     - 0.4785
     - 5.10
     - 0
     - 6.99

The extraction puts 11.7 fF between RBP and RAP, beside CR, against about 5.5 fF a side between
CMC and the outputs, beside CC, so the ratio falls to 0.479 to 0.489, still 0.079 inside the lower
bound, and the sampled error is below 1 mV after 5.1 to 5.3 refreshes.

The planted fault cmfb_refresh_phases_swapped gives the switches on the CMC side of both refresh
capacitors of stage 2 each other's phases, XSRC on P2 and XSRB on P1. CR is then charged between
VBP and the outputs in phi1 and put between VCM and CMC in phi2, which doubles the error each clock
where it should halve it. In a tt run of the stage-2 deck with the same change made in the
netlist, the output common mode sat at about 60 mV. The fault is in stage 2 because stage 1 is
simulated from its layout. Since stage 2 is drawn too, the patch makes the same change in its
schematic and in layout/gleak_integ2.tcl, so that LVS still matches and the extracted netlist
carries the fault. On a copy of commit 5d38f60 with that patch applied, ``make netlists layout``
and ``signoff extract`` matched, and cm_step2 at tt on the extraction found 4.2 uV on CC at the
end of the step's phi2, printed none of its figures, and so left cm_settle2 unmet. On a copy with the
patch applied, the deck and rows of commit 6c676d7 still passed at tt, with a step of 45.5 mV,
cm_settle_clocks 0.14 and cm_overshoot_pct 0.001 in 31 s. The present deck, on a copy of commit
d8f9308 with the patch applied, found no error left on CC at the end of the step's phi2 (under
3 uV) at tt, ss, ss_cold and ff. It printed none of its figures there, and cm_decay2, cm_settle2
and cm_overshoot2 failed at every corner, in 32 s a run.

Figures of the CAL, switch, bias and comparator benches
-------------------------------------------------------

Each figure below comes from the schematic (xschem netlists with estimated wire loads), from
``signoff sim signoff/gleak.toml BENCH --corner CORNER`` with the options shown, on a machine
shared with other simulations, before the comparator was resized for its offset. The two
comparator rows are the exception: they come from the CI run of commit e3c599c, with the resized
comparator simulated from its schematic. The rows marked extracted core come from runs on the tree
of commit 4957831, with gleak_integ1 and gleak_bias extracted (capacitance only) and the other
cells from their schematics. None comes from the model.

.. list-table::
   :header-rows: 1

   * - Bench and options
     - Corner
     - Figures
     - Time
   * - cal_dither
     - tt
     - cal_input_fs 0.0055612 against 0.0055622 expected (Ccal 11.424 fF, Cs1 1.0270 pF),
       error -1.0e-6 FS, ones1_density 0.5, dither_agree_pct 75, fitted leak 0.0024
     - 599 s, 446 s of CPU
   * - cal_dither
     - ss_cold
     - cal_input_fs 0.0059042 against 0.0059136 (Ccal 13.771 fF, Cs1 1.1643 pF), error
       -9.4e-6 FS, ones1_density 0.5, dither_agree_pct 75, fitted leak 0.0020
     - 536 s, 527 s of CPU
   * - cal_dither
     - ff
     - cal_input_fs 0.0052162 against 0.0052159 (Ccal 9.375 fF, Cs1 0.8987 pF), error
       +3.2e-7 FS, ones1_density 0.5, dither_agree_pct 75, fitted leak 0.0038
     - 1066 s, 461 s of CPU
   * - cal_dither, with the planted fault cal_select_ignored
     - tt
     - cal_input_fs 0.1517, error 0.146 FS (fails), ones1_density 0.578, dither_agree_pct 70.3
     - 482 s
   * - cal_dither, ``--at vin=-0.5`` and ``vin=0.5``, extracted core, after the offset estimate
     - tt, ss_cold, ff
     - cal_input_fs 0.0054898 and 0.0055005 at tt, 0.0058558 and 0.0058431 at ss_cold, 0.0051875
       and 0.0052002 at ff (-0.5 and +0.5 FS). Less C0: -8.0e-5 and -6.9e-5, +2.9e-4 and
       +2.7e-4, -3.8e-4 and -3.7e-4 FS. ones1_density 0.5 throughout, dither_agree_pct 76.6 at tt
     - about 45 s a run, alone
   * - cal_dither with cal_select_ignored, both inputs, extracted core
     - tt
     - cal_input_fs +0.1494 and -0.1384; cal_input and cal_input_c0 fail at both inputs,
       ones1_density 0.578 and 0.438 still within its row
     -
   * - ratio1, ``--samples 30``, extracted core
     - tt
     - c0 mean 0.0054814 FS, Ccal/Cs1 sigma/mean 0.22 % (3 sigma of c0 0.029 mV), cap_ratio
       0.032 % as before
     - about 4 s a sample
   * - switch_ron
     - ss_cold
     - ron_c_ns 2.48, set by the stage-2 output reset switch. Largest of the added switches: the
       comparator track switch at 0.9 V, 54.0 kOhm (1.90 ns).
     - 6 s
   * - switch_ron
     - tt, ss, ff
     - ron_c_ns 1.52, 2.59, 1.18. At ss the stage-1 summing-node reset switch against Cf1 sets it
       (1.11 kOhm), and the largest added switch is the comparator track switch at 1.05 V (1.16 ns).
     - 6 s each
   * - bias_settle
     - tt, ss, ss_cold, ff
     - settle_us 0.079, 0.081, 0.128, 0.086
     - 6 s each
   * - comp, ``--at vic=0.875,0.9,0.925``
     - tt, ss, ss_cold, ff
     - decide_ns 0.754 to 0.756 at tt, 1.021 to 1.023 at ss, 1.105 to 1.109 at ss_cold, 0.612 to
       0.614 at ff
     - 12 to 17 s a run
   * - comp, ``--samples 30``
     - tt
     - dither_off_fs at the mean and 3 sigma from -0.0136 to +0.0112 FS (sigma 0.0041 FS), within
       the 0.025 FS row. dither_pos_fs 0.2038 to 0.2095 FS, dither_neg_fs 0.2040 to 0.2089 FS.
       Before the resizing the same run gave a sigma of 0.0140 FS (failure note "Comparator
       offset over mismatch").
     - 12 to 17 s a run

