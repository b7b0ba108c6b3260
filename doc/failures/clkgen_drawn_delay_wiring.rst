Clock generator delays on the drawn wiring
==========================================

Seen
----

The first layout of gleak_clkgen placed its devices in NMOS and PMOS rows and joined every net
that two channels held by a metal2 spine at the cell's edge, as the integrator's script does. It
passed DRC and LVS, but the clkgen bench on its extraction gave an early phase of 5.26 ns and a
gap of 11.0 ns at tt, against 1.45 ns and 2.82 ns on the schematic, and a gap of 14.4 ns at ss.

Cause
-----

The early phases, the gaps and the strobe delay come from inverters of 0.84 and 0.42 um width at
L = 1.19 um (0.6 um in the strobe chain), whose nodes carry about 10 fF of gate and junction
capacitance. The edge spines and the long tracks to them put 15 to 40 fF of wiring on each of
those nodes (37 fF on d1b, 39 fF on f1), which no schematic load stood for, since the schematic
estimated wire only on the nine outputs.

Fix
---

The layout now keeps each delay chain on one channel with the gates that it drives. The early and
gap inverters bring their drains and sources down beside their gates, the second strobe inverter
and the strobe driver take their gates from the channel above, each gap chain sits beside the
NAND that it feeds, and the slow nodes take the tracks next to their row, with the two phases of
a pair at one height. This brought their wiring to 4.5 to 7.6 fF. That is still about half of
their own capacitance, so the inverter lengths were set again on the extraction, with the spread
between ss and ff at -40 C centred in each window:

.. list-table::
   :header-rows: 1

   * - Chain
     - Schematic L
     - Drawn L
   * - early, phase 1 (MP5, MN5, MP6, MN6)
     - 1.19 um
     - 0.8 um
   * - early, phase 2 (MP25, MN25, MP26, MN26)
     - 1.18 um
     - 0.79 um
   * - gap after P1 (MP19 to MP21, MN19 to MN21)
     - 1.19 um
     - 0.73 um
   * - gap after P2 (MP39 to MP41, MN39 to MN41)
     - 1.19 um
     - 0.68 um
   * - strobe (MP42 to MP44, MN42 to MN44)
     - 0.6 um
     - 0.57 um

The chains of the two phases differ where their wiring does. Lengths stay on the 0.01 um grid,
because the generator draws 0.785 um as 0.79 um, which LVS passes within its 1 % and the
extraction then simulates. On the extraction (signoff sim of the clkgen bench at tt, ss and ff,
each also at -40 C) the gaps span 2.12 to 3.65 ns, the early phases 1.05 to 1.88 ns and the
strobe 1.62 to 2.80 ns. The complement skew rose from 0.09 ns to 0.35 ns at ss_cold, because P1
and P2 cross half the cell to their gap chains and carry about 15 fF more wire than their
complements. The schematic alone, without the drawn wiring, now gives gaps of 1.58 ns and early
phases of 0.83 ns at tt, under their windows, so only the extraction stands for these delays.
