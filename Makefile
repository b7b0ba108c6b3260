PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gleak_integ1 gleak_integ2 gleak_comp gleak_clkgen gleak_bias
CONFIG := signoff/gleak.toml
CORNER ?= tt

SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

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
