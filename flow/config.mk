# The wake sequencer (rtl/wake_seq.sv) through OpenROAD-flow-scripts' stock flow on sky130hd.
# Read by `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>`, which flow/run_flow.sh calls with
# WORK_HOME set to its output folder, so nothing is written in $(FLOW_HOME) or the project's sources.
# PDK_ROOT must be set (the kit's slow and fast Liberty are read from it, not from the platform).

export DESIGN_NAME     = wake_seq
export PLATFORM        = sky130hd

# this file's folder (flow/) and the project's root, from the path make read it by
WAKE_FLOW_DIR         := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(abspath $(WAKE_FLOW_DIR)/../rtl/wake_seq.sv)
export SDC_FILE        = $(WAKE_FLOW_DIR)/constraint.sdc
# the same SystemVerilog front end as the project's own synthesis (scripts/synth_wake_seq.ys)
export SYNTH_HDL_FRONTEND = slang

# Timing corners: the kit's slowest and fastest Liberty of sky130_fd_sc_hd (flow/run_flow.sh says
# why these two). Synthesis maps on the platform's typical Liberty; every later step repairs at both.
SC_HD_LIB             := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns over zero at the fast corner, so that routing's detours keep it positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Six flops and a few gates: a fixed small die. 50 x 50 um holds one met4 and one met5 strap of the
# platform's power grid (pitch 27.14 / 27.2 um, offset 13.6 um), which a smaller die would not.
export DIE_AREA        = 0 0 50 50
export CORE_AREA       = 5.52 5.44 44.62 43.52
export PLACE_DENSITY   = 0.35

# Port buffers: the kit's buf_2, as in the project's own synthesis (scripts/synth_wake_seq.ys), which
# drives pre into im2_core. Left to itself buffer_ports took clkdlybuf4s50_1, a delay cell (3.9 ns at
# the slow corner), on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# the only seed of the flow (detailed route); fixed, so a run repeats
export OR_SEED         = 42
