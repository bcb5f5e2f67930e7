PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/rakiq.sim.functions/spec/functions/tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup functions plots test check signoff pending clean layout layout_plot devices crossings datasheet

all: functions plots

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

functions: setup
	signoff sim signoff/rakiq.toml functions --corner tt

plots: setup
	$(PYTHON) -m rakiq_meas.plot $(RUN) doc/functions.png

test: check signoff pending

check: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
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

# datasheet runs, outside CI: about 17 minutes with two simulations at a time. each run's cpu time goes to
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

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
