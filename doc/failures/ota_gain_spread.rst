Stage-1 ota gain: spread over corners and margin at ff
======================================================

What was seen
-------------

With NMOS cascodes of L = 0.25 um the stage-1 ota gain was 52.8 dB at tt, far above the 43 to
45 dB aimed at. With L = 0.15 um it fell to 40.0 dB at ff (105 C), under the 42 dB of the
specification, while ss_cold gave 44.7 dB. L = 0.17 um (W = 7 um) gave 42.7 dB at ff when the
gain bench measured it between +-0.4 V, but only 42.16 dB on the chord from 0.4 to 0.6 V once the
bench walked the whole +-0.6 V that the loop uses.

Cause
-----

The gain is set by the output resistance of the short NMOS cascodes over the low output
resistance of the lvt input pair. The intrinsic gain of such short devices moves steeply with
length and falls at high temperature. At ss, 105 C and 1.7 V the chords at the ends of the range
lose a further 5 dB to headroom, so the smallest chord and the mid-range gain part there.

Attempts
--------

Smallest 0.2 V chord over +-0.6 V and the largest chord (mid range), from `signoff sim` of the
ota1_gain bench on the schematic (first three rows) and on the extracted core (last row):

.. list-table::
   :header-rows: 1

   * - NMOS cascode
     - ff, smallest / largest
     - ss, smallest / largest
     - ss_cold, smallest
   * - W = 7 um, L = 0.17 um
     - 42.16 / 42.80 dB
     - 42.82 / 47.18 dB
     - 47.61 dB
   * - W = 7 um, L = 0.18 um
     - 42.48 / 43.24 dB
     - 42.96 / 47.46 dB
     - not run
   * - W = 8 um, L = 0.2 um
     - 45.10 / 46.17 dB
     - 43.50 / 48.47 dB
     - 49.55 dB
   * - W = 8 um, L = 0.2 um, extracted
     - 44.37 dB
     - 43.25 dB
     - 49.36 dB

Doubling the CMFB capacitors or dropping the PMOS halves of the CMFB switches moved neither the
gain nor the common mode (same runs at ss and ss_cold). No length flattens the spread, because
the temperature slope of the short cascode and the headroom loss at ss set it.

Fix
---

L = 0.2 um and W = 8 um. Every corner clears 42 dB by at least 1.2 dB on the extraction. The
gain still spreads by about 6 dB, wider than the 43 to 45 dB aimed at, and at ss the mid-range
gain is about 48 dB, which leaves the calibration-lift stretch row at risk.
