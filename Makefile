# ===========================================================================
# Makefile  Tokmere build, tests and signoff
# ===========================================================================

PDK_ROOT ?= $(error PDK_ROOT is not set)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
PYTHON   ?= python3
SHELL    := /bin/bash
VENV     := build/venv
VPYTHON  := PYTHONPATH=python $(VENV)/bin/python

CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
PACKAGE  := $(wildcard tcl/tokmere/*.tcl) $(wildcard tcl/leaf/*.tcl)
STAMP    := build/mag/.built
SEGMENTS := $(foreach family,ptap ntap ptap_hv ntap_hv,\
                $(foreach shape,corner edge,build/mag/tok_$(family)_$(shape).mag))

# Magic's thick-oxide device types, the same as in tcl/checks/ring_check.tcl
THICK    := mvnmos mvpmos mvnnmos nnmos mvnmosesd mvpmosesd mvvaractor \
            mvndiode mvndiodec mvpdiode mvpdiodec mvndiffres mvpdiffres

# Leaf units and four-unit rows are tiled inside rings, so ring-check skips them
EXEMPT   := tok_nfet_hv_unit tok_pfet_hv_unit tok_nfet_hv_row4 tok_pfet_hv_row4

.PHONY: all layout units venv tables sizing feasibility unit-tests bench-tests python-tests \
        tap-check ring-check signoff test pending clean

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: layout signoff

layout: $(STAMP)

$(STAMP): layout/leaf.tcl layout/primitives.tcl $(PACKAGE)
	rm -rf build/mag build/spice
	mkdir -p build/mag build/spice
	$(MAGIC) layout/leaf.tcl </dev/null > build/leaf.log 2>&1 || { cat build/leaf.log; exit 1; }
	$(MAGIC) layout/primitives.tcl </dev/null > build/primitives.log 2>&1 || { cat build/primitives.log; exit 1; }
	touch $@

# ---------------------------------------------------------------------------
# Design scripts
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: python/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $@

# Device tables from ngspice sweeps of the extracted units at every corner,
# committed under design/
units: layout
	rm -rf build/units
	$(MAGIC) layout/units.tcl </dev/null > build/units.log 2>&1 || { cat build/units.log; exit 1; }
	@grep -q "is missing" build/units.log && { cat build/units.log; exit 1; } || true

tables: venv units
	$(VPYTHON) -m tokmere.tables

sizing: venv
	$(VPYTHON) -m tokmere.sizing

# FEASIBILITY_ARGS="--params FILE" runs on a parameter file other than
# design/slice_params.spice
feasibility: venv
	$(VPYTHON) -m tokmere.feasibility $(FEASIBILITY_ARGS)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

unit-tests: layout
	$(TCLSH) tests/tcl/all.tcl
	bash tests/checks/tap_check_test.sh
	bash tests/checks/ring_check_test.sh

bench-tests:
	$(PYTHON) tests/benches/bench_test.py

python-tests: venv units
	$(VPYTHON) -m unittest discover --start-directory tests/python --top-level-directory .

tap-check: layout
	TAP_CHECK_FILES="$(SEGMENTS)" $(MAGIC) tcl/checks/tap_check.tcl </dev/null | grep "^tap check"; exit $${PIPESTATUS[0]}

# Layouts with a thick-oxide device, drawn in them or in a subcell. Users of
# the layouts found are added until the list stops growing.
ring-check: layout
	@found=$$(grep -l -E "^<< ($$(echo $(THICK) | tr ' ' '|')) >>$$" build/mag/*.mag); \
	while [ -n "$$found" ]; do \
	    cells=$$(for layout in $$found; do basename $$layout .mag; done | paste -s -d '|'); \
	    grown=$$(printf '%s\n' $$found $$(grep -l -E "^use ($$cells) " build/mag/*.mag) | sort -u); \
	    [ "$$grown" = "$$(printf '%s\n' $$found | sort -u)" ] && break; \
	    found=$$grown; \
	done; \
	layouts=$$(for layout in $$found; do \
	    case " $(EXEMPT) " in *" $$(basename $$layout .mag) "*) ;; *) echo $$layout ;; esac; \
	done); \
	RING_CHECK_FILES="$$layouts" $(MAGIC) tcl/checks/ring_check.tcl </dev/null | grep "^ring check"; \
	exit $${PIPESTATUS[0]}

# Every configuration runs even after one fails; the target fails at the end.
# The stress script that a bench runs after ngspice needs the virtual
# environment.
signoff: layout venv
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

test: layout
	@status=0; \
	$(MAKE) --no-print-directory unit-tests || status=1; \
	$(MAKE) --no-print-directory bench-tests || status=1; \
	$(MAKE) --no-print-directory python-tests || status=1; \
	$(MAKE) --no-print-directory tap-check  || status=1; \
	$(MAKE) --no-print-directory ring-check || status=1; \
	$(MAKE) --no-print-directory signoff    || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
