CONFIG  := signoff/flushrail.toml
CONFIGS := signoff/flushrail.toml signoff/ota.toml
BENCHES := settle stability gain swing thd iq trim trim_forced system startup boost boostup model logic flow
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

RECORDS           := records/crossings.toml
CROSSING_BENCHES  := gain stability boost boostup settle iq system startup trim trim_forced
JOBS              ?= 4
# the forced-offset trim's 20 mismatch samples are left out at the crossings
CROSSING_SAMPLES  ?= 0
CROSSING_CORNERS  := ss_hot,ff_cold,ss_cold_hi,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,mos_ff_passive_wcs,mos_ss_passive_bcs

.DEFAULT_GOAL := all

include logic.mk model.mk flow.mk

.PHONY: all netlists gds tt check test clean kitrules layout-png area matching crossings trim-slow-cold ibias-range datasheet-plots datasheet-table

all: netlists cosim gds

# trimdac.sp and cal_sar_cosim8.sp are typed out by their scripts and committed; rebuilding
# them must leave them unchanged
netlists:
	$(PYTHON) spice/trimdac.py
	$(PYTHON) spice/cal_sar_cosim8.py
	git diff --exit-code -- spice/trimdac.sp spice/cal_sar_cosim8.sp

# the whole channel at the typical corner, every bench in one call spread over the cores
TT_JOBS ?= $(shell nproc)
tt: all
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(TT_JOBS) --out build/tt

test: all
	$(PYTHON) -m pytest -q tests

check: test kitrules
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

gds: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/ota.py $@

# the short benches at the crossing corners, outside CI; SCHEMATIC=--schematic runs the ota's
# schematic in place of its extraction
# signoff empties its out folder first, so the printout is kept beside it until the run ends.
crossings: all
	signoff sim $(RECORDS) $(CROSSING_BENCHES) $(SCHEMATIC) --corner $(CROSSING_CORNERS) \
		--samples $(CROSSING_SAMPLES) -j $(JOBS) \
		--out build/crossings > build/crossings.txt 2>&1; status=$$?; \
		mkdir -p build/crossings; cp build/crossings.txt build/crossings/summary.txt; \
		cat build/crossings/summary.txt; exit $$status

# the trim's 20 mismatch samples at slow_cold, outside CI; the datasheet's slow_cold offsets come
# from this record
trim-slow-cold: all
	signoff sim $(CONFIG) trim --corner slow_cold --samples 20 -j $(JOBS) --out build/trim_slow_cold \
		> build/trim_slow_cold.txt 2>&1; status=$$?; \
		mkdir -p build/trim_slow_cold; cp build/trim_slow_cold.txt build/trim_slow_cold/summary.txt; \
		cat build/trim_slow_cold/summary.txt; exit $$status

# quiescent current and settling with IBIAS 10% either side of 1 uA, at the three corners, outside CI
IBIAS_LEVELS ?= 0.9u,1.1u
ibias-range: all
	signoff sim $(CONFIG) iq settle --corner tt,slow_cold,fast_hot --at ibias=$(IBIAS_LEVELS) -j $(JOBS) \
		--out build/ibias_range > build/ibias_range.txt 2>&1; status=$$?; \
		mkdir -p build/ibias_range; cp build/ibias_range.txt build/ibias_range/summary.txt; \
		cat build/ibias_range/summary.txt; exit $$status

# the project's own reading of LU.b and the wide-metal spaces on the drawn core
kitrules: build/gds/ota.gds
	$(PYTHON_EXE) layout/kitrules.py build/gds/ota.gds ota

layout-png: build/gds/ota.gds
	$(PYTHON_EXE) layout/plot.py build/gds/ota.gds doc/ota_layout.png

# the drawn ota's outline and an estimate for the undrawn cells, committed beside the script
area:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/area.py > layout/area.txt

# matching facts of the drawn ota that neither netlist carries
matching:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/matching.py

# the datasheet's curves and electrical table from the bench tables of one signoff run and the
# model's record; SHEET_RUN names that run on every plot and in the datasheet
PLOT_RUN    ?= build/signoff/flushrail
PLOT_RECORD ?= build/model_record
SHEET_RUN   ?= a signoff run in $(PLOT_RUN)
# corners that the signoff run leaves out (the trim at slow_cold) come from these records
SHEET_RECORDS ?= build/trim_slow_cold
datasheet-plots:
	$(PYTHON) -m flushrail.plots $(PLOT_RUN) doc/plots "$(SHEET_RUN)" $(PLOT_RECORD)

datasheet-table:
	$(PYTHON) -m flushrail.sheet $(PLOT_RUN) "$(SHEET_RUN)" doc/datasheet.md $(SHEET_RECORDS)

clean:
	rm -rf build
