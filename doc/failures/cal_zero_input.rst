Calibration near zero loop input
================================

What was seen
-------------

The cal bench (``signoff sim signoff/gleak.toml cal --corner C -j 1``, the model with parameters
from block runs, gleak_integ1 and gleak_bias extracted, on commit bce958c) calibrates nine times a
corner. At ss the case with a -3 mV input offset in place of the OTA's reads 1.10 of its bound, and
the offset-0 case 0.75, with k above mu (k 0.00284 against mu 0.00223 at offset 0). The -3 mV
offset cancels most of the 4.7 mV CAL imbalance. At ss_cold the case at -3 sigma reads 0.90 with k
below mu. The logic bench, with a flat leak, leaves k about 3e-4 below mu at every leak.

Cause
-----

Two effects of opposite sign add up, and neither lies in the sign-sign update or in the arithmetic
of the filters.

The first is the target. The model's leak rises with v1, as leak1 + (leak1_edge - leak1)
(v1/0.625)^2, so the loop carries leak(v1) v1, which holds a term in v1 cubed. The coefficient that
cancels it best in least squares is the leak weighted by v1 squared, sum(leak(v1) v1^2) / sum(v1^2)
over the calibration, and not mu, the plain mean of leak(v1). At ss that weighted leak is 0.00280
to 0.00283 at every offset, 1.26 mu, so it alone takes 0.71 to 0.74 of the 8e-4 bound. The tone
agrees. With k forced to a fixed value after the calibration, the cal bench's tone at ss gives the
SNDR below, and it peaks near the weighted leak rather than at mu.

.. list-table::
   :header-rows: 1

   * - k at ss
     - 0.0016
     - 0.0019
     - 0.00223 (mu)
     - 0.0025
     - 0.0027
     - 0.0029
     - 0.0031
     - 0.0034
     - 0.0038
   * - SNDR
     - 71.16 dB
     - 71.75 dB
     - 72.27 dB
     - 72.54 dB
     - 72.66 dB
     - 72.68 dB
     - 72.61 dB
     - 72.36 dB
     - 71.74 dB

The calibrated k of 0.00284 gives 72.69 dB and a lift of 5.0 dB. At the -3 mV offset the bound asks
for k below 0.00304, and the same loop calibrates to 0.0031 there. A shift of every k by -1e-4,
which that case would need, takes the offset-0 case to 0.00274 and its SNDR to about 72.66 dB. On
the ideal parameter set with a flat leak of 4e-3, the same forced sweep peaks at 0.0038 to 0.0040
(73.89 dB), at mu, as it should.

The second is a bias of the estimate with a flat leak. With leak1 and leak1_edge both set to
0.00223 in the ss parameter set, the mean of k - mu over twelve runs is -2.8e-4 at offset 0, 0.0 at
-3 mV, -4.0e-4 at +3 sigma and -7.6e-4 at -3 sigma. Over sixteen runs on the ideal set at mu = 4e-3
it is -3.0e-4. A least-squares fit of the same filtered signals in real arithmetic gives offsets
within 1e-4 of these at offset 0, at -3 mV and on the ideal set, and scatters widely at +-3 sigma,
so the bias lies in the signals rather than in the update. It grows with the band. Over eight runs
on the ideal set it is -4.2e-4 with low-pass shifts of 3, -3.05e-4 with 4 and -2.0e-4 with 5. That
points at the part of E1 that stage 2 passes with an effective quantizer gain below one, which
leaves a (1-z^-1)^2-shaped share of E1 in Y that z^-2 Y2 also carries. This explanation was not
checked further. It costs SNDR where the leak is nearly flat. At ss_cold, where k calibrates to
0.00128 against mu 0.00153, the forced sweep gives 72.47 dB at 0.00128 and 72.68 dB at 0.0016.

At ss the model's leak raises k by 6.1e-4 to 9.6e-4 against a flat leak of the same mean, a little
more than the weighted leak alone, since the band-pass weights the cubic term differently. Near
zero loop input the flat-leak bias that pulls the other cases down is absent, so the -3 mV case
keeps all of the rise (k - mu of +9.0e-4 over eight runs) and misses.

Attempts
--------

Each attempt changed rtl/gleak_digital.sv alone and was run through the whole cal bench at the four
corners (``signoff sim signoff/gleak.toml cal --corner C -j 1 --out build/var_NAME_C``). The table
gives the k figures, each abs(k - mu) over max(0.25 mu, 8e-4), with the wake-up at +0.5 FS and at
-0.5 FS in one column because they read the same on the model. Rounded shifts add half an LSB
before each arithmetic shift of the filters. The high-pass shift sets its corner (9 is near
1.6 kHz) and the low-pass shifts set the three sections' corner (4 is about 26 kHz together). m is
the delay of Y2 in the correction and in the reference.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Wake-up
     - 0
     - +1 mV
     - -1 mV
     - +3 mV
     - -3 mV
     - +3 sigma
     - -3 sigma
     - SNDR, dB
     - Lift, dB
   * - as built
     - tt
     - 0.07
     - 0.11
     - 0.30
     - 0.08
     - 0.40
     - 0.13
     - 0.61
     - 0.74
     - 72.83
     - 2.17
   * - as built
     - ss
     - 0.75
     - 0.75
     - 0.66
     - 0.83
     - 0.20
     - 1.10
     - 0.08
     - 0.15
     - 72.69
     - 5.01
   * - as built
     - ss_cold
     - 0.31
     - 0.21
     - 0.41
     - 0.14
     - 0.75
     - 0.11
     - 0.37
     - 0.90
     - 72.48
     - 2.67
   * - as built
     - ff
     - 0.00
     - 0.10
     - 0.22
     - 0.19
     - 0.69
     - 0.26
     - 0.56
     - 0.69
     - 71.70
     - 4.22
   * - rounded shifts
     - tt
     - 0.11
     - 0.11
     - 0.32
     - 0.09
     - 0.46
     - 0.15
     - 0.63
     - 0.71
     - 72.83
     - 2.17
   * - rounded shifts
     - ss
     - 0.74
     - 0.73
     - 0.66
     - 0.83
     - 0.20
     - 1.08
     - 0.02
     - 0.11
     - 72.69
     - 5.01
   * - rounded shifts
     - ss_cold
     - 0.33
     - 0.23
     - 0.42
     - 0.16
     - 0.79
     - 0.11
     - 0.38
     - 0.86
     - 72.47
     - 2.65
   * - rounded shifts
     - ff
     - 0.02
     - 0.08
     - 0.22
     - 0.15
     - 0.69
     - 0.28
     - 0.50
     - 0.69
     - 71.69
     - 4.21
   * - high-pass shift 8
     - tt
     - 0.07
     - 0.09
     - 0.30
     - 0.06
     - 0.48
     - 0.17
     - 0.55
     - 0.71
     - 72.83
     - 2.17
   * - high-pass shift 8
     - ss
     - 0.72
     - 0.73
     - 0.64
     - 0.80
     - 0.20
     - 1.08
     - 0.32
     - 0.15
     - 72.69
     - 5.00
   * - high-pass shift 8
     - ss_cold
     - 0.33
     - 0.25
     - 0.41
     - 0.18
     - 0.75
     - 0.17
     - 0.37
     - 0.92
     - 72.47
     - 2.65
   * - high-pass shift 8
     - ff
     - 0.02
     - 0.06
     - 0.20
     - 0.22
     - 0.63
     - 0.22
     - 0.03
     - 0.63
     - 71.69
     - 4.21
   * - low-pass shifts 3
     - tt
     - 0.42
     - 0.27
     - 0.15
     - 0.25
     - 1.35
     - 0.84
     - 4.06
     - 1.18
     - 72.78
     - 2.12
   * - low-pass shifts 3
     - ss
     - 0.56
     - 1.25
     - 0.49
     - 0.97
     - 0.31
     - 1.14
     - 2.17
     - 0.01
     - 72.66
     - 4.98
   * - low-pass shifts 3
     - ss_cold
     - 0.61
     - 0.04
     - 0.50
     - 0.27
     - 1.01
     - 0.61
     - 3.55
     - 1.38
     - 72.15
     - 2.34
   * - low-pass shifts 3
     - ff
     - 0.47
     - 0.28
     - 0.16
     - 0.53
     - 0.77
     - 1.04
     - 3.49
     - 1.51
     - 71.70
     - 4.22
   * - low-pass shifts 5
     - tt
     - 0.15
     - 0.30
     - 0.13
     - 0.02
     - 0.09
     - 0.11
     - 0.02
     - 0.06
     - 72.83
     - 2.17
   * - low-pass shifts 5
     - ss
     - 0.81
     - 0.83
     - 0.78
     - 0.83
     - 0.40
     - 1.20
     - 0.46
     - 0.52
     - 72.69
     - 5.00
   * - low-pass shifts 5
     - ss_cold
     - 0.19
     - 0.18
     - 0.35
     - 0.12
     - 0.12
     - 0.11
     - 0.00
     - 0.14
     - 72.57
     - 2.76
   * - low-pass shifts 5
     - ff
     - 0.01
     - 0.08
     - 0.01
     - 0.11
     - 0.10
     - 0.24
     - 1.70
     - 0.05
     - 71.71
     - 4.22
   * - m = 1
     - tt
     - 0.07
     - 0.09
     - 0.32
     - 0.09
     - 0.44
     - 0.13
     - 0.67
     - 0.74
     - 72.81
     - 2.15
   * - m = 1
     - ss
     - 0.75
     - 0.77
     - 0.66
     - 0.82
     - 0.26
     - 1.08
     - 0.06
     - 0.15
     - 72.70
     - 5.02
   * - m = 1
     - ss_cold
     - 0.31
     - 0.25
     - 0.41
     - 0.16
     - 0.79
     - 0.11
     - 0.37
     - 0.90
     - 72.44
     - 2.63
   * - m = 1
     - ff
     - 0.00
     - 0.08
     - 0.22
     - 0.19
     - 0.67
     - 0.26
     - 0.59
     - 0.69
     - 71.73
     - 4.25
   * - m = 3
     - tt
     - 0.09
     - 0.11
     - 0.32
     - 0.06
     - 0.36
     - 0.13
     - 0.57
     - 0.76
     - 72.84
     - 2.19
   * - m = 3
     - ss
     - 0.74
     - 0.75
     - 0.66
     - 0.85
     - 0.20
     - 1.08
     - 0.04
     - 0.15
     - 72.66
     - 4.98
   * - m = 3
     - ss_cold
     - 0.29
     - 0.19
     - 0.41
     - 0.16
     - 0.75
     - 0.11
     - 0.37
     - 0.88
     - 72.53
     - 2.72
   * - m = 3
     - ff
     - 0.00
     - 0.10
     - 0.18
     - 0.22
     - 0.71
     - 0.26
     - 0.52
     - 0.71
     - 71.66
     - 4.17

None lands every case. Rounding and m move the figures by at most 0.07, as expected, since the
truncation bias is a few LSBs of 2^-24 and a delay of one clock turns the phase by under 0.03 rad
in the band. A higher high-pass corner moves the +3 sigma case by up to 0.53 either way and the
others by under 0.1, and the -3 mV case at ss stays at 1.08. Wider low-pass sections raise the
flat-leak bias and the spread (4.06 at tt, +3 sigma), and narrower ones lower it on the ideal set
but let single runs stray (1.70 at ff, +3 sigma) while the -3 mV case at ss rises to 1.20. Starting
the updates at clock 1024 or 2048 of cal moved the mean of k - mu by under 5e-5 in eight runs at
every case above, so it was not taken to the bench.

The means over several runs come from an Icarus testbench outside the project around gleak_model
and gleak_digital, on the ss parameter files of the cal bench and on the ideal set. Run i takes
model seed i and 10 + 37 i idle clocks before wake, which moves the dither sequence. The forced
sweeps use a copy of tb/cal_tb.sv, also outside the project, that holds the accumulator after ready
and runs the tone with the same seed, so the decisions are the same at every k.

Fix
---

None in the RTL, which stays as it was. Removing the flat-leak bias would lift SNDR at ss_cold but
raise k at ss further above mu. For a leak that varies with v1, mu as the plain mean of the leak
is not the value that the correction should match, so the model now keeps the leak weighted by v1
squared over the calibration clocks, sum(leak1(v1) v1^2) / sum(v1^2), and the cal bench holds k
against it (it prints the plain mean beside it as mu_mean). The forced-k sweep above peaks there.
With that reference every case lands at the four corners, the worst at 0.97 of its bound (ss_cold,
-3 sigma, k below mu) and the -3 mV case at ss at 0.35 (``signoff sim signoff/gleak.toml cal
--corner tt,ss,ss_cold,ff -j 4``). The flat-leak bias is still there and leaves little margin at
ss_cold.

The sweep of the loop input that followed found a dead zone of the first loop near zero loop
input, which the cases above step over, and the band-pass of the update was changed for it
(Calibration in the first loop's dead zone).
