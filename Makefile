# ------------------------------------------------------------------------------
# Makefile    Build, benches and sign-off of Aegdel
# ------------------------------------------------------------------------------

CONFIG       := signoff/aegdel.toml
CORNER       ?= tt_025C_1v80
BENCH        ?= line
PYTHON       ?= python3
BUILD        := build
LOGIC_BUILD  := $(BUILD)/logic
LOGIC_RTL    := $(wildcard rtl/*.sv)
LOGIC_PRESET ?= tb/preset_default.svh
IVERILOG_SV  := iverilog -g2012
PACKAGES     := pytest numpy matplotlib
comma        := ,

.PHONY: all setup rtl flow gds wiring layout-plot lint unit test signoff sim loop loop-whole crossings plots tuning tuning-plot jitter-plot clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

# Python packages are installed only when one fails to import; tools and the
# kit are checked, never installed.
setup:
	@sh scripts/check_tools.sh
	@$(PYTHON) -c 'import importlib, sys; [importlib.import_module(name) for name in sys.argv[1:]]' \
	    $(PACKAGES) 2> /dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PACKAGES) \
	    || { echo "could not install the Python packages: $(PACKAGES)"; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

$(LOGIC_BUILD):
	mkdir -p $@

# compiled logic for d_cosim; the loop bench compiles its own with its preset
rtl: $(LOGIC_BUILD)/logic.vvp

$(LOGIC_BUILD)/logic.vvp: tb/logic_cosim.sv $(LOGIC_PRESET) $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG_SV) -Itb -DPRESET_FILE='"$(abspath $(LOGIC_PRESET))"' -o $@ tb/logic_cosim.sv $(LOGIC_RTL)

# routed logic through the stock ORFS flow, and its figures
flow: setup
	bash flow/run_flow.sh $(BUILD)/flow
	$(PYTHON) scripts/flow_figures.py $(BUILD)/flow

# the three front ends must accept the same source
lint: setup
	verilator --lint-only -Wall --top-module aegdel_logic $(LOGIC_RTL)
	yosys -q -p 'read_slang $(LOGIC_RTL) --top aegdel_logic'

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# klayout.db from $(PYTHON_EXE), else from python3
KLAYOUT_PYTHON = $(shell for p in "$$PYTHON_EXE" python3; do \
	[ -n "$$p" ] && "$$p" -c 'import klayout.db' 2>/dev/null && { echo "$$p"; break; }; done)

gds: $(BUILD)/gds/detector.gds

$(BUILD)/gds/detector.gds: layout/detector.py circuits/detector.spice
	@[ -n "$(KLAYOUT_PYTHON)" ] || { echo "no Python with the klayout module: set PYTHON_EXE"; exit 1; }
	$(KLAYOUT_PYTHON) layout/detector.py $@

# extracted wiring of each net against its budget; over budget is reported,
# not failed, because the detector bench judges its effect
wiring: $(BUILD)/gds/detector.gds
	signoff extract signoff/detector.toml detector
	$(PYTHON) scripts/net_wiring.py $(BUILD)/extracted/detector.spice; test $$? -le 1

layout-plot: $(BUILD)/gds/detector.gds
	$(PYTHON) scripts/plot_layout.py $< --out doc/detector_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: setup rtl
	$(PYTHON) -m pytest -q tests
	SIGNOFF_DIR=$(abspath $(LOGIC_BUILD)) bash benches/logic.sh

# Benches at a time: one a core, and no more than the memory holds at two
# whole-line runs of about 2 GB a bench (5 on 24 GB); the loop and model
# benches admit each of their ngspice runs by cores and memory as well
# (benches/ngspice_run.py).
SIGNOFF_JOBS ?= $(shell $(PYTHON) benches/ngspice_run.py)

signoff: setup rtl gds
	@[ -n "$(SIGNOFF_JOBS)" ] || { echo "could not size the sign-off's jobs from this machine"; exit 1; }
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)
	signoff run -j $(SIGNOFF_JOBS) signoff/detector.toml

test: setup lint unit signoff

# one bench at one corner while designing
sim: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# closed loop at the typical corner
loop: setup rtl
	signoff sim $(CONFIG) loop --corner tt_025C_1v80

# block benches at the range crossings, outside CI; the standby row's own
# corner is replaced, so the fast standby runs are judged against 20 uA and
# the command exits 1 on them
CROSSINGS := ss_125C_1v71,ff_n40C_1v89,ff_125C_1v71,ss_n40C_1v71_rclow,ff_125C_1v89_rchigh

crossings:
	signoff sim benches/crossings.toml line detector divider standby --corner $(CROSSINGS) \
	    -j 2 --samples 0 --out $(BUILD)/crossings

# time-step convergence table, outside CI, two ngspice runs at a time
.PHONY: convergence
convergence:
	signoff sim benches/convergence.toml convergence --corner $(CORNER) --out $(BUILD)/convergence
	@sed -n 's/^row //p' $(BUILD)/convergence/spec/convergence/$(CORNER)/command.log

# loop run of the last `make loop`
LOOP_RUN := $(BUILD)/signoff/aegdel.sim.loop/spec/loop/tt_025C_1v80

# lock transient plot from the last loop run, edges at half its supply
plots:
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/settling.txt --code 'v(code_mon)' --from 0.09e-6 \
	    --out doc/lock_transient.png

# line bench at three corners, one run at a time, and its tuning curves
TUNING_CORNERS := tt_025C_1v80,ss_n40C_1v71,ff_125C_1v89
TUNING_RUNS    ?= $(BUILD)/tuning

tuning: setup
	signoff sim $(CONFIG) line --corner $(TUNING_CORNERS) -j 1 --out $(BUILD)/tuning
	$(MAKE) tuning-plot TUNING_RUNS=$(BUILD)/tuning

tuning-plot:
	$(PYTHON) scripts/plot_tuning.py $(TUNING_RUNS) --out doc/tuning_curves.png

# whole IP on transistors in closed loop from a loop run's settling preset,
# outside CI (over an hour of CPU at tt)
LOOP_WHOLE_FROM ?= $(LOOP_RUN)
LOOP_WHOLE_US   ?= 1.2

loop-whole:
	$(PYTHON) benches/loop.py --whole $(LOOP_WHOLE_FROM) --dir $(BUILD)/loop_whole \
	    --settle-us $(LOOP_WHOLE_US) --timeout-minutes 300

# random-jitter estimate at the three corners and its plot
JITTER_CORNERS := tt_025C_1v80,ss_n40C_1v71,ff_125C_1v89
JITTER_RUN     := $(BUILD)/jitter/spec/jitter

jitter-plot:
	signoff sim $(CONFIG) jitter --corner $(JITTER_CORNERS) --out $(BUILD)/jitter
	$(PYTHON) scripts/plot_jitter.py $(foreach corner,$(subst $(comma), ,$(JITTER_CORNERS)),$(JITTER_RUN)/$(corner)/jitter_budget.json) \
	    --out doc/phase_noise_by_source.png

clean:
	rm -rf $(BUILD)
