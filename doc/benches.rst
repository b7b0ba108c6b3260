Testbenches
===========

Every bench is a plain ngspice deck in ``benches/``. Block benches instantiate one leaf cell, or
a cell with the bias generator and its real loads. The modulator, startup, powerdown and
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
     - 30 s
   * - integ1_step
     - settle_ns
     - a 0.5 V differential output step in one phi2, timed from the decision edge to 0.1 %
     - 26 s
   * - integ1_loop, integ2_loop
     - pm_deg
     - return ratio of the input pair in the phi2 configuration, from two AC runs. A transient
       settles the CMFB first, and its node and the summing nodes are then held through 1 GOhm.
     - 18 s, 16 s
   * - ratio1
     - a1
     - one clock of charge transfer; signoff runs 30 fixed-seed mismatch samples at tt
     - 21 s a sample
   * - switch_ron
     - ron_c_ns
     - operating points of every switch at its signal level, times its capacitor
     - 4 s
   * - bias_settle
     - settle_us
     - gleak_bias loaded by both integrators, from EN rising
     - 6 s
   * - comp
     - decide_ns, dither_pos_fs, dither_neg_fs, dither_off_fs
     - thresholds by bisection in 12 fixed steps with the real strobe timing, then a four-clock
       run at 1 mV either side of the threshold
     - 12 s
   * - clkgen
     - gap, early phase, strobe, skew and current figures
     - 8 clocks, then power-down with CLK held low
     - 12 s
   * - modulator
     - idd_ua, dc_error_fs_pct, leak_mu, gain_ga1
     - 24 clocks of wake-up with RST high, then 256 measured clocks at one DC input
     - 635 s at tt
   * - startup
     - settle_us
     - EN rises one clock after the clock starts, with RST high for 40 clocks
     - 103 s at tt
   * - powerdown
     - idd_ua
     - 3 us transient with EN low and CLK held low, current averaged over the last 1 us
     - 10 s
   * - cal_dither
     - dither_agree_pct
     - CAL high from one clock before RST falls, DITH from a seeded random source, +0.5 FS at the
       input, 64 clocks
     - 259 s at tt
   * - cm_step1, cm_step2
     - cm_settle_clocks, cm_overshoot_pct
     - two equal copies of one integrator, one of them given a 50 mV common-mode step at its
       outputs in phi2; their difference is the step response
     - 76 to 95 s

The times are wall times of ``signoff sim`` on this machine, the four corners run in parallel for
the block benches and the analysis time of one run for the modulator-level benches.

Measurements
------------

The modulator-level benches write their nodes on a grid of 20 points a clock, and Tcl scripts in
``benches/`` read them. Integrator states are taken at 0.4 of each clock, in phi1, and each
decision from its flip-flop one clock later.

The DC error of stage 1 is the input that its bitstream and its integrator's end states give,
mean(y1) + (v1[N] - v1[0]) / (a1 N), less the measured input. Stage 2 is held against -E1 =
v1/a1 - y1 in the same way, with a2. The figure is the larger of the two, so that it shows
analog error and not the window's quantization residue. The bench also fits
v1[n+1] = p v1[n] + g a1 (x - y1[n]) by least squares and prints the leak 1 - p and g a1.

Settling in the startup bench is the latest time after which every bias output and both output
common modes stay within 10 mV of their last value, with that settled tail lasting at least 2 us.

``make test`` runs the tests of these scripts. They feed each script records with a known answer
(an ideal loop, a leaky one, a 1 % input error, an inverted bitstream, each stage the worse in
turn) and garbled, short, mis-gridded and missing records, which must fail.

Common-mode step benches
------------------------

cm_step1 and cm_step2 each run two equal copies of one integrator, each with its own gleak_bias
and loads. After 12 clocks of reset the loop runs at zero input with the decisions alternating,
and 4 clocks later, in phi2, one bench source steps both outputs of the first copy by about
50 mV through two equal 1 pF MIM capacitors. The second copy's capacitors go to a steady source,
so the difference of the two output common modes is the step response without the clock ripple
that both copies share. cm_settle_clocks is the time from the step to the last moment at which
that difference is more than 1 mV from its final value, in clocks, and cm_overshoot_pct is its
largest excursion past the final value, as a share of the step.

The bounds come from the charge sharing of the SC CMFB. CC holds the level shift between the
output common mode and the control node CMC, and in phi1 the refresh capacitor CR, charged to
VCM - VBP in phi2, is put across it. An error e on CC is thus e CC / (CC + CR) after each phi1.
Both integrators have CR = CC (5 by 5 um, 53.8 fF, in stage 1 and 3.54 by 3.54 um, 27.7 fF, in
stage 2, from the kit's MIM formula), so an ideal SC CMFB halves the error each clock. If the
whole 50 mV landed on CC, it would fall below 1 mV after log2(50) = 5.6, that is 6 clocks, and
with one real pole at z = 0.5 the decay would have no overshoot. The rows allow 8 clocks and
10 %. The two extra clocks cover switch charge and the finite gain of the continuous path, and
10 % is the overshoot of a continuous loop with about 60 degrees of phase margin.

A step at the outputs is the milder case. It leaves the charge on the CMC node unchanged, so the
continuous path through CC to the gates of the top sources pulls the common mode back within a
fraction of a clock, and the switched path sees only what is left at the next phi1. The
schematic runs of ``signoff sim``, one corner at a time, show this.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage-1 step
     - cm_settle_clocks
     - cm_overshoot_pct
     - Stage-2 step
     - cm_settle_clocks
     - cm_overshoot_pct
   * - tt
     - 50.2 mV
     - 0.29
     - 0.001
     - 50.4 mV
     - 0.83
     - 0.004
   * - ss
     - 53.6 mV
     - 0.30
     - 0.002
     - 53.5 mV
     - 0.87
     - 0.005
   * - ss_cold
     - 51.7 mV
     - 0.29
     - 0.004
     - 53.1 mV
     - 0.82
     - 0.005
   * - ff
     - 49.2 mV
     - 0.30
     - 0.002
     - 49.3 mV
     - 0.86
     - 0.005

In stage 1 the common mode is back within 1 mV 57 ns after the step. In stage 2 it returns with a
time constant of about 15 ns, and the figure is set by a bump of about 1.2 mV at the first phi1
after the step, which halves at each later phi1.
