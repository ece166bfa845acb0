# OTA: gm/ID tables from the kit, and the sizing that reads them

GMID_DIR ?= build/gmid
SIZE_OUT ?= spice/ota_params.spice

.PHONY: gmid size

gmid: $(GMID_DIR)/gbw_window.csv

$(GMID_DIR)/gbw_window.csv: src/maasigmadelta/gmid.py
	$(PYTHON) -m maasigmadelta.gmid --out $(GMID_DIR) --cl $(CL)

size: $(GMID_DIR)/gbw_window.csv
	$(PYTHON) -m maasigmadelta.sizing --gbw $(GBW) --cl $(CL) --gain $(GAIN) --tables $(GMID_DIR) --out $(SIZE_OUT)
