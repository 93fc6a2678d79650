CONFIG  := signoff/flushrail.toml
BENCHES := settle stability gain thd iq trim system startup
PYTHON  ?= python3

include logic.mk

.PHONY: all netlists tt check test clean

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

clean:
	rm -rf build
