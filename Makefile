# golden-column build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gc_pixel gc_sink gc_ota gc_pgacap gc_sh gc_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist rtl test signoff clean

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
