Clock generator early phase short at ff, -40 C
==============================================

Seen
----

The clkgen testbench passes at tt, ss, ss_cold and ff. Run once at the ff process with 1.9 V and
-40 C, a crossing that the specification's ranges allow, it gave an early phase of 0.93 ns
(window 1 to 2 ns) and a gap of 2.00 ns, at the lower edge of its window.

Cause
-----

Every delay of the block comes from inverters with pfet_01v8 and nfet_01v8, which are fastest
where the process is fast and the temperature low. Over the four corners their delay spreads by
1.57, but from ss at 105 C to ff at -40 C by about 1.9, close to the factor of 2 that each window
allows. Lengthening the delays by 6 to 8 % brings the early phase only to 0.99 ns at ff, -40 C
while ss reaches 1.89 ns, so no single scale clears both.

Fix
---

Open. The delay stages need a temperature coefficient closer to zero, for example by mixing
stages with pfet_01v8_hvt, whose delay hardly moves between ss and ss_cold, with the present
ones. The schematic stays centred on the four corners until that is done.
