# gleak

gleak is a self-calibrating 1-1 cascaded (MASH) switched-capacitor delta-sigma modulator on
SKY130. Two first-order loops with 1-bit quantizers run at 5.12 MHz with an oversampling ratio of
64, for 60 dB SNDR in a 40 kHz band. It serves the current and vibration channels of a motor-drive
chip that powers the converter down between bursts.

The stage-1 OTA is a cheap single-stage folded cascode, so first-stage quantization noise leaks
past the digital cancellation filter by about a1/A1. The leak moves with corner and temperature.
At every wake-up the converter holds its input at common mode, injects a pseudo-random dither at
the stage-1 comparator so that the first-stage error can be observed, and finds a correction
coefficient k by sign-sign LMS. The corrected output is Yc = Y + k z^-m Y2. The same calibration
measures the input-referred offset from the mean of Yc, less the known CAL imbalance, and the
logic takes it out of its output once the calibration is done.

## Block diagram

```
            CAL select                 v1                          v2
 VINP/VINM ──►[Cs1]──►( gleak_integ1 )──┬──►[Cs2]──►( gleak_integ2 )──┬──► gleak_comp ──► Y2
                 ▲            ▲         │               ▲    ▲        │
                 │ DAC y1     │         └──► gleak_comp ┤    │ DAC y2 ┘
                 │            │              (dither)   │    │
                 └────────────┴──────── y1 ─────────────┴────┘──────────────────────────► Y1
  gleak_clkgen: phi1, phi2, early phases, strobe      gleak_bias: VBN VBNC VBP VBPC from IBIAS
```

| Cell | Contents | Drawn |
|---|---|---|
| gleak_integ1 | folded-cascode OTA with SC CMFB, Cs1 = 1 pF and Cf1 = 2 pF a side, bottom-plate switches, CAL select, reset, DAC gates | layout/gleak_integ1.tcl |
| gleak_integ2 | the same topology at half size, Cs2 on v1, Cd21 on y1 and Cd22 on y2 | layout/gleak_integ2.tcl |
| gleak_comp | preamp, resettable latch and output latch, dither capacitor enabled by DEN (used twice) | layout/gleak_comp.tcl |
| gleak_clkgen | non-overlapping two-phase clock with early phases, complements and the comparator strobe | layout/gleak_clkgen.tcl |
| gleak_bias | cascode mirrors from the 10 uA input, with power-down | layout/gleak_bias.tcl |
| gleak_mod | the modulator, hand-written SPICE above the leaf cells, with estimated loads on the wires between them | not drawn |

## Ports of gleak_mod

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for every block |
| VINP, VINM | in | CM 0.9 V | differential input |
| VCM | in | 0.9 V | input, output and reference common mode |
| VCMI | in | 0.5 V | OTA input common mode |
| VREFP, VREFN | in | 1.3 V, 0.5 V | DAC references, FS = 0.8 V |
| IBIAS | in | 10 uA | sunk into a diode to VSS, also in power-down |
| CLK | in | 5.12 MHz | modulator clock, high is phi1 |
| EN | in | logic | low is power-down |
| RST | in | logic | clears Cf1 and Cf2 and starts the CMFB |
| CAL | in | logic | input held at VCM, dither enabled |
| DITH | in | logic | dither sign, used while CAL is high |
| Y1, Y2 | out | logic | decisions |

## Results

Every leaf cell is drawn (layout/*.tcl) and simulated from its extraction (capacitance only) in
every bench. The wires between the cells in gleak_mod, which is not drawn yet, keep estimated
loads (clock trunks 100 fF, v1 and the stage-1 decisions 10 fF). The calibration and
the tone test run on the model, whose parameters and OTA offset spread come from block runs at the
same corner, and on the RTL of gleak_digital in Icarus, over a sweep of the loop input during the
calibration and ten seeds a case.

The figures come from the sign-off run (`signoff run signoff/gleak.toml`) in the CI run of
commit b008dd2 on 2026-12-22, with every leaf cell extracted, at the four corners, with three DC
inputs for the modulator rows. The CI run of commit 707d4cc, whose netlists and benches are the
same, gave every figure equal. doc/datasheet.rst holds every row with its margin and source,
built by `make datasheet` from that run's record in doc/record, and doc/layout.rst compares the
block figures with the run before the comparators, the clock generator and gleak_integ2 were
drawn.

| Row | Limit | Worst figure | Source | Runs |
|---|---|---|---|---|
| Stage-1 OTA DC gain, smallest 0.2 V chord over +-0.6 V | >= 42 dB | 44.82 dB at ff | extracted | four corners |
| Stage-1 settling to 0.1 % of 0.5 V | <= 85 ns | 51.8 ns at ss | extracted | four corners |
| Stage-1 phase margin | >= 60 deg | 88.4 deg at ff | extracted | four corners |
| Stage-2 phase margin | >= 60 deg | 90.3 deg at ff | extracted | four corners |
| Wake-up, bias and output common modes to 10 mV | <= 4 us | 1.64 us at tt | extracted | four corners |
| Active supply current | <= 800 uA | 424.6 uA | extracted | tt, three inputs |
| Power-down current, clock stopped | <= 10 uA | 0.012 uA | extracted | ff |
| DC error after calibration, typical | <= 1 %FS | 0.77 %FS at -0.5 FS | extracted | tt, three inputs |
| DC error after calibration | <= 2 %FS | 0.80 %FS at ff, -0.5 FS | extracted | four corners, three inputs |
| Model against transistors, stage-1 ones density | <= 2 %FS | 0 %FS | model against extracted layout | four corners, three inputs |
| Stage-1 capacitor ratio over mismatch, sigma/mean | <= 0.33 % | 0.017 % | extracted | tt, 30 samples |
| Calibration length | <= 8192 clocks | 8192 clocks | RTL | four corners |
| SNDR at -6 dBFS after calibration | >= 60 dB | 71.33 dB at ss_cold | model | four corners, loop-input sweep, ten seeds |
| SNDR at -6 dBFS after calibration, stretch | >= 64 dB | 71.33 dB at ss_cold | model | four corners, loop-input sweep, ten seeds |
| Lift by the correction at ss, stretch | >= 4 dB | 2.90 dB, missed | model | ss, worst of ten seeds |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | RTL in Icarus | no corner |
| Flow: route violations, setup and hold slack | 0, >= 0 ns, >= 0 ns | 0, 36.09 ns, 0.11 ns | OpenROAD, slow and fast Liberty with a 5 % derate | no corner |

The DC error of each modulator run is the largest of three: stage 1 against the input, stage 2
against -E1, and the output dout, Yc less the offset estimate, with the k and the offset that the
calibration on the model finds at that corner, each with the window's quantization residue
removed through the integrators' end states.

Rows of the project's own, with the narrowest margins:

| Row | Limit | Worst figure | Runs |
|---|---|---|---|
| Offset left after wake-up, zero input (model) | +-1 mV | -0.36 mV at ss_cold | four corners, loop-input sweep, ten seeds |
| Share of calibrations with abs(k - mu) within max(0.25 mu, 8e-4) (model) | >= 0.9 | 1 | four corners |
| Transistors' CAL input against C0 of the offset estimate | +-5e-4 FS | 3.9e-4 FS at ss_cold, +0.5 FS | tt, ss_cold, ff, +-0.5 FS |
| Leak fitted to the transistors' v1 against the model's | +-25 % | -11.5 % at ss, -0.5 FS | four corners, three inputs |
| Step-fit leak of the stage-1 deck against the model's | +-10 % | -7.5 % at ss_cold | four corners |
| g a1 fitted to the transistors' v1 against the model's | +-1 % | +0.06 % at ss, 0 FS | four corners, three inputs |
| Largest v1 and v2 during calibration (model) | <= 0.75 FS, 0.7 FS | 0.720 FS, 0.598 FS at ss_cold | four corners |
| Flip-flop misses in the modulator runs | 0 | 0 | four corners, three inputs |
| Stage-1 gain at ff, 1.7 V, 105 C | >= 42 dB | 43.75 dB | ff at 1.7 V |
| Output common modes at ff, 1.9 V, -40 C, stage 1 and stage 2 | +-25 mV | +13.0 mV, +16.5 mV | ff at -40 C |
| Stage-1 output common mode while integrating | +-25 mV | -19.3 mV at ss | four corners |
| CMFB refresh, error ratio each clock after a charge step on CMC | 0.4 to 0.6 | 0.452 to 0.485 | four corners, both stages |
| Currents into VCM, VCMI, VREFP, VREFN in power-down, RST high | +-0.1 uA | 0.0002 uA at ff | four corners |
| Current into IBIAS and its level in power-down | 9.5 to 10.5 uA, <= 1 V | 10.12 uA, 0.83 V | four corners |
| Comparator decision time for 1 mV | <= 5 ns | 2.81 ns at ss | four corners, three input common modes |
| Comparator dither, each sign | 0.16 to 0.24 FS | 0.177 FS at ff | four corners |
| Comparator kickback onto v1 at the strobe | <= 0.085 FS | 7.6e-5 FS at ss_cold | four corners |
| Clock skew of a phase and its complement | <= 0.5 ns | 0.35 ns at ss_cold | four corners |
| Stage-1 gain over mismatch, ff | >= 42 dB | 43.53 dB | ff, 30 samples |
| Stage-1 gain over mismatch, ss | >= 42 dB | 41.52 dB, 4 of 30 below | ss, 30 samples, missed |
| Stage-1 OTA input offset, mean and 3 sigma | <= 3 mV | 19.8 mV (sigma 6.30 mV) | ff, 30 samples, missed |
| Early phase ahead of its phase, ff at -40 C | >= 1 ns | 1.051 ns | ff, -40 C |

Every figure of these two tables comes from the extracted cells, except those marked model.
The missed offset row, the gain over mismatch at ss and the lift stretch row are in
signoff/pending with their reasons. The cases at the crossings of the ranges are met and held
by rows (doc/crossings.rst). The wake-up takes the OTA's offset out of the output: over offsets
to 3 sigma and beyond, at most 0.36 mV is left after the calibration. doc/calibration.rst gives
the calibration figures at every corner, and doc/model.rst the model's parameters.

The CI run (`.ci/run`) of commit 707d4cc on a clean clone took 41.7 minutes (2501 s, 247
minutes of CPU) on 8 cores, over the 30 minutes aimed at (signoff/pending): 27.3 minutes for the
benches of signoff/gleak.toml, 12.4 for its five planted faults, and the tests and the five
analog configurations in the rest. That of commit b008dd2 took 45.2 minutes (2710 s, 263
minutes of CPU), 28.9 for the benches and 14.0 for the faults. The CI run of commit 94a22c7, before the comparators, the
clock generator and gleak_integ2 were drawn, took 30.9 minutes. The twelve modulator runs take
473 to 593 s each and set the time. At tt and 0 FS the run takes 98,422 timepoints against 95,934 before,
with 7 % fewer iterations, and spends 342 s in matrix loads against 248 s, for the extracted
capacitors of the three newly drawn cells. The kickback bench adds four runs. The cal bench takes about 9.5 minutes a corner, 410 to 430 calibrations and 60 to 62
tone runs. Machines of this kind differ by up to three times in speed: the CI run of 8c4b5dc
took 61 minutes on a slower one.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help`). Six configurations are signed off:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/gleak.toml | models | every bench of the whole modulator at the tt, ss, ss_cold and ff corners, with the drawn cells extracted, and the planted circuit faults |
| signoff/gleak_integ1.toml | analog | DRC, LVS and extraction of gleak_integ1 (with the gleak_bias that its bench uses), the stage-1 settling row at four corners, and a planted layout fault |
| signoff/gleak_integ2.toml | analog | the same for gleak_integ2, with its phase-margin row and a planted layout fault |
| signoff/gleak_comp.toml | analog | the same for gleak_comp, with its decision-time row |
| signoff/gleak_clkgen.toml | analog | the same for gleak_clkgen, with its smallest non-overlap gap |
| signoff/gleak_bias.toml | analog | the same for gleak_bias, with its wake-up row into copies of the gates it drives |

The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which also lists every part of
the specification that is not built yet.

## Quick start

On a design machine of this kind (Debian, with the SKY130 PDK under `PDK_ROOT`, the EDA tools
listed below and `signoff` on the path), from a fresh clone:

```sh
make test    # tests of the measurement scripts
make typ     # the whole modulator on transistors at tt, three DC inputs
```

Each first runs `make packages`, which installs the Debian packages that the make targets use
(through sudo when not run as root), and `make typ` then netlists the schematics and draws the
five leaf cells into build/. `make typ` prints each row it judges, and
its run folders are in build/signoff. In a fresh clone of commit b2dc0df with an empty HOME,
`make test` took 17 s and `make typ` 525 s, on a machine of this kind busy with a sign-off run.

## Commands

| Command | What it does |
|---|---|
| `make packages` | installs the missing Debian packages that the make targets use, which every target and `.ci/run` call first |
| `make test` | tests of the measurement scripts (the test command) |
| `make logic` | the logic bench of the calibration engine around the model, in Icarus (doc/logic.rst) |
| `make netlists` | netlists the xschem leaf cells into build/xschem |
| `make typ` | the whole modulator on transistors at tt, DC inputs of -0.5, 0 and +0.5 FS |
| `make corners CORNER=ss` | the same at one corner, with the gain, settling, stability and wake-up benches without mismatch |
| `make layout` | draws the five leaf cells into build/layout with Magic |
| `make core` | draws them and runs `signoff run` on each analog configuration, one cell signed off alone in each (doc/layout.rst) |
| `make layout-plot` | redraws doc/gleak_*_layout.png from the drawn GDS |
| `make model CORNER=ss` | the model's parameters from block runs at one corner, printed with their sources (doc/model.rst) |
| `make record` | after a `signoff run signoff/gleak.toml` in this tree, copies its spec table into doc/record, with the commit whose files made it (`RUN=` and `COMMIT=` name another run folder and its commit) |
| `make datasheet` | builds doc/datasheet.rst from doc/record, the pending list and the port tables |
| `make cal CORNER=ss` | the calibration on the model with gleak_digital over a sweep of the loop input during CAL and ten seeds a case, the offset left after wake-up, and the -6 dBFS tone with and without the correction, parameters and the OTA's offset spread from block runs at one corner (doc/calibration.rst) |
| `make flow` | the stock OpenROAD flow of gleak_digital on sky130hd, with its violation and slack figures (doc/flow.rst) |
| `make plots` | the cal bench at ss, then the k trace and the tone at twelve levels on its parameters, drawn into doc/plots with gnuplot; the -6 dBFS point must equal the bench's own figure |
| `make crossings` | the block benches at the crossings of the ranges (doc/crossings.rst), outside CI |
| `make pictures` | redraws doc/gleak_integ1_schematic.png, with rsvg-convert and ImageMagick, which it installs through `make packages` |
| `signoff sim signoff/gleak.toml BENCH --corner tt` | one bench at one corner |
| `.ci/run` | what CI runs on a clean clone |

The tools are xschem, ngspice, Magic, Tcl 8.6 with tcllib, GNU make, Icarus Verilog 13, Yosys
and OpenROAD with the stock flow under `FLOW_HOME`, and gnuplot, with the SKY130 PDK under
`PDK_ROOT`, and KLayout's Python module for the layout plot.

## Folders

| Folder | Contents |
|---|---|
| xschem | leaf-cell schematics |
| spice | gleak_mod |
| benches | ngspice decks, the command benches and their Tcl measurement scripts |
| model | the real-number model, the script that makes its parameters from block runs, and its deck templates |
| rtl | gleak_digital, the calibration engine |
| tb | Icarus testbenches around the model: the logic bench, the reset test, the DC and calibration benches |
| flow | the OpenROAD flow configuration, constraints and run script of gleak_digital |
| layout | the Magic scripts that draw the five leaf cells, their shared procs (draw.tcl) and the plot script |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | tests of the measurement scripts, hand-written records in tests/cases, planted faults in tests/faults |
| doc | design review record, design notes, the datasheet and the sign-off record it is built from |
