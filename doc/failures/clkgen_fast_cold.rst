Clock generator early phase short at ff, -40 C
==============================================

Seen
----

The clkgen testbench passed at tt, ss, ss_cold and ff. Run once at the ff process with 1.9 V and
-40 C, a crossing that the specification's ranges allow, it gave an early phase of 0.93 ns
(window 1 to 2 ns) and a gap of 2.00 ns, at the lower edge of its window.

Cause
-----

Every delay of the block comes from inverters with pfet_01v8 and nfet_01v8, which are fastest
where the process is fast and the temperature low. From ss at 105 C and 1.7 V to ff at -40 C and
1.9 V the early phase spreads by a factor of 1.88, against the factor of 2 that its window allows,
and the schematic was centred on the four corners rather than on these two extremes.

Fix
---

The delay chains were lengthened and centred on the two extremes (`signoff sim` of the clkgen
bench at ss and at ff with `--at temp=-40`, schematic):

.. list-table::
   :header-rows: 1

   * - Delay chains
     - Early phase, ff at -40 C
     - Early phase, ss
     - Result
   * - pfet_01v8_hvt in the early-phase chains
     - 1.04 ns
     - 2.07 ns
     - spread 1.99, misses at ss
   * - nfet_01v8_lvt in the early-phase chains
     - 0.87 ns
     - 1.56 ns
     - misses at ff, -40 C
   * - both
     - 0.98 ns
     - 1.92 ns
     - misses at ff, -40 C
   * - L = 1.2 um early, 1.19 um gap
     - 1.04 ns
     - 2.00 ns
     - P2E at the upper edge
   * - L = 1.19 um (P1E) and 1.18 um (P2E) early, 1.19 um gap
     - 1.03 ns
     - 1.98 ns
     - met

Neither device type lowers the spread, so the last row was kept. Its margin is about 2.5 % at
each end of the window. The ff, -40 C case is kept as rows of their own (clk_*_fast_cold).
