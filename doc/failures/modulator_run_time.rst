Modulator run over its time budget
==================================

What was seen
-------------

The first run of the modulator bench at tt took 24 minutes of analysis at +0.5 FS
(176,738 timepoints for 280 clocks), and the run at 0 FS had not finished after the bench's
25 minutes. The budget is 15 minutes a run, so that the twelve runs of CI fit on 8 cores.

Cause
-----

About 630 timepoints a clock, at 2.7 ms a Newton iteration for about 420 transistors. The
clock generator, the two latches and the DAC gates switch at different instants of each
clock, and the default truncation tolerance resolves every edge finely.

Fix
---

The modulator, startup and cal_dither decks use KLU and trtol=15. At +0.5 FS and tt this
gave 117,274 timepoints and 635 s of analysis, with a stage-1 DC error of 0.140 %FS and a
stage-2 error of 0.054 %FS, against 0.140 and 0.040 at the default tolerance. A trtol of 30
was tried first and rejected. It was four times as fast, and sampled states over 20 clocks
stayed within 0.1 mV of the default, but over the whole window at +0.5 FS stage 2 gained a
spurious 1.7 mV a clock and its DC error read 0.77 %FS.

With the extracted core
-----------------------

After the flip-flop misses (failure note "Flip-flop on Y1 missing a decision in simulation") the
decks went back to the default trtol, and with the extracted gleak_integ1 and gleak_bias each
modulator run took 36 to 46 minutes with gear integration, so CI took 90 minutes on 8 cores.
About 390 of the 420 timepoints of a clock lie in the 7 ns after each clock edge, and three
quarters of the analysis is model evaluation. The decks now use the trapezoidal rule with device
bypass at the default trtol, which took 995 to 1152 s for the whole bench at ss_cold, ff and tt
with no flip-flop miss. The comparison with the gear runs is in doc/benches.rst. A looser charge
tolerance was faster still but missed a flip-flop bit, so chgtol stays at 1e-15.
