# ------------------------------------------------------------------
# Makefile: build, simulate and sign off the receive channel
# ------------------------------------------------------------------

PYTHON  ?= python3
NGSPICE ?= ngspice
CONFIG  := signoff/cmut_rx.toml
BUILD   := build

FLOW_HOME ?= /opt/orfs/flow

RTL     := rtl/sequencer_cosim.v rtl/sequencer.sv
COSIM   := $(BUILD)/sequencer_cosim.so

.PHONY: all deps cosim layout sim signoff pending unit test mismatch crossings coverage model-sweeps \
        flow datasheet clean

all: cosim

# ------------------------------------------------------------------
# Tools the project imports
# ------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	@for tool in $(NGSPICE) verilator iverilog vvp yosys openroad magic netgen klayout signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD flow scripts: FLOW_HOME=$(FLOW_HOME)"; exit 1; }

# ------------------------------------------------------------------
# Co-simulation library
# ------------------------------------------------------------------

# vlnggen works in the current folder and names the library after the first
# .v file, so it runs in its own folder with the plain-Verilog top first.
$(COSIM): $(RTL) | deps
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/sequencer_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/sequencer_cosim.so $@

cosim: $(COSIM)

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS  := $(BUILD)/layout/tia_core.gds $(BUILD)/layout/feedback_bank.gds

$(BUILD)/layout/%.gds: layout/%.tcl | deps
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 \
	    || { cat $(BUILD)/layout/$*.log; exit 1; }
	test -f $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

layout: $(LAYOUTS)

# ------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: cosim layout
	signoff sim $(CONFIG) channel --corner tt

# Every configuration in signoff/ runs whole, the channel's last so that its
# verdict is the last line.
signoff: cosim layout
	@status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

unit: deps
	$(PYTHON) -m pytest -q tests

test: signoff
	@$(MAKE) --no-print-directory pending
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------

# Fixed-seed mismatch samples, a run for each bench, corner and sample
# count. Each sample's seed is its number, so a run repeats exactly.
MISMATCH_RUNS := decision_margin:tt:40 decision_margin:ss_cold:40 decision_margin:ff_hot:100 \
                 comparator_offset:tt:40 comparator_offset:ss_cold:40 comparator_offset:ff_hot:40 \
                 selftest:tt:5 selftest:ss_cold:5 selftest:ff_hot:5 \
                 ac:tt:20 supply:tt:20
run_field = $(word $(2),$(subst :, ,$(1)))
MISMATCH  := $(foreach run,$(MISMATCH_RUNS),$(BUILD)/mismatch/$(call run_field,$(run),1)-$(call run_field,$(run),2))

define mismatch_rule
$(BUILD)/mismatch/$(call run_field,$(1),1)-$(call run_field,$(1),2): cosim layout
	signoff sim $(CONFIG) $(call run_field,$(1),1) --corner $(call run_field,$(1),2) \
	    --samples $(call run_field,$(1),3) --out $$@ > $$@.log 2>&1; \
	    status=$$$$?; cat $$@.log; exit $$$$status
endef
$(foreach run,$(MISMATCH_RUNS),$(eval $(call mismatch_rule,$(run))))

# Make goes on past a failed run (-k), so the other runs still finish.
mismatch:
	rm -rf $(BUILD)/mismatch && mkdir -p $(BUILD)/mismatch
	$(MAKE) --no-print-directory -k $(MISMATCH)

crossings: cosim layout
	signoff run crossings/cmut_rx_crossings.toml

# Defects of tests/defects that leave every binding row within its limit.
# A part with one of them is good, so the self-test must pass it. The other
# defects are the faults of coverage/cmut_rx_coverage.toml, which the
# self-test must fail, and results.py checks that each defect is in one
# list only.
COVERAGE_PASS := low_leg_one_open core_fingers_open
COVERAGE      := $(BUILD)/coverage

# An escape, or a good part that fails, is a result to record, so signoff
# may end in FAIL and make goes on. A configuration that can't be read, a
# missing file or a run that crashed stops it.
coverage: cosim layout
	rm -rf $(COVERAGE) && mkdir -p $(COVERAGE)
	$(PYTHON) coverage/results.py lists coverage/cmut_rx_coverage.toml $(COVERAGE_PASS)
	signoff run coverage/cmut_rx_coverage.toml > $(COVERAGE)/faults.log 2>&1; \
	    status=$$?; cat $(COVERAGE)/faults.log; test $$status -le 1
	$(PYTHON) coverage/results.py failing $(BUILD)/signoff/cmut_rx_coverage > $(COVERAGE)/faults.txt
	$(MAKE) --no-print-directory $(COVERAGE_PASS:%=$(COVERAGE)/%.txt)
	@echo "Coverage of tests/defects:"
	@cat $(COVERAGE)/faults.txt $(COVERAGE_PASS:%=$(COVERAGE)/%.txt) | tee $(COVERAGE)/results.txt

# A patched copy of the tracked files for each defect expected to pass.
# The patches touch no RTL, so the copy takes this tree's co-simulation
# library and draws its own layouts.
$(COVERAGE)/%.txt: tests/defects/%.patch
	rm -rf $(COVERAGE)/$* && mkdir -p $(COVERAGE)/$*/$(BUILD)
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C $(COVERAGE)/$*
	cd $(COVERAGE)/$* && patch -p1 -s < $(abspath $<)
	cp $(COSIM) $(COVERAGE)/$*/$(COSIM)
	$(MAKE) --no-print-directory -C $(COVERAGE)/$* layout > $(COVERAGE)/$*.layout.log 2>&1 \
	    || { cat $(COVERAGE)/$*.layout.log; exit 1; }
	cd $(COVERAGE)/$* && signoff run coverage/cmut_rx_pass.toml > ../$*.log 2>&1; \
	    status=$$?; cat ../$*.log; test $$status -le 1
	$(PYTHON) coverage/results.py passing $(COVERAGE)/$*/$(BUILD)/signoff/cmut_rx_pass $* > $@

# Transistor and model transimpedance from 100 kHz to 20 MHz at every
# corner, and a long seeded noise record of the model against .noise.
model-sweeps: cosim layout
	rm -rf $(BUILD)/model-sweeps
	$(PYTHON) model/sweeps.py $(BUILD)/model-sweeps

# The sequencer's flow by hand, for its layout
flow: deps
	sh flow/run.sh $(BUILD)/flow

# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------

DATASHEET := $(BUILD)/datasheet
comma     := ,

# The sweeps go past the specified input and a power-down run breaks the
# supply rows on purpose, so signoff's verdict is printed and not obeyed.
# plots.py fails on any figure that a run did not leave.
define datasheet_run
	signoff sim $(CONFIG) $(2) --out $(DATASHEET)/$(1) > $(DATASHEET)/$(1).log 2>&1; \
	    echo "$(1): signoff sim exit $$?"; grep "^row" $(DATASHEET)/$(1).log || true
endef

# Runs behind the datasheet's curves, then the figures in doc/figures.
datasheet: cosim layout
	rm -rf $(DATASHEET) && mkdir -p $(DATASHEET)/layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(call datasheet_run,thd,thd --corner tt$(comma)ss_cold$(comma)ff_hot --at amplitude=5u$(comma)10u$(comma)15u$(comma)20u$(comma)25u$(comma)30u -j 4)
	$(call datasheet_run,power_down,supply --corner tt$(comma)ss_cold$(comma)ff_hot --at rx_off_time=2u -j 3)
	$(call datasheet_run,selftest,selftest --corner tt)
	$(PYTHON) model/sweeps.py $(DATASHEET)/sweeps
	sh flow/run.sh $(DATASHEET)/flow
	cp $(LAYOUTS) $(DATASHEET)/layout/
	cp $(DATASHEET)/flow/orfs/results/sky130hd/sequencer/base/6_final.gds $(DATASHEET)/layout/sequencer.gds
	$(PYTHON) doc/plots.py $(DATASHEET) doc/figures

clean:
	rm -rf $(BUILD)
