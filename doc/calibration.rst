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

Figures from the cal bench in the sign-off run (``signoff run signoff/gleak.toml``) of commit
48ad59e, on the model with parameters from gleak_integ1 and gleak_bias extracted and
gleak_integ2 and gleak_comp from their schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - SNDR after calibration, worst tone (sndr_db)
     - 71.33 dB at +1.0 mV
     - 71.47 dB at -21.1 mV
     - 71.74 dB at +18.0 mV
     - 71.17 dB at -6.0 mV
   * - SNDR at the own case, worst seed
     - 71.81 dB
     - 71.76 dB
     - 71.91 dB
     - 71.56 dB
   * - SNDR with bypass, own case, worst seed
     - 69.09 dB
     - 67.82 dB
     - 69.24 dB
     - 66.56 dB
   * - Lift, worst seed (lift_db)
     - 2.13 dB
     - 2.98 dB
     - 2.36 dB
     - 4.31 dB
   * - k, own case, seed 1
     - 0.00177
     - 0.00195
     - 0.00143
     - 0.00255
   * - mu, leak weighted by v1 squared
     - 0.00206
     - 0.00219
     - 0.00167
     - 0.00272
   * - mu_mean, plain mean of the leak
     - 0.00204
     - 0.00208
     - 0.00165
     - 0.00268
   * - k within its bound (k_landed_share)
     - 410 of 410
     - 430 of 430
     - 430 of 430
     - 410 of 410
   * - Worst abs(k - mu) over its bound
     - 0.51 at -6 mV
     - 0.51 at -18 mV
     - 0.65 at +18 mV
     - 0.60 at -6 mV
   * - Same, own case, offset 0, +3 sigma, -3 sigma
     - 0.40, 0.42, 0.25, 0.42
     - 0.35, 0.35, 0.30, 0.29
     - 0.54, 0.35, 0.37, 0.42
     - 0.31, 0.33, 0.14, 0.29
   * - OTA offset sigma, 30 samples (offset_sigma_mv)
     - 5.41 mV
     - 5.44 mV
     - 5.57 mV
     - 5.38 mV
   * - Sweep limit, 3 sigma + c0
     - 20.68 mV
     - 21.06 mV
     - 21.45 mV
     - 20.32 mV
   * - Offset left after wake-up, largest (offset_residual_mv)
     - +0.18 mV
     - -0.35 mV
     - -0.54 mV
     - +0.35 mV
   * - Offset left, own case
     - +0.03 mV
     - -0.28 mV
     - -0.28 mV
     - +0.30 mV
   * - Largest v1, v2 during calibration
     - 0.721, 0.597 FS
     - 0.728, 0.601 FS
     - 0.734, 0.604 FS
     - 0.705, 0.586 FS

The calibration takes 8192 clocks at every corner, and every one of the 1,680 calibrations lands
k within its bound. The worst k sits at 0.51 to 0.65 of its bound, at loop inputs of 6 to 18 mV.
Within 2 mV of zero loop input, where the first loop's dead zone had driven k to either sign
(doc/failures/cal_dead_zone.rst), the worst is 0.35 to 0.61 of the bound.

The lift misses the 4 dB of the stretch row at ss. With the leak derived from the secant gains
and the top plates (doc/model.rst), the model's leak at ss is 0.0020 to 0.0023 over the swing
where it had been 0.0018 to 0.0032, so the uncorrected output reads 67.8 dB and the correction
lifts it by 3.0 dB at the worst seed. The transistors' leak at ss and +-0.5 FS reads 8.6 to 10.0 %
below even this model (doc/failures/model_leak_ss_edge.rst), so the lift on silicon would be
smaller still. The stretch row gates nothing and stands in signoff/pending.

The offset left after wake-up is set by C0 against the model's c0 at the corner (0.0059 FS at ss
and ss_cold against C0 = 0.0055695 FS, which alone leaves -0.27 mV, and 0.0052 FS at ff, +0.30 mV)
and by the estimate's own error, at most 0.3 mV, at the edge of the dead zone. On transistors c0
spans 0.0052 to 0.0059 FS over tt, ss_cold and ff (row cal_input_c0, doc/benches.rst), and
Ccal/Cs1 spreads by 0.23 % over 30 mismatch samples at tt (row cal_ratio), 0.03 mV at 3 sigma.
The OTA's offset itself, 5.4 to 5.6 mV sigma over the 30 samples at each corner, is taken out to
within those figures over the whole sweep. The offset word spans +-50 mV. With 12 bits (+-25 mV)
the sweep's far end at ss_cold, -21.45 mV of loop input and so -26 mV of offset, saturated the
estimate and left -1.14 mV (sign-off run of commit 0579b83), which is why it was widened
(failure note "Offset estimate saturating inside the cal bench's sweep").

The planted fault of Cf1 built from four units a side (tests/faults/cf1_four_units.patch, in the
schematic and in the layout script) gives a1 = 1 in the block runs. It is caught by the row
integ1_a1, where ratio1 reads a1 = 1.003 on the patched copy at tt against 0.495 to 0.505. The
fault used to be aimed at the sndr row, which it also fails (46.4 dB at tt and 47.4 dB at ss, with
k within its bound in 6 to 7 % of the calibrations, in the CI run of commit a6e3f64). In that CI
run, with five faults sharing the machine, the fault's cal benches ran one corner after another,
at 9 to 10 minutes each. The run was stopped 49 minutes in with two corners
of the fault left, headed past the hour, so the fault now takes the direct row.

Plots
-----

``make plots`` runs the cal bench at ss, then ``benches/cal_records.tcl`` for the trace of k and
the tone at twelve levels on the same parameters, and draws the pictures in doc/plots with
gnuplot. doc/plots/run.txt names the commit that made them.

.. image:: plots/spectrum.png

.. image:: plots/k_trace.png

.. image:: plots/sndr.png
