CONFIG  := signoff/flushrail.toml
CONFIGS := signoff/flushrail.toml signoff/ota.toml
BENCHES := settle stability gain thd iq trim trim_forced system startup boost boostup model logic flow
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

RECORDS           := records/crossings.toml
CROSSING_BENCHES  := gain stability boost boostup settle iq system
JOBS              ?= 4
CROSSING_CORNERS  := ss_hot,ff_cold,ss_cold_hi,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,mos_ff_passive_wcs,mos_ss_passive_bcs

.DEFAULT_GOAL := all

include logic.mk model.mk flow.mk

.PHONY: all netlists gds tt check test clean kitrules layout-png area matching crossings datasheet-plots datasheet-table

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
	signoff sim $(RECORDS) $(CROSSING_BENCHES) $(SCHEMATIC) --corner $(CROSSING_CORNERS) -j $(JOBS) \
		--out build/crossings > build/crossings.txt 2>&1; status=$$?; \
		mkdir -p build/crossings; cp build/crossings.txt build/crossings/summary.txt; \
		cat build/crossings/summary.txt; exit $$status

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
datasheet-plots:
	$(PYTHON) -m flushrail.plots $(PLOT_RUN) doc/plots "$(SHEET_RUN)" $(PLOT_RECORD)

datasheet-table:
	$(PYTHON) -m flushrail.sheet $(PLOT_RUN) "$(SHEET_RUN)" doc/datasheet.md

clean:
	rm -rf build
