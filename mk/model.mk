# Behavioural model and the transistor spectrum

MODEL_DIR := build/model
SPECTRUM_DIR := build/spectrum

.PHONY: model spectrum

# The model bench at one corner: block runs, parameters, SNDR and agreement with the transistors
model: all
	mkdir -p $(MODEL_DIR)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/$(CORNER) \
		> $(MODEL_DIR)/$(CORNER).log 2>&1; status=$$?; cat $(MODEL_DIR)/$(CORNER).log; exit $$status

# The whole macro converting a coherent -6 dBFS tone for 2048 cycles after ready, outside CI
# (about three hours at slow), then the model for the same tone, record and window with its noise off
spectrum: all
	mkdir -p $(SPECTRUM_DIR)
	signoff sim $(CONFIG) spectrum --corner $(CORNER) --samples 0 --out $(SPECTRUM_DIR)/$(CORNER) \
		> $(SPECTRUM_DIR)/$(CORNER).log 2>&1; status=$$?; cat $(SPECTRUM_DIR)/$(CORNER).log; exit $$status
	$(MAKE) --no-print-directory model CORNER=$(CORNER)
	$(PYTHON) -m maasigmadelta.model $(MODEL_DIR)/$(CORNER)/spec/model/$(CORNER)/params.json \
		--level 0.5 --bin 9 --length 2048 --no-noise > $(SPECTRUM_DIR)/$(CORNER)-model.txt; \
		status=$$?; cat $(SPECTRUM_DIR)/$(CORNER)-model.txt; exit $$status
