# Powvane design targets

PYTHON ?= python3
CONFIG := signoff/powvane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := vref tc line settle loop
CORNERS := tt slow_cold fast_hot
RSEL ?= 0
SEEDS ?= 40
JOBS ?= 8

.PHONY: netlist tables typ corners mc test pytest signoff layout model datasheet clean

# core netlist from its sizes
netlist:
	$(PYTHON) spice/pv_core.py

# gm/ID tables at tt and 27 C
tables:
	$(PYTHON) -m powvane.tables --out build/tables

# whole reference at typical, one range, from a 10 us ramp
typ:
	signoff sim $(CONFIG) settle --corner tt --at rsel=$(RSEL) --at ramp_us=10
	signoff sim $(CONFIG) vref --corner tt --samples 0

# every bench at every corner, without mismatch
corners:
	for corner in $(CORNERS); do \
		signoff sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner $$corner --samples 0 || exit 1; \
	done

# mismatch of the output at typical
mc:
	signoff sim -j $(JOBS) $(CONFIG) vref --corner tt --samples $(SEEDS)

# unit tests, then sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout:
	@echo "make layout: the drawn core is not built yet (see signoff/pending)"; exit 1

model:
	@echo "make model: the Verilog-A model is not built yet (see signoff/pending)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
