PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gleak_integ1 gleak_integ2 gleak_comp gleak_clkgen gleak_bias
CONFIG := signoff/gleak.toml
CORNER ?= tt

SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists clean packages

all: netlists layout

# Debian packages that the make targets use; a target that needs more appends them
PACKAGES := make tcl tcl8.6 tcllib gawk gnuplot-nox
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

packages:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q '^install ok installed' || echo $$package; \
	done); \
	if [ -n "$$missing" ]; then \
	  echo "installing" $$missing; \
	  $(SUDO) apt-get update -qq && \
	  $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null; \
	fi

netlists: $(NETLISTS) build/kit/sky130_fd_sc_hd__dfxtp_1.spice

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

clean:
	rm -rf build

# kit flip-flop that loads Y1 and Y2, copied out of the library so that a bench
# does not spend 40 s loading every cell
KITLIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/kit/%.spice: $(KITLIB)
	@mkdir -p build/kit
	awk '/^\.subckt $* /{keep=1} keep{print} keep && /^\.ends/{exit}' $< > $@
	@grep -q '^\.ends' $@

# picture of the stage-1 schematic for the documentation, through rsvg-convert
# and ImageMagick; the area is the drawing's extent in schematic units
PICTURE_AREA := -4950 -2800 1900 800

.PHONY: pictures
pictures: PACKAGES += librsvg2-bin imagemagick
pictures: packages doc/gleak_integ1_schematic.png

doc/gleak_integ1_schematic.png: xschem/gleak_integ1.sch
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem build_colors; xschem print svg build/pictures/gleak_integ1.svg 3425 1800 $(PICTURE_AREA); exit' $<
	rsvg-convert -b white -w 3000 build/pictures/gleak_integ1.svg | convert - -colors 16 PNG8:$@

# tests of the measurement scripts
.PHONY: test typ corners model cal core layout layout-plot flow

test: packages
	tclsh tests/run.tcl

# whole modulator at tt, three DC inputs
typ: packages netlists layout
	signoff sim $(CONFIG) modulator --corner tt --at vin=-0.5,0,0.5

# the same at one corner, with the stability, settling and wake-up benches
CORNER_BENCHES := ota1_gain integ1_step integ1_loop integ2_loop startup

corners: packages netlists layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at vin=-0.5,0,0.5
	for bench in $(CORNER_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# model parameters from block runs at one corner, with their sources
MODEL_OUT = build/model_$(CORNER)

model: packages netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out $(MODEL_OUT)
	@cat $(MODEL_OUT)/spec/model/$(CORNER)/command.log

# calibration and the tone test on the model at one corner
CAL_OUT = build/cal_$(CORNER)

cal: packages netlists layout
	signoff sim $(CONFIG) cal --corner $(CORNER) -j 1 --out $(CAL_OUT)

# stock OpenROAD flow of the calibration engine, judged by its bench
flow: packages netlists layout
	signoff sim $(CONFIG) flow --corner tt --out build/sim_flow

# drawn cells; a generator prints every box, so its output goes to a log
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := gleak_integ1 gleak_bias gleak_clkgen

# always redrawn (3 s), so that a patched copy of a script is never judged by an older GDS
layout:
	@mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  grep -q "^$$cell: " build/layout/$$cell.log || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || exit 1; \
	done

core: packages netlists layout
	signoff run -j 2 signoff/gleak_integ1.toml

layout-plot: doc/gleak_integ1_layout.png

doc/gleak_integ1_layout.png: layout layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/gleak_integ1.gds $@

# block benches at the crossings of the ranges, outside CI
CROSSINGS := ff_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := ota1_gain integ1_step integ1_loop integ2_loop comp clkgen bias_settle

.PHONY: crossings
crossings: packages netlists layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0

# calibration engine around the model, in Icarus
.PHONY: logic
logic: packages
	tclsh tb/logic.tcl build/logic

# spec table of a sign-off run into doc/record; by default the last `signoff run signoff/gleak.toml`
# of this tree, checked against HEAD. RUN and COMMIT name another run folder and the commit whose
# files made it, which record.tcl checks against the inputs that report.json lists
RUN ?= build/signoff/gleak
COMMIT ?= HEAD

.PHONY: record datasheet plots plot-pictures cal-records

record: packages
	tclsh doc/record.tcl $(RUN) $(COMMIT) doc/record

datasheet: packages
	tclsh doc/datasheet.tcl doc/datasheet.rst

# model plots, from records that the cal bench on the model is to write into CAL_RECORDS:
#   dout_bypass.txt, dout_corrected.txt   the -6 dBFS tone at ss with and without bypass, one dout
#                                         integer a line, 2^16 lines, LSB 2^-16
#   sweep/*.txt                           the same record, corrected, at each input amplitude
#   k_trace.txt                           k on each clock of calibration at ss, one integer a line, LSB 2^-16
# PLOTS and PLOT_DATA move the pictures and their data, for a trial on other records
CAL_RECORDS ?= build/cal/ss
PLOT_DATA ?= build/plots
PLOTS ?= doc/plots
SWEEP := $(wildcard $(CAL_RECORDS)/sweep/*.txt)

# the cal bench at ss, then the sweep and k trace on its parameters
cal-records:
	$(MAKE) cal CORNER=ss
	tclsh benches/cal_records.tcl build/cal_ss/spec/cal/ss $(CAL_RECORDS)

plots: cal-records
	$(MAKE) plot-pictures

plot-pictures: packages $(PLOTS)/spectrum.png $(PLOTS)/sndr.png $(PLOTS)/k_trace.png
	tclsh doc/plots.tcl stamp $(PLOTS)/run.txt "make plots CAL_RECORDS=$(CAL_RECORDS)"

$(CAL_RECORDS)/%.txt:
	@echo "no $@: make cal-records writes it"; exit 1

$(PLOT_DATA)/spectrum_%.dat: $(CAL_RECORDS)/dout_%.txt doc/plots.tcl
	tclsh doc/plots.tcl spectrum $< $@

$(PLOT_DATA)/sndr.dat: $(SWEEP) doc/plots.tcl
	tclsh doc/plots.tcl sndr $@ $(SWEEP)

$(PLOT_DATA)/k_trace.dat: $(CAL_RECORDS)/k_trace.txt doc/plots.tcl
	tclsh doc/plots.tcl k $< $@

$(PLOTS)/spectrum.png: $(PLOT_DATA)/spectrum_bypass.dat $(PLOT_DATA)/spectrum_corrected.dat doc/plots/spectrum.gp
	@mkdir -p $(PLOTS)
	gnuplot -e "before='$(word 1,$^)'; after='$(word 2,$^)'; output='$@'" doc/plots/spectrum.gp

$(PLOTS)/sndr.png $(PLOTS)/k_trace.png: $(PLOTS)/%.png: $(PLOT_DATA)/%.dat doc/plots/%.gp
	@mkdir -p $(PLOTS)
	gnuplot -e "data='$<'; output='$@'" doc/plots/$*.gp
