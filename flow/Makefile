PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK_HOME ?= $(PROJECT_DIR)/build/flow
NUM_CORES ?= 2
PYTHON_EXE ?= python3

ORFS = $(MAKE) --no-print-directory -C $(WORK_HOME) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(PROJECT_DIR)/flow/config.mk PROJECT_DIR=$(PROJECT_DIR) WORK_HOME=$(WORK_HOME) \
	NUM_CORES=$(NUM_CORES) OPENROAD_EXE=$(shell command -v openroad) YOSYS_EXE=$(shell command -v yosys)

RESULTS = $(WORK_HOME)/results/asap7/gazfa_logic/base
REPORTS = $(WORK_HOME)/reports/asap7/gazfa_logic/base

.PHONY: all synth floorplan place cts grt route finish drc timing image clean

all: finish timing

synth floorplan place cts grt route finish drc:
	@mkdir -p $(WORK_HOME)
	$(ORFS) $@

# Each corner is timed in a session of its own on the routed design and its extracted parasitics
timing: $(REPORTS)/timing_slow.rpt $(REPORTS)/timing_fast.rpt

$(REPORTS)/timing_%.rpt: $(RESULTS)/6_final.odb $(RESULTS)/6_final.spef $(PROJECT_DIR)/flow/corner_timing.tcl $(PROJECT_DIR)/flow/constraint.sdc
	$(ORFS) run RUN_SCRIPT=$(PROJECT_DIR)/flow/corner_timing.tcl TIMING_CORNER=$* TIMING_REPORT=$@

image: $(PROJECT_DIR)/doc/plots/logic_layout.png

$(PROJECT_DIR)/doc/plots/logic_layout.png: $(RESULTS)/6_final.gds $(PROJECT_DIR)/benches/layout_image.py
	$(PYTHON_EXE) $(PROJECT_DIR)/benches/layout_image.py $< $@

clean:
	rm -rf $(WORK_HOME)
