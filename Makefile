CONFIG := signoff/anobiq.toml
LOGIC := build/logic/cal_sar.vvp
PYTHON ?= python3

.PHONY: all logic tables calibrate test signoff check clean

all: logic

logic: $(LOGIC)

$(LOGIC): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $^

# gm/ID tables are committed; this remakes them from the kit
tables:
	$(PYTHON) tables/make_gmid.py

# whole circuit calibrating at tt: held code, f0 and calibration time
calibrate: logic
	signoff sim $(CONFIG) cal --corner tt

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
