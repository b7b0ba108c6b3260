Stage-1 leak of the model at ss
===============================

What was seen
-------------

The model's stage-1 leak came from the OTA's chord gains with Cs1, Ccal, Cf1 and the
summing-node parasitic, and was compared with the leak fitted to the transistors' v1 at the
run's rms v1. The fitted leak read -15.8 % (ss, -0.5 FS) to +19.8 % (ff, 0 FS) of the model's,
against the +-10 % aimed at for model_leak_fit.

Cause
-----

Three faults were found, and one difference is left unexplained.

- The top plates' own parasitics (144 fF in the extracted core, 14 % of Cin) leave the summing
  node with the top plates at the end of every phi2 and were left out. That made the model read
  low by about 14 % at every corner, which is the positive error at tt, ss_cold and ff.
- The leak depends on the secant gain v1 / vs, because the charge lost each clock is Cin vs.
  The 0.4 to 0.6 V chords used for leak1_edge are slopes, and where the gain droops (ss, 105 C,
  1.7 V) they overstate the rise of the leak with v1 by about three times.
- The modulator runs start from reset and spend most of the window between 0 and 0.75 FS, not
  about zero, and the fit weights each state by about v1 squared. The rms v1 used for the
  model's side weighted the larger states less than the fit does.

With all three mended, the stage1 deck's own step fit agrees with the model's equation over the
same walk within 2 to 8 % at every corner. At ss and +-0.5 FS the modulator's stage 1 still reads
15 to 16 % below the model. The stage1 deck at ss shows the secant gain falling from 273 at 0.2 V
to 210 at 0.6 V, and the transistors of the modulator, whose v1 lies between 0.25 and 0.75 FS for
most of the window, fit as if the leak stayed near its value at zero (the model's equation with
a flat leak of 0.00187 gives 0.00187, the transistors 0.00197). Output common mode, sampling
instant and the windows of the fit were checked and do not explain it. The end-of-phi2 value of
v1 moves by 5e-4 to 1e-3 of v1 into phi1 in the modulator and not in the stage1 deck, which
points at the real clock generator or the stage-2 and comparator loads, but that was not
followed up.

Attempts
--------

Every figure is the transistors' fitted leak against the model's, from the modulator bench at
ss (``signoff sim signoff/gleak.toml modulator --corner ss --at vin=V -j 1``), refitted offline
on the runs' own stage1 logs and waveforms.

.. list-table::
   :header-rows: 1

   * - Model leak
     - -0.5 FS
     - 0 FS
     - +0.5 FS
   * - chord gains, no top plates, leak at rms v1 (before)
     - -15.8 %
     - -2.3 %
     - -14.9 %
   * - secant gains at three levels with the top plates, same fit on the model
     - -16.0 %
     - -2.9 %
     - -15.1 %
   * - the same from the 0.2 and 0.4 V levels alone
     - -9.7 %
     - -0.1 %
     - -8.7 %
   * - a secant table over the three levels, interpolated, in place of the quadratic
     - -15.9 %
     - not run
     - not run

The third attempt meets +-10 %, but it drops the level that the stage1 deck measures best and
that the calibration reaches (0.73 FS), only because the result is known, so it was not taken.

Fix
---

The leak is derived with the top plates and the secant gains over the three levels, and the
bench compares it with the transistors through the same fit. tt, ss_cold and ff come within
+-6 %, and ss at 0 FS within 3 %. ss at +-0.5 FS stays at -16 %, so model_leak_fit keeps its
+-25 % until the ss difference between the stage1 deck and the modulator is found.

After the bias generator was redrawn for the range (failure note "Stage-1 gain at ff and 1.7 V,
and both output common modes at ff and -40 C"), which gave the PMOS cascodes about 0.1 V more
at ss, the sign-off run of commit 48ad59e reads -10.0 % and -8.6 % at ss and -0.5 and +0.5 FS,
and -10.0 to +7.3 % over every corner and input. This points at the PMOS cascode's headroom at
the ends of the swing as part of the ss difference, since the deck's secant gains and the
modulator's v1 load the OTA differently there. It was not pursued further, and the row stays at
+-25 %.
