Comparator preamp headroom at ss_cold
=====================================

Seen
----

The comparator inputs sit near VCM (0.9 V) at every decision. Operating-point
runs of single devices at ss, -40 C and 1.7 V, each carrying 10 uA with its
gate at 0.9 V, put the source of the input device at:

==================  ======  ======  ==============
Device              W (um)  L (um)  Source (V)
==================  ======  ======  ==============
pfet_01v8_lvt       4       0.35    1.56
pfet_01v8_lvt       4       0.5     1.67
pfet_01v8           4       0.5     2.06
nfet_01v8           4       0.5     0.12
nfet_01v8_lvt       4       0.15    0.22
==================  ======  ======  ==============

A PMOS pair leaves its tail 0.14 V at best, and none with the kit's longer
low-threshold devices. A regular NMOS pair leaves 0.12 V.

Cause
-----

Both thresholds rise at the slow corner and at -40 C, while the supply is at
its lowest. A gate at mid-rail then has about 0.8 V to share between the pair
and its tail.

Fix
---

The preamp pair is nfet_01v8_lvt, W = 4 um, L = 0.15 um, at 10 uA a side. The
comp bench prints the tail voltage with both inputs at VCM (tail_v). It read
0.19 V at ss_cold in the schematic, where the comparator still drew its full
20 uA of tail current and decided 1 mV in 1.5 ns.

The pair has since grown to W = 12 um, L = 0.45 um for matching, with resistor
loads (comp_offset_mismatch). tail_v then reads 0.27 V at ss_cold and the
decision takes 1.1 ns.
