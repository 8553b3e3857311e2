ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OSDI := $(ROOT)/build/osdi

.PHONY: all osdi test typical clean

all osdi: $(OSDI)/gazfa_vco.osdi

$(OSDI)/%.osdi: $(ROOT)/model/%.va
	mkdir -p $(OSDI)
	openvaf $< -o $@

test: osdi
	cd $(ROOT) && python3 -m pytest -q tests/test_loop_math.py tests/test_model.py

typical: osdi
	cd $(ROOT) && python3 model/gazfa_model.py

clean:
	rm -f $(OSDI)/gazfa_vco.osdi
