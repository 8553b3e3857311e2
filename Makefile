PYTHON ?= python3
CORNER ?= typical
export OPENBLAS_NUM_THREADS = 1

BENCHES = ring spacing synth synth_cells pump pfd divider regulator model logic

.PHONY: setup osdi test check loop $(BENCHES) pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

osdi:
	$(MAKE) -C model osdi

test: setup osdi
	$(PYTHON) -m pytest -q tests

# signoff queues its runs in the order of the rows, which puts the loop at the fast corner, the
# longest run, tenth of eleven. Every run is one ngspice thread, so with a slot for each they all
# start at once and share the cores.
SLOTS ?= 11

check: test
	@status=0; signoff run -j $(SLOTS) signoff/gazfa.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; exit $$status

loop: setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/loop/$(CORNER) -- $(PYTHON) benches/loop.py
	$(PYTHON) benches/plot_lock.py build/loop/$(CORNER) doc/plots/lock_$(CORNER).png

$(BENCHES): setup osdi
	$(PYTHON) tools/hand_run.py $(CORNER) build/$@/$(CORNER) -- $(PYTHON) benches/$@.py

pending:
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
