PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup test signoff deck lock sim layout strike-bitline-low strike-access-crossing powerup-corners crossings datasheet min-period

# the Python environment of the benches, the model and the tests, as CI builds it
VENV := build/venv

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy pytest klayout

# tests of the project's own measurement code and generated files
test:
	$(PYTHON) -m pytest -q tests

# the main job: every configuration signed off, whole; the short drawn-block runs go
# beside sram256, whose macro runs leave cores idle, each in its own build folder
SHELL := /bin/bash
MACRO_JOBS ?= 7

signoff: deck layout
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=1; [ $$name = sram256 ] && jobs=$(MACRO_JOBS); \
	  echo "== signoff run $$config: started, log in build/logs/$$name.log"; \
	  ( signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1; status=$$?; \
	    echo "== signoff run $$config: $$(tail -n 1 build/logs/$$name.log) (exit status $$status)"; \
	    exit $$status ) & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

# the drawn cell and array, rebuilt from their scripts every time
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/bitcell.py build/gds/bitcell.gds
	$(LAYOUT_PYTHON) layout/array16.py build/gds/array16.gds

# the macro bench's deck comes from its pattern, and the power-up decks from theirs
POWERUP_DECKS := benches/powerup_ramp.sp benches/powerup_read_start.sp benches/powerup_write_start.sp

deck: benches/macro.sp benches/min_period.sp benches/macro_idle.sp $(POWERUP_DECKS)

benches/macro.sp: benches/macro_pattern.py
	$(PYTHON) benches/macro_pattern.py > $@

benches/min_period.sp: benches/min_period_pattern.py benches/macro_pattern.py
	$(PYTHON) benches/min_period_pattern.py > $@

benches/macro_idle.sp: benches/idle_pattern.py benches/macro_pattern.py
	$(PYTHON) benches/idle_pattern.py > $@

$(POWERUP_DECKS) &: benches/powerup_pattern.py benches/macro_pattern.py
	$(PYTHON) benches/powerup_pattern.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# one bench at one corner while designing: make sim BENCH=macro CORNER=tt
sim:
	signoff sim signoff/sram256.toml $(BENCH) --corner $(CORNER)

# strike cases while a write holds BL of the column at 0 V, for the datasheet;
# a held count under 20 is the expected result and gates nothing
strike-bitline-low:
	@mkdir -p build/strike_bitline_low
	@for corner in tt fs; do \
	  log=build/strike_bitline_low/$$corner.txt; \
	  signoff sim signoff/sram256.toml strike --corner $$corner --at bl_low=1 > $$log 2>&1; \
	  grep -q 'held=' $$log || { cat $$log; echo "strike-bitline-low: no figure at $$corner" >&2; exit 1; }; \
	  grep '^strike ' $$log | tr ',' '\n'; \
	done

# the access-phase strike bench at ff, 1.0 V, 125 C, where the cell current is largest
# against a hot precharge; recorded in doc/strike_bitline_low.md, gates nothing
strike-access-crossing: layout
	@mkdir -p build/strike_access
	@log=build/strike_access/ff_hot_low.txt; \
	signoff sim signoff/sram256.toml access_strike --corner ff --at temp=125 --at vdd=1.0 \
	  --out build/strike_access/ff_hot_low > $$log 2>&1; \
	grep -q 'held_read_held=' $$log || { cat $$log; echo "strike-access-crossing: no figure" >&2; exit 1; }; \
	grep '^access_strike ' $$log | tr ',' '\n'

# the power-up benches at the three corners that CI leaves out, recorded in the README;
# run outside CI, for example make powerup-corners JOBS=3
POWERUP_BENCHES := powerup_ramp powerup_read_start powerup_write_start

powerup-corners: deck layout
	@mkdir -p build/powerup
	@log=build/powerup/corners.txt; \
	signoff sim signoff/sram256.toml $(POWERUP_BENCHES) --corner tt,sf,fs -j $(JOBS) \
	  --out build/powerup/corners > $$log 2>&1; status=$$?; \
	grep -E '^(row|powerup)' $$log; \
	[ $$status -eq 0 ] && grep -q 'good_reads=' $$log || { echo "powerup-corners: failed, see $$log" >&2; exit 1; }

# the range crossings that the five corners don't hold, recorded in doc/crossings.md;
# run outside CI, for example make -j5 crossings JOBS=1
JOBS ?= 1
CROSSING_PARTS := cells macro sampled
CROSSING_BENCHES_cells := strike qcrit standby write_time node_cap --samples 0
CROSSING_BENCHES_macro := macro --samples 0
CROSSING_BENCHES_sampled := margins sa_offset --samples 200
CROSSING_ss_hot_low := --corner ss --at temp=125 --at vdd=1.0
CROSSING_ff_hot_low := --corner ff --at temp=125 --at vdd=1.0
CROSSING_ff_cold_high := --corner ff --at temp=-40 --at vdd=1.32
CROSSING_tt_low := --corner tt --at vdd=1.0
CROSSING_tt_high := --corner tt --at vdd=1.32
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high tt_low tt_high

crossings: $(addprefix crossing-,$(CROSSINGS))

# The single-run benches go apart with --samples 0: --samples 200 also ran the
# strike bench once for each mismatch sample.
crossing-%: deck layout
	@mkdir -p build/crossings
	@for part in $(CROSSING_PARTS); do \
	  log=build/crossings/$*_$$part.log; \
	  case $$part in cells) benches="$(CROSSING_BENCHES_cells)";; macro) benches="$(CROSSING_BENCHES_macro)";; \
	    sampled) benches="$(CROSSING_BENCHES_sampled)";; esac; \
	  signoff sim signoff/sram256.toml $$benches $(CROSSING_$*) -j $(JOBS) \
	    --out build/crossings/$*_$$part > $$log 2>&1; \
	  echo "exit status $$?" >> $$log; \
	  echo "== crossing $* $$part: $$(tail -1 $$log)"; \
	  grep -E 'missed|error|Error' $$log || true; \
	done

# the datasheet's tables and curves, the README's results and the self-test's fault map from a
# finished signoff run of every configuration (a changed map changes the cells that the bist bench plants):
# make datasheet RUN_NAME="the .ci/run of commit X on a clean clone (DATE)"
RUN ?= build/signoff/sram256
datasheet:
	cp $(RUN)/spec/values.csv tests/cases/datasheet_values.csv
	cp $(dir $(RUN))array16/spec/values.csv tests/cases/array16_values.csv
	cp $(dir $(RUN))bitcell/spec/values.csv tests/cases/bitcell_values.csv
	$(PYTHON) -m model.failmap --run tests/cases/datasheet_values.csv "$(RUN_NAME)" tests/cases/model_failure_tt_0v2.txt
	$(PYTHON) -m model.failmap tests/cases/model_failure_tt_0v2.txt tests/cases/failmap_low_supply.txt
	$(PYTHON) doc/datasheet.py tests/cases/datasheet_values.csv "$(RUN_NAME)"
	$(PYTHON) doc/datasheet_plots.py $(RUN)

# the shortest clock period and high and low times at ss, each PERIOD:HIGH in ns a run of the short
# pattern; recorded in doc/timing.md, gates nothing; at most three runs at once
MIN_PERIOD_POINTS ?= 10:5 6:3 5.5:2.75 5:2.5 6:1 6:5
MIN_PERIOD_JOBS ?= 3

min-period: deck layout
	@mkdir -p build/min_period
	@printf '%s\n' $(MIN_PERIOD_POINTS) | xargs -P $(MIN_PERIOD_JOBS) -I POINT sh -c \
	  'point=POINT; period=$${point%:*}; high=$${point#*:}; out=build/min_period/$${period}_$${high}; \
	  signoff sim benches/min_period.toml min_period --corner ss --at period_ns=$$period --at high_ns=$$high \
	    --out $$out > $$out.log 2>&1; status=$$?; echo "exit status $$status" >> $$out.log; \
	  echo "== min-period $$point: exit status $$status"; [ $$status -eq 0 ]'; status=$$?; \
	$(PYTHON) benches/min_period_table.py $(foreach point,$(MIN_PERIOD_POINTS),build/min_period/$(subst :,_,$(point))) \
	  && exit $$status
