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

RESULTS_PLACEHOLDER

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
| `signoff sim signoff/gleak.toml BENCH --corner tt` | one bench at one corner |
| `.ci/run` | what CI runs on a clean clone |

`make model`, `make cal`, `make core`, `make flow` and `make datasheet` exit with an error until
those parts are built.

The tools are xschem, ngspice, Tcl 8.6 and GNU make, with the SKY130 PDK under `PDK_ROOT`.

## Folders

| Folder | Contents |
|---|---|
| xschem | leaf-cell schematics |
| spice | gleak_mod |
| benches | ngspice decks and their Tcl measurement scripts |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts (cases in tests/cases, fixtures in tests/fixtures) |
| doc | design review record and design notes |
