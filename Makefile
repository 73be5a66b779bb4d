# ============================================================================
# Makefile   MAMRIS build, checks and sign-off
# ============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON3     ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
KLAYOUT     ?= klayout
SIGNOFF     ?= signoff

export PDK_ROOT
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

CONFIGS     := signoff/primitives.toml signoff/pzrect.toml

.PHONY: all venv netlists layouts views checks check-fingers check-rings check-pins \
        check-gates signoff test clean pair-study coupling mirror-study sizing ci-time \
        switch-model sizing-plot gate-records loop-plot power

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------
all: views checks signoff

test: views
	$(PYTHON) -m pytest -q tests
	$(MAKE) checks
	$(MAKE) signoff

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Netlists and layouts
# ----------------------------------------------------------------------------
# Blocks without a layout yet are written apart, because the layout checks
# take every netlist in build/netlists as a drawn cell.
netlists: venv
	$(PYTHON) -m mamris.primitives.schematic --out build/netlists
	$(PYTHON) -m mamris.blocks.adiode --out build/blocks
	$(PYTHON) -m mamris.blocks.bias --out build/blocks
	$(PYTHON) -m mamris.blocks.pzctrl --out build/blocks
	$(PYTHON) -m mamris.blocks.pzrect --out build/blocks

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after the import, so two KLayout
# runs that share that folder can delete each other's module.  Each run gets
# its own folder.
layouts:
	mkdir -p build/gds build/tmp
	scratch=$$(mktemp -d build/tmp/klayout.XXXXXX) && \
	TMPDIR=$(CURDIR)/$$scratch $(KLAYOUT) -zz -r mamris/primitives/layout.py \
	    -rd root=$(CURDIR) -rd out=build/gds; \
	status=$$?; rm -rf $$scratch; exit $$status

views: netlists layouts

# ----------------------------------------------------------------------------
# Own layout checks
# ----------------------------------------------------------------------------
checks: check-fingers check-rings check-pins check-gates

check-fingers: venv
	$(PYTHON) -m mamris.checks.fingers --cases tests/cases/pair_ratios.toml \
	    --mirrors tests/cases/mirror_orders.toml --gds build/gds

check-rings: venv
	$(PYTHON) -m mamris.checks.rings --netlists build/netlists --gds build/gds

check-pins: venv
	$(PYTHON) -m mamris.checks.pins --netlists build/netlists --gds build/gds

check-gates: venv
	$(PYTHON) -m mamris.checks.gates --netlists build/netlists --gds build/gds

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
signoff:
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit $$?; \
	done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Port coupling of the extracted pairs
# ----------------------------------------------------------------------------
PAIR_CELLS  := pair_n43 pair_n21 pair_p43 pair_p21_long pair_n64 pair_d2 pair_d1

coupling: views
	$(SIGNOFF) extract $(CONFIGS) $(PAIR_CELLS)
	$(PYTHON) -m mamris.study.coupling --extracted build/extracted $(PAIR_CELLS)

# ----------------------------------------------------------------------------
# Characterisation outside CI
# ----------------------------------------------------------------------------
pair-study: venv
	$(PYTHON) -m mamris.study.pair_mismatch --out build/study/pair_mismatch --jobs 2

sizing: venv
	$(PYTHON) -m mamris.study.sizing --out build/study/sizing --jobs 2 --write

mirror-study: venv
	$(PYTHON) -m mamris.study.mirror_sizing --out build/study/mirror_sizing --jobs 2

switch-model: venv
	$(PYTHON) -m mamris.study.switch_model --out build/study/switch_model --jobs 2

gate-records: netlists
	$(PYTHON) -m mamris.study.gate_records --out build/study/gate_records --jobs 2

loop-plot: netlists
	$(PYTHON) -m mamris.study.plot_loop --out doc/adiode_loop.png

sizing-plot: switch-model
	$(PYTHON) -m mamris.study.plot_switch_model --sweep build/study/switch_model/sweep.csv \
	    --out doc/sizing_eq6.png

# ----------------------------------------------------------------------------
# CI time on two CPUs, outside CI
# ----------------------------------------------------------------------------
ci-time: venv
	$(PYTHON) -m mamris.study.ci_time --out build/ci_time

# ----------------------------------------------------------------------------
# Power bench of pzrect, outside CI until its transient runs through
# ----------------------------------------------------------------------------
power: netlists
	$(SIGNOFF) sim signoff/power_study.toml power --schematic --samples 0 \
	    --at rl=80k,100k,120k -j 2 --out build/study/power
