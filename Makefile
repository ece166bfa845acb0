# maasigmadelta build and verification

PYTHON ?= python3
CORNER ?= slow
GBW ?= 150e6
CL ?= 1e-12
GAIN ?= 60
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCK_BENCHES := ota_ac loop ota_offset int1_settle sampler startup comp_offset power_on tgate_ron model
MACRO_BENCHES := mod_dc wake powerdown

export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all install check test sim convert signoff crossings mismatch clean

all: gmid cosim

include mk/*.mk

# The test command: unit tests, then the whole sign-off, then what is still open
# The configurations run side by side, because the drawn core's is short and would otherwise wait.
check: all
	$(MAKE) size SIZE_OUT=build/size/ota_params.spice
	$(PYTHON) -m pytest -q tests
	mkdir -p build/check
	status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory drawn-figures || status=1; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; exit $$status

# What the drawn blocks' own benches printed at each corner, from the runs of make check
.PHONY: drawn-figures
drawn-figures:
	@echo "Drawn blocks' own benches (coefficients and summing-node wiring in fF, decision time in ns):"
	@status=0; for block in int1_network int2_network comparator; do \
		bench=coefficients; [ $$block = comparator ] && bench=decision; \
		for corner in typical slow fast fast_low; do \
			folder=build/signoff/$$block/spec/$$bench/$$corner; \
			if [ $$bench = decision ]; then log=$$folder/run.log; names='time_ns'; \
			else log=$$folder/command.log; names='sampling_a|sampling_b|dac_a|dac_b|resonator_a|resonator_b|suma_ff|sumb_ff|error_pct'; fi; \
			if [ -f $$log ] && grep -qE "^($$names) *=" $$log; then \
				echo "  $$block $$corner: $$(grep -E "^($$names) *=" $$log | tr -s ' ' | tr '\n' ' ')"; \
			else echo "  $$block $$corner: no figures in $$log"; status=1; fi; \
		done; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim $(CONFIG) $(BLOCK_BENCHES) $(MACRO_BENCHES) --corner $(CORNER) --samples 0

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES := ota_ac loop int1_settle startup comp_offset power_on
CROSSING_CORNERS := slow_bcs,fast_wcs,fast_cold,slow_hot
CROSSING_MACRO_CORNERS := fast_cold,slow_hot
JOBS ?= 4

crossings: all
	mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(JOBS) --out build/crossings/signoff > build/crossings/summary.log 2>&1; \
		status=$$?; cat build/crossings/summary.log; \
	signoff sim crossings/crossings.toml mod_dc --corner $(CROSSING_MACRO_CORNERS) --at vin_fs=0.25 --samples 0 \
		-j $(JOBS) --out build/crossings/macro > build/crossings/macro.log 2>&1 || status=1; \
		cat build/crossings/macro.log; exit $$status

# The whole macro at +0.25 of full scale with 5 fixed-seed mismatch samples at typical, outside CI
mismatch: all
	mkdir -p build/mismatch
	signoff sim crossings/mismatch.toml mod_dc --corner typical -j $(JOBS) --out build/mismatch/signoff \
		> build/mismatch/summary.log 2>&1; status=$$?; cat build/mismatch/summary.log; exit $$status

# The Python package and its test tools, as CI installs them
install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,plot]'

# The whole macro converting -0.5, 0, +0.25 and +0.5 of full scale at typical
convert: install
	$(MAKE) all
	signoff sim $(CONFIG) mod_dc --corner typical

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

