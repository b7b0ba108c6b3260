Stage-1 ota gain too high, then too low at ff
=============================================

What was seen
-------------

With NMOS cascodes of L = 0.25 um the stage-1 ota gain was 52.8 dB at tt,
far above the 43 to 45 dB aimed at. With L = 0.15 um it fell to 40.0 dB at ff
(105 C), under the 42 dB of the specification, while ss_cold gave 44.7 dB.

Cause
-----

The gain is set by the output resistance of the short NMOS cascodes over the
low output resistance of the lvt input pair. The intrinsic gain of such short
devices moves steeply with length and falls at high temperature, so a small
change of length moves every corner by several dB.

Fix
---

L = 0.17 um (W = 7 um) puts ff at 43.1 dB and ss_cold at 48.1 dB. The spread
of about 5 dB over corners remains wider than aimed at.
