PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test signoff deck lock sim layout

# tests of the project's own measurement code and generated files
test:
	$(PYTHON) -m pytest -q tests

# the main job: every configuration signed off, whole
signoff: deck
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the macro bench's deck comes from its pattern
deck: benches/macro.sp

benches/macro.sp: benches/macro_pattern.py
	$(PYTHON) benches/macro_pattern.py > $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# one bench at one corner while designing: make sim BENCH=macro CORNER=tt
sim:
	signoff sim signoff/sram256.toml $(BENCH) --corner $(CORNER)

# the drawn cell and array, rebuilt from their scripts every time
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/bitcell.py build/gds/bitcell.gds
	$(LAYOUT_PYTHON) layout/array16.py build/gds/array16.gds
