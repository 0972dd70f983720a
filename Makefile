# pec-im2-mixer: build, test and simulate.
#   make venv               the Python packages (numpy, scipy, pytest) in build/venv
#   make build              xschem netlists of the leaf cells and the wake sequencer's views (from source)
#   make test               the project's own tests (pytest)
#   make sim BENCH=conversion CORNER=tt    one bench at one corner, through signoff's simulator
#   make signoff            the sign-off run on signoff/mixer.toml
#   make crossings          the crossing corners, outside CI (doc/crossings.md)
#   make knobs              the knob study (outside CI): each knob's effect on the injected vector and cost
#   make mismatch-pair      the gain of injection in each mismatch sample (outside CI, about 2 CPU-hours)
#   make reenable-corners   the system bench's re-enable at slow_hot, tt and the fast corners (outside CI; doc/datasheet.md)
#   make flow               wake_seq through the kit's stock OpenROAD flow (sky130hd), timed at slow and fast
# Needs PDK_ROOT (the kit, sky130A), xschem, ngspice, iverilog, yosys, python3 with numpy and pytest.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := gm_stage im2_injector quad if_load bias_gen
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
BENCH      ?= conversion
CORNER     ?= tt
PYTHON     ?= python3
VENV       := build/venv
# the project's Python (numpy, scipy, pytest) lives in $(VENV) (`make venv`): first on PATH for every
# recipe, so python3 in the tests, the sign-off's post scripts and its command benches is that one
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all build venv netlists layouts test sim signoff crossings knobs mismatch-pair reenable-corners flow logic-bench clean
all: build

include scripts/logic.mk
# each drawn block's make fragment (layout/BLOCK.mk) adds its built layout to LAYOUTS
LAYOUTS :=
include $(wildcard layout/*.mk)

build: netlists logic layouts

# the Python packages that the project imports, in a virtual environment under build/ (a system python
# may refuse pip: externally managed); .ci/run makes it first
venv: $(VENV)/bin/python3
$(VENV)/bin/python3:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check 'numpy>=1.24' 'scipy>=1.10' 'pytest>=7'

layouts: $(LAYOUTS)

netlists: $(NETLISTS)

# xschem needs a $HOME/.xschem; several starting at once need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

test: build venv
	$(PYTHON) -m pytest -q tests

# the gain of injection and the injected vector in each of the 8 fixed-seed mismatch samples at tt (outside
# CI: the sign-off's mismatch runs are the IP alone, design note 37); about 2 CPU-hours
mismatch-pair: build
	signoff sim signoff/mixer.toml twotone_pair --corner tt --samples 8

# the system bench with its re-enable deck where CI leaves it out (slow_hot, tt, fast_cold, fast_hot; CI
# runs it at slow_cold): one run a corner, of about 25 CPU-minutes; t_clk at benches/system.sp's own
# 5n, so that the latest-phase rows' values are not run again; the results, failures too, go into the
# datasheet's wake section. `signoff sim` judges every row against these runs, also rows set for other
# corners or clock phases (power at fast_hot, the latest-phase rows at t_clk = 5n), prints those as
# missed and exits 1: the record is the re-enable's figures (reenable*), read from its output
reenable-corners: build
	set -o pipefail; signoff sim signoff/mixer.toml system --corner slow_hot,tt,fast_cold,fast_hot \
	    --at t_clk=5n --at reenable=1 2>&1 | tee build/reenable_corners.txt

sim: build
	signoff sim signoff/mixer.toml $(BENCH) --corner $(CORNER)

signoff: build
	signoff run signoff/mixer.toml

# the crossings (outside CI; results, failures too, go into doc/crossings.md with this command)
crossings: build
	set -o pipefail; signoff run signoff/crossings/crossings.toml 2>&1 | tee build/crossings.txt

# the knob study (outside CI; doc/knob_study.md, generated): each knob of the injection's retune applied
# to a copy of the cells' netlist, the model's block simulations rerun where the change reaches them and
# the corner's other records reused from a model run (KNOB_BASE/CORNER: the model bench's folder of a
# sign-off run, which holds its records), at most three simulations at a time. KNOB_CHECK, when set
# (KNOB:BASE_POST_LOG:KNOB_POST_LOG, from `scripts/knob_study.py check`), adds the two-tone run.
KNOB_BASE    ?= build/signoff/mixer/spec/model
KNOB_OUT     ?= build/knobs
KNOB_CORNERS ?= tt slow_cold fast_hot
# the knobs run at the corners other than tt (empty: all), and further table arguments (--about, --samples,
# --records: see scripts/knob_study.py)
KNOB_CORNER_KNOBS ?=
KNOB_CHECK   ?=
KNOB_TABLE_ARGS ?=
knobs: build
	for c in $(KNOB_CORNERS); do \
	    k=""; if [ "$$c" != tt ] && [ -n "$(KNOB_CORNER_KNOBS)" ]; then k="--knobs $(KNOB_CORNER_KNOBS)"; fi; \
	    $(PYTHON) scripts/knob_study.py run --base $(KNOB_BASE)/$$c --corner $$c --out $(KNOB_OUT) -j 3 $$k || exit 1; \
	done
	$(PYTHON) scripts/knob_study.py table --out $(KNOB_OUT) --md doc/knob_study.md \
	    $(if $(KNOB_CHECK),--check $(KNOB_CHECK)) $(KNOB_TABLE_ARGS)

# the wake sequencer's self-checking bench and reset test in Icarus (RTL and kit-cell netlist)
logic-bench: logic
	$(PYTHON) scripts/logic_bench.py build/logic_bench

# the wake sequencer through the kit's stock OpenROAD flow (sky130hd), timed at slow and fast (about 75 s on 2 cores)
flow:
	PDK_ROOT=$(PDK_ROOT) bash flow/run_flow.sh build/flow

clean:
	rm -rf build
