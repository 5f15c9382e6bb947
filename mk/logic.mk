# Loop logic, oscillator-divider model and behavioural loop
LOGIC_BUILD := $(BUILD)/logic
TDC_READOUT ?= rtl/tdc_readout.sv
TDC_BEHAV ?= model/tdc_behav.v
LOGIC_RTL := rtl/mash1.sv rtl/dtc_ctrl.sv rtl/loop_filter.sv rtl/regs.sv rtl/seq.sv \
	rtl/freq_search.sv rtl/dtc_lms.sv rtl/lock_detect.sv rtl/monitor.sv $(TDC_READOUT) \
	rtl/norsha_logic.sv

.PHONY: model-osdi cosim test-rtl loop-behav dco-div-check logic-synth-check
all: model-osdi cosim

model-osdi: $(BUILD)/model/dco_div.osdi

$(BUILD)/model/dco_div.osdi: model/dco_div.va
	mkdir -p $(dir $@)
	openvaf -o $@ $<

# d_cosim images: plain for the behavioural decks, inverted outputs for the transistor deck
cosim: $(LOGIC_BUILD)/norsha_cosim.vvp $(LOGIC_BUILD)/norsha_cosim_inv.vvp

$(LOGIC_BUILD)/norsha_cosim.vvp: $(LOGIC_RTL) model/cosim/norsha_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -s norsha_cosim -P norsha_cosim.INVERT=0 -P norsha_cosim.RAW_W=18 -o $@ $^

$(LOGIC_BUILD)/norsha_cosim_inv.vvp: $(LOGIC_RTL) model/cosim/norsha_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -s norsha_cosim -P norsha_cosim.INVERT=1 -P norsha_cosim.RAW_W=18 -o $@ $^

test-rtl:
	$(PYTHON) tests/rtl/run.py

loop-behav:
	$(PYTHON) model/loop_behav.py --tdc-readout $(TDC_READOUT) --tdc-behav $(TDC_BEHAV)

dco-div-check:
	$(PYTHON) model/dco_div_check.py $(TDC_READOUT) $(TDC_BEHAV)

logic-synth-check: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth_check.log -p "read_slang $(LOGIC_RTL) --top norsha_logic; synth -top norsha_logic; check -assert"
