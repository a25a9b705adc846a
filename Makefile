# Powvane design targets

# Run every tool from a virtual environment in build/, because Debian's own python3
# refuses pip outside one. signoff's post and command benches find it first on PATH.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PACKAGES := pytest gdstk klayout matplotlib
CONFIG := signoff/powvane.toml
CONFIGS := $(filter-out %.limits.toml %.common.toml,$(wildcard signoff/*.toml))
BENCHES := vref tc line settle loop headroom injector startup enable dip trim
CORNERS := tt slow_cold fast_hot
RSEL ?= 0
SEEDS ?= 40
JOBS ?= 8

comma := ,
space := $(subst ,, )

.PHONY: netlist gds merged lef png tables typ corners crossings crossing-trim starts steps widths trim mc test pytest signoff layout model datasheet venv clean

# virtual environment with the packages that the scripts import
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES)


# core netlist from its sizes
netlist: | $(PYTHON)
	$(PYTHON) spice/pv_core.py

# drawn blocks and the macro that places them
gds: | $(PYTHON)
	$(PYTHON) layout/pv_core.py
	$(PYTHON) layout/pv_amp.py
	$(PYTHON) layout/pv_startup.py
	$(PYTHON) layout/pv_select.py
	$(PYTHON) layout/powvane.py

# Amplifier netlist for the macro's benches, its extracted fingers merged into multi-finger devices,
# because the DC operating points of the macro fail to converge with the fingers apart
merged: gds
	signoff extract signoff/pv_amp.toml pv_amp
	$(PYTHON) -m powvane.fingers build/extracted/pv_amp.spice build/merged/pv_amp.spice

# LEF abstract of the drawn macro, written by Magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: gds
	mkdir -p build/lef
	cd build/lef && GDS=$(CURDIR)/build/gds/powvane.gds CELL=powvane LEF=$(CURDIR)/build/lef/powvane.lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > magic.log 2>&1
	test -s build/lef/powvane.lef || { cat build/lef/magic.log; echo "make lef: Magic wrote no LEF"; exit 1; }
	grep -c "^  PIN " build/lef/powvane.lef

# picture of the drawn macro for the README
png: gds
	$(PYTHON) layout/plot.py

# gm/ID tables at tt and 27 C
tables: | $(PYTHON)
	$(PYTHON) -m powvane.tables --out build/tables

# whole reference at typical, one range, from a 10 us ramp
typ: merged
	signoff sim $(CONFIG) settle --corner tt --at rsel=$(RSEL) --at ramp_us=10
	signoff sim $(CONFIG) vref --corner tt --samples 0

# every bench at every corner, without mismatch
corners: merged
	missed=0; \
	for corner in $(CORNERS); do \
		signoff sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner $$corner --samples 0 \
			--out build/corners/$$corner || missed=1; \
	done; \
	exit $$missed

# shortest benches at the crossings, outside CI
CROSSINGS := ss_hot_low ss_hot_high ff_cold_low ff_cold_high sf_cold sf_hot fs_cold fs_hot ss_bcs_cold ff_wcs_hot
crossings: merged
	mkdir -p build/crossings
	missed=0; \
	for corner in $(CROSSINGS); do \
		signoff sim -j $(JOBS) tb/crossings.toml vref tc line loop injector startup headroom enable dip trim --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || missed=1; \
		signoff sim -j $(JOBS) tb/crossings.toml settle --corner $$corner --samples 0 --at ramp_us=10,1000 --at rsel=0,1 \
			--out build/crossings/$$corner.settle >> build/crossings/$$corner.log 2>&1 || missed=1; \
		cat build/crossings/$$corner.log; \
	done; \
	if [ $$missed -ne 0 ]; then echo "make crossings: a row was missed or a run failed at some crossing, see above"; fi
	cd build/crossings && cat $(addsuffix .log,$(CROSSINGS)) > all.log
	$(PYTHON) -m powvane.crossings build/crossings/all.log $(CROSSINGS)

# trim procedure over mismatch seeds at the crossings of transistors against passives and at sf and fs
TRIM_CROSSINGS := sf_cold sf_hot fs_cold fs_hot ss_bcs_cold ff_wcs_hot
TRIM_SEEDS := 20
crossing-trim: merged
	mkdir -p build/crossing_trim
	signoff sim -j $(JOBS) tb/crossings.toml trim --corner $(subst $(space),$(comma),$(TRIM_CROSSINGS)) \
		--samples $(TRIM_SEEDS) --out build/crossing_trim/run > build/crossing_trim/run.log 2>&1 || \
		echo "make crossing-trim: a row was missed or a run failed, see build/crossing_trim/run.log"
	grep -v "^trim: \|^OSDI" build/crossing_trim/run.log
	$(PYTHON) -m powvane.crossings build/crossing_trim/run $(TRIM_CROSSINGS) --trim $(TRIM_SEEDS)

# settling over the whole supply and temperature range at tt, ss with wcs passives and ff with bcs
# passives, on both ranges, with 2 pF and with no load on VREF (outside CI)
starts: merged
	mkdir -p build/starts
	signoff sim -j $(JOBS) tb/starts.toml settle --samples 0 --out build/starts/run > build/starts/run.log 2>&1 || \
		echo "make starts: a row was missed or a run failed, see build/starts/run.log"
	grep "^row\|failed" build/starts/run.log

# tc and vref at tt on the schematic, with R1 or R2 one unit longer (steps) or the width of the
# M1 and M2 units swept (widths), each as NAME:OPTION of spice/pv_core.py
STEPS := base r1_16:--r1-units=16 r2_21:--r2-units=21 r1_14.64:--r1-units=14.64 r1_14.8:--r1-units=14.8 r1_15.4:--r1-units=15.4
WIDTHS := 4.5 5.0 5.67 6.3 7.0
steps widths: | $(PYTHON)
	for step in $(if $(filter widths,$@),$(foreach width,$(WIDTHS),width_$(width):--unit-width=$(width)),$(STEPS)); do \
		name=$${step%%:*}; option=$${step#$$name}; option=$${option#:}; \
		mkdir -p build/steps/$$name; \
		cp spice/pv_amp.spice spice/pv_startup.spice spice/pv_select.spice build/steps/$$name/; \
		$(PYTHON) spice/pv_core.py $$option --out build/steps/$$name/pv_core.spice; \
		signoff sim -j $(JOBS) -D step=$$name tb/steps.toml vref tc --corner tt --samples 0 \
			--out build/steps/$$name/run || exit 1; \
	done

# trim procedure at the three corners over the mismatch seeds
trim: merged
	signoff sim -j $(JOBS) $(CONFIG) trim --corner $(subst $(space),$(comma),$(CORNERS)) --samples $(SEEDS) --out build/trim

# mismatch of the output at typical
mc: merged
	signoff sim -j $(JOBS) $(CONFIG) vref --corner tt --samples $(SEEDS) --out build/mc/tt

# unit tests, then sign-off of every configuration
test: pytest signoff

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -v tests

signoff: merged lef
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "make: signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

# draw, extract and re-simulate the core at typical
layout: merged
	signoff extract signoff/pv_core.toml pv_core
	signoff sim -j $(JOBS) $(CONFIG) vref tc --corner tt --samples 0

# Verilog-A model, fitted at the three corners, with its parameters under build/model
model: merged
	rm -rf build/model
	signoff sim -j 3 $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model/run
	$(PYTHON) -m powvane.model record build/model/run build/model

# datasheet and its plots from the last make test, with the integration benches at the three corners
datasheet: model
	rm -rf build/datasheet
	signoff sim -j 3 tb/datasheet.toml noise psrr zout --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
		--out build/datasheet/integrator
	$(PYTHON) -m powvane.datasheet

clean:
	rm -rf build
