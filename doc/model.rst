Model
=====

``gleak_model`` follows the loop equations of the two stages with parameters that are made at
each corner from short block simulations. ``model/params.tcl`` runs those simulations and writes
them to ``gleak.params``, one name and value a line, which the model reads at time 0. The
modulator and cal benches source the script and call ``params::make FOLDER`` inside their own
runs, because benches share no results. ``make model CORNER=ss`` runs it alone as the command bench
``model`` and prints every parameter with its source.

Loop equations
--------------

``model/gleak_model.sv`` is real-number SystemVerilog with the ports of gleak_mod. Signals are
in units of FS = VREFP - VREFN, and x = (VINP - VINM) / FS. One falling CLK edge is one step: at
the end of phi1 both comparators decide, Y1 and Y2 take the decisions and hold them until the
next falling edge, as the output latches do, and the phi2 charge transfer then updates both
integrators::

    y1 = sgn(v1 - comp1_offset + d)         d = +dither_pos or -dither_neg by DITH, 0 unless CAL
    y2 = sgn(v2 - comp2_offset)
    v2 = clip((1 - leak2) v2 + c21 v1 - cd21 y1 - cd22 y2 + n2, v2_clip)
    v1 = clip((1 - leak1(v1)) v1 + ga1 (x + offset1 + n1 - y1), v1_clip)
    leak1(v) = leak1 + (leak1_edge - leak1) (v / 0.625)^2

While CAL is high, x is cal_input, the known imbalance of the CAL select. RST holds both states
at zero while the comparators still decide, and EN low holds Y1 and Y2 low. n1 and n2 are
Gaussian samples of rms noise1 and noise2 from ``$dist_normal`` with the seed given by
``+gleak_seed``, so a run repeats exactly. Settling and slewing are not modelled, because the
step gain ga1 is taken from settled states of the transistors. For the cal bench the model keeps
the largest v1 and v2 over the clocks with CAL high, and the mean of leak1(v1) over them, weighted
by v1 squared and plain.

The parameter file is named by ``+gleak_params``. Every name must be present once, and an
unknown name, a missing value or an unreadable file stops the simulation.

Agreement with the transistors
------------------------------

The modulator bench (``benches/modulator.tcl``, a command bench) runs the transistor deck
``benches/modulator.sp`` on the corner's header and netlist, then ``params::make`` at the same
corner, then ``tb/model_dc_tb.sv`` at the same DC input over the same 24 reset and 256 measured
clocks. agree_fs_pct is the difference of the two stage-1 ones densities, 2 ones / 256 - 1, in
%FS. Because these DC inputs lock both loops into short patterns, the bench also fits the leak
and g a1 to the transistors' sampled v1 by least squares and compares them with the model's
(rows model_leak_fit and model_gain_fit). The model's leak in that comparison is found the same
way: the model's stage-1 equation is run over the transistors' decisions and input from their
first state, and the same fit is applied to the states it gives. Both leaks are then weighted
alike over v1, which matters because the runs start from reset and sit between 0 and 0.75 FS
for most of the window. The model's offset is left out of that run, because the fit has no offset
term and would read an offset as leak. The bench prints the stage1 deck's step-fit leak beside
the leak that the same step fit finds on the model's equation over the same walk (leak_step,
leak_step_model and leak_step_error_pct).

The same bench then calibrates the model at that corner with gleak_digital (``tb/cal_tb.sv``,
the input held at the run's DC input during wake-up) and applies the k found to the
transistors' decisions. Yc = z^-1 Y1 + (1 - z^-1) Y2 + k z^-2 Y2 has over the window the DC of
the stage-1 loop input plus k times the stage-2 loop input, each taken from its bitstream and
its integrator's end states, and its error against the input is the third term of
dc_error_fs_pct beside the two stage errors.

Parameters
----------

The capacitor ratios come from the MIM units of the netlist under test (units counted by their
nets and sized by W and L, each size's capacitance read from the kit's model at the corner), so
a Cf1 of four units gives a1 = 1. The other figures are fitted by least squares to the settled
states of clocked runs with driven decisions, except the leak of stage 1, which is derived below.
Noise figures are estimates from .noise.

Stage-1 leak
~~~~~~~~~~~~

Charge on the summing-node island is kept from the end of phi1 to the end of phi2. In phi1 the
input top plates sit at VCMI and the island holds Cf and the summing-node parasitic Cp at
vs = -v1 / A. In phi2 the top plates join it, and when they leave at the end of phi2 they carry
away Cin vs. With the feedback capacitance Cf (Cf1 and its parallel parasitic) this gives

    mu1 = (Cin / Cf) / (A + 1 + (Cin + Cp) / Cf)

where Cin is everything that the top plates carry between VCMI and the summing node: Cs1, Ccal
and the top plates' own parasitics. All are read from the netlist under test. In the extracted
core the top plates carry 144 fF besides their units (60 fF of it to the bottom plates, the rest
to the substrate, the CMFB node and VCMI), 14 % of Cs1 with Ccal. A is the secant gain v1 / vs
with the offset taken out, not the slope, because the charge lost each clock is Cin vs itself.

The stage1 deck walks v1 through 0, 0.6, 0.4, 0.2, 0, -0.2, -0.4, -0.6 and 0 V and samples v1
and vs at the end of each phi1. The chord between the two signs of each level is the secant gain
there with the offset and the even-order part removed. The three leaks that it gives at 0.25,
0.5 and 0.75 FS are fitted by least squares with leak1(v) = leak1 + (leak1_edge - leak1)
(v / 0.625)^2, which is the form the model uses.

Where the netlist's capacitors give an a1 above 0.5, as with the planted Cf1 of four units, the
stage1 deck shrinks its references and input by 0.5 / a1, so that v1 walks the same levels and
the figures, which are ratios to FS, stay measurable. A copy of the tt netlist with four of the
eight Cf1 units taken out of each side, run through the script outside signoff with the removed
units' extracted parasitics left in, gave a1 = 1, ga1 = 0.961 and leak1 = 0.0034.

The values below come from ``make model CORNER=tt`` and ``make model CORNER=ss`` run on the tree
of commit 48ad59e, with gleak_integ1 and gleak_bias extracted (capacitance only) and
gleak_integ2 and gleak_comp from their schematics. Values are in FS (0.8 V) unless a unit is
named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source deck and figure
     - tt
     - ss
   * - a1
     - netlist, Cs1/Cf1 from the MIM units
     - 0.5
     - 0.5
   * - ga1
     - stage1, fit of eight driven steps at +0.5 FS
     - 0.50249
     - 0.50146
   * - leak1
     - stage1, secant leaks at 0.25, 0.5 and 0.75 FS with the top plates, fitted value at 0
     - 0.00202
     - 0.00199
   * - leak1_edge
     - stage1, the same fit at 0.625 FS
     - 0.00208
     - 0.00226
   * - v1_clip
     - stage1, v1 after three dm clocks from 0 at +0.5 FS (the OTA's swing)
     - 1.997
     - 1.868
   * - offset1
     - stage1, fitted loop input less the applied +0.5 FS
     - 0.000037
     - 0.000056
   * - cal_input
     - netlist and stage1, Ccal (VREFP - VCM) / (Cs1 FS)
     - 0.00556
     - 0.00591
   * - noise1
     - noise1, .noise of the charge on Cs1 and Ccal over Cs1 in both phases (estimate)
     - 0.00024
     - 0.00025
   * - comp1_offset
     - comp1, threshold with DEN low, strobe 1.5 ns after P1E
     - -0.00024
     - -0.00024
   * - dither_pos
     - comp1, threshold shift with DEN and DITH high
     - 0.2059
     - 0.2133
   * - dither_neg
     - comp1, threshold shift with DEN high and DITH low
     - 0.2064
     - 0.2137
   * - c21
     - stage2, fit of eight driven clocks
     - 0.4950
     - 0.4954
   * - cd21
     - stage2, fit of eight driven clocks
     - 0.24756
     - 0.24766
   * - cd22
     - stage2, fit of eight driven clocks
     - 0.24758
     - 0.24771
   * - leak2
     - stage2, fit of eight driven clocks
     - 0.00471
     - 0.00448
   * - v2_clip
     - stage2, v2 after three clocks of +0.5 FS with y1 and y2 low
     - 1.794
     - 1.679
   * - noise2
     - noise2, .noise of the charge on Cs2, Cd21 and Cd22 over Cf2 in both phases (estimate)
     - 0.00029
     - 0.00030
   * - comp2_offset
     - comp1, the same cell with DEN low, as stage 2 ties it
     - -0.00024
     - -0.00024

comp1_offset and comp2_offset carry the resolution of the threshold search (0.4 mV, 0.0005 FS)
and no mismatch. noise1 is referred to the stage-1 input and noise2 to v2, as the model adds them.

Decks
-----

Each deck is written from a template in ``model/`` into the run folder and run by ngspice on one
thread. The stage decks use the trapezoidal rule at reltol 1e-3 with 8 reset clocks. A run of an
earlier stage1 deck with 4 reset clocks at tt took 12.5 s of CPU this way and 51 s with gear
integration at reltol 1e-5, and the two runs' sampled states differ by less than 0.03 mV. The comparator deck finds each
threshold by bisection in single-decision runs with the real strobe timing. The noise decks hold
the CMFB node and the summing nodes through 1 GOhm by a noiseless servo, run .noise with
``.option sparse`` from 10 kHz to 100 GHz, and take the charge that the input plates carry away
at the end of each phase. The OTA noise that only rides on v1 when phi2 ends is not accumulated
by the loop, so it is left out.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - CPU, tt
     - CPU, ss
   * - stage1
     - gleak_integ1 with gleak_bias, 8 reset clocks, the eight-clock gain pattern and three
       clocks into the swing
     - 15.7 s
     - 15.8 s
   * - stage2
     - gleak_integ2 with gleak_bias, v1 and both decisions driven, 8 reset clocks, eight fitted
       clocks and three into the swing
     - 8.3 s
     - 8.0 s
   * - comp1
     - gleak_comp with gleak_bias, 26 single-decision runs
     - 9.7 s
     - 10.3 s
   * - noise1, noise2
     - operating point and two .noise runs each
     - 5.2 s
     - 4.6 s
   * - all
     -
     - 38.8 s
     - 38.7 s

The times are ngspice's CPU time in the tt and ss runs of ``make model``, which ran together on
the shared machine with other simulations beside them.

The stage1 deck was compared with the block benches at the same corners (``signoff sim
signoff/gleak.toml ota1_gain ratio1 --corner tt,ss --samples 0 -j 2``, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - stage1, tt
     - Bench, tt
     - stage1, ss
     - Bench, ss
   * - OTA gain, smallest 0.2 V chord over +-0.6 V
     - 47.80 dB
     - 47.43 dB (ota1_gain)
     - 43.28 dB
     - 43.32 dB (ota1_gain)
   * - OTA offset, summing node at v1 = 0 less v1 / A
     - 0.00002 mV
     - -0.0016 mV (ota1_gain)
     - 0.0016 mV
     - -0.0086 mV (ota1_gain)
   * - g a1
     - 0.50251
     - 0.50306 (ratio1)
     - 0.50121
     - 0.50237 (ratio1)
   * - Output common mode at v1 = 0, less VCM
     - 1.2 mV
     - 5.7 mV (ota1_gain)
     - -21.1 mV
     - -16.9 mV (ota1_gain)

The stage1 deck also fits the leak to its own eight steps (stage1_leak_fit), and the report
prints beside it the leak that the same fit finds on the model's equation over the same walk
(stage1_leak_model_fit).

Leak against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the modulator bench, ``signoff sim signoff/gleak.toml modulator
--corner C --at vin=V -j 1``, one run for each corner and input, on the working tree of 4fbe132
with gleak_integ1 and gleak_bias extracted (capacitance only) and the other cells from their
schematics. The ss_cold run at 0 FS and the ff runs at +-0.5 FS ran the changed bench. The
other runs were made before the leak was changed and were refitted offline with the new
``params::stage1`` on their own stage1 logs and waveforms, which the benches' determinism on an
unchanged deck allows. leak_model is the model's leak through the same fit, and the
error is the transistors' against it.

.. list-table::
   :header-rows: 1

   * - Corner
     - leak1, leak1_edge
     - Fitted leak at -0.5, 0, +0.5 FS
     - Error at -0.5, 0, +0.5 FS
     - Before (chord gains, no top plates, leak at rms v1)
   * - tt
     - 0.00200, 0.00207
     - 0.00198, 0.00198, 0.00206
     - -4.1, -2.8, -0.3 %
     - +7.3, +9.0, +11.6 %
   * - ss
     - 0.00187, 0.00234
     - 0.00197, 0.00208, 0.00199
     - -16.0, -2.9, -15.1 %
     - -15.8, -2.3, -14.9 %
   * - ss_cold
     - 0.00165, 0.00170
     - 0.00162, 0.00162, 0.00165
     - -5.0, -3.5, -3.0 %
     - +4.9, +6.8, +7.1 %
   * - ff
     - 0.00258, 0.00268
     - 0.00269, 0.00278, 0.00269
     - +0.3, +5.3, +0.2 %
     - +13.9, +19.8, +13.9 %

The step fit of the stage1 deck reads 2 to 8 % below the model's equation over the same walk at
every corner (-6.7 % at tt, -2.4 % at ss, -8.0 % at ss_cold, -6.6 % at ff). At ss the model
follows the stage1 deck, whose secant gain falls from 273 at 0.2 V to 210 at 0.6 V, while the
modulator's stage 1 at +-0.5 FS, where v1 spends most of the window between 0.25 and 0.75 FS,
shows no such rise of the leak. The note on the stage-1 leak at ss keeps the attempts.

Stage-1 OTA offset over mismatch
--------------------------------

The cal bench calibrates at the offset spread of the stage-1 OTA at its own corner, so it
measures that spread in its own run. ``offset_sigma::measure FOLDER SAMPLES``
(``model/offset_sigma.tcl``) runs the deck ``model/offset1.sp`` once for each of seeds 1 to 30,
on the corner's header with MC_MM_SWITCH=1 and the seed set, as signoff makes its own mismatch
samples, and on the netlist under test. It returns the mean and the sample standard deviation of
the input-referred offset in volts.

The deck is the ota1_gain bench cut to 13 clocks. RST falls at the start of phi1 of clock 12,
where the summing nodes float and the OTA is closed through Cf1 alone, so v1 settles near the
offset. The DAC step of that clock moves v1 by about -0.2 V. The offset is vs + v1/A at the
release, with A the chord gain over the step. A sample fails when ngspice fails or prints an
error, when the operating point falls back to a transient one, when a state is missing or not a
number, or when the release state is not that of a working integrator (output common mode outside
0.75 to 1.05 V, v1 beyond 0.1 V, a step outside -0.45 to -0.1 V, a chord gain below 20). One
failed sample fails the measurement.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Mean
     - Sigma
     - CPU of the 30 runs
   * - offset1, seeds 1 to 30
     - ff
     - 0.367 mV
     - 4.498 mV
     - 46 s
   * - offset1, seeds 1 to 30
     - ss
     - 0.396 mV
     - 4.531 mV
     - 47 s
   * - ota1_gain, the same headers
     - ff
     - 0.384 mV
     - 4.543 mV
     - 130 s

The offset1 rows come from ``signoff sim signoff/gleak.toml cal --corner ff`` and ``--corner ss``
runs of the cal bench on a tree of commit 4fbe132 with this script added, gleak_integ1 and
gleak_bias extracted (capacitance only). The ota1_gain row is that deck run by ngspice outside
signoff on the same 30 headers, and it equals the ota1_offset row of the sign-off record. Against
it the short deck differs by at most 0.14 mV in any sample and reads sigma 1.0 % low. The cal
bench prints the sigma it used as offset_sigma_mv at every corner.
