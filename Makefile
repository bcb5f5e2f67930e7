PYTHON ?= python3
space := $(subst ,, )
comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/rakiq.sim.functions/spec/functions/tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup functions plots test check signoff pending clean layout layout_plot devices crossings counter flow \
	edges model rtl cells grid range_crossings testmode_clock testmode_offset model_records model_spectrum q_budget datasheet \
	matching function_distortion

all: functions plots

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

functions: setup
	signoff sim signoff/rakiq.toml functions --corner tt --samples 0

plots: setup
	$(PYTHON) -m rakiq_meas.plot $(RUN) doc/functions.png

test: check signoff pending

check: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model rtl cells
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# magic goes on after a script error, so the gds is removed first and must come back
layout:
	mkdir -p build/layout
	rm -f build/layout/rakiq_ccfta.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rakiq_ccfta.tcl > build/layout/magic.log 2>&1 </dev/null
	@test -s build/layout/rakiq_ccfta.gds || { grep -i error build/layout/magic.log; exit 1; }

layout_plot: layout
	$(KLAYOUT_PYTHON) layout/png.py build/layout/rakiq_ccfta.gds doc/layout.png

# design records that gate nothing: the device table of doc/devices.md and the crossings of doc/crossings.md
devices: setup layout
	for corner in tt ss_cold ff_hot; do signoff sim signoff/rakiq.toml devices --corner $$corner || exit 1; done

CROSSINGS := ff_hot_low_supply ss_cold_cap_low ff_hot_cap_high
crossings: setup layout
	for corner in $(CROSSINGS); do for bench in functions bandpass testmode core follower powerup; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner.$$bench || exit 1; \
	done; done

# the functions, the test mode at codes 1, 10 and 31 and z's room past vz at codes 1 and 31 at each end of supply and
# temperature with tt, ss and ff transistors (doc/crossings.md)
GRID := $(foreach process,tt ss ff,$(foreach supply,1v62 1v98,$(foreach temp,0c 70c,$(process)_$(supply)_$(temp))))
grid: setup layout
	signoff sim -j $(shell nproc) benches/crossings.toml functions testmode testmode_code1 testmode_code31 \
	  testmode_room_code1 testmode_room_code31 \
	  --corner $(subst $(space),$(comma),$(GRID)) --out build/grid

# the band-pass dynamic range at every crossing of doc/crossings.md, about 80 CPU minutes
RANGE_CROSSINGS := $(GRID) ss_cold_cap_low ff_hot_cap_high ff_1v98_0c_cap_high fs_1v98_70c
range_crossings: setup layout
	signoff sim -j $(shell nproc) benches/crossings.toml dynamic_range \
	  --corner $(subst $(space),$(comma),$(RANGE_CROSSINGS)) --out build/range_crossings

# counter testbench in Icarus, and the stock OpenROAD flow of the counter in build/flow
counter:
	sh benches/counter/run.sh

# the counter as ngspice's d_cosim loads it in the testmode benches
rtl: build/rtl/rakiq_counter.vvp

build/rtl/rakiq_counter.vvp: rtl/rakiq_counter.sv benches/counter/rakiq_counter_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s rakiq_counter_cosim -o $@ rtl/rakiq_counter.sv benches/counter/rakiq_counter_cosim.sv

# the kit's cells that the clock_gate bench runs, cut from the kit's library at build time
GATE_CELLS := and2_1|dlxtn_1|clkbuf_4|clkdlybuf4s15_1
cells: build/cells/clock_gate_cells.spice

build/cells/clock_gate_cells.spice: $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
	mkdir -p build/cells
	awk '/^\.subckt sky130_fd_sc_hd__($(GATE_CELLS)) /,/^\.ends/' $< > $@
	test $$(grep -c '^\.subckt' $@) -eq 4

# the testmode bench with a real-edged clock, once at tt: over half an hour of CPU, so outside CI
testmode_clock: setup layout rtl
	signoff sim -j 1 signoff/rakiq.toml testmode_clock --corner tt --samples 0 --out build/testmode_clock

# the test mode's offset from band-pass f0 with 10 mismatch samples, at code 10 at the extreme corners and at code
# 31 at ss_cold where its nominal offset is largest, about 60 CPU minutes, for the datasheet's trim steps
testmode_offset: setup layout
	for corner in ss_cold ff_hot; do \
	  signoff sim -j 2 signoff/rakiq.toml testmode_samples --corner $$corner --out build/testmode_offset/$$corner || exit 1; \
	done
	signoff sim -j 2 signoff/rakiq.toml testmode_code31 --corner ss_cold --samples 10 --out build/testmode_offset/code31_ss_cold

flow:
	sh flow/run.sh

# comparator rises of the testmode_counter bench at tt, for the counter's recorded case
EDGES_RUN := build/counter/testmode_tt
edges: setup layout rtl
	signoff sim -j 1 signoff/rakiq.toml testmode_counter --corner tt --samples 0 --out $(EDGES_RUN)
	$(PYTHON) -m rakiq_meas.edges $(EDGES_RUN)/spec/testmode_counter/tt tests/cases/counter/comp_edges.txt \
	  --source "the testmode_counter bench at tt with the extracted core (make edges)"

# the Verilog-A model, which the model bench loads
model: build/model/rakiq.osdi

build/model/rakiq.osdi: model/rakiq.va
	mkdir -p build/model
	openvaf model/rakiq.va -o $@

# records from the model that CI does not run (doc/model.md): each corner's model bench gives the card that the
# records run on
MODEL_CORNERS := tt ss_cold ff_hot
model_records: setup layout model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/rakiq.toml model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	  $(PYTHON) -m rakiq_meas.records linearity build/model/$$corner/spec/model/$$corner build/model/records/$$corner \
	    || exit 1; \
	done

model_spectrum: setup layout model
	signoff sim signoff/rakiq.toml model --corner tt --samples 0 --out build/model/tt
	$(PYTHON) -m rakiq_meas.records spectrum build/model/tt/spec/model/tt build/model/spectrum/tt doc/model_spectrum.png

# Q budget term by term (doc/q_budget.md): the model bench at three corners, the bandpass bench's 30 samples at tt,
# then the tables in build/qbudget/tables.md
QBUDGET := build/qbudget
q_budget: setup layout model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim -j 1 signoff/rakiq.toml model --corner $$corner --samples 0 --out $(QBUDGET)/$$corner || exit 1; \
	done
	signoff sim -j 2 signoff/rakiq.toml bandpass --corner tt --out $(QBUDGET)/bandpass_tt
	$(PYTHON) -m rakiq_meas.q_budget $(QBUDGET) $(QBUDGET)/bandpass_tt $(QBUDGET)/tables.md

# datasheet runs, outside CI: about 65 CPU minutes, two simulations at a time. each run's cpu time goes to
# build/datasheet/cpu, beside the run folders, because signoff empties its own folder first
DATASHEET := build/datasheet
DATASHEET_RUNS := testmode.tt testmode.ss_cold testmode.ff_hot powerup.tt powerup.ss_cold powerup.ff_hot \
  testmode_quiet.tt distortion.tt tuning.tt tuning.ss_cold tuning.ff_hot output.tt output.ss_cold output.ff_hot \
  compliance.tt compliance.ss_cold compliance.ff_hot power_modes.tt temperature.tt noise.tt input_impedance.tt \
  supply.tt
TIMED = /usr/bin/time -o $(DATASHEET)/cpu/$(notdir $@).txt -f "%U %S %e"

datasheet: setup layout
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)/cpu
	$(MAKE) -j2 $(DATASHEET_RUNS:%=$(DATASHEET)/%)
	$(PYTHON) -m rakiq_meas.datasheet $(DATASHEET) doc > $(DATASHEET)/tables.md
	@echo "tables in $(DATASHEET)/tables.md"

# the temperature row is missed (signoff/pending) and signoff sim then exits 1, so this run counts when its
# figure reached values.csv, which a void run never does
$(DATASHEET)/temperature.%:
	$(TIMED) signoff sim -j 1 signoff/rakiq.toml temperature --corner $* --out $@ \
	  || grep -Eq "^f0_temperature_drift,$*,-?[0-9]" $@/spec/values.csv

$(DATASHEET)/supply.%:
	$(TIMED) signoff sim -j 1 signoff/rakiq.toml bandpass --corner $* --samples 0 --at vdd=1.62,1.8,1.98 --out $@

$(DATASHEET)/%:
	$(TIMED) signoff sim -j 1 signoff/rakiq.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 --out $@

# copy gain errors and input offset under mismatch, 30 samples at tt (doc/matching.md)
MATCHING := build/matching
matching: setup layout
	signoff sim -j 2 signoff/rakiq.toml matching --corner tt --samples 30 --out $(MATCHING)
	$(PYTHON) -m rakiq_meas.matching $(MATCHING)/spec/matching tt 30

# the 1%-THD input of every function at the three corners, about ten minutes a corner
DISTORTION := build/function_distortion
function_distortion: setup layout
	rm -rf $(DISTORTION)
	$(MAKE) -j3 $(MODEL_CORNERS:%=$(DISTORTION)/%)
	$(PYTHON) -m rakiq_meas.datasheet function_distortion $(DISTORTION) > $(DISTORTION)/table.md && cat $(DISTORTION)/table.md

$(DISTORTION)/%:
	signoff sim -j 1 signoff/rakiq.toml function_distortion --corner $* --samples 0 --out $@

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
