Calibration in the first loop's dead zone
=========================================

What was seen
-------------

The cal bench calibrated at OTA offsets of 0, +-1 mV, +-3 mV and +-3 sigma, which step over the
loop inputs near zero. With the loop input during CAL (the CAL imbalance plus the OTA offset)
swept on a 0.25 mV grid over +-2 mV, four seeds a point, the RTL of commit 4fbe132 calibrated k
far from the model's leak for loop inputs from about -1 mV to +1 mV at every corner. The table
gives the worst abs(k - mu) over max(0.25 mu, 8e-4) of the four seeds (1 is the bound), from
Icarus runs of tb/cal_tb.sv with gleak_model and gleak_digital on the parameter files of the cal
bench at each corner (``make cal CORNER=C`` on this tree, extracted gleak_integ1 and gleak_bias).

.. list-table::
   :header-rows: 1

   * - Loop input
     - tt
     - ss
     - ss_cold
     - ff
   * - -1.00 mV
     - 0.09
     - 6.27
     - 0.09
     - 0.25
   * - -0.75 mV
     - 0.18
     - 11.29
     - 0.09
     - 1.38
   * - -0.50 mV
     - 11.85
     - 8.51
     - 10.25
     - 6.52
   * - -0.25 mV
     - 6.67
     - 4.25
     - 7.62
     - 2.36
   * - 0
     - 1.01
     - 1.10
     - 1.07
     - 0.50
   * - +0.25 mV
     - 0.51
     - 0.49
     - 1.04
     - 2.54
   * - +0.50 mV
     - 4.67
     - 1.68
     - 6.02
     - 7.84
   * - +0.75 mV
     - 0.03
     - 3.96
     - 0.05
     - 4.97
   * - +1.00 mV
     - 0.13
     - 2.95
     - 0.08
     - 0.15

Outside +-1.25 mV every point stayed within 0.5.

Cause
-----

The first loop has a dead zone. With the leak mu, the integrator holds v1 at a DC shift of
g a1 x / mu for a small loop input x instead of turning x into decisions. The comparator dither
(+-0.21 FS) makes every decision near v1 = 0 random whatever the shift, so the shift can grow to
about the dither's size before the pattern changes. The dead zone therefore reaches about
mu delta / (g a1), 1.2e-3 FS (0.95 mV) at ss. Inside it the mean of y1 is exactly zero. A trial of the
cal bench at ss with an offset estimate from y1 alone read the same -4.46 mV for every loop input
from -0.75 to +0.75 mV.

Near its edges the loop slips one decision now and then, at a rate set by the distance to the
edge, which puts a low-frequency pattern into E1 and into Y2 (hundreds of hertz to a few
kilohertz). The band-pass of the update had its high-pass corner at 1.6 kHz, so the pattern
reached both signs of the sign-sign update together and drove k to either side of mu.

Attempts
--------

Each changed the high-pass shift of both band-pass filters in rtl/gleak_digital.sv alone, at the
same points and seeds. ss was run first, then the other corners.

.. list-table::
   :header-rows: 1

   * - High-pass shift (corner)
     - Worst within +-2 mV, ss
     - Worst within +-2 mV, tt, ss_cold, ff
   * - 9 (1.6 kHz), as built
     - 11.29
     - 11.85, 10.25, 7.84
   * - 7 (6.4 kHz)
     - 0.70
     - 0.61, 0.78, 0.50
   * - 6 (12.7 kHz)
     - 0.70
     - not run

Shift 7 keeps a whole octave more of the band for the leak than shift 6 at the same worst point.
The plan's other remedies were not needed: a CAL imbalance reversed for half the window needs a
control line into the drawn core, and a dither at the loop input a second capacitor there.

Bias at large loop inputs
-------------------------

With the dead zone cleared, the sweep out to +-(3 sigma + c0) showed k below mu by 4e-4 to
1.2e-3 for loop inputs beyond about 5 mV, so that at ss and tt 4 to 6 % of the calibrations
missed their bound. This is the flat-leak bias of doc/failures/cal_zero_input.rst growing with the
loop input. Most of e's sign comes from the shaped stage-2 error that the low-pass sections leave,
and stage 2 quantizes -E1 without a dither, so that error follows E1 in a way that changes with
the loop input. Runs of the same kind, six seeds a point, gave k - mu in units of 1e-4:

.. list-table::
   :header-rows: 1

   * - Low-pass sections
     - tt, -12 mV
     - tt, -6 mV
     - tt, +6 mV
     - tt, +12 mV
     - Largest abs(k - mu), ss, +-18 mV
   * - three, shift 4 (52 kHz each)
     - -7.5 to -12.1
     - -4.3 to -6.1
     - -4.0 to -4.9
     - -4.6 to -9.7
     - 12.3
   * - four, shift 4
     - -3.2 to -5.1
     - -3.5 to -5.7
     - -3.1 to -5.2
     - -3.7 to -6.6
     - not run
   * - three, shift 5 (25 kHz each)
     - 0.0 to -3.4
     - -2.0 to -3.4
     - -1.4 to -3.9
     - -0.3 to -3.7
     - 3.4

With three sections at shift 5 the largest abs(k - mu) over +-18 mV was 3.5e-4 at ff and 4.7e-4 at
ss_cold (parameter files of the commit 4fbe132 leak, the others of the present one), and the
logic bench landed every seed at every leak. The earlier trial of shift 5 with the 1.6 kHz
high-pass strayed at ff, +3 sigma, which the 6.4 kHz corner no longer does.

Fix
---

The high-pass corner of the update's band-pass moved to 6.4 kHz (shift 7), and its three low-pass
sections to 25 kHz each (shift 5). The cal bench now
sweeps the loop input over +-(3 sigma + c0) with 0.25 mV steps within 2 mV of zero, ten seeds a
point, and the share of k within its bound is held by the row cal_k_share.

The dead zone also hides the offset from y1. The offset estimate of gleak_digital therefore takes
the mean of the corrected output Yc, in which k z^-2 Y2 returns the shift of v1 as the input that
the leak held back.
