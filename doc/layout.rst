Layout
======

The five leaf cells are drawn by Magic scripts, one a cell (``layout/gleak_integ1.tcl``,
``gleak_integ2.tcl``, ``gleak_comp.tcl``, ``gleak_clkgen.tcl`` and ``gleak_bias.tcl``), which place
the kit's device generators (``sky130::*_draw`` through ``magic::gencell``) and wire them with
plain boxes. Device sizes, capacitor arrays and row contents are tables at the top of each
script. The procs that paint, read the generated cells, build transistor, capacitor and resistor
items, place the rows, route the channels, draw the spines and write the cell are shared in
``layout/draw.tcl``, and ``draw_cell`` draws a whole cell from its tables. ``make layout`` writes
every cell into ``build/layout``, and ``make layout-plot`` draws the pictures below from the GDS
with KLayout (``layout/plot.py``).

Each cell is signed off alone by its own analog configuration, with DRC (KLayout's deck and
Magic's full rules), LVS (netgen), capacitance-only extraction and one row on the extracted
cell at the four corners. ``make core`` runs all five.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Cells
     - Row
     - Planted layout fault
   * - signoff/gleak_integ1.toml
     - gleak_integ1, gleak_bias
     - integ1_settle, settling to 0.1 % of a 0.5 V step, at most 85 ns (locked)
     - layout_dummy_on_summing
   * - signoff/gleak_integ2.toml
     - gleak_integ2, gleak_bias
     - integ2_pm, phase margin in phi2, at least 60 degrees
     - layout_cf2_unit_crossed
   * - signoff/gleak_comp.toml
     - gleak_comp
     - comp_decide, decision time for 1 mV, at most 5 ns
     -
   * - signoff/gleak_clkgen.toml
     - gleak_clkgen
     - clk_gap, smaller non-overlap gap, 2 to 4 ns
     -
   * - signoff/gleak_bias.toml
     - gleak_bias
     - bias_wake, every output within 10 mV from EN rising, at most 1 us
     -

The integrator benches bias their OTA from the drawn gleak_bias, so the two integrator
configurations list it too. bias_wake loads the bias outputs with MOS capacitors that copy the
gates that each output drives in the modulator. signoff/gleak.toml gives every leaf cell its
layout, so every bench of the whole modulator simulates the five extractions.

Every row of devices lies between two routing channels of horizontal metal3 tracks, one track a
net. Pins reach their tracks by vertical metal2 stubs (metal4 from capacitor plates). Source and
drain stubs go up, gate and tap stubs go down. A net that appears in more than one channel, and
every port, has a vertical metal2 spine at the left or right edge that joins its tracks, and
every port is labelled on its spine in the top cell. P and M nets of a pair take tracks and
spines at mirrored distances from the middle, and a shielded net runs between VSS tracks and VSS
spines with an empty slot either side. Each device carries the generator's tap ring, tied to
VSS for NMOS and to VDD (or the input pair's TAIL) for PMOS, so no cell needs an outside tap and
VSS is each cell's only ground.

The wiring and coupling figures in the sections below are extracted capacitance, from
``signoff extract`` of each configuration on the tree of commit 66c45c5, whose five layouts equal
those of the CI run of commit b5a9e05 (the .mag files compared, timestamps aside).

Stage-1 integrator
------------------

.. image:: gleak_integ1_layout.png
   :alt: gleak_integ1 layout, capacitor array on top, transistor rows below, spines at both sides

The cell is 63,433 um². Rows, from the bottom:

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

The input pair and every mirror and cascode pair are split into two pieces a side and placed
ABBA with a dummy at each end: MINP and MINM, MSNKP and MSNKM, MCNP and MCNM, MCPP and MCPM,
MTOPP and MTOPM. MTAIL is split in two about the cascodes. Dummy transistors have drain, gate,
source and body on one net (TAIL in the input-pair well, VDD or VSS elsewhere), so LVS drops
them.

The 8 Cf1 and 4 Cs1 units of each half fill rows 2 to 5 of the array, which are point-symmetric
about its centre, so the centroid of every group is the array's centre. A ring of 20 dummy units
with both plates on VSS surrounds them. The CAL units (2.24 um) do not fit the 11.18 um grid and
sit in row 7, between the CMFB capacitors and symmetric about the centre line. P devices lie left
of the centre line and M devices right, in mirrored order.

The summing nodes SP and SM are shielded. They carry about 200 fF of wiring each, of which 95 fF
is the fringe between each Cf1 group's plates and so adds to Cf1 equally on both sides, and about
93 fF goes to VSS through the shields. Their largest coupling to another signal net is 2.6 fF,
from SP to TAIL at the input pair. The CMFB control node CMC takes the middle track of its
channel (the ``centred`` table), so that it couples 2.98 fF to OUTP and 2.95 fF to OUTM. On the
first draw its track lay beside OUTP and the two were 12.9 fF and 2.9 fF, which turns a
differential output into a common-mode error at the CMFB (failure note "CMFB control node
coupled to one output").

Stage-2 integrator
------------------

.. image:: gleak_integ2_layout.png
   :alt: gleak_integ2 layout, capacitor array on top, transistor rows below, spines at both sides

``layout/gleak_integ2.tcl`` holds the tables of the stage-1 script at the sizes of the
gleak_integ2 schematic: the same folded-cascode OTA at half the width, the switched-capacitor
CMFB with 3.54 um units, the EN and RST inverters, the four DAC gates G1P, G1M, G2P and G2M, and
the switches of Cs2, Cd21, Cd22 and the summing nodes. The cell
is 51,371 um².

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

The summing nodes are shielded as in stage 1. In the extraction, SP and SM carry 120.1 fF of
wiring each, of which 47.5 fF lies beside the Cf2 plates (4.6 % of Cf2, equal on both sides) and
65 fF goes to VSS. Their largest coupling to another signal net is 2.1 fF (SP to TAIL at the
input pair) and 1.9 fF (SM to TM), and all clock and logic nets together reach SP with 0.33 fF
and SM with 0.15 fF. The model's stage-2 deck fits Cs2/Cf2 = 0.5017 on the extraction at tt
(modulator bench, CI run of b5a9e05). CMC carries 78 fF, of which 7.3 fF goes to VBP. Its track
runs in the middle of its channel, so that it couples 2.0 fF to OUTP and 1.7 fF to OUTM.

Comparator
----------

``layout/gleak_comp.tcl`` draws gleak_comp with the same procs, and one cell serves both
comparators of the modulator. ``signoff/gleak_comp.toml`` signs it off on its own, with its
decision-time row. The cell is 84.4 um wide and 294.8 um tall (24,875 um²).

.. image:: gleak_comp_layout.png
   :alt: gleak_comp layout, rows of devices between routing channels, spines at both sides

Rows, from the bottom:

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

The drawn cell made four changes to the schematic. The preamp pair and the NMOS cross pair are
now two fingers each (W = 12 um and 2 um as before), so that the common centroid keeps the finger
width that the model bins see. The dither select and the dither capacitors are larger, because
the drawn wiring left too little dither at the strobe (failure note "Comparator dither lost to
the drawn wiring"). The track switches grew from 0.42 um to 1.2 um, because the hold node with its
drawn wiring made their Ron C 6.7 ns at ss_cold (failure note "Comparator track switches too slow
for the drawn hold node").

The cell carries 992 fF of wiring.
HP and HM carry 30.8 and 31.8 fF, AN and AP 17.0 and 16.7 fF, and O1 and O2 40.7 and 38.7 fF,
mostly to VSS through the shields. The largest coupling onto any of these nodes from another
signal is 3.9 fF, from TAIL to AP (3.5 fF to AN), and no clock or logic net couples more than
0.35 fF onto them.

Clock generator
---------------

.. image:: gleak_clkgen_layout.png
   :alt: gleak_clkgen layout, output drivers at both edges, delay chains in the lower rows

``layout/gleak_clkgen.tcl`` draws gleak_clkgen with the same procs and its own tables. The cell
is 132.7 um wide and 98.4 um tall (13,057 um²) and holds its 96 devices in four rows, each
device in its own tap ring, so VSS is its only ground. Phase 1 lies left of the centre line and
phase 2 mirrored to the right, and the spines of phase-1 nets stand at the left edge and those
of phase 2 at the right, at mirrored distances. Rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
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
channel_tracks after sourcing draw.tcl. Chain devices bring their
drains and sources down beside their gates, the second strobe inverter and the strobe
driver take their gates from the channel above, slow nodes take the tracks next to their row
with both phases of a pair at one height, and the two driver rows are split and pushed out to
the cell's edges. The slow nodes carry 4.5 to 7.6 fF of wiring, and the inverter lengths were
set on the extraction (failure note "Clock generator delays on the drawn wiring"). The largest
coupling onto a slow node from another signal is 1.3 fF (a1 onto d1b, f2 onto g2b). Among the
outputs it is 5.6 fF between P1E and P1EB, which switch oppositely, and 7.1 fF from EN onto
STRB. P1 and P2 cross half the cell to their gap chains and carry 36 fF of wiring against 18 to
22 fF on the other outputs.

The delay inverters' lengths were set on the extraction, so the schematic alone, without the
wiring, runs fast (gaps of 1.58 ns and early phases of 0.83 ns at tt, in a schematic run of the
clkgen bench on commit 8dddad0). Every bench simulates the
extraction. The schematic no longer carries the 100 fF trunk estimates on its nine outputs. The
clkgen bench adds them as ideal capacitors beside its kit MIM loads, and gleak_mod carries them
on the nine trunks, until the top level is drawn.

Bias generator
--------------

``layout/gleak_bias.tcl`` holds the tables of devices, dummies and rows of the bias generator.
The cell is 33.2 um wide and 78.7 um tall (2,613 um²), with every spine on the left edge.
Rows, from the bottom:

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
extraction gives each bias output 20 to 33 fF of wiring in all (VBN 20.5, VBNC 33.2, VBP 31.4,
VBPC 30.0 fF), against the 5 fF that the schematic used to estimate.
The routing was not compacted to bring this down.

.. image:: gleak_bias_layout.png
   :alt: gleak_bias layout, five rows of devices, spines on the left

Results
-------

From the CI run of commit 707d4cc on a clean clone (``signoff run`` of each analog configuration,
each SIGNOFF PASS), on the extracted layouts:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Row: tt, ss, ss_cold, ff
     - Layout fault
   * - gleak_integ1
     - 63,433 um²
     - 2777 fF
     - integ1_settle: 42.3, 51.8, 40.4, 44.3 ns
     - caught by lvs
   * - gleak_integ2
     - 51,371 um²
     - 2221 fF
     - integ2_pm: 91.6, 94.0, 98.2, 90.3 degrees
     - caught by lvs
   * - gleak_comp
     - 24,875 um²
     - 992 fF
     - comp_decide, worst of three input common modes: 2.04, 2.81, 2.59, 1.75 ns
     -
   * - gleak_clkgen
     - 13,057 um²
     - 992 fF
     - clk_gap: 2.75, 3.58, 3.65, 2.33 ns
     -
   * - gleak_bias
     - 2,613 um²
     - 211 fF
     - bias_wake: 0.111, 0.118, 0.134, 0.115 us
     -

Every cell passes both DRC decks and LVS. In that run drc took 4.5 to 6.8 s a configuration,
lvs and pex 0.7 to 1.9 s each, the rows 1.5 s (bias_wake) to 26.8 s (integ1_settle) with the
configuration's runs in parallel, and each layout fault 9 to 10 s. ``make core`` ran all five in
198 s on the tree of commit 54e9602, two jobs each, beside one modulator run.

The benches of signoff/gleak.toml moved as follows between the CI run of commit 94a22c7, where the
comparators, the clock generator and gleak_integ2 were simulated from their schematics with
estimated wire loads, and that of commit 707d4cc, where every cell is extracted. Worst figures
over the four corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematics (94a22c7)
     - Extracted (707d4cc)
   * - comp_decide
     - at most 5 ns
     - 1.11 ns
     - 2.81 ns
   * - comp_dither_pos, comp_dither_neg
     - 0.16 to 0.24 FS
     - 0.191, 0.191 FS
     - 0.181, 0.177 FS
   * - comp_dither_off
     - +-0.01 FS
     - -0.0001 FS
     - -0.0030 FS
   * - comp_offset_mismatch, mean and 3 sigma
     - +-0.025 FS
     - -0.0136 FS
     - -0.0159 FS
   * - comp_kickback
     - at most 0.085 FS
     -
     - 7.6e-5 FS (ss_cold)
   * - clk_gap21_min at ff
     - 2 to 4 ns
     - 2.46 ns
     - 2.33 ns
   * - clk_skew
     - at most 0.5 ns
     - 0.10 ns
     - 0.35 ns
   * - clk_current
     - at most 60 uA
     - 29.7 uA
     - 36.7 uA
   * - integ2_pm
     - at least 60 degrees
     - 94.2 degrees
     - 90.3 degrees
   * - cm_decay2, cm_settle2
     - 0.4 to 0.6, 4 to 8 clocks
     - 0.496, 5.46 clocks
     - 0.452, 4.88 clocks
   * - integ1_cm_clocked
     - +-25 mV
     - -14.4 mV
     - -19.3 mV
   * - supply_current
     - at most 800 uA
     - 406.8 uA
     - 424.6 uA
   * - function_typ, function
     - at most 1 and 2 %FS
     - 0.21, 0.31 %FS
     - 0.77, 0.80 %FS
   * - sndr after calibration (model)
     - at least 60 dB
     - 71.17 dB
     - 71.33 dB

No figure moved by more than its margin. The decision time nearly triples because CK, O1, O2, D
and DB each carry 20 to 40 fF of wiring, against the 5 fF estimates. The skew grows because P1
and P2 cross half the clock generator to their gap chains. The supply grows by the clock
generator's wiring (7 uA) and the comparators' larger dither select. The stage-1 clocked common
mode moved by -5 mV at every corner when the CMFB node's track moved to the middle of its
channel, where it lost 10 fF to OUTP and 14 fF to VBP and gained 15 fF to VCM and VDD.

The DC error of stage 2 against -E1 grew with the input. In the extraction, each Cs2 unit has
about 15 fF between its plate nets and each Cf2 and Cd unit about 12 fF, so stage 2 weighs v1/a1
about 1.4 % more than y1 (the model's stage-2 deck fits Cs2/Cf2 = 0.5017 and Cd21/Cf2 = 0.2474 on
the extraction at tt in the modulator bench of the same run). At +-0.5 FS that reads as 0.8 %FS
of stage-2 DC error. In the output the same error leaks first-order-shaped E1 into the band,
about 8e-10 FS² by a hand estimate for white E1, which the model carries, and the SNDR after
calibration stays at 71.3 dB.
