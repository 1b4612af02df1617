CONFIG := signoff/anobiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/cal_sar.vvp
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all logic tables calibrate test signoff check clean gds layout-plot

all: logic

logic: $(LOGIC)

$(LOGIC): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $^

# core layout from the block netlists
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/core.gds

build/gds/core.gds: layout/core.tcl blocks/core.sp blocks/ftfn.sp blocks/ota.sp
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/gds/core.log 2>&1 || (tail -20 build/gds/core.log; false)
	test -s $@

layout-plot: build/gds/core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/core.gds doc/core_layout.png

# gm/ID tables are committed; this remakes them from the kit
tables:
	$(PYTHON) tables/make_gmid.py

# whole circuit calibrating at tt: held code, f0 and calibration time
calibrate: logic gds
	signoff sim $(CONFIG) cal --corner tt

test: logic
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole and side by side; a FAIL or ERROR fails make
signoff: logic gds
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# RECORDED RUNS
# The record targets write a CSV and a summary into records/, failures included, and fail on any failure.
RECORD_JOBS ?= 3
MISMATCH_FLAGS ?=
TEMPERATURE_FLAGS ?=
PLOTS ?= calibration,response,codes,noise
CROSSINGS_FLAGS ?=

.PHONY: temperature mismatch crossings datasheet

temperature: logic gds
	$(PYTHON) records/temperature.py --jobs $(RECORD_JOBS) $(TEMPERATURE_FLAGS)

mismatch:
	$(PYTHON) records/mismatch.py --jobs $(RECORD_JOBS) $(MISMATCH_FLAGS)

crossings: logic gds
	$(PYTHON) records/crossings.py --jobs $(RECORD_JOBS) $(CROSSINGS_FLAGS)

datasheet: logic gds
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/make_plots.py --jobs $(RECORD_JOBS) --plots $(PLOTS)
