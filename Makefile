PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/rakiq.sim.functions/spec/functions/tt

.PHONY: all setup functions plots test check signoff pending clean

all: functions plots

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

functions: setup
	signoff sim signoff/rakiq.toml functions --corner tt

plots: setup
	$(PYTHON) -m rakiq_meas.plot $(RUN) doc/functions.png

test: check signoff pending

check: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
