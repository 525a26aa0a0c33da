# Pulse source IP

PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
CORNER ?= typical
BENCH ?= carrier
CONFIG := signoff/illsrr.toml
comma := ,

.PHONY: all venv rtl osdi layout merged test check bench block calibrate logic crossings flow main \
	model-runs model-records plot-runs plots compare signoff clean

all: rtl osdi layout

# Python environment with the packages the project imports
venv: .venv/bin/python
.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# logic for co-simulation
rtl: build/rtl/cal_fsm.vvp
build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# bench step limiter
osdi: build/osdi/step_limit.osdi
build/osdi/step_limit.osdi: benches/step_limit.va
	mkdir -p build/osdi
	openvaf $< -o $@

# drawn cells, each from its own KLayout script with the kit's PCells
LAYOUTS += build/layout/attenuator.gds
LAYOUTS += build/layout/oscillator.gds
layout: $(LAYOUTS)

# The kit's PCells load only with its klayout folder on the path and an empty home folder.
build/layout/%.gds: layout/%.py
	mkdir -p build/layout build/klayout_home
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout_home \
	    klayout -zz -r $<

# drawn cells as signoff extracts them, each group of parallel MOS fingers merged into one device
MERGED := $(patsubst build/layout/%.gds,build/merged/%.spice,$(LAYOUTS))
merged: $(MERGED)
build/merged/%.spice: build/layout/%.gds illsrr/merge.py | venv
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m illsrr.merge build/extracted/$*.spice $@

test: venv rtl
	$(PYTHON) -m pytest -q tests

# one signoff bench at one corner
bench: venv rtl osdi merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner, outside signoff
block: venv
	$(PYTHON) -m illsrr.ngspice benches/blocks/$(BLOCK).sp --corner $(CORNER)

# calibration and every code alone, outside signoff
calibrate: venv rtl
	$(PYTHON) -m illsrr.calibrate $(CORNER)

# the logic against its reference model, and the reset test, in Icarus
logic: venv
	$(PYTHON) -m illsrr.logic

# every block bench and the carrier bench at the range crossings, outside signoff
crossings: venv merged
	$(PYTHON) -m illsrr.crossings

# calibration logic through the stock OpenROAD flow, timed at the slow and fast corners
flow: venv
	$(PYTHON) -m illsrr.flow

# the whole circuit calibrating itself at typical, each code alone, and the plot
main: venv rtl osdi merged
	signoff sim $(CONFIG) calibrate --corner typical --samples 0 -j 1
	$(PYTHON) -m illsrr.plot build/signoff/illsrr.sim.calibrate/spec/calibrate/typical/logic/calibrate.raw \
	    doc/calibration.png "oscillator and attenuator extracted"

# the model bench at every corner, then the model's long records and plots from those runs
model-runs: venv osdi merged
	signoff sim $(CONFIG) model -j 2

model-records: venv
	$(PYTHON) -m illsrr.model_records

# runs behind the datasheet plots, each bench at every corner in its own folder
# The calibrate command runs two ngspice workers of its own, so its corners run one at a time and
# without the mismatch samples, which signoff would otherwise start side by side.
PLOT_CORNERS := typical,slow_cold,fast_hot
plot-runs: venv rtl osdi merged
	signoff sim $(CONFIG) carrier --corner $(PLOT_CORNERS) -j 2 --out build/plots/carrier
	$(PYTHON) -m illsrr.datasheet stamp build/plots/carrier
	signoff sim $(CONFIG) calibrate --corner $(PLOT_CORNERS) --samples 0 -j 1 --out build/plots/calibrate
	$(PYTHON) -m illsrr.datasheet stamp build/plots/calibrate
	$(PYTHON) -m illsrr.width_sweep $(subst $(comma), ,$(PLOT_CORNERS))

# datasheet plots from the runs above
plots: venv
	$(PYTHON) -m illsrr.datasheet carrier build/plots/carrier doc/carrier_pulse.png
	$(PYTHON) -m illsrr.datasheet startup build/plots/calibrate doc/startup_codes.png
	$(PYTHON) -m illsrr.datasheet width build/plots/width doc/pulse_width.png

# the model and carrier benches with the oscillator extracted with and without its wiring resistance
COMPARE := build/compare
compare: venv rtl osdi merged
	mkdir -p $(COMPARE)
	grep -v '^parasitics' signoff/oscillator.toml > $(COMPARE)/oscillator.toml
	signoff extract $(COMPARE)/oscillator.toml oscillator
	$(PYTHON) -m illsrr.merge build/extracted/oscillator.spice $(COMPARE)/oscillator.spice
	signoff extract signoff/oscillator.toml oscillator
	sed '/name = "oscillator"/,/^$$/{s#build/merged/{cell}.spice#$(COMPARE)/oscillator.spice#;/^parasitics/d}' \
	    signoff/illsrr.toml > $(COMPARE)/illsrr.toml
	for bench in model carrier; do \
	    signoff sim $(COMPARE)/illsrr.toml $$bench --corner $(PLOT_CORNERS) -j 2 --out $(COMPARE)/c/$$bench; \
	    signoff sim $(CONFIG) $$bench --corner $(PLOT_CORNERS) -j 2 --out $(COMPARE)/rc/$$bench; \
	done

# every configuration side by side, each log printed whole when all have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: venv rtl osdi layout merged
	@mkdir -p build/logs; rm -f build/logs/*.status; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "started signoff run $$config"; \
	    (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; done; exit $$status

# the tests and every signoff configuration
check: venv rtl osdi layout merged
	@status=0; $(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

clean:
	rm -rf build
