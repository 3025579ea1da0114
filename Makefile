PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all signoff test pending zopt-sweep mismatch area-step clean

all: signoff

# every bench at every corner through the sign-off tool, then the open items
signoff:
	@status=0; for config in $(SIGNED); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# RECORDED SWEEPS, outside CI
zopt-sweep:
	mkdir -p build/zopt_sweep
	$(PYTHON) scripts/zopt_sweep.py | tee build/zopt_sweep/table.md

mismatch:
	signoff sim signoff/fraku.toml dc --corner tt --samples 300 | tee build/mismatch_tt.txt
	signoff sim signoff/fraku.toml dc --corner fast_hot --samples 300 | tee build/mismatch_fast_hot.txt

area-step:
	signoff sim signoff/fraku.toml dc --corner tt > /dev/null
	mkdir -p build/area_step
	$(PYTHON) scripts/area_step.py tt | tee build/area_step/table.md

clean:
	rm -rf build
