Stage-1 gain at ff and 1.7 V, and both output common modes at ff and -40 C
===========================================================================

What was seen
-------------

At the crossings of the ranges (doc/crossings.rst) the stage-1 gain on its last chord was
41.25 dB at ff, 1.7 V, 105 C on the extraction, and with RST high the output common modes sat
27.4 mV (stage 1, extracted) and 28.6 mV (stage 2) above VCM at ff, 1.9 V, -40 C. The four
sign-off corners were met.

Cause
-----

The common mode is VCM plus the difference between the gate voltage that the top sources need
(CMC) and VBP, to which the refresh capacitors are charged. Currents read through zero-volt
sources in the ota1_gain deck at eight corners and crossings showed the tail at 9.95 to 10.0
times the bias branch, but the sinks at 9.54 (ff_cold) to 10.58 (ss) times it. The sinks are
drawn in 5 um fingers and mirrored the single 2 um finger of MN1 in gleak_bias, and the kit's
models treat the two widths differently at each corner. That ratio alone set most of the 43 mV
spread of the common mode. Its supply dependence came from MN1's drain at VBP, which moves with
VDD while the sinks' drains do not.

The gain was lost to headroom. At ff, 1.7 V, 105 C, the diode MP2 (1/1.5 at 10 uA) held VBPC at
0.20 V, so the PMOS cascode's source sat at 1.28 V and, with the output at 1.18 V, the cascode had
0.10 V while the top source had 0.42 V. ss at 1.7 V showed the same split at 43.3 dB.

Fix
---

In gleak_bias, MN1 is one 5 um finger at 25 uA, MP1 two 5 um fingers (10/1) and its cascode MP1C
four 5 um fingers at L = 0.5 um, the finger, length and current density of the OTAs' tail, top
sources and PMOS cascodes. MP3 keeps 4/1 and 10 uA for VBNC, and the comparators' mirrors keep
their currents, because the PMOS branch keeps 2.5 uA per um. MP2 at 2/1.5 raises VBPC by about
0.1 V at the hot corners. With MP1C matched to the OTA cascodes, MP1 sees the top sources' drain
voltage, so the higher VBPC no longer moves the common mode. The top sources narrow to 16.5/1
(stage 1) and 8.25/1 (stage 2) to centre it. The bias branch draws 15 uA more.

Attempts on the way, from ngspice runs of the sign-off decks outside signoff with the extracted
netlists edited. All but the last ran without the HSPICE-compatible parameter handling that
signoff's start-up file sets, which moved the unchanged design by 0.05 dB and 0.01 mV:

.. list-table::
   :header-rows: 1

   * - Change
     - Stage-1 gain at ff, 1.7 V
     - Stage-1 common mode while integrating, eight corners
   * - none
     - 41.30 dB
     - -17.2 to +24.6 mV
   * - MP2 at 2/1.5
     - 43.30 dB
     - -7.8 to +37.5 mV
   * - MP2 at 2/1.5, top sources 18/1
     - 43.22 dB
     - -35.2 to +19.8 mV
   * - MN1 cascoded by VBNC
     - no figure
     - the cascode has no headroom under VBP at ss_cold, common mode off by 200 to 390 mV
   * - tail at 10/2 fingers
     - 41.72 dB
     - -44.7 to -6.6 mV
   * - sinks in 2 um fingers, top sources 18.3/1, MP2 at 2/1.5
     - 42.64 dB
     - +8.2 to +31.1 mV
   * - the fix above
     - 43.23 dB
     - -14.6 to +11.7 mV

With the fix, signoff sim of the block benches at the four corners and at the four crossings on
commit "Range: bias mirrors matched in finger width ..." gave the stage-1 gain at 43.24 dB at
ff, 1.7 V (43.94 dB at ff, the lowest corner), the common modes within -14.6 to +15.6 mV
everywhere, and every other block row met. The gain over mismatch at ss is the subject of
ota_gain_mismatch_slow.rst.
