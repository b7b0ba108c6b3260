Layout of the integrators and the bias generator
=========================================Device sizes, the capacitor array and the row contents are tables at the top of each script, so
Layout of the drawn cells
=========================

gleak_integ1 is drawn by ``layout/gleak_integ1.tcl``, a Magic script that places the kit's
device generators (``sky130::*_draw`` through ``magic::gencell``) and wires them with plain
boxes. The bias generator gleak_bias, whose outputs the integrator's step bench uses, is drawn
the same way by ``layout/gleak_bias.tcl``. ``make layout`` writes
``build/layout/gleak_integ1.gds`` and ``build/layout/gleak_bias.gds``, and ``make core`` draws
both and runs ``signoff run signoff/gleak_integ1.toml``, which signs off the two cells together.
Device sizes, the capacitor array and the row contents are tables at the top of each script, so
a changed cascode width or an added CMFB device is one line. The procs that paint, read the
generated cells, build transistor, capacitor and resistor items, place the rows, draw the
spines and write the cell are shared in ``layout/draw.tcl``.

.. image:: gleak_integ1_layout.png
   :alt: gleak_integ1 layout, capacitor array on top, transistor rows below, spines at both sides

The picture is made from the drawn GDS by ``make layout-plot`` (``layout/plot.py`` through
KLayout).

Floorplan
---------

The cell is 162.7 um wide and 388.4 um tall (63,194 um²). Every row of devices lies between two
routing channels of horizontal metal3 tracks, one track a net. Pins reach their tracks by
vertical metal2 stubs (metal4 from capacitor plates). Source and drain stubs go up, gate and tap
stubs go down. A net that appears in more than one channel, and every port, has a vertical
metal2 spine at the left or right edge that joins its tracks. Rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1, 2
     - DAC gate logic and the EN, RST and CAL inverters, NMOS then PMOS (hvt)
   * - 3, 4
     - input, common-mode and reference transmission gates, the CAL select and SRSTOP
   * - 5, 6
     - CMFB switches, SRSTON and MCMOFF
   * - 7
     - CMFB capacitors and the two CAL units
   * - 8
     - NMOS sinks and NMOS cascodes
   * - 9
     - PMOS tail, PMOS cascodes and top sources
   * - 10
     - input pair, in its own n-well at TAIL
   * - 11
     - summing-node switches STV, STS, SPD and SRSTS
   * - 12 to 17
     - the 6 by 8 array of Cs1 and Cf1 units

Each device carries the generator's tap ring, tied to VSS for NMOS, to VDD for PMOS and to TAIL
for the input pair, so the cell needs no outside tap. VSS is the only ground.

Matching
--------

The input pair and every mirror and cascode pair are split into two pieces a side and placed
ABBA with a dummy at each end: MINP and MINM, MSNKP and MSNKM, MCNP and MCNM, MCPP and MCPM,
MTOPP and MTOPM. MTAIL is split in two about the cascodes. Dummy transistors have drain, gate,
source and body on one net (TAIL in the input-pair well, VDD or VSS elsewhere), so LVS drops
them.

The 8 Cf1 and 4 Cs1 units of each half fill rows 2 to 5 of the array, which are point-symmetric
about its centre, so the centroid of every group is the array's centre. A ring of 20 dummy units
with both plates on VSS surrounds them. The CAL units (2.24 um) do not fit the 11.18 um grid and
sit in row 7, between the CMFB capacitors and symmetric about the centre line. P devices lie left
of the centre line and M devices right, in mirrored order, and P and M spines and tracks are
placed at mirrored distances from the middle.

The summing nodes SP and SM run on tracks between VSS tracks, with an empty slot either side,
and their spines between two VSS spines. In the extraction below, their largest coupling to
another signal net is 2.6 fF, from SP to TAIL at the input pair.

Stage-2 integrator
------------------

``layout/gleak_integ2.tcl`` holds the tables of the stage-1 script at the sizes of the
gleak_integ2 schematic: the same folded-cascode OTA at half the width, the switched-capacitor
CMFB with 3.54 um units, the EN and RST inverters, the four DAC gates G1P, G1M, G2P and G2M, and
the switches of Cs2, Cd21, Cd22 and the summing nodes. The cell is 135.8 um wide and 376.6 um tall
(51,153 um²), drawn by ``make layout-plot`` as for stage 1:

.. image:: gleak_integ2_layout.png
   :alt: gleak_integ2 layout, capacitor array on top, transistor rows below, spines at both sides

Rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1, 2
     - DAC gates of y1 and y2 and the EN and RST inverters, NMOS then PMOS (hvt)
   * - 3, 4
     - input and VCM switches of Cs2, the VCM, VREFP and VREFN switches of Cd21 and Cd22, and
       SRSTOP
   * - 5, 6
     - CMFB switches, SRSTON and MCMOFF
   * - 7
     - CMFB capacitors CR and CC of both halves
   * - 8
     - NMOS sinks and NMOS cascodes
   * - 9
     - PMOS tail, PMOS cascodes and top sources
   * - 10
     - input pair, in its own n-well at TAIL
   * - 11
     - summing-node switches STV, STS, SPD and SRSTS
   * - 12 to 17
     - the 6 by 6 array of Cs2, Cd21, Cd22 and Cf2 units

Every piece keeps the finger width of the schematic: 5 um for the tail, the input pair, the sinks
and the PMOS cascodes, 4.125 um for the top sources and 3.5 um for the NMOS cascodes. MINP and
MINM, MSNKP and MSNKM, MCPP and MCPM, and MTOPP and MTOPM are split into two one- or two-finger
pieces a side and placed ABBA with a dummy at each end, and MTAIL is split in two about the PMOS
cascodes. MCNP and MCNM are single 3.5 um fingers at L = 0.17 um, which cannot be split without a
narrower finger, so they sit side by side between two dummies. P devices lie left of the centre
line and M devices right, in mirrored order.

The 16 units fill the inner 4 by 4 of the array, ringed by 20 dummy units with both plates on
VSS. Seen from the top, with s and t the Cs2 units of the P and M halves, f and g the Cf2 units,
p and m the Cd21 units and q and n the Cd22 units:

.. code-block:: text

   d d d d d d
   d g t m f d
   d f n s g d
   d g s q f d
   d f p t g d
   d d d d d d

A half turn about the array's centre maps s, t, f and g onto themselves, p onto m and q onto n.
Each half's Cs2 and Cf2 therefore has its centroid at the centre, and so do Cd21 and Cd22, whose
single unit a half cannot be centred alone. Their differential weight, the mean of the two
halves, sees no linear gradient.

The summing nodes are shielded as in stage 1. In the extraction below, SP and SM carry 120.1 fF of
wiring each, of which 47.5 fF lies beside the Cf2 plates (4.6 % of Cf2, equal on both sides) and
65 fF goes to VSS. Their largest coupling to another signal net is 2.1 fF (SP to TAIL at the
input pair) and 1.9 fF (SM to TM), and all clock and logic nets together reach SP with 0.33 fF
and SM with 0.15 fF. Beside each Cs2 unit the extraction has about 15 fF
between the plate nets (TP to BP 30.5 fF, TM to BM 31.3 fF), against about 12 fF beside each Cf2
and Cd unit, so the extracted Cs2/Cf2 is about 0.506 with the kit's 256.7 fF a unit at tt. CMC
carries 70.6 fF, of which 19.2 fF goes to VBP, whose track lies beside it under the top sources,
and 9.2 fF to OUTP against 1.7 fF to OUTM, because the channel order puts the CMC track beside the
OUTP track above the CMFB switch rows.

From ``signoff run signoff/gleak_integ2.toml -j 2`` on commit 98d578e (SIGNOFF PASS), on the
extracted layouts of gleak_integ2 and gleak_bias:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc (KLayout deck and Magic full rules)
     - no violation in either cell
     - 9 s
   * - lvs (netgen)
     - 117 devices and 28 ports match
     - 3 s
   * - pex (Magic, capacitance only)
     - 2216 fF of wiring
     - 2 s
   * - integ2_pm, phase margin in phi2 (limit 60 degrees)
     - 91.6 (tt), 94.0 (ss), 98.2 (ss_cold), 90.3 (ff) degrees
     - 39 s
   * - fault layout_cf2_unit_crossed
     - caught by lvs (CFP 3 units, CFM 5)
     - 7 s

The whole run took 47 s with two jobs at a time on a machine running other simulations. The
crossed Cf2 unit is the planted layout fault of this configuration. The stage-1 fault already
wires a dummy unit to a summing node.

Bias generator
--------------

``layout/gleak_bias.tcl`` carries the integrator script's row, channel and spine router without
the capacitor and shield handling, and its own tables of devices, dummies and rows. The cell is
33.2 um wide and 78.7 um tall (2,613 um²), with every spine on the left edge. Rows, from the
bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1
     - NMOS diode MIN and mirrors MN1 and MN2 between dummies, then the VBNC diode MN3
   * - 2
     - NMOS switches MSWN, MOFFN, MOFFN3 and the inverter's MINVN
   * - 3
     - PMOS switches MSWP, MOFFP1, MOFFP2 and MINVP, all hvt, then the VBPC diode MP2
   * - 4
     - PMOS units MP1 and MP3 between dummies
   * - 5
     - PMOS cascodes MP1C and MP3C between dummies

MIN, MN1 and MN2 sit side by side between dummies, and so do MP1 and MP3, and MP1C and MP3C.
Each keeps the finger width of the schematic, because the kit's models are binned by finger
width: a first draw that split them into narrower pieces for a common centroid passed LVS but
moved both output common modes by up to 68 mV (failure note "Drawn bias generator shifting both
output common modes"). MN1 is one 5 um finger, MP1 two and MP1C four 5 um fingers (MP1C at
L = 0.5 um), the fingers of the OTAs' sinks, tail, top sources and PMOS cascodes that they set,
while MIN and MN2 keep 2 um and MP3 and MP3C 4 um and 16 um (failure note "Stage-1 gain at ff
and 1.7 V, and both output common modes at ff and -40 C"). MN3 and MP2 have no partner in the
cell and sit at the row ends. Each device carries the generator's tap ring, on VSS for NMOS and
on VDD for PMOS, so the cell needs no outside tap and VSS is its only ground. The 8 ports are
labelled on their metal2 spines in the top cell.

The schematic no longer carries estimated wire loads, since the drawn cell has real ones. The
extraction gives each bias output 20 to 32 fF of wiring in all (VBN 19.6, VBNC 32.3, VBP 28.1,
VBPC 28.7 fF, from ``signoff extract``), against the 5 fF that the schematic used to estimate.
The routing was not compacted to bring this down. signoff/gleak.toml simulates the extraction of
both drawn cells in every bench that uses them.

Results
-------

From ``make core`` in a fresh clone of commit b2dc0df (``signoff run signoff/gleak_integ1.toml``,
SIGNOFF PASS), on the extracted layouts of both cells:

.. list-table::
   :header-rows: 1

   * - Check
     - gleak_integ1
     - gleak_bias
   * - drc (KLayout deck and Magic full rules)
     - no violation
     - no violation
   * - lvs (netgen)
     - match
     - match
   * - pex (Magic, capacitance only)
     - 2772 fF of wiring
     - 211 fF of wiring
   * - area
     - 63,173 um²
     - 2,613 um²
   * - integ1_step, settling to 0.1 % (limit 85 ns)
     - 42.4 ns (tt), 51.8 ns (ss), 40.6 ns (ss_cold), 44.2 ns (ff)
     -
   * - fault layout_dummy_on_summing
     - caught by lvs
     -

The checks took 10 s (drc), 2 s (lvs), 2 s (pex), 76 s (the step bench at four corners) and 5 s
(the fault), with two jobs at a time on a machine running other simulations.

From ``signoff extract signoff/gleak_integ1.toml gleak_integ1``, the summing nodes carry about
200 fF of wiring each, of which 95 fF is the fringe between each Cf1 group's plates and so adds
to Cf1 equally on both sides, and about 93 fF goes to VSS through the shields. OUTP carries
329 fF and OUTM 299 fF, the difference coming mostly from the CAL unit and CMFB capacitor
tracks near OUTP. The extracted core over mismatch (gain and offset, 30 samples at ff) is in
the README.

Comparator
----------

``layout/gleak_comp.tcl`` draws gleak_comp with the same procs, and one cell serves both
comparators of the modulator. ``signoff/gleak_comp.toml`` signs it off on its own, with its
decision-time row. The cell is 84.4 um wide and 294.8 um tall (24,875 um²). Rows, from the
bottom:
Clock generator
---------------

``layout/gleak_clkgen.tcl`` draws gleak_clkgen with the same procs and its own tables. The cell
is 132.7 um wide and 98.4 um tall (13,057 um²) and holds its 96 devices in four rows, each
device in its own tap ring, so VSS is its only ground. Phase 1 lies left of the centre line and
phase 2 mirrored to the right, and the spines of phase-1 nets stand at the left edge and those
of phase 2 at the right, at mirrored distances. Rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1, 2
     - dither select, NMOS then PMOS (hvt)
   * - 3, 4
     - plate switches and input sampling switches, NMOS then PMOS
   * - 5
     - hold capacitors CHP1, CHP2, CHM2, CHM1 and dither capacitors CDP, CDM
   * - 6
     - load resistors RLN and RLP at the ends, input pair between them
   * - 7
     - latch pair ML2 and ML1 with the latch tail MCK between them
   * - 8
     - NMOS cross pair, with the output inverters' NMOS XDBN and XDN at the ends
   * - 9
     - PMOS cross pair, with the output inverters' PMOS at the ends
   * - 10
     - the four resets MR4, MR2, MR1, MR3
   * - 11, 12
     - strobe buffer, enable inverter, output latch, preamp tail MT and its bias switches

P devices lie left of the centre line and M devices right. The preamp pair is two 6 um fingers
a side, placed DP MIP MIM MIM MIP DP, and the NMOS cross pair two 1 um fingers a side, placed
DX MX2 MX1 MX1 MX2 DX, so each pair has a common centroid. ML2 and ML1 sit mirrored between
dummies, as do MY2 and MY1. The hold and dither capacitors are placed CHP1 CHP2 CDP CDM CHM2 CHM1,
and the two 28 um resistors stand upright at either end of the input-pair row. Dummy
transistors are shorted to VSS (NMOS) or VDD (PMOS).

The hold nodes HP and HM, the preamp outputs AN and AP, the latch sources X2 and X1 and the
latch outputs O2 and O1 are shielded. Each track lies between VSS tracks with an empty slot either
side, and each spine between two VSS spines, so no clock track runs beside them. The resets have
a row of their own for the same reason (failure note "Comparator threshold pulled by the latch
clock on the first draw"). The schematic's AN and AP are xschem's net1 and net2, X1 and X2 its
net5 and net6.

The drawn cell made three changes to the schematic. The preamp pair and the NMOS cross pair are
now two fingers each (W = 12 um and 2 um as before), so that the common centroid keeps the finger
width that the model bins see. The dither select and the dither capacitors are larger, because
the drawn wiring left too little dither at the strobe (failure note "Comparator dither lost to
the drawn wiring").

From ``signoff extract signoff/gleak_comp.toml gleak_comp``, the cell carries 992 fF of wiring.
HP and HM carry 30.4 and 31.4 fF, AN and AP 17.0 and 16.7 fF, and O1 and O2 40.7 and 38.7 fF,
mostly to VSS through the shields. The largest coupling onto any of these nodes from another
signal is 3.9 fF, from TAIL to AP (3.5 fF to AN), and no clock or logic net couples more than
0.35 fF onto them.

From ``signoff run signoff/gleak_comp.toml -j 2`` at commit e342785 (SIGNOFF PASS), on the
   * - 1 (NMOS and PMOS)
     - the NAND of each phase with the gap chain that feeds it, so the chain driven by P2 sits
       left with the phase-1 NAND, and the CLK inverter on the centre line
   * - 2 (NMOS and PMOS)
     - each phase's early chain, its late-phase NAND and the first strobe inverter (mirrored by
       the load inverter MP44 and MN44), and on the centre line the rest of the strobe path
   * - 3, 4
     - the output drivers at the row ends, P1, P1B, P1E and P1EB from the left edge and P2EB,
       P2E, P2B and P2 to the right edge, then the predrivers, transmission gates and
       early-phase NANDs towards the centre

Each phase thus stands beside its complement, and each driver beside the spine on which its
trunk leaves. The two mixed rows keep every PMOS in its own n-well, 1.3 um from the next.

The early, gap and strobe delays come from small long-channel inverters, whose nodes carry about
10 fF of their own, so the script keeps each chain and the gates that it drives on one channel
with no spine. For this it replaces or wraps mos_geometry, build_item, place_rows and
channel_tracks after sourcing draw.tcl, which itself is unchanged. Chain devices bring their
drains and sources down beside their gates, the second strobe inverter and the strobe
driver take their gates from the channel above, slow nodes take the tracks next to their row
with both phases of a pair at one height, and the two driver rows are split and pushed out to
the cell's edges. The slow nodes carry 4.5 to 7.6 fF of wiring, and the inverter lengths were
set on the extraction (failure note "Clock generator delays on the drawn wiring"). The largest
coupling onto a slow node from another signal is 1.3 fF (a1 onto d1b, f2 onto g2b). Among the
outputs it is 5.6 fF between P1E and P1EB, which switch oppositely, and 7.1 fF from EN onto
STRB. P1 and P2 cross half the cell to their gap chains and carry 36 fF of wiring against 18 to
22 fF on the other outputs.

The schematic no longer carries the 100 fF trunk estimates on its nine outputs. The clkgen bench
adds them as ideal capacitors beside its kit MIM loads until the top level is drawn.

From ``signoff run signoff/gleak_clkgen.toml`` at commit 8dddad0 (SIGNOFF PASS), on the
extracted layout:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc (KLayout deck and Magic full rules)
     - no violation
     - 5 s
   * - lvs (netgen)
     - 78 devices and 18 ports match
     - 1 s
   * - pex (Magic, capacitance only)
     - 992 fF of wiring
     - 1 s
   * - comp_decide, decision time for 1 mV (limit 5 ns)
     - 2.04 ns (tt), 2.78 ns (ss), 2.60 ns (ss_cold), 1.76 ns (ff), worst of the three input
       common modes
     - 59 s

The comp bench of ``signoff/gleak.toml`` on the same extraction gives a threshold of -0.0017 FS
with DEN low and dither shifts of 0.200 and 0.197 FS at tt, and shifts from 0.182 FS (ff) to
0.206 FS (ss_cold) over the four corners.
     - 4.7 s
   * - lvs (netgen)
     - 96 devices and 13 ports match
     - 1.2 s
   * - pex (Magic, capacitance only)
     - 991.7 fF of wiring
     - 1.1 s
   * - clk_gap, smaller of the two non-overlap gaps (2 to 4 ns)
     - 2.75 ns (tt), 3.58 ns (ss), 3.65 ns (ss_cold), 2.33 ns (ff)
     - 16.8 s
