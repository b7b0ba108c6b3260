Layout of the stage-1 integrator
================================

gleak_integ1 is drawn by ``layout/gleak_integ1.tcl``, a Magic script that places the kit's
device generators (``sky130::*_draw`` through ``magic::gencell``) and wires them with plain
boxes. ``make layout`` writes ``build/layout/gleak_integ1.gds``, and ``make core`` draws it and
runs ``signoff run signoff/gleak_integ1.toml``. Device sizes, the capacitor array and the row
contents are tables at the top of the script, so a changed cascode width or an added CMFB device
is one line.

.. image:: gleak_integ1_layout.png
   :alt: gleak_integ1 layout, capacitor array on top, transistor rows below, spines at both sides

The picture is made from the drawn GDS by ``make layout-plot`` (``layout/plot.py`` through
KLayout).

Floorplan
---------

The cell is 162.7 um wide and 388.2 um tall (63,173 um²). Every row of devices lies between two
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

Results
-------

All figures come from ``make core``, which drew the GDS and ran ``signoff run -j 2
signoff/gleak_integ1.toml`` on this machine in 2 min 44 s. The bench ran on the extracted layout
of gleak_integ1 with the schematic of gleak_bias.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc (KLayout deck and Magic full rules)
     - no violation
     - 23 s
   * - lvs (netgen)
     - 119 devices and 27 ports match
     - 5 s
   * - pex (Magic, capacitance only)
     - 2772 fF of wiring capacitance
     - 5 s
   * - integ1_step
     - settle_ns 44.2 (tt), 55.1 (ss), 43.9 (ss_cold), 45.3 (ff), limit 85
     - 151 s
   * - fault layout_dummy_on_summing
     - caught by lvs
     - 8 s

The settling row stays open, because signoff holds a row as met on the schematic while any cell
of its bench, here gleak_bias, has no layout.

From ``signoff extract signoff/gleak_integ1.toml gleak_integ1``, the summing nodes carry about
200 fF of wiring each, of which 95 fF is the fringe between each Cf1 group's plates and so adds
to Cf1 equally on both sides, and about 93 fF goes to VSS through the shields. OUTP carries
329 fF and OUTM 299 fF, the difference coming mostly from the CAL unit and CMFB capacitor
tracks near OUTP. Mismatch was not simulated.
