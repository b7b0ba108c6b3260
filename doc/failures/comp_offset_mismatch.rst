Comparator offset over mismatch
===============================

Seen
----

Over 30 fixed-seed mismatch samples at tt, the threshold of gleak_comp with DEN low spreads from
-0.031 FS to +0.024 FS, a sigma of 0.0140 FS (11.2 mV) about a mean of -0.0007 FS. The mean and
3 sigma reach 0.043 FS, against the 0.025 FS of the comp_offset_mismatch row
(``signoff sim signoff/gleak.toml comp --corner tt --samples 30``, schematic). The dither of each
sign stays between 0.202 FS and 0.205 FS in every sample, and the schematic threshold is
0.0001 FS.

The same run with ``-j 2`` gave the same figures (mean -0.00065 FS, sigma 0.01399 FS, mean and
3 sigma from -0.0426 FS to +0.0413 FS).

Cause
-----

The latch pair and its cross-coupled devices are small, and the preamp gives them little gain at
the strobe. Its nfet_01v8_lvt pair is 4 um by 0.15 um and its diode loads pfet_01v8_lvt at 1 um by
0.35 um, a gain of about gm of the pair over gm of the loads. A copy of the comparator with the
pair and the loads each four times wider gave a worse spread, a sigma of 0.021 FS and 0.065 FS
for the mean and 3 sigma, and a dither of only 0.133 FS, over the same 30 samples. The wider
devices load the preamp outputs and the hold nodes, so less of the input has reached the latch
1.5 ns after the hold, and the offset of the latch dominates.

An estimate of each device's share corrects part of that reading. The PDK gives every device a
threshold offset with a sigma of A/sqrt(WL). A is 5.456 mV um for nfet_01v8_lvt, 10.89 mV um for
pfet_01v8_lvt, 5.5 mV um for pfet_01v8_hvt and 3.356 mV um for nfet_01v8, whose model also
multiplies it by its bin factors (2.36 at 1 um by 0.15 um). The gain from each threshold to the
comparator input was found by moving one gate at a time by 10 mV with a series source and
searching the DEN-low threshold again, in 17 bisection steps, at tt on the schematic netlist.
These searches ran in ngspice directly on one thread, with the comp bench's circuit and the kit
header that signoff writes, and the scratch decks are not kept. A pair's share is its gain times
sqrt(2) times the sigma of one device. In the first design:

.. list-table::
   :header-rows: 1

   * - Pair
     - Device, W / L (um)
     - Pair sigma (mV)
     - Gain to the input
     - Share (mV)
   * - MIP, MIM (preamp pair)
     - nfet_01v8_lvt, 4 / 0.15
     - 9.96
     - 0.976
     - 9.72
   * - MLN, MLP (preamp loads)
     - pfet_01v8_lvt, 1 / 0.35
     - 26.0
     - 0.241
     - 6.28
   * - ML1, ML2 (latch pair)
     - nfet_01v8_lvt, 2 / 0.15
     - 14.1
     - 0.326
     - 4.59
   * - MX1, MX2 (cross-coupled NMOS)
     - nfet_01v8, 1 / 0.15
     - 28.9
     - 0.131
     - 3.79
   * - MSPP, MSMP (sampling switches)
     - pfet_01v8_lvt, 0.42 / 0.35
     - 40.2
     - 0.016
     - 0.64
   * - MSPN, MSMN (sampling switches)
     - nfet_01v8_lvt, 0.42 / 0.15
     - 30.7
     - 0.0055
     - 0.17
   * - MY1, MY2 (cross-coupled PMOS)
     - pfet_01v8_hvt, 1 / 0.15
     - 20.1
     - 0.004
     - 0.08
   * - Root sum of squares
     -
     -
     -
     - 13.0 (0.0163 FS)

The thirty samples gave 0.86 of this estimate, and the same ratio held for the later attempts
(0.88 and 0.87), so the estimate ranks the terms well. The preamp pair carries over half of the
variance and its loads a quarter. The latch pair and the cross-coupled NMOS carry a fifth between
them, and the charge injection of the sampling switches is negligible. The preamp pair and loads
alone give 11.6 mV, so no change to the latch can reach 0.025 FS (20 mV), which needs a sigma
under 6.7 mV.

For the copy with the four-times-wider pair and loads, the same estimate gives 15.8 mV
(0.0198 FS), close to what it measured. Its preamp gain fell from 4.3 to 2.6, and its preamp
outputs sat at 1.32 V instead of 1.13 V, where the latch refers the offset of its cross-coupled
NMOS to the input with a gain of 0.42 instead of 0.13. Its dither reads 0.135 FS with the strobe
at 1.5 ns and at 5 ns alike, so that loss is the gate capacitance of the wider pair on the held
node, which dilutes the dither capacitor, and not preamp settling.

Fix
---

The schematic carries attempt 3 below, which meets the row and every other comp row at tt, ss,
ss_cold and ff. The row still stands in the pending list with the first design's figures.

The first attempt had left this conclusion: widening the preamp alone does not help. The preamp
needs more gain at the strobe (longer or weaker loads within the ss_cold headroom), or the latch
pair needs more area, and the dither rows must still hold after either change. The estimate
above adds that the preamp pair itself must grow several times in area, with its gate
capacitance taken into the dither ratio.

Attempt 2 gave every pair that counts four to nine times its area at an equal W/L, so that the
gains stay close to those of the first design. The preamp pair became 12 um by 0.45 um (3.3 mV
for the pair), its diode loads 2 um by 0.7 um, the latch pair 4 um by 0.3 um and the
cross-coupled NMOS 2 um by 0.3 um. With the larger pair alone the dither fell to 0.10 FS, so the
four hold capacitors became 2.4 um by 2.4 um and the dither capacitors 2.9 um by 2.9 um, which
restores 0.206 FS and leaves MIM rather than gate capacitance to set the ratio. The plate
switches MRPP to MCMP were made three times wider with their plate. The estimate was 5.4 mV
(0.0067 FS), with the loads (3.6 mV) and the pair (3.3 mV) the largest terms.

Attempt 3 keeps attempt 2 and replaces the diode loads by res_high_po_0p35 resistors of
L = 28 um (RLN, RLP, 29 kohm at tt). A resistor has no threshold, and its mismatch in the PDK
(about 0.7 % from body and head) refers to 0.46 mV at the input. The preamp gain rises from 3.8
to 5.6 at tt (6.8 at ss_cold, 4.4 at ff), which shrinks the latch terms to 1.3 mV each. The
preamp outputs sit one I R below VDD, at 1.39 V at ss_cold instead of 0.76 V, so the latch also
decides faster there. The estimate was 3.8 mV (0.0048 FS), of which the preamp pair is 3.3 mV.
A .noise run on the same scratch circuit put each resistor body at 20 nV/sqrt(Hz) at the
preamp output, close to the 21 nV/sqrt(Hz) of 4kTR, so the poly model is live. The comparator
draws 20.8 uA at tt against 20.4 uA before.

Thirty samples at tt, schematic, each from
``signoff sim signoff/gleak.toml comp --corner tt --samples 30 -j 2``. Mean and sigma are taken
from the thirty dither_off_fs values in the sample logs, and signoff prints the same sigma and
the mean and 3 sigma:

.. list-table::
   :header-rows: 1

   * - Design
     - Estimate (FS)
     - Mean (FS)
     - Sigma (FS)
     - Mean -/+ 3 sigma (FS)
     - Dither, each sign over the samples (FS)
     - Row
   * - First design
     - 0.0163
     - -0.00065
     - 0.01399
     - -0.0426 / +0.0413
     - 0.2020 to 0.2049
     - missed
   * - Attempt 1, pair and loads four times wider
     - 0.0198
     - not recorded
     - 0.021
     - 0.065
     - 0.133
     - missed
   * - Attempt 2, area at equal W/L, larger hold and dither capacitors
     - 0.0067
     - -0.00018
     - 0.00591
     - -0.0179 / +0.0176
     - 0.2045 to 0.2067
     - met
   * - Attempt 3, attempt 2 with resistor loads
     - 0.0048
     - -0.00119
     - 0.00414
     - -0.0136 / +0.0112
     - 0.2038 to 0.2095
     - met

Without mismatch, from ``signoff sim signoff/gleak.toml comp --corner C --samples 0 -j 2``,
schematic. The decision time is the worst of the three input common modes, and the dither is
DITH high / DITH low:

.. list-table::
   :header-rows: 1

   * - Design, corner
     - dither_pos_fs / dither_neg_fs
     - dither_off_fs
     - decide_ns
   * - First design, tt
     - 0.2032 / 0.2034
     - -0.00009
     - 0.747
   * - First design, ss_cold
     - 0.2208 / 0.2210
     - -0.00009
     - 1.517
   * - First design, ff
     - 0.1855 / 0.1853
     - +0.00009
     - 0.563
   * - Attempt 2, tt
     - 0.2060 / 0.2058
     - +0.00009
     - 0.822
   * - Attempt 2, ss
     - 0.2173 / 0.2172
     - +0.00009
     - 1.169
   * - Attempt 2, ss_cold
     - 0.2271 / 0.2272
     - -0.00009
     - 1.844
   * - Attempt 2, ff
     - 0.1851 / 0.1849
     - +0.00009
     - 0.622
   * - Attempt 3, tt
     - 0.2060 / 0.2062
     - -0.00009
     - 0.756
   * - Attempt 3, ss
     - 0.2131 / 0.2135
     - -0.00009
     - 1.023
   * - Attempt 3, ss_cold
     - 0.2177 / 0.2179
     - -0.00009
     - 1.109
   * - Attempt 3, ff
     - 0.1910 / 0.1908
     - +0.00009
     - 0.614

Attempt 3 was kept because it has the larger margin (0.011 FS against 0.007 FS), the narrower
dither spread over corners (0.191 to 0.218 FS against 0.185 to 0.227 FS) and the faster decision
at ss_cold. Its held node is larger, so a 0.3 V step from a stiff source now settles with a time
constant of 2.7 ns at ss_cold instead of 1.05 ns (scratch transient, schematic), well inside
phi1. The wire-load estimates of 5 fF a node were kept, although the larger devices will
lengthen some wires.

With the new comparator only the comp bench has been run. The modulator, cal_dither, startup and
powerdown benches and the crossing runs have not been repeated, and mismatch was run at tt only,
where the row is held.
