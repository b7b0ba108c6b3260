Crossings of the ranges
=======================

The four sign-off corners put the fast process with the high supply and the slow process with the
low supply. The specification's ranges also allow the fast process at the low supply, the fast
process cold, and passives at the other end of their spread from the transistors. Each block's
shortest bench was run once at these crossings, outside CI, on the extracted gleak_integ1 and
gleak_bias and the schematics of the other cells:

.. code-block:: sh

   make crossings

which runs ``signoff sim benches/crossings.toml ota1_gain integ1_step integ1_loop integ2_loop comp
clkgen bias_settle --corner ff_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0``. The slow process
at 1.7 V and -40 C is the ss_cold corner of every sign-off run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ff_cold
     - ff
     - 1.9 V
     - -40 C
     - low
   * - ff_hot_low
     - ff
     - 1.7 V
     - 105 C
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - 105 C
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - 105 C
     - high

Results
-------

Figures from the run of ``make crossings`` on commit "Bias layout keeps the schematic's finger
widths", 2026-12-21, except the comparator rows, which come from ``signoff sim
benches/crossings.toml comp`` at the same four crossings after the comparator was resized for
its offset (failure note "Comparator offset over mismatch"). Limits are the specification's for
the first four rows and the project's own for the rest. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - Limit
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - gleak_integ1, smallest gain chord over +-0.6 V (extracted)
     - >= 42 dB
     - 47.48
     - **41.25**
     - 43.23
     - 44.45
   * - gleak_integ1, settling to 0.1 % (extracted)
     - <= 85 ns
     - 35.7
     - 46.8
     - 45.9
     - 54.5
   * - gleak_integ1, phase margin (extracted)
     - >= 60 deg
     - 88.0
     - 89.0
     - 91.0
     - 90.0
   * - gleak_integ2, phase margin
     - >= 60 deg
     - 93.8
     - 95.2
     - 97.7
     - 94.4
   * - gleak_integ1, output common mode less VCM, RST high (extracted)
     - +-25 mV
     - **27.4**
     - 8.0
     - -14.1
     - 12.1
   * - gleak_integ1, output common mode less VCM, integrating (extracted)
     - +-25 mV
     - 24.2
     - 9.9
     - -16.2
     - 16.1
   * - gleak_integ2, output common mode less VCM, RST high
     - +-25 mV
     - **28.6**
     - 2.8
     - -8.6
     - 3.2
   * - gleak_comp, decision time for 1 mV
     - <= 5 ns
     - 0.57
     - 0.74
     - 0.99
     - 0.66
   * - gleak_comp, dither with DITH high and low
     - 0.16 to 0.24 FS
     - 0.191, 0.191
     - 0.190, 0.190
     - 0.192, 0.192
     - 0.215, 0.215
   * - gleak_comp, threshold with the dither off
     - +-0.01 FS
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
   * - gleak_clkgen, non-overlap gaps, smallest and largest
     - 2 to 4 ns
     - 2.05 to 2.09
     - 2.93 to 3.00
     - 3.64 to 3.68
     - 2.47 to 2.51
   * - gleak_clkgen, early phases, smallest and largest
     - 1 to 2 ns
     - 1.03 to 1.05
     - 1.55
     - 1.97 to 1.99
     - 1.29 to 1.30
   * - gleak_clkgen, strobe after P1E
     - 1.5 to 3 ns
     - 1.63
     - 2.29
     - 2.82
     - 1.92
   * - gleak_bias, outputs to 10 mV from EN
     - <= 1 us
     - 0.096
     - 0.103
     - 0.128
     - 0.107

Cases
-----

The clock generator missed its early-phase floor at ff_cold before its delay chains were centred
on the two extremes (0.93 ns, see the failure note "Clock generator early phase short at ff,
-40 C"). It now clears both ends with about 2.5 % to spare, and the fast-cold case is held by
the rows clk_*_fast_cold of the sign-off configuration.

The stage-1 gain misses 42 dB at ff_hot_low on the chord at the end of the range. With 1.7 V at
the fast corner and 105 C the output reaches 1.2 V with less headroom for the PMOS cascode and
top source than at 1.9 V, while the mid-range gain stays at 45.8 dB. Both output common modes
sit 2 to 4 mV beyond their +-25 mV band at ff_cold. These three cases are not mended yet and are
listed in signoff/pending.
