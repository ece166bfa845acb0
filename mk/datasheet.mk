# Datasheet: doc/datasheet.md and its plots, from finished runs

RUN ?= build/signoff/modulator
RUN_COMMAND ?= signoff run signoff/modulator.toml
CORE_RUN ?= build/signoff/ota_core
CORE_COMMAND ?= signoff run signoff/ota_core.toml
SPECTRUM ?= build/spectrum/slow
SPECTRUM_COMMAND ?= make spectrum CORNER=slow
SPECTRUM_MODEL ?= build/spectrum/slow-model.txt
SPECTRUM_MODEL_COMMAND ?= python3 -m maasigmadelta.model build/model/slow/spec/model/slow/params.json --level 0.5 --bin 9 --length 2048 --no-noise
POWER_RUN ?= build/power_split
POWER_COMMAND ?= signoff sim signoff/modulator.toml power_split --corner typical --out build/power_split
MODEL_RUNS ?=
MODEL_COMMAND ?= signoff sim signoff/modulator.toml model --corner {corner} --out {folder}
GMID_TABLES ?= $(GMID_DIR)
BLOCK_RUNS ?= int1_network=build/signoff/int1_network int2_network=build/signoff/int2_network comparator=build/signoff/comparator

# MODEL_RUNS lists model bench run folders (spaces between them) that hold the model's parameters at
# every corner; when it is empty the model's curves take them from RUN.
# BLOCK_RUNS gives the run folders of the drawn blocks other than the OTA core, as NAME=FOLDER.
# Every run is cited at this commit unless its own variable (RUN_COMMIT, CORE_COMMIT, BLOCK_COMMIT, SPECTRUM_COMMIT,
# POWER_COMMIT, GMID_COMMIT, MODEL_COMMIT) gives another.
COMMIT ?= $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: datasheet

datasheet:
	$(PYTHON) doc/datasheet/generate.py --output doc/datasheet.md --figures doc/datasheet \
		--run '$(RUN)' --run-command '$(RUN_COMMAND)' --run-commit '$(RUN_COMMIT)' \
		--core-run '$(CORE_RUN)' --core-command '$(CORE_COMMAND)' --core-commit '$(CORE_COMMIT)' \
		--spectrum '$(SPECTRUM)' --spectrum-command '$(SPECTRUM_COMMAND)' --spectrum-commit '$(SPECTRUM_COMMIT)' \
		--spectrum-model '$(SPECTRUM_MODEL)' --spectrum-model-command '$(SPECTRUM_MODEL_COMMAND)' \
		--power-run '$(POWER_RUN)' --power-command '$(POWER_COMMAND)' --power-commit '$(POWER_COMMIT)' \
		--gmid '$(GMID_TABLES)' --gmid-commit '$(GMID_COMMIT)' \
		--model-runs '$(MODEL_RUNS)' --model-command '$(MODEL_COMMAND)' --model-commit '$(MODEL_COMMIT)' \
		$(foreach run,$(BLOCK_RUNS),--block-run '$(run)') --block-commit '$(BLOCK_COMMIT)' --commit '$(COMMIT)'
