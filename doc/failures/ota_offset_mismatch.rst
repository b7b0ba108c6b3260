Stage-1 OTA offset over mismatch
================================

Seen
----

The ota1_offset row holds the input-referred offset of the stage-1 OTA over 30 fixed-seed
mismatch samples at ff to 3 mV at the mean and 3 sigma, because the calibration is designed for
input offsets up to 3 mV. The sign-off run of the extracted core gave a sigma of 4.54 mV and
14.0 mV at the mean and 3 sigma. On the schematic,
``signoff sim signoff/gleak.toml ota1_gain --corner ff --samples 30 --schematic -j 2`` gives a
sigma of 5.79 mV about a mean of -1.05 mV, so the mean and 3 sigma span -18.41 to +16.31 mV. The
gain of every sample stays at 44.13 dB or more. The extraction lists each finger as a device of
its own and in another order, so the same seeds draw other samples there. The kit's constants
predict a sigma of 6.45 mV (below), which the schematic's draws undershoot by 10 % and the
extraction's by 30 %.

Cause
-----

The kit's models vary only the threshold voltage between devices, by A / sqrt(W L) for each
device, with A = 10.89 mV um for pfet_01v8_lvt, 5.856 mV um for pfet_01v8 and 3.356 mV um for
nfet_01v8. A group's threshold difference reaches the input through its transconductance over
that of the input pair. The operating point was read from an ngspice run of the nominal
ota1_gain deck at ff, as signoff writes it, at the end of phi1 with v1 = 0. There the input pair
carries 50 uA at 379 uS, the sinks 98 uA at 810 uS and the top sources 48 uA at 310 uS. A
threshold step on an NMOS cascode moves its folding node, and the output conductance of the lvt
pair (40.7 uS) and of the sink (21.6 uS) turns that step into current, so the NMOS cascodes reach
the input through (40.7 + 21.6) / 379 = 0.164.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Threshold difference, sigma
     - Factor to the input
     - Estimate
     - From the runs
     - Share of the variance
   * - input pair
     - MINP, MINM (lvt), W = 20 um, L = 0.35 um
     - 5.82 mV
     - 1
     - 5.82 mV
     - 4.71 mV
     - 66 %
   * - sinks
     - MSNKP, MSNKM, W = 20 um, L = 1 um
     - 1.06 mV
     - 2.14
     - 2.27 mV
     - 1.96 mV
     - 12 %
   * - top sources
     - MTOPP, MTOPM, W = 20.5 um, L = 1 um
     - 1.83 mV
     - 0.82
     - 1.49 mV
     - 1.58 mV
     - 7 %
   * - cascodes
     - MCNP, MCNM (W = 8 um, L = 0.2 um), MCPP, MCPM (W = 40 um, L = 0.5 um)
     - 3.75 mV, 1.85 mV
     - 0.164, 0.011
     - 0.62 mV
     - 0.67 mV
     - 1 %
   * - the rest
     - switches, CMFB, tail, capacitors, bias generator, bench loads
     -
     -
     -
     - 0.001 mV
     - 0 %

The column from the runs comes from the same 30 samples with one group's mismatch removed at a
time. The kit's models use the instance parameter mult only in the mismatch term, so mult = 1e8 on
a group, set for these runs in the netlist that signoff reads, removes that group's mismatch and
leaves every other device's draw as it was. Four runs of the command above, removing the pair, then
also the sinks, the top sources and the cascodes, give each group's part of every sample as a
difference. The parts add up to 86 % of the variance, and the rest is correlation between the
groups within 30 samples. With the cascodes removed as well, 0.001 mV is left.

Charge injection of the switches is not in this figure, because the bench reads the OTA's own
summing-node difference. Its mismatch is about Cox W L dVth / 2 for the 4 um by 0.15 um
top-plate switches, 0.015 fC, or 0.02 mV at the input. That is an estimate from the kit's
constants and was not simulated.

Fix
---

Not met. Three attempts were sized on the schematic alone, and the layout was not redrawn for
them. The input pair keeps its W/L in every sizing, the sinks and top sources are set to the
current of their L = 1 um mirrors (below), and fingers stay about 5 um wide. Each was checked with
``signoff sim signoff/gleak.toml ota1_gain integ1_step integ1_loop cm_step1 --corner ff,ss --samples 0 --schematic -j 2``
and then run over mismatch with the 30-sample command above, with its schematic in place. The
same benches were later run at ``--corner tt,ss_cold``. Two further sizings (45x and 65x below)
were run the same way to find what the bound needs, the 45x one at ff and ss only.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Change
     - Offset sigma
     - Mean
     - Mean and 3 sigma
     - Lowest sample gain
   * - as drawn
     -
     - 5.79 mV
     - -1.05 mV
     - -18.41 to +16.31 mV
     - 44.13 dB
   * - attempt 1
     - input pair at 4 times the area, W = 40 um, L = 0.7 um
     - 3.76 mV
     - -0.94 mV
     - -12.22 to +10.34 mV
     - 49.07 dB
   * - attempt 2
     - attempt 1, sinks W = 35 um, L = 2.3 um, top sources W = 48 um, L = 2 um
     - 2.76 mV
     - -0.46 mV
     - -8.73 to +7.82 mV
     - 47.87 dB
   * - attempt 3
     - attempt 2, input pair at 16 times the area, W = 80 um, L = 1.4 um
     - 1.78 mV
     - -0.43 mV
     - -5.77 to +4.91 mV
     - 49.22 dB
   * - 45x
     - input pair W = 134 um, L = 2.35 um, sinks W = 65 um, L = 4.6 um, top sources W = 100 um,
       L = 4 um, CMFB capacitors 10 by 10 um
     - 0.98 mV
     - -0.21 mV
     - -3.15 to +2.73 mV
     - 50.24 dB
   * - 65x
     - 45x, input pair W = 161 um, L = 2.82 um
     - 0.90 mV
     - -0.21 mV
     - -2.90 to +2.49 mV
     - 50.11 dB

.. list-table::
   :header-rows: 1

   * - Schematic
     - Gain, ff / ss
     - Settling, ff / ss
     - Phase margin, ff
     - Unity-gain frequency, ff
     - Output CM with RST high, ff / ss
     - Output CM integrating, ff / ss
     - CM step, clocks to 1 mV
   * - as drawn
     - 45.18 / 43.43 dB
     - 33.8 / 44.2 ns
     - 99.5 deg
     - 50.5 MHz
     - -3.1 / -17.5 mV
     - +7.2 / -20.2 mV
     - 0.30
   * - attempt 1
     - 50.39 / 46.38 dB
     - 33.1 / 43.6 ns
     - 97.1 deg
     - 50.7 MHz
     - -3.6 / -18.1 mV
     - +6.7 / -20.9 mV
     - 0.30
   * - attempt 2
     - 49.89 / 48.31 dB
     - 32.2 / 43.3 ns
     - 96.8 deg
     - 50.8 MHz
     - -21.9 / -16.5 mV
     - +1.3 / -18.4 mV
     - 1.87
   * - attempt 3
     - 51.82 / 49.75 dB
     - 36.3 / 46.6 ns
     - 89.1 deg
     - 37.4 MHz
     - -21.2 / -14.3 mV
     - +1.2 / -18.6 mV
     - 1.87
   * - 45x
     - 53.70 / 52.41 dB
     - 53.4 / 62.1 ns
     - 82.0 deg
     - 20.3 MHz
     - -24.5 / +6.7 mV
     - +5.5 / -13.5 mV
     - 1.86
   * - 65x
     - 53.68 / 52.25 dB
     - 63.7 / 70.9 ns
     - 80.4 deg
     - 16.1 MHz
     - -24.5 / +7.8 mV
     - +5.5 / -13.5 mV
     - 1.86

.. list-table::
   :header-rows: 1

   * - Schematic
     - Gain, tt / ss_cold
     - Settling, tt / ss_cold
     - Output CM with RST high, tt / ss_cold
     - Output CM integrating, tt / ss_cold
   * - as drawn
     - 47.76 / 49.47 dB
     - 34.7 / 36.1 ns
     - +1.7 / -8.7 mV
     - -2.3 / -16.7 mV
   * - attempt 1
     - 51.65 / 52.07 dB
     - 34.5 / 36.2 ns
     - +1.1 / -9.5 mV
     - -2.9 / -17.6 mV
   * - attempt 2
     - 51.14 / 51.38 dB
     - 33.7 / 35.6 ns
     - -13.7 / +4.2 mV
     - -13.8 / -29.5 mV
   * - attempt 3
     - 52.84 / 52.76 dB
     - 36.7 / 37.2 ns
     - -12.5 / +19.4 mV
     - -14.0 / -29.8 mV
   * - 65x
     - 53.89 / 52.45 dB
     - 58.5 / 54.0 ns
     - -19.3 / +143.6 mV
     - -17.2 / -38.2 mV

Attempt 2 first kept W/L of the sinks and top sources exactly (W = 40 um and 41 um at
L = 2 um). That failed its check, with both output common modes 104 to 128 mV low and 40.94 dB of
gain at ss, and was not run over mismatch. The sinks mirror the L = 1 um diode of gleak_bias,
and an L = 2 um sink of twice the width carries 125 uA where the L = 1 um one carries 97 uA at ff
(ngspice operating points of single devices against the 10 uA diode, at each corner). The top
sources could not follow. The widths were then set so that each device carries the current of
the L = 1 um one, within 0.5 % for the sinks and from -2.3 % at ff to +1.1 % at ss for the top
sources. The larger top sources load the CMFB node, so the common-mode step takes 1.87 clocks
instead of 0.30. At ss_cold the longer sinks no longer track the L = 1 um diode. They carry 5 %
more than the mirror ratio gives at L = 2.3 um and 11 % more at L = 4.6 um (single devices again),
the top sources must carry the difference, and the integrating common mode of attempts 2 and 3
misses its 25 mV row there.

The offset falls with area as the decomposition predicts. Each group's part of every sample,
scaled by 1/sqrt of its area factor (the cascode part also by the lower output conductance of
the longer pair and sinks), gives 12.74, 9.11 and 6.25 mV for the larger side of the three
attempts, 4 to 8 % above the runs. The longer pair raises the gain at ss from 43.43 dB to 46.4 to
49.8 dB, away from the 43 to 45 dB aimed at for the calibration lift.

The bound needs the offset sigma near 0.93 mV. The 45x sizing gave -3.15 to +2.73 mV, and signoff
printed the row as not measured, since it held only by the sign of its negative side. The 65x
sizing meets the row on these draws, at -2.90 to +2.49 mV. The kit's constants put its sigma at
1.00 mV, so it sits on the bound and another seed can miss. It costs the following, all on the
schematic:

* The feedback factor falls from 0.653 to 0.372 and the unity-gain frequency at ff from 50.5 to
  16.1 MHz, under the 30 MHz aimed at for the stage-1 loop.
* Settling takes 63.7 ns at ff and 70.9 ns at ss, 27 to 30 ns more than today. The extracted
  core settles 11 ns slower than the schematic at ss today. If a redrawn core lost as much, about
  3 ns of the 85 ns would be left.
* The gain rises to 52 to 54 dB at every corner.
* Both common-mode rows fail at ss_cold (+143.6 mV with RST high, -38.2 mV integrating).
* The pair, sinks and top sources take 2,306 um² of gate area instead of 95 um².

No sizing is adopted. Only the 65x sizing meets the row, and it fails the common-mode rows at
ss_cold and nearly uses up the settling margin. Attempt 1 is the only one that holds every row
checked at the four corners, and it brings the larger side from 18.41 to 12.22 mV. It is worth a
layout redraw only if the calibration turns out to work at 12 mV but not at 18 mV. The row stays
on the pending list with these figures. The calibration bench, run at the OTA's real offset, is
what decides between a larger pair and a wider calibration range.
