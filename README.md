# gleak

gleak is a self-calibrating 1-1 cascaded (MASH) switched-capacitor delta-sigma modulator on
SKY130. Two first-order loops with 1-bit quantizers run at 5.12 MHz with an oversampling ratio of
64, for 60 dB SNDR in a 40 kHz band. It serves the current and vibration channels of a motor-drive
chip that powers the converter down between bursts.

The stage-1 OTA is a cheap single-stage folded cascode, so first-stage quantization noise leaks
past the digital cancellation filter by about a1/A1. The leak moves with corner and temperature.
At every wake-up the converter holds its input at common mode, injects a pseudo-random dither at
the stage-1 comparator so that the first-stage error can be observed, and finds a correction
coefficient k by sign-sign LMS. The corrected output is Yc = Y + k z^-m Y2.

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

| Cell | Contents |
|---|---|
| gleak_integ1 | folded-cascode OTA with SC CMFB, Cs1 = 1 pF and Cf1 = 2 pF a side, bottom-plate switches, CAL select, reset, DAC gates |
| gleak_integ2 | the same topology at half size, Cs2 on v1, Cd21 on y1 and Cd22 on y2 |
| gleak_comp | preamp, resettable latch and output latch, dither capacitor enabled by DEN (used twice) |
| gleak_clkgen | non-overlapping two-phase clock with early phases, complements and the comparator strobe |
| gleak_bias | cascode mirrors from the 10 uA input, with power-down |
| gleak_mod | the modulator, hand-written SPICE above the leaf cells |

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

Every figure below comes from the schematic (xschem netlists with estimated wire loads), in the
`signoff run` of CI on a clean clone on 2026-12-20, at the tt, ss, ss_cold and ff corners unless
a row names fewer. The model and the calibration are not built yet. The drawn stage-1 integrator
and bias generator are judged in a configuration of their own, whose results are in the document
Layout of the stage-1 integrator and its bias generator, so no figure here comes from the model
or from an extracted layout. Since that run, the estimated wire loads of gleak_bias have left its
schematic, because its drawn cell carries real ones, so the whole-modulator configuration now
simulates that schematic with no wire load. The rows above were not rerun after that change.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| Stage-1 OTA DC gain | >= 42 dB | 42.7 dB at ff to 48.1 dB at ss_cold | four |
| Stage-1 settling to 0.1 % of 0.5 V | <= 85 ns | 35.0 ns to 45.4 ns at ss | four |
| Stage-1 phase margin | >= 60 deg | 98.7 deg at ff to 107.0 deg | four |
| Stage-2 phase margin | >= 60 deg | 94.1 deg at ff to 104.0 deg | four |
| Wake-up, bias and output common modes to 10 mV | <= 4 us | 1.64 us to 1.83 us at tt | four |
| Active supply current | <= 800 uA | 383.3 uA | tt, three inputs |
| Power-down current, clock stopped | <= 10 uA | 0.012 uA | ff |
| DC error of each stage, typical | <= 1 %FS | 0.14 to 0.19 %FS at 0 FS | tt, -0.5, 0 and +0.5 FS |
| DC error of each stage | <= 2 %FS | 0.12 to 0.25 %FS at ff, 0 FS | four, three inputs |
| Stage-1 capacitor ratio over mismatch, sigma/mean | <= 0.33 % | 0.034 % | tt, 30 samples |
| Model against transistors, ones density | <= 2 %FS | not built | |
| SNDR at -6 dBFS after calibration | >= 60 dB | not built | |
| Calibration length | <= 8192 clocks | not built | |

Rows of the project's own, from the design review:

| Row | Limit | Figure | Corners |
|---|---|---|---|
| Worst switch Ron*C at its signal level | <= 3 ns | 2.54 ns | ss_cold |
| Comparator decision time for 1 mV | <= 5 ns | 0.56 ns at ff to 1.50 ns at ss_cold | four |
| Comparator-1 dither, DITH high and low | 0.16 to 0.24 FS | 0.185 FS at ff to 0.221 FS at ss_cold, each sign | four |
| Comparator threshold with the dither off | +-0.01 FS | 0.0001 FS | four |
| Non-overlap gap | 2 to 4 ns | 2.34 ns at ff to 3.57 ns at ss | four |
| Early phase ahead of its phase | 1 to 2 ns | 1.18 ns at ff to 1.76 ns at ss | four |
| Strobe after the fall of phi1e | 1.5 to 3 ns | 1.77 ns at ff to 2.63 ns at ss | four |
| Bias outputs to 10 mV from EN | <= 1 us | 0.075 us to 0.087 us at ss | four |
| Stage-1 decisions that follow the dither with CAL high | >= 65 % | 75 % | tt |

The modulator at tt draws 383.3 uA, of which the clock generator takes 30 uA and each comparator
20 uA. Its fitted stage-1 leak at tt is 0.0025 (A1 of about 46 dB in the loop), with g a1 = 0.496.
The stage-1 OTA gain spreads over 5.4 dB across the corners, wider than the 43 to 45 dB aimed at,
which leaves the stretch row on the calibration lift at risk.

CI took 1503 s on 8 cores, most of it in the twelve modulator runs (about 11 minutes of analysis
each, 117,000 timepoints at tt).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help`). `signoff run signoff/gleak.toml` runs every bench at the tt, ss, ss_cold and
ff corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification that is not built yet.

## Commands

| Command | What it does |
|---|---|
| `make test` | tests of the measurement scripts (the test command) |
| `make netlists` | netlists the xschem leaf cells into build/xschem |
| `make typ` | the whole modulator on transistors at tt, DC inputs of -0.5, 0 and +0.5 FS |
| `make corners CORNER=ss` | the same at one corner, with the gain, settling, stability and wake-up benches |
| `make layout` | draws the stage-1 integrator and the bias generator into build/layout with Magic |
| `make core` | draws them and runs `signoff run signoff/gleak_integ1.toml` |
| `make layout-plot` | redraws doc/gleak_integ1_layout.png from the drawn GDS |
| `signoff sim signoff/gleak.toml BENCH --corner tt` | one bench at one corner |
| `.ci/run` | what CI runs on a clean clone |

`make model`, `make cal`, `make flow` and `make datasheet` exit with an error until those parts
are built.

The tools are xschem, ngspice, Magic, Tcl 8.6 and GNU make, with the SKY130 PDK under
`PDK_ROOT`, and KLayout's Python module for the layout plot.

## Folders

| Folder | Contents |
|---|---|
| xschem | leaf-cell schematics |
| spice | gleak_mod |
| benches | ngspice decks and their Tcl measurement scripts |
| layout | the Magic scripts that draw the stage-1 integrator and the bias generator, and the plot script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts, hand-written records in tests/cases, planted faults in tests/faults |
| doc | design review record and design notes |
