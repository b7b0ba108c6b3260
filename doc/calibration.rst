Calibration on the model
========================

The wake-up calibration and the tone test run on ``gleak_model`` with ``gleak_digital`` in
Icarus, because 8192 clocks of calibration and a 2^16-point spectrum are far beyond a transistor
run. The cal bench (``benches/cal.tcl``, a command bench at every corner) first makes the model's
parameters from block runs at that corner (``params::make``, doc/model.rst) and measures the
stage-1 OTA's offset spread over 30 fixed-seed mismatch samples (``offset_sigma::measure``), with
gleak_integ1 and gleak_bias extracted. It then runs ``tb/cal_tb.sv`` about 450 times on them. The
testbench holds wake low with the input away from common mode, raises it after a number of idle
clocks, waits for ready, and prints k, the offset estimate, the model's leak over the calibration
clocks (mu, weighted by v1 squared, and its plain mean) and the largest v1 and v2 while CAL was
high. It can then hold the input at zero and print the mean of dout in a triangular window over
4096 clocks, which is the offset left after wake-up, or apply a tone and write dout on every clock.

Cases
-----

The loop input during CAL is the CAL imbalance c0 (cal_input of the parameter file) plus the
OTA's input-referred offset. Each case sets the offset so that the loop input takes one value.

.. list-table::
   :header-rows: 1

   * - Case
     - Loop input during CAL
   * - own
     - c0 plus the offset from the stage1 deck, the part without mismatch
   * - offset_zero, offset_pos, offset_neg
     - c0, and c0 plus and minus 3 sigma of the measured offset spread
   * - sweep
     - every 0.25 mV within 2 mV of zero, then 2.5, 3, 4, 5 and 6 mV, every 3 mV from 9 mV, and
       3 sigma + c0 itself, of both signs (33 to 37 points at the four corners)

Every case runs with seeds 1 to 10. A seed sets the model's noise and the idle clocks between
reset and wake, drawn as the logic bench draws them, which moves the dither sequence. The wake-up
input is +0.5 FS throughout, because the model holds v1 at zero under RST and selects the CAL
imbalance, so the input at wake-up cannot reach the calibration. On transistors the wake-up at
both -0.5 and +0.5 FS is the cal_dither bench.

The tone is -6 dBFS (0.5 FS peak) at bin 127 of 2^16 clocks (9.92 kHz), coherent, after 64
clocks of settling. ``benches/lib/spectrum.tcl`` windows the record with a Hann window, takes its
transform with tcllib's ``math::fourier::dft`` and sums the 40 kHz band (bins 3 to 512). The tone
is bins 125 to 129 and the rest is noise and distortion. The tone runs at the own case with every
seed, with and without bypass, at the two sweep points whose k lands worst, with every seed, and
on a coarser grid (every 0.5 mV within 2 mV and both ends of the sweep) with seeds 1 and 2. Each
bypass run uses the seed of its corrected run, so the lift is the correction alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken over
     - Row
   * - sndr_db
     - the worst of every tone run
     - sndr, sndr_stretch
   * - lift_db
     - the worst seed of the own case, corrected less bypass
     - cal_lift
   * - k_landed_share
     - every calibration, the share whose abs(k - mu) is within max(0.25 mu, 8e-4)
     - cal_k_share (own row, at least 0.9)
   * - offset_residual_mv
     - every calibration, the largest offset left after wake-up
     - cal_offset_residual (own row, +-1 mV)
   * - k_error_worst
     - every calibration, abs(k - mu) over its bound, printed with its loop input and seed
     - printed
   * - v1_peak_fs, v2_peak_fs
     - every calibration
     - cal_v1_peak, cal_v2_peak
   * - cal_clocks
     - every calibration
     - cal_time

The run folder keeps cases.txt, a line a case with its worst k ratio, the seeds that landed and
its largest offset left.

Results
-------

Figures from ``signoff sim signoff/gleak.toml cal --corner C -j 1`` at each corner on the tree
of commit 4957831 (the ss run compiled rtl/gleak_digital.sv before its last comment change), on
the model with parameters from gleak_integ1 and gleak_bias extracted and gleak_integ2 and
gleak_comp from their schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - SNDR after calibration, worst tone (sndr_db)
     - 71.73 dB at +6.0 mV
     - 71.56 dB at +4.8 mV
     - 71.68 dB at -9.0 mV
     - 71.51 dB at +6.0 mV
   * - SNDR at the own case, worst seed
     - 71.74 dB
     - 71.56 dB
     - 71.96 dB
     - 71.68 dB
   * - SNDR with bypass, own case, worst seed
     - 69.40 dB
     - 67.92 dB
     - 69.27 dB
     - 67.10 dB
   * - Lift, worst seed (lift_db)
     - 2.25 dB
     - 2.98 dB
     - 2.52 dB
     - 4.58 dB
   * - k, own case, seed 1
     - 0.00179
     - 0.00212
     - 0.00139
     - 0.00246
   * - mu, leak weighted by v1 squared
     - 0.00205
     - 0.00221
     - 0.00169
     - 0.00265
   * - mu_mean, plain mean of the leak
     - 0.00202
     - 0.00202
     - 0.00167
     - 0.00261
   * - k within its bound (k_landed_share)
     - 390 of 390
     - 410 of 410
     - 410 of 410
     - 390 of 390
   * - Worst abs(k - mu) over its bound
     - 0.48 at -6 mV
     - 0.44 at -5 mV
     - 0.51 at -6 mV
     - 0.55 at +9 mV
   * - Same, own case, offset 0, +3 sigma, -3 sigma
     - 0.37, 0.41, 0.25, 0.42
     - 0.31, 0.35, 0.31, 0.40
     - 0.42, 0.47, 0.21, 0.42
     - 0.42, 0.30, 0.21, 0.38
   * - OTA offset sigma, 30 samples (offset_sigma_mv)
     - 4.49 mV
     - 4.53 mV
     - 4.55 mV
     - 4.50 mV
   * - Sweep limit, 3 sigma + c0
     - 17.91 mV
     - 18.32 mV
     - 18.38 mV
     - 17.67 mV
   * - Offset left after wake-up, largest (offset_residual_mv)
     - +0.18 mV
     - -0.36 mV
     - -0.57 mV
     - +0.42 mV
   * - Offset left, own case
     - +0.03 mV
     - -0.27 mV
     - -0.28 mV
     - +0.31 mV
   * - Largest v1, v2 during calibration
     - 0.720, 0.597 FS
     - 0.726, 0.601 FS
     - 0.732, 0.604 FS
     - 0.704, 0.587 FS

The calibration takes 8192 clocks at every corner, and every one of the 1,600 calibrations lands
k within its bound. The worst k sits at loop inputs of 5 to 9 mV, about half of its bound. Within
2 mV of zero loop input, where the first loop's dead zone had driven k to either sign
(doc/failures/cal_dead_zone.rst), the worst is 0.32 to 0.47 of the bound.

The lift misses the 4 dB of the stretch row at ss. With the leak derived from the secant gains
and the top plates (doc/model.rst), the model's leak at ss is 0.0019 to 0.0023 over the swing
where it had been 0.0018 to 0.0032, so the uncorrected output reads 67.9 dB and the correction
lifts it by 3.0 dB at the worst seed. The transistors' leak at ss and +-0.5 FS reads 16 % below
even this model (doc/failures/model_leak_ss_edge.rst), so the lift on silicon would be smaller
still. The stretch row gates nothing and stands in signoff/pending.

The offset left after wake-up is set by C0 against the model's c0 at the corner (0.0059 FS at ss
and ss_cold against C0 = 0.0055695 FS, which alone leaves -0.27 mV, and 0.0052 FS at ff, +0.30 mV)
and by the estimate's own error, at most 0.3 mV, at the edge of the dead zone (+0.5 mV of loop
input at ss_cold). On transistors c0 spans 0.0052 to 0.0059 FS over tt, ss_cold and ff (row
cal_input_c0, doc/benches.rst), and Ccal/Cs1 spreads by 0.22 % over 30 mismatch samples at tt
(row cal_ratio), 0.03 mV at 3 sigma. The OTA's offset itself, 4.5 mV sigma at every corner, is taken out to
within those figures over the whole sweep.

The planted fault of Cf1 built from four units a side (tests/faults/cf1_four_units.patch, in the
schematic and in the layout script) gives a1 = 1 in the block runs, and is caught by the sndr row.

Plots
-----

``make plots`` runs the cal bench at ss, then ``benches/cal_records.tcl`` for the trace of k and
the tone at twelve levels on the same parameters, and draws the pictures in doc/plots with
gnuplot. doc/plots/run.txt names the commit that made them.

.. image:: plots/spectrum.png

.. image:: plots/k_trace.png

.. image:: plots/sndr.png
