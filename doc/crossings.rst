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

Figures from ``make crossings`` in a fresh clone of commit b2dc0df, 2026-12-21, on the extracted
gleak_integ1 and gleak_bias and the schematics of the other cells. Limits are the
specification's for the first four rows and the project's own for the rest.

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
     - 47.42
     - 43.24
     - 44.65
     - 44.14
   * - gleak_integ1, settling to 0.1 % (extracted)
     - <= 85 ns
     - 34.9
     - 45.3
     - 43.2
     - 53.0
   * - gleak_integ1, phase margin (extracted)
     - >= 60 deg
     - 88.1
     - 89.2
     - 91.4
     - 90.1
   * - gleak_integ2, phase margin
     - >= 60 deg
     - 93.9
     - 95.3
     - 98.2
     - 94.5
   * - gleak_integ1, output common mode less VCM, RST high (extracted)
     - +-25 mV
     - 14.8
     - -5.8
     - -11.1
     - -1.3
   * - gleak_integ1, output common mode less VCM, integrating (extracted)
     - +-25 mV
     - 11.9
     - -3.9
     - -13.5
     - 2.7
   * - gleak_integ2, output common mode less VCM, RST high
     - +-25 mV
     - 15.6
     - -13.1
     - -11.0
     - -12.2
   * - gleak_comp, decision time for 1 mV
     - <= 5 ns
     - 0.56
     - 0.74
     - 0.99
     - 0.65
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
     - 0.109
     - 0.099
     - 0.107
     - 0.098

Cases
-----

The clock generator missed its early-phase floor at ff_cold before its delay chains were centred
on the two extremes (0.93 ns, see the failure note "Clock generator early phase short at ff,
-40 C"). It now clears both ends with about 2.5 % to spare, and the fast-cold case is held by
the rows clk_*_fast_cold of the sign-off configuration.

The stage-1 gain missed 42 dB at ff_hot_low (41.25 dB) and both output common modes sat 27.4
and 28.6 mV above VCM at ff_cold, in the run before the range was repaired. The sinks' 5 um
fingers mirrored a 2 um bias device, whose ratio to them moved with the corner, and VBPC left the
PMOS cascodes 0.1 V at 1.7 V and 105 C. The bias generator now mirrors through devices of the
OTAs' finger widths, VBPC sits higher, and the top sources are narrower (failure note "Stage-1
gain at ff and 1.7 V, and both output common modes at ff and -40 C"). The cases are held by the
rows ota1_gain_fast_low (ff at 1.7 V) and integ1_cm_fast_cold, integ1_cm_clocked_fast_cold and
integ2_cm_fast_cold (ff at -40 C) of the sign-off configuration.
