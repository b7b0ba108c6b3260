Calibration engine
==================

gleak_digital (rtl/gleak_digital.sv) runs on the modulator clock at 5.12 MHz. It powers the analog
blocks up and down with wake, resets both integrators, calibrates the finite-gain leak of stage 1
with the dither on, and then forms the corrected output from the two decision streams. It is
synthesizable SystemVerilog, read by Yosys through read_slang and by Icarus 13.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - in
     - 1
     - modulator clock, rising edge
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - wake
     - in
     - 1
     - high keeps the converter on
   * - y1, y2
     - in
     - 1
     - decisions of stages 1 and 2, 1 for +1
   * - bypass
     - in
     - 1
     - holds k at 0, so that dout is the uncorrected output
   * - en
     - out
     - 1
     - EN of gleak_mod
   * - rst_int
     - out
     - 1
     - RST of gleak_mod
   * - cal
     - out
     - 1
     - CAL of gleak_mod
   * - dith
     - out
     - 1
     - DITH of gleak_mod
   * - ready
     - out
     - 1
     - calibration done, k frozen
   * - k
     - out
     - 12
     - correction coefficient, signed, LSB 2^-16
   * - offset
     - out
     - 13
     - input-referred offset estimate, signed, LSB 2^-16, +-50 mV
   * - dout
     - out
     - 20
     - corrected output Yc, less the offset estimate once ready is high, signed, LSB 2^-16

Every output comes straight from a register, except k and offset, which bypass masks. rst_n clears every register, including the dither LFSR. The LFSR is
otherwise left running, so that each wake-up starts the dither at a different point of its
sequence.

Wake-up sequence
----------------

wake low clears en at once, without a clock, so that the blocks power down even when clk stops as
wake falls. en is the output of a two-stage synchroniser whose reset is rst_n and wake together,
so it rises on the second rising edge after wake. en is in turn the asynchronous reset of the
sequence, the decision history, the filters and the accumulator, which therefore restart at every
wake-up. The table counts rising edges from the one on which en rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 0
     - en rises, rst_int is high
   * - 23
     - cal rises and dith follows the LFSR
   * - 24
     - rst_int falls, after 24 clocks
   * - 535
     - updates of k start, at clock 512 of cal
   * - 4119
     - the offset window opens, at clock 4096 of cal
   * - 8215
     - cal falls after 8192 clocks, dith returns low, k freezes, the offset estimate is held and
       ready rises

cal rises one clock before rst_int falls, so that the first sample with the integrators released
is already taken with the input at VCM. dith is low whenever cal is low. The LFSR is 23 bits long
with taps at bits 23 and 18.

Output
------

The cancellation filter and the correction are

    Y = z^-1 Y1 + (1 - z^-1) Y2,    Yc = Y + k z^-2 Y2

with each decision taken as +1 or -1. The leak of a finite-gain first integrator appears as
mu z^-3 E1 in Y, and Y2 carries -z^-1 E1, so k = mu cancels it. Y1 and Y2 of decision n are taken
on rising edge n + 1, and dout holds Yc of decision n from rising edge n + 2. Y spans -3 to +3, so
dout never leaves its range for any k.

Band-pass filter and update
---------------------------

The update uses the signs of e = B(Yc) and r = B(z^-2 Y2). Each B is one high-pass section, the
input less a tracked mean that moves by 2^-7 of the difference each clock (corner near 6.4 kHz),
followed by three low-pass sections with a step of 2^-5 (about 13 kHz together). A corner at
1.6 kHz let the slow pattern at the edges of the first loop's dead zone bias k to either sign for
loop inputs within about 1 mV of zero, and sections with a step of 2^-4 left k up to 1.2e-3 below
the leak at loop inputs beyond 5 mV (doc/failures/cal_dead_zone.rst). The filters work
on 28-bit values with an LSB of 2^-24. The three low-pass sections are needed, because one of them
leaves the shaped stage-2 error in charge of both signs (doc/failures/lms_single_lowpass.rst).

k is the top 12 bits of an 18-bit accumulator with 22 fractional bits. From clock 512 of cal, the
accumulator moves by one step each clock, down when e and r have the same sign and up otherwise,
and it saturates at the ends of its range. The step is halved every 1024 clocks.

.. list-table::
   :header-rows: 1

   * - Clocks of cal
     - Step
   * - 0 to 511
     - no update
   * - 512 to 1023
     - 2^-14
   * - 1024 to 2047
     - 2^-15
   * - 1024 j to 1024 j + 1023
     - 2^-(14 + j)
   * - 7168 to 8191
     - 2^-21

bypass holds the k output at 0 and stops the updates. The accumulator keeps its value, so k
returns when bypass falls.

Offset estimate
---------------

During cal the loop input is the CAL imbalance c0 = Ccal (VREFP - VCM) / (Cs1 FS) plus the
input-referred offset, and the dither has no mean. Over the second half of cal, clocks 4096 to
8191, the corrected output Yc is weighted by a triangle that rises from 0 to 2047 and falls from
2048 to 1, so that its weights add up to 2^22:

    offset = sum(w Yc) / 2^22 - C0

Yc is averaged rather than Y1, because within about 1 mV of zero loop input the leak holds the
mean of Y1 at zero and the input appears only as a shift of v1, which the correction term
k z^-2 Y2 returns. The triangle makes the error from the loops' states at the ends of the window
negligible, where a plain mean of 4096 decisions errs by up to 2/4096 FS.

The weights come from two accumulators and no multiplier. ramp holds the running sum of Yc and
ramp_sum the running sum of ramp, which weights the first half from 2048 down to 1. At clock 2048
of the window ramp_sum becomes 2048 ramp - ramp_sum, which turns those weights into 0 up to 2047,
and ramp restarts, so that the second half is weighted from 2048 down to 1. ramp is 31 bits and
ramp_sum 42 bits wide. C0 is the localparam CAL_INPUT, 365 in LSB 2^-16 (0.0055695 FS), the nominal
c0 at tt. The result is rounded to the LSB, saturated to 13 bits (+-0.0625 FS, +-50 mV, which
leaves room past 3 sigma of offset plus the CAL imbalance that the cal bench sweeps) and held
from the last clock of
cal until en falls. Once ready is high, dout is Yc less the estimate. bypass holds offset at 0, so
dout is then the raw output Y.

Logic bench
-----------

tb/logic.tcl compiles gleak_digital, gleak_model and tb/logic_tb.sv once with Icarus 13, then runs
vvp once per case in a run folder (build/logic by default, or its argument). Every case uses the
ideal parameter set of tests/cases/model_ideal.params (cal_input 0.0056 FS) with a flat stage-1
leak, leak1 = leak1_edge = mu. The seed sets the idle clocks between reset and wake (75 to 2015 for
seeds 1 to 10), which moves the dither sequence, because the ideal set has no noise for the model's
seed to act on. The bench runs one case with bypass at mu = 4e-3, ten seeds at each of
mu = 5e-4, 1e-3, 4e-3 and 2e-2, and two seeds at each of eight input offsets at mu = 4e-3
(+-0.48 mV, +-3 mV, +-13.7 mV and +-64 mV, the last pair past the offset word's range of
+-50 mV).

Each case checks the following:

- No output is unknown at any falling clock edge from the assertion of rst_n, through its release
  with wake low, and through the wake-up and calibration, nor with clk stopped (reset_unknowns).
- en rises within three clocks of wake, rst_int stays high for exactly 24 clocks of en, and cal
  rises at least one clock before rst_int falls.
- cal lasts at most 8192 clocks, dith is high on 40 to 60 % of them and low outside cal, ready
  rises only once cal has fallen and stays high, and k does not move after ready.
- dout equals Yc formed in the testbench from the decisions and k on every clock of the run, less
  the offset once ready is high, or equals Y, with k and offset at 0, in the bypass case.
- offset stays 0 until ready and does not move after it. It equals the estimate recomputed in the
  testbench from Yc as the testbench forms it, weighted in 64-bit integers, and lies within
  3.75e-4 FS (0.3 mV) of the model's loop input less C0, or at the end of its range where that
  lies beyond it.
- With clk stopped low, wake falling clears en without a clock edge, and en stays low.
- k lands within max(0.25 mu, 8e-4) of mu.

A seed whose k misses is printed as a miss. failures counts every failed sequence check, plus each
leak at which fewer than 80 % of the seeds land. The runner prints failures and reset_unknowns as
its last two lines, and exits non-zero if iverilog or vvp fails or a log is short or garbled.
Signoff runs it as the command bench logic, judged by the rows logic_bench and logic_reset.

Results
-------

These figures come from the RTL around the model, in the sign-off run of commit 48ad59e (the logic
bench of ``signoff run signoff/gleak.toml``). The 57 runs took 31 s, one vvp at a time, beside the
other benches of that run.

.. list-table::
   :header-rows: 1

   * - mu
     - Bound on abs(k - mu)
     - Landed
     - k, lowest to highest
     - Largest abs(k - mu)
   * - 5e-4
     - 8e-4
     - 10 of 10
     - 0.00023 to 0.00040
     - 0.00027
   * - 1e-3
     - 8e-4
     - 10 of 10
     - 0.00066 to 0.00085
     - 0.00034
   * - 4e-3
     - 1e-3
     - 10 of 10
     - 0.00363 to 0.00383
     - 0.00037
   * - 2e-2
     - 5e-3
     - 10 of 10
     - 0.01942 to 0.01965
     - 0.00058

The offset estimate came within 6 LSB (0.07 mV) of the model's loop input less C0 at every offset
inside its range, read 4095 and -4096 at +-64 mV, and equalled the testbench's own computation on
every run. failures = 0 and reset_unknowns = 0. k sits 1e-4 to 3e-4 below mu on this ideal set, a
bias of the filtered signals. Before the low-pass sections were narrowed the largest abs(k - mu)
was 0.00044, 0.00042, 0.00043 and 0.00254 at the four leaks (commit da8a89b).

The planted fault tests/faults/lms_sign_reversed.patch reverses the update. Applied to a copy in
the same sign-off run, it drove k to the ends of its range (+0.03123 or -0.03125 with the seed at
the three smaller leaks, -0.03125 at every seed at 2e-2, none of the seeds landed at any leak) and
gave failures = 41.

The bench takes input offsets only for the offset estimate, and does not cover comparator offsets,
noise, an output-dependent leak or a stage-2 leak. Those belong to the cal bench on the model,
with its rows on abs(k - mu) and on the offset left after wake-up.
