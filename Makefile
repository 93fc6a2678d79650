CONFIG  := signoff/flushrail.toml
BENCHES := settle stability gain thd iq trim system startup
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

RECORDS           := records/crossings.toml
CROSSING_BENCHES  := gain stability boost boostup settle iq system
CROSSING_CORNERS  := ss_hot,ff_cold,ss_cold_hi,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,mos_ff_passive_wcs,mos_ss_passive_bcs

include logic.mk

.PHONY: all netlists tt check test clean kitrules layout-png crossings

all: netlists cosim

# trimdac.sp is typed out by its script and committed; rebuilding it must leave it unchanged
netlists:
	$(PYTHON) spice/trimdac.py
	git diff --exit-code -- spice/trimdac.sp

# the whole channel at the typical corner, bench by bench
tt: all
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the short benches at the crossing corners, outside CI
# signoff empties its out folder first, so the printout is kept beside it until the run ends.
crossings: all
	signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 \
		--out build/crossings > build/crossings.txt 2>&1; status=$$?; \
		mkdir -p build/crossings; cp build/crossings.txt build/crossings/summary.txt; \
		cat build/crossings/summary.txt; exit $$status

# the project's own reading of LU.b and the wide-metal spaces on the drawn core
kitrules:
	$(PYTHON_EXE) layout/kitrules.py build/gds/ota.gds ota

layout-png:
	$(PYTHON_EXE) layout/plot.py build/gds/ota.gds doc/ota_layout.png

clean:
	rm -rf build
