# Synthesis of the select logic and its SPICE netlist.
#   make -C syn        build/stil_sel.v, build/stil_sel.json, build/stil_sel.spice
ROOT      := ..
BUILD     := $(ROOT)/build
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON    ?= python3
# The subcircuit's ports, fixed for the DAC's top cell
SEL_PORTS := D7 D6 D5 D4 D3 D2 D1 D0 EN FAST RNG STB \
             $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,FS$(i)) \
             $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,FSB$(i)) \
             $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,CS$(i)) \
             $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,CSB$(i)) \
             ENN ENNB ENW ENWB ENA ENAB FSTA FSTAB NRW NRWD VDD VSS
# abc hangs with a long TMPDIR
export TMPDIR := /tmp

all: $(BUILD)/stil_sel.spice

$(BUILD)/stil_sel.json $(BUILD)/stil_sel.v: stil_sel.tcl $(ROOT)/rtl/stil_sel.sv
	mkdir -p $(BUILD)
	cd $(ROOT) && yosys -q -l build/stil_sel.yosys.log -c syn/stil_sel.tcl

$(BUILD)/stil_sel.spice: $(BUILD)/stil_sel.json $(ROOT)/tools/netlist2spice.py $(ROOT)/tools/check_gating.py
	$(PYTHON) $(ROOT)/tools/check_gating.py $(BUILD)/stil_sel.json
	$(PYTHON) $(ROOT)/tools/netlist2spice.py $(BUILD)/stil_sel.json $(KIT_SPICE) --top stil_sel --ports "$(SEL_PORTS)" -o $@

clean:
	rm -f $(BUILD)/stil_sel.v $(BUILD)/stil_sel.json $(BUILD)/stil_sel.spice $(BUILD)/stil_sel.stat.txt $(BUILD)/stil_sel.yosys.log

.PHONY: all clean

# Self-checking Icarus bench of the RTL and of the gate netlist against the behavioural
# model, with the reset test (tests/logic/tb_stil_sel.sv, run by benches/logic/run.py,
# the signoff bench `logic`). Its work files go to build/logic/.
logic: $(BUILD)/stil_sel.spice
	cd $(ROOT) && $(PYTHON) benches/logic/run.py

.PHONY: logic
