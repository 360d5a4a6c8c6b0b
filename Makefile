# golden-column build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gc_pixel gc_sink gc_ota gc_pgacap gc_sh gc_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := gc_pixel gc_sink gc_ota gc_pgacap gc_sh

.PHONY: all netlist rtl layout layout-plot sim check test plots pixel-dc figures sensor headroom self-reset crossings adc-load clean

all: netlist rtl

netlist: $(NETLISTS) build/netlist/gc_core.spice

# netlist one leaf with the kit's xschemrc
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# draw each cell with its Magic script; gc_core places the drawn leaves
layout: $(patsubst %,build/gds/%.gds,$(DRAWN) gc_core)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds && rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $@

build/gds/gc_core.gds: $(patsubst %,build/gds/%.gds,$(DRAWN))
build/gds/gc_sh.gds build/gds/gc_sink.gds build/gds/gc_ota.gds build/gds/gc_pgacap.gds: layout/procs.tcl

# gc_core's netlist for LVS: the drawn leaves, then the joined core
build/netlist/gc_core.spice: spice/gc_core.spice $(patsubst %,build/netlist/%.spice,$(DRAWN))
	cat $(patsubst %,build/netlist/%.spice,$(DRAWN)) spice/gc_core.spice > $@

# picture of the drawn core for the documents
layout-plot: build/gds/gc_core.gds
	$(PYTHON_EXE) scripts/layout_plot.py build/gds/gc_core.gds doc/gc_core.png

# compile the sequencer for d_cosim
rtl: build/rtl/gc_ctrl.vvp

build/rtl/gc_ctrl.vvp: rtl/gc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s gc_ctrl -o $@ $<

clean:
	rm -rf build

# main job: the whole circuit through the chain bench at typical, gain 4
sim: netlist rtl layout
	signoff sim signoff/golden_column.toml chain --corner tt --at gain=4

# every sign-off configuration in signoff/, leaving out the files they include
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

# install the Python packages that the measurements, the model and the tests
# import, then run the tests
check:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	$(MAKE) test

# tests: the measurement and model tests, every configuration's sign-off, then
# what stays open. The configurations run side by side, because the drawn
# cells' short runs fit beside the whole circuit's; each one's output is
# printed whole as it ends.
test: netlist rtl layout
	python3 -m pytest -q tests
	@mkdir -p build/logs
	@status=0; jobs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== started signoff run $$config"; \
	  signoff run $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$config"; \
	done; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; config=$${job#*:}; \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# model plots for the datasheet, from the model bench at every corner
plots: netlist rtl layout
	signoff sim -j 1 signoff/golden_column.toml model
	python3 -m model.plots build/signoff/golden_column.sim.model/spec/model doc

# pixel DC transfer at each corner's own supply, for the plots and the sensor
# figures; one run a corner, since --at would give every corner one supply
CORNER_SUPPLIES := tt:1.8 ss_cold:1.6 ff_hot:2.0
PIXEL_DC_RUNS := $(foreach entry,$(CORNER_SUPPLIES),build/signoff/pixel_dc.$(word 1,$(subst :, ,$(entry)))/spec/pixel_dc/$(subst :,_vdd_,$(entry)))
pixel-dc: netlist rtl layout
	for entry in $(CORNER_SUPPLIES); do corner=$${entry%%:*}; \
	  signoff sim --out build/signoff/pixel_dc.$$corner signoff/golden_column.toml pixel_dc \
	    --corner $$corner --samples 0 --at vdd=$${entry#*:} || exit 1; \
	done

# datasheet figures, each from its own runs under build/signoff/figures.*
figures: pixel-dc
	python3 -m golden_column.plots pixel_dc $(PIXEL_DC_RUNS) -o doc/pixel_dc.png
	signoff sim -j 2 signoff/golden_column.toml noise --corner tt,ss_cold,ff_hot --at temp=105 --out build/signoff/figures.noise
	python3 -m golden_column.plots noise $(foreach corner,tt ss_cold ff_hot,build/signoff/figures.noise/spec/noise/$(corner)_temp_105.0) \
	  -o doc/noise_terms.png
	signoff sim signoff/golden_column.toml wakeup --corner ss_cold --out build/signoff/figures.wakeup
	python3 -m golden_column.plots wakeup build/signoff/figures.wakeup/spec/wakeup/ss_cold -o doc/wakeup.png
	signoff sim signoff/golden_column.toml chain --corner tt --at gain=4 --out build/signoff/figures.chain
	python3 -m golden_column.plots timing build/signoff/figures.chain/spec/chain/tt_gain_4.0 -o doc/timing.png

# largest column ADC input that the main function allows: the chain at gain 8,
# the slowest settling, with 8 pF and 16 pF on VOUT at every row's crossing
adc-load: netlist rtl layout
	signoff sim -j 4 --out build/signoff/adc_load signoff/golden_column.toml chain \
	  --corner ss_cold,ff_hot --at gain=8 --at adc_units=16,32

# device thresholds for the design notes' headroom table
headroom:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/golden_column.toml vt --corner $$corner; done

# self-biased pixel, FD on the amplifier output, for the design notes
self-reset: netlist layout
	for corner in tt ss_cold ff_hot; do signoff sim signoff/golden_column.toml self_reset --corner $$corner || exit 1; done

# the crossings of the specification's ranges, once outside CI, for the design notes
CROSSINGS := ss_cold_high_supply ff_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
crossings: netlist rtl layout
	for corner in $(CROSSINGS); do \
	  for bench in noise pixel_dc stability startup pd_current wakeup; do \
	    signoff sim tb/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	  signoff sim tb/crossings.toml chain --corner $$corner --at gain=2,4,8 || exit 1; \
	done
	signoff sim tb/crossings.toml pixel_dc --corner ff_hot_low_supply --samples 50

# sensor figures and photodiode window for the datasheet: each corner at its own
# temperature, on the extracted core, with the read noise at gains 4 and 8, then
# the window at the crossings
SENSOR_CORNERS := tt:27 ss_cold:-40 ff_hot:105
sensor: pixel-dc
	@set -e; args=""; gain8=""; set -- $(PIXEL_DC_RUNS); for entry in $(SENSOR_CORNERS); do \
	  corner=$${entry%%:*}; temp=$${entry#*:}; out=build/signoff/sensor.$$corner; \
	  echo "== sensor figures at $$corner"; \
	  signoff sim -j 1 --out $$out.core signoff/gc_core.toml sensor --corner $$corner; \
	  signoff sim -j 1 --out $$out.noise signoff/golden_column.toml noise --corner $$corner --at temp=$$temp; \
	  signoff sim -j 1 --out $$out.noise8 signoff/golden_column.toml noise --corner $$corner --at temp=$$temp --at gain=8; \
	  args="$$args --corner $$corner $$out.core/spec/sensor/$$corner"; \
	  args="$$args $$out.noise/spec/noise/$${corner}_temp_$$temp.0 $$1"; shift; \
	  gain8="$$gain8 --gain8 $$corner $$out.noise8/spec/noise/$${corner}_gain_8.0_temp_$$temp.0"; \
	done; \
	for corner in $(CROSSINGS); do \
	  echo "== photodiode window at $$corner"; \
	  signoff sim -j 1 --out build/signoff/sensor.$$corner tb/crossings.toml sensor pixel_dc --corner $$corner; \
	  args="$$args --window $$corner build/signoff/sensor.$$corner/spec/sensor/$$corner"; \
	  args="$$args build/signoff/sensor.$$corner/spec/pixel_dc/$$corner"; \
	done; \
	python3 -m golden_column.sensor $$args $$gain8 --out doc/sensor.rst
