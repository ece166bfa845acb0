# Wake-up sequencer: d_cosim library, gate-level SPICE netlist, RTL bench, reset test and stdcell flow

LOGIC_RTL := rtl/wakeup.sv
COSIM_DIR := build/cosim
LOGIC_DIR := build/logic

.PHONY: cosim seq-netlist seq-bench seq-reset seq-flow

all: cosim seq-netlist

cosim: $(COSIM_DIR)/wakeup.so

# vlnggen names the library after its first .v argument and exits 0 even when the
# build fails, so the result is renamed and its presence is tested. Verilator's own
# options go after "--" or ngspice takes them for its own.
$(COSIM_DIR)/wakeup.so: rtl/wakeup_cosim.v $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)/wakeup_cosim_obj_dir $(COSIM_DIR)/wakeup_cosim.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall -j 2 \
		$(CURDIR)/rtl/wakeup_cosim.v $(addprefix $(CURDIR)/,$(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/wakeup_cosim.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library" >&2; exit 1; }
	mv $(COSIM_DIR)/wakeup_cosim.so $@

# Gate-level netlist for the powerdown bench
# We run only the stock flow's own synthesis step (1_2_yosys.v) with tests/logic/flow/config.mk, so the
# Liberty, the tie cells and the RTL's sg13g2_lgcp_1 are those of seq-flow. It takes seconds.
SYNTH_WORK := build/synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/ihp-sg13g2/wakeup/base/1_2_yosys.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq-netlist: $(SYNTH_WORK)/wakeup.spice

$(SYNTH_WORK)/wakeup.spice: $(LOGIC_RTL) tests/logic/flow/config.mk tests/logic/flow/constraint.sdc \
		src/maasigmadelta/stdcell_spice.py $(STDCELL_SPICE)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(SYNTH_WORK)
	mkdir -p $(SYNTH_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/tests/logic/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(SYNTH_WORK) PROJECT_ROOT=$(CURDIR) NUM_CORES=2 $(CURDIR)/$(SYNTH_NETLIST) \
		> $(SYNTH_WORK)/synth.log 2>&1 || { tail -40 $(SYNTH_WORK)/synth.log; exit 1; }
	$(PYTHON) -m maasigmadelta.stdcell_spice $(SYNTH_NETLIST) $@ --cells $(STDCELL_SPICE) --top wakeup

# Self-checking RTL bench
$(LOGIC_DIR)/wakeup_tb/Vwakeup_tb: tests/logic/wakeup_tb.sv $(LOGIC_RTL)
	rm -rf $(LOGIC_DIR)/wakeup_tb
	mkdir -p $(LOGIC_DIR)/wakeup_tb
	verilator --binary --timing -Wall -j 2 --no-sched-zero-delay \
		--x-initial unique \
		--top-module wakeup_tb --Mdir $(LOGIC_DIR)/wakeup_tb \
		$(LOGIC_RTL) tests/logic/wakeup_tb.sv > $(LOGIC_DIR)/wakeup_tb/build.log 2>&1 \
		|| { cat $(LOGIC_DIR)/wakeup_tb/build.log; exit 1; }

seq-bench: $(LOGIC_DIR)/wakeup_tb/Vwakeup_tb
	$< +verilator+seed+20250 +verilator+rand+reset+2

# Reset test in Icarus, compiled on every run because vvp refuses another version's output
seq-reset:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s reset_test -o $(LOGIC_DIR)/reset_test.vvp tests/logic/reset_test.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_DIR)/reset_test.vvp

# Stock OpenROAD flow, rerun from scratch each time
FLOW_WORK := build/flow
FLOW_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

seq-flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/tests/logic/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) PROJECT_ROOT=$(CURDIR) NUM_CORES=2 \
		> $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	FLOW_RESULTS=$(CURDIR)/$(FLOW_WORK)/results/ihp-sg13g2/wakeup/base \
		SLOW_LIB=$(FLOW_PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
		FAST_LIB=$(FLOW_PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
		openroad -exit -no_init -no_splash tests/logic/flow/report.tcl
