ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OSDI := $(ROOT)/build/osdi
PYTHON ?= python3
CORNER ?= typical
RUN := $(ROOT)/build/model/model_$(CORNER)

.PHONY: all osdi test typical bench plot clean

all osdi: $(OSDI)/gazfa_vco.osdi

$(OSDI)/%.osdi: $(ROOT)/model/%.va
	mkdir -p $(OSDI)
	openvaf $< -o $@

test: osdi
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_loop_math.py tests/test_model.py tests/test_model_fit.py \
		tests/test_model_figures.py tests/test_model_vco.py tests/test_model_cosim.py

typical: osdi
	cd $(ROOT) && $(PYTHON) model/gazfa_model.py

# The model bench at one corner, then the cold-start plot of its run
bench: osdi
	cd $(ROOT) && $(PYTHON) tools/hand_run.py $(CORNER) $(RUN) -- $(PYTHON) benches/model.py

plot:
	cd $(ROOT) && $(PYTHON) model/plot_cold_start.py $(RUN)/disturbances doc/plots/cold_start_$(CORNER).png

clean:
	rm -f $(OSDI)/gazfa_vco.osdi
