# Make fragment for the wake sequencer (included by the project's Makefile; run from the project's root).
#   make logic   builds, from rtl/wake_seq.sv and the kit under $(PDK_ROOT):
#     build/logic/wake_seq_syn.v    Yosys netlist mapped onto sky130_fd_sc_hd (typical Liberty)
#     build/spice/wake_seq.spice    that netlist as X lines of the kit cells, .subckt wake_seq

ifndef PDK_ROOT
$(error PDK_ROOT is not set: the logic is mapped onto the kit under $$PDK_ROOT/sky130A)
endif

LOGIC_SC_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY   := $(LOGIC_SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS     := $(LOGIC_SC_HD)/spice/sky130_fd_sc_hd.spice
LOGIC_RTL       := rtl/wake_seq.sv
LOGIC_PYTHON    ?= python3
# Subcircuit pin order of wake_seq (docs, Blocks: Ports); the converter fails if the netlist's differs.
LOGIC_PORTS     := clk en bias_ok pre ready vdd vss

.PHONY: logic
logic: build/logic/wake_seq_syn.v build/spice/wake_seq.spice

# A Yosys script reads no environment variable: link the kit's Liberty where the script reads it.
build/logic/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LOGIC_LIBERTY)
	@mkdir -p $(@D)
	ln -sf $(LOGIC_LIBERTY) $@

build/logic/wake_seq_syn.v: $(LOGIC_RTL) scripts/synth_wake_seq.ys build/logic/sky130_fd_sc_hd__tt_025C_1v80.lib
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth_wake_seq.log scripts/synth_wake_seq.ys

build/spice/wake_seq.spice: build/logic/wake_seq_syn.v scripts/netlist_to_spice.py $(LOGIC_CELLS)
	@mkdir -p $(@D)
	$(LOGIC_PYTHON) scripts/netlist_to_spice.py build/logic/wake_seq_syn.v $@ \
	    --cells $(LOGIC_CELLS) --top wake_seq --ports $(LOGIC_PORTS)
