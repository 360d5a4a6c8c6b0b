# golden-column build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gc_pixel gc_sink gc_ota gc_pgacap gc_sh gc_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl sim test plots headroom clean

all: netlist rtl

netlist: $(NETLISTS)

# netlist one leaf with the kit's xschemrc
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# compile the sequencer for d_cosim
rtl: build/rtl/gc_ctrl.vvp

build/rtl/gc_ctrl.vvp: rtl/gc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s gc_ctrl -o $@ $<

clean:
	rm -rf build

# main job: the whole circuit through the chain bench at typical, gain 4
sim: netlist rtl
	signoff sim signoff/golden_column.toml chain --corner tt --at gain=4

# tests: the measurement and model tests, the whole sign-off, then what stays open
test: netlist rtl
	python3 -m pytest -q tests
	signoff run signoff/golden_column.toml; status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# model plots for the datasheet, from the model bench at every corner
plots: netlist rtl
	signoff sim -j 1 signoff/golden_column.toml model
	python3 -m model.plots build/signoff/golden_column.sim.model/spec/model doc

# device thresholds for the design notes' headroom table
headroom:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/golden_column.toml vt --corner $$corner; done
