VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv signoff test pending datasheet zopt-sweep mismatch mismatch-sb area-step bias-range gain-temperature pad-compare \
	crossings views plots gds layout-plot clean

all: signoff

# PYTHON PACKAGES
# The venv is on PATH for every recipe, so the benches' post scripts that signoff starts with
# python3 find scipy and scikit-rf too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/done

# every bench at every corner through the sign-off tool, then the open items
signoff: venv gds
	@status=0; for config in $(SIGNED); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

test: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# doc/datasheet.rst from the last whole make signoff, the views and the plots
datasheet: venv
	$(PYTHON) scripts/datasheet.py

# RECORDED SWEEPS, outside CI
zopt-sweep: venv
	mkdir -p build/zopt_sweep
	$(PYTHON) scripts/zopt_sweep.py | tee build/zopt_sweep/table.md

mismatch: venv
	signoff sim signoff/fraku.toml dc --corner tt --samples 300 | tee build/mismatch_tt.txt
	signoff sim signoff/fraku.toml dc --corner fast_hot --samples 300 | tee build/mismatch_fast_hot.txt

# Ic1 of the self-biased mode over 300 samples at the two corners nearest the window's edges
mismatch-sb: venv gds
	signoff sim signoff/fraku.toml dc_sb --corner fast_hot --samples 300 | tee build/mismatch_sb_fast_hot.txt
	signoff sim signoff/fraku.toml dc_sb --corner slow_hot --samples 300 | tee build/mismatch_sb_slow_hot.txt

area-step: venv
	signoff sim signoff/fraku.toml dc --corner tt --schematic > /dev/null
	mkdir -p build/area_step
	$(PYTHON) scripts/area_step.py tt | tee build/area_step/table.md

# NF, S-parameters, linearity and power at tt for five reference currents, into doc/bias_range.md
bias-range: venv gds
	$(PYTHON) scripts/bias_range.py
	cp build/bias_range/table.md doc/bias_range.md

# NF, S11 and S21 at every corner with lna_pad in place and taken out, into build/pad_compare/table.md
pad-compare: venv gds
	$(PYTHON) scripts/pad_compare.py

# S21 across the band at tt and 1.8 V for five temperatures, into doc/gain_temperature.md and .png
gain-temperature: venv gds
	$(PYTHON) scripts/gain_temperature.py
	cp build/gain_temperature/table.md doc/gain_temperature.md
	cp build/gain_temperature/gain_temperature.png doc/gain_temperature.png

# the benches at the crossings of supply, temperature and process that CI leaves out
crossings: venv
	$(PYTHON) scripts/crossings.py

# VIEWS AND PLOTS
# Both read the run folders that make signoff leaves, or those under SPEC=DIR.
views: venv
	$(PYTHON) scripts/views.py $(SPEC)

plots: venv
	$(PYTHON) scripts/plots.py $(SPEC)

# LAYOUT
# The kit's PCells need KLayout's Python module, which $PYTHON_EXE has on this machine. The kit's
# PCell library writes its preprocessed code under one fixed name in the temporary folder and
# deletes it, so each checkout draws with a temporary folder of its own: signoff builds the
# fault copies at the same time.
GDS_TMP := $(abspath build/gds/tmp)
gds: venv
	mkdir -p build/gds $(GDS_TMP)
	TMPDIR=$(GDS_TMP) $(or $(PYTHON_EXE),python3) layout/lna_core.py
	TMPDIR=$(GDS_TMP) $(or $(PYTHON_EXE),python3) layout/lna_load.py
	TMPDIR=$(GDS_TMP) $(or $(PYTHON_EXE),python3) layout/lna_pd.py
	TMPDIR=$(GDS_TMP) $(or $(PYTHON_EXE),python3) layout/lna_pad.py
	TMPDIR=$(GDS_TMP) $(or $(PYTHON_EXE),python3) layout/lna_ref.py
	$(or $(PYTHON_EXE),python3) layout/lna_pad_pex.py
	$(or $(PYTHON_EXE),python3) layout/lna_core_pex.py

layout-plot: gds
	for cell in lna_core lna_load lna_pd lna_pad lna_ref; do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
	    -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
