PYTHON ?= python3
CORNER ?= typical
export OPENBLAS_NUM_THREADS = 1

BENCHES = ring spacing synth synth_cells pump pfd divider regulator power model logic flow

.PHONY: setup osdi test check loop precharge $(BENCHES) synth_cells_release synth_cells_release_seeds synth_cells_entry synth_supply crossings crossings_report wire_loads wire_loads_report datasheet pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

osdi:
	$(MAKE) -C model osdi

test: setup osdi
	$(PYTHON) -m pytest -q tests

# SIGN-OFF LOAD
# Twelve slots start the three loop runs, the longest single processes, with the first runs, because
# signoff queues them behind the ring, spacing, synth, power and model runs. The synth seeds run five
# at a time and the spacing seeds two at a time (the benches' own defaults), and the model bench runs
# three decks at once. GAZFA_WORKERS is cleared so that a value left in the shell does not override
# the two pools. doc/ci_timing.rst gives the load plan.
SLOTS ?= 14

# GNU time counts the CPU of signoff and of every process that it ran and waited for, benches and
# planted faults alike, which the sign-off's budget of CPU minutes is held to.
GNU_TIME ?= /usr/bin/time

check: setup osdi
	@mkdir -p build; status=0; unset GAZFA_WORKERS; rm -f build/signoff_time.txt; \
	$(PYTHON) -m pytest -q tests > build/unit_tests.log 2>&1 & tests=$$!; \
	$(GNU_TIME) -f '%e %U %S' -o build/signoff_time.txt signoff run -j $(SLOTS) signoff/gazfa.toml || status=$$?; \
	echo; $(PYTHON) tools/ci_timing.py cpu build/signoff_time.txt || status=1; \
	echo; echo "Unit tests:"; \
	if wait $$tests; then tail -n 3 build/unit_tests.log; else status=1; cat build/unit_tests.log; fi; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; exit $$status

loop: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/loop/$(CORNER) -- $(PYTHON) benches/loop.py
	$(PYTHON) benches/plot_lock.py build/loop/$(CORNER) doc/plots/lock_$(CORNER).png

$(BENCHES): setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(CORNER) -- $(PYTHON) benches/$@.py

synth_cells_release: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(CORNER) -- $(PYTHON) benches/synth_cells.py --release

# A 35 mV VDD step down and up at FREQ 10.0 on the synth bench's worst seed, outside CI.
synth_supply: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(CORNER) -- $(PYTHON) benches/synth.py --supply-step

# SAFE rising over a whole group with the synth logic co-simulated, about 1.5 CPU-hours a corner
synth_cells_entry: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(CORNER) -- $(PYTHON) benches/synth_cells.py --entry

# Release over the mismatch seeds, GAZFA_WORKERS seeds at once. HAND_OPTIONS and RUN_NAME as for the
# precharge ramp (--temp -20 at CORNER=slow with RUN_NAME=slow_cold for the slow-cold crossing).
synth_cells_release_seeds: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(or $(RUN_NAME),$(CORNER)) $(HAND_OPTIONS) -- $(PYTHON) benches/synth_cells.py --release-seeds

# Precharge ramp outside CI. HAND_OPTIONS go to tools/hand_run.py (--temp -20 at CORNER=slow for the
# slow-cold crossing, with RUN_NAME=slow_cold) and PRECHARGE_OPTIONS to the bench.
precharge: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/precharge/$(or $(RUN_NAME),$(CORNER)) $(HAND_OPTIONS) -- $(PYTHON) benches/precharge.py $(PRECHARGE_OPTIONS)

# SWEEPS OUTSIDE CI
# Each takes hours of CPU. The runs stay in build/, and the documents are written from them.
WORKERS ?= 3
WIRE_BENCHES ?=
WIRE_REFERENCES ?=

crossings: setup osdi
	@status=0; \
	$(PYTHON) tools/crossings.py run --workers $(WORKERS) || status=1; \
	$(PYTHON) tools/crossings.py write || status=1; \
	exit $$status

crossings_report:
	$(PYTHON) tools/crossings.py write

wire_loads: setup osdi
	@status=0; \
	$(PYTHON) tools/wire_loads.py run $(WIRE_BENCHES) --workers $(WORKERS) || status=1; \
	$(PYTHON) tools/wire_loads.py shares || status=1; \
	$(PYTHON) tools/wire_loads.py bands --workers $(WORKERS) || status=1; \
	$(PYTHON) tools/wire_loads.py report $(WIRE_REFERENCES) || status=1; \
	exit $$status

wire_loads_report:
	$(PYTHON) tools/wire_loads.py report $(WIRE_REFERENCES)

# DATASHEET
# RUN is a sign-off run folder, COMMIT the commit that it ran and RUN_COMMAND the command that made it.
# The sheet, README's table of results and the tuning curves are written from the run alone, so a later
# run needs no other change.
RUN ?= build/signoff/gazfa
RUN_COMMAND ?= bash .ci/run

datasheet: setup
	@test -n "$(COMMIT)" || { echo "datasheet: give COMMIT, the commit of the run in $(RUN)"; exit 1; }
	$(PYTHON) tools/plot_tuning.py $(RUN) doc/plots/tuning_curves.png --commit $(COMMIT)
	$(PYTHON) tools/datasheet.py $(RUN) --commit $(COMMIT) --command '$(RUN_COMMAND)'

pending:
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
