PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build

.PHONY: all packages gmid rtl seq-bench seq-flow model-records layout floorplan plot test signoff check step headroom crossed \
  montecarlo arrival dips clean

all: packages gmid rtl layout

# PYTHON PACKAGES
# from PyPI on a machine that lacks them; the stamp keeps this to one import check per build folder
PYTHON_PACKAGES := numpy scipy matplotlib pytest gdstk
PACKAGES_STAMP := $(BUILD)/python_packages.stamp
IMPORT_CHECK := $(PYTHON) -c 'import importlib, sys; [importlib.import_module(name) for name in sys.argv[1:]]'

packages: $(PACKAGES_STAMP)

$(PACKAGES_STAMP):
	@mkdir -p $(dir $@)
	@$(IMPORT_CHECK) $(PYTHON_PACKAGES) 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(PYTHON_PACKAGES)
	$(IMPORT_CHECK) $(PYTHON_PACKAGES)
	@touch $@

gmid: $(BUILD)/gmid/flicker.csv

$(BUILD)/gmid/flicker.csv: gmid/sweep.py gmid/extract.py | $(PACKAGES_STAMP)
	$(PYTHON) gmid/sweep.py --out $(BUILD)/gmid

# SEQUENCER FOR D_COSIM
# The benches whose channel starts at its operating point (step, offset, function, testmode, hd3
# and the model's) run a build with a 64-period power-up hold, which the first strobe's count
# outlasts anyway. The power-up, dead-start and re-arm benches run the product's 256 periods.
SEQ_SOURCES := rtl/rishold_seq.sv rtl/rishold_seq_cosim.v
SEQ_VVP := $(BUILD)/rtl/rishold_seq.vvp
SEQ_VVP_SHORT_HOLD := $(BUILD)/rtl/rishold_seq_short_hold.vvp

rtl: $(SEQ_VVP) $(SEQ_VVP_SHORT_HOLD)

$(SEQ_VVP): $(SEQ_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rishold_seq_cosim -o $@ $(SEQ_SOURCES)

$(SEQ_VVP_SHORT_HOLD): $(SEQ_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rishold_seq_cosim -P rishold_seq_cosim.POWERUP_CYCLES=64 -o $@ $(SEQ_SOURCES)

# SEQUENCER BENCH
# the Icarus bench against its reference model, as signoff runs it; the logs go to build/seq_bench
seq-bench: | $(PACKAGES_STAMP)
	$(PYTHON) scripts/seq_bench.py --iverilog $(IVERILOG)

# SEQUENCER FLOW
# the stock OpenROAD flow to detailed route in build/seq_flow, timed at its slow and fast corners
seq-flow: | $(PACKAGES_STAMP)
	$(PYTHON) flow/seq_flow.py

# LAYOUT
# each script regenerates its devices with Magic only when their list changes, so it always runs
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := core hp_network test_mux switch_driver bias

layout: $(addprefix layout-,$(LAYOUT_CELLS))

layout-%: | $(PACKAGES_STAMP)
	$(PYTHON) layout/$*.py $(BUILD)/gds/$*.gds

# FLOORPLAN
# the drawn leaves placed as the channel's wire loads assume, with each net's route estimate
floorplan: layout
	$(PYTHON) scripts/floorplan.py --png doc/floorplan.png

plot: layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "$(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/gds/$$cell.gds doc/$${cell}_layout.png"; \
	  $(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# SIGN-OFF
# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: all test signoff

# HEADROOM
# The OTA's vds - vdsat, the reference diodes' VSD against their loads' and the reset gate's
# resistance are device quantities, which only the schematic has, so this bench runs with
# --schematic at every corner, outside CI.
CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold,fs_hot

headroom: all
	signoff sim signoff/rishold.toml headroom --schematic --corner $(CORNERS) --out $(BUILD)/headroom

# MAIN JOB
# the whole-channel step bench at the typical corner, with a plot of its differential output
step: all
	signoff sim signoff/rishold.toml step --corner tt --out $(BUILD)/step
	$(PYTHON) scripts/plot_step.py $(BUILD)/step/spec/step $(BUILD)/step_tt.png

# CORNER CROSSINGS
# outside CI; CROSSINGS and BENCHES narrow the runs, names with commas between them
JOBS ?= 6
CROSSINGS ?=
BENCHES ?=
MINUTES ?=

crossed: all
	$(PYTHON) scripts/crossed.py --jobs $(JOBS) $(if $(CROSSINGS),--crossings $(CROSSINGS)) \
	  $(if $(BENCHES),--benches $(BENCHES)) $(if $(MINUTES),--minutes $(MINUTES))

# MONTE CARLO
# outside CI; about 30 minutes of the whole machine at 100 samples. signoff's exit status is not
# taken, because a missed row is a result: the summary fails where a row has no values
SAMPLES ?= 100
SEED ?= 2
CORNER ?=
CORES ?=
MONTECARLO_BENCHES := offset step

montecarlo: all
	signoff sim signoff/rishold.toml $(MONTECARLO_BENCHES) --samples $(SAMPLES) --seed $(SEED) \
	  --out $(BUILD)/montecarlo $(if $(CORNER),--corner $(CORNER)) $(if $(CORES),-j $(CORES)) \
	  2>&1 | tee $(BUILD)/montecarlo.log
	$(PYTHON) scripts/montecarlo.py signoff/rishold.toml $(BUILD)/montecarlo $(MONTECARLO_BENCHES) \
	  --log $(BUILD)/montecarlo.log

# JAMMER ARRIVAL
# outside CI; the residual against the jammer's arrival, as 100 ns steps delayed from CW-on (negative
# is before it) and as slow ramps from CW-on. The opening of the reset lies near 4.1 us after CW-on.
# signoff's exit status is not taken, because a missed point is a result: the script fails where a
# point has no value
STEP_DELAYS ?= -1.2u,-0.5u,0,1u,2u,2.4u,2.6u,2.8u,3u,3.2u,3.4u,3.6u,3.8u
RAMP_EDGES ?= 1u,3u,5u
ARRIVAL_SIM = signoff sim signoff/rishold.toml step --corner $(CORNERS) --samples $(SAMPLES) -j $(JOBS)

arrival: CORNERS = tt,ss_hot
arrival: SAMPLES = 3
arrival: JOBS = 2
arrival: all
	@mkdir -p $(BUILD)/arrival
	rm -f $(BUILD)/arrival/table.md
	$(ARRIVAL_SIM) --at step_delay=$(STEP_DELAYS) --out $(BUILD)/arrival/steps 2>&1 | tee $(BUILD)/arrival/steps.log
	$(ARRIVAL_SIM) --at step_edge=$(RAMP_EDGES) --out $(BUILD)/arrival/ramps 2>&1 | tee $(BUILD)/arrival/ramps.log
	$(PYTHON) scripts/arrival.py $(BUILD)/arrival/table.md --corners $(CORNERS) --samples $(SAMPLES) \
	  --sweep $(BUILD)/arrival/steps step_delay=$(STEP_DELAYS) --sweep $(BUILD)/arrival/ramps step_edge=$(RAMP_EDGES)

# SUPPLY DIPS
# outside CI; the released channel through a supply dip, over its level and length, at the corners
# where the start-up device was seen swinging the outputs after a dropout (ss_cold, ff_hot), at the
# output common mode's worst crossing (fs_hot) and where its integrator still swings (sf_cold). The
# dip bench has no row, so signoff's exit status is not taken: the script fails where a run has no
# figure
DIP_LEVELS ?= 0,0.3,0.5,0.7,0.9,1.2
DIP_LENGTHS ?= 1u,3u,10u,30u
DIP_CORNERS ?= ss_cold,ff_hot,fs_hot,sf_cold

dips: all
	@mkdir -p $(BUILD)/dips
	rm -f $(BUILD)/dips/table.md
	signoff sim signoff/rishold.toml dip --corner $(DIP_CORNERS) --at dip_level=$(DIP_LEVELS) \
	  --at dip_length=$(DIP_LENGTHS) -j $(JOBS) --out $(BUILD)/dips/runs 2>&1 | tee $(BUILD)/dips/runs.log
	$(PYTHON) scripts/dips.py $(BUILD)/dips/table.md --runs $(BUILD)/dips/runs/spec/dip --corners $(DIP_CORNERS) \
	  --levels $(DIP_LEVELS) --lengths $(DIP_LENGTHS)

# MODEL RECORDS
# outside CI; the model bench at tt and at ss_hot, whose residual at the short reset is the
# largest, then the reset-length sweep, the step sizes and the FM0 eye from its parameters
model-records: all
	signoff sim signoff/rishold.toml model --corner tt,ss_hot --out $(BUILD)/model
	$(PYTHON) scripts/model_records.py $(BUILD)/model/spec/model/tt $(BUILD)/model/spec/model/ss_hot \
	  --plot $(BUILD)/residual_vs_reset.png --eye $(BUILD)/fm0_eye.png | tee $(BUILD)/model_records.log

test: | $(PACKAGES_STAMP)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
