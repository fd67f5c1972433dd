# Obrix receive lane. `make help` lists the targets.
#
# Variables (override on the command line, e.g. `make lane CORNER=slow`):
#   CORNER   corner of `make lane` and `make deser` (typ slow slow_cold fast)   default typ
#   BLOCKS_JOBS corners of bench blocks run at once by `make model-params`        default 1
#   PDK_ROOT where the IHP SG13G2 kit is installed                               default /opt/pdk
#   FLOW_HOME where OpenROAD-flow-scripts' flow/ is installed (make flow)          default /opt/orfs/flow

SHELL      := /bin/bash
ROOT       := $(abspath .)
BUILD      := $(ROOT)/build
PYTHON     := /usr/bin/python3
CORNER     ?= typ
# bench blocks' corners at once in `make model-params` (each one ngspice process at a time)
BLOCKS_JOBS ?= 1
# the lane runs whose folders `make plots` reads: PLOT_LANE/typ and PLOT_LANE/slow_cold, the
# lane bench's run folders of a whole signoff run (make plots PLOT_LANE=CLONE/build/signoff/
# obrix/spec/lane PLOT_COMMIT=C: the commit that the run was made on, written in each title)
PLOT_LANE  ?= $(BUILD)/signoff/obrix/spec/lane
PLOT_COMMIT ?= $(shell git describe --always --dirty --abbrev=7)
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
# where the kit's OpenROAD flow scripts (ORFS) are installed (`make flow`, bench flow)
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME
# cores for the C++ builds of `tools` and `model` (their sub-makes run in parallel even when
# make itself was started without -j; Verilator's generated model alone is about 8 minutes on
# one core)
JOBS       ?= $(shell nproc)

APT_PACKAGES := build-essential python3-numpy
PLOT_PACKAGES := python3-matplotlib

.PHONY: help setup plot-setup tools model model-test logic-bench test lane model-params deser power-blocks code-scan stress-hot hmargin-lane modes plots scaffold-lane signoff clean rtl-lint rtl-synth rtl-test flow layout layout-check layout-gds layout-png

help:            ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

# Installs the Debian packages given that are missing (as root), or names them and fails.
define apt_need
	@missing=""; for p in $(1); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" = 0 ]; then apt-get update -q && apt-get install -y -q $$missing; \
	  else echo "setup: please install:$$missing" >&2; exit 1; fi; fi
endef

setup:           ## install the Debian packages the build uses (as root), and check the tools
	$(call apt_need,$(APT_PACKAGES))
	@for t in ngspice g++ signoff verilator iverilog yosys klayout openroad; do command -v $$t >/dev/null || { echo "setup: $$t is not on PATH" >&2; exit 1; }; done
	@test -f "$$FLOW_HOME/Makefile" || { echo "setup: no ORFS flow under FLOW_HOME=$$FLOW_HOME (bench flow, make flow)" >&2; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

plot-setup: setup  ## install what `make plots` needs as well (matplotlib)
	$(call apt_need,$(PLOT_PACKAGES))

tools: setup     ## build the measurement tool build/bin/obrix-meas
	$(MAKE) -j$(JOBS) -C tools/meas BUILD=$(BUILD)

model: tools     ## build the C++ lane model around the Verilated logic: build/bin/obrix-model
	$(MAKE) -j$(JOBS) -C model BUILD=$(BUILD) JOBS=$(JOBS)

model-test: model  ## the model's own tests (tests/model); last line 'N passed, N failed'
	@$(MAKE) -s -C model test BUILD=$(BUILD)

logic-bench: model  ## the logic bench: every scenario on the synthetic parameters, and the reset test
	bash benches/logic/run.sh

# The drawn interpolator: layout/phase_interp.py (with layout/pi_core.py and layout/pi_dac.py)
# through KLayout and the kit's PCells; signoff's checks and the benches read the GDS.
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t
# The benches simulate build/extracted/phase_interp.merged.spice: Magic's extraction through
# `signoff extract` with its parallel fingers merged and shorted dummies dropped, the isolation
# boxes' junctions measured from the GDS added, and the GDS's sha256 written in
# (layout/merge_parallel.py; both configurations name it as the cell's `extracted` netlist,
# signoff's lvs and pex check it against the schematic and Magic's capacitance, and the benches
# refuse it when the GDS beside it has another hash: benches/common/netlist_gds.py).
# Drawing needs KLayout and the kit alone (layout-check); the extraction also signoff, which
# runs Magic, and KLayout's Python module in $(PYTHON) (merge_parallel.py reads the GDS).
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_PR_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
layout-check:    ## check what drawing the interpolator needs: KLayout and the kit's PCells and device cells
	@command -v klayout >/dev/null || { echo "layout-check: klayout is not on PATH" >&2; exit 1; }
	@test -d $(KIT_KLAYOUT)/python/sg13g2_pycell_lib || { echo "layout-check: no PCell library of the IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT) ($(KIT_KLAYOUT)/python/sg13g2_pycell_lib)" >&2; exit 1; }
	@test -f $(KIT_PR_GDS) || { echo "layout-check: no device cells of the IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT) ($(KIT_PR_GDS))" >&2; exit 1; }

# `layout-gds` and `layout` always draw and extract again (the fault pi_layout_iq_swapped of
# signoff/phase_interp.toml builds its patched copy with `make layout-gds`); the targets that
# read the drawn block while a signoff run may be reading the same files (`make test`) name
# the files instead, which make rebuilds only when a source is newer, so nothing that a
# running signoff run reads is rewritten under it.
LAYOUT_GDS := $(BUILD)/gds/phase_interp.gds
LAYOUT_NET := $(BUILD)/extracted/phase_interp.merged.spice
LAYOUT_SRC := layout/phase_interp.py layout/pi_core.py layout/pi_dac.py layout/pi_common.py
EXTRACT_SRC := layout/extract.toml layout/merge_parallel.py layout/iso_wells.py \
               cells/phase_interp.spice signoff/phase_interp.limits.toml
define draw_layout
	$(KLAYOUT) -r layout/phase_interp.py
endef
define extract_layout
	@for t in signoff magic; do command -v $$t >/dev/null || { echo "layout: $$t is not on PATH (signoff extract runs Magic)" >&2; exit 1; }; done
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || { echo "layout: $(PYTHON) can't import klayout.db (layout/merge_parallel.py reads the GDS)" >&2; exit 1; }
	signoff extract layout/extract.toml phase_interp
	$(PYTHON) layout/merge_parallel.py build/extracted/phase_interp.spice build/extracted/phase_interp.merged.spice --gds build/gds/phase_interp.gds
endef

layout-gds: layout-check  ## draw the phase interpolator: build/gds/phase_interp.gds
	$(draw_layout)

layout: layout-gds  ## draw the phase interpolator and extract it: build/extracted/phase_interp.merged.spice too
	$(extract_layout)

$(LAYOUT_GDS): $(LAYOUT_SRC) | layout-check
	$(draw_layout)

$(LAYOUT_NET): $(LAYOUT_GDS) $(EXTRACT_SRC)
	$(extract_layout)

layout-png: layout-check  ## draw it and write its picture docs/plots/phase_interp_layout.png (commit it)
	$(KLAYOUT) -rd png=docs/plots/phase_interp_layout.png -r layout/phase_interp.py

test: tools model $(LAYOUT_NET)  ## the project's own tests (measurements, channel); last line 'N passed, N failed'
	@bash tests/run.sh $(BUILD)

lane: tools model layout  ## the whole transistor lane at CORNER, trained on the model (no mismatch samples): bits, errors, eye, energy
	signoff sim signoff/obrix.toml lane --corner $(CORNER) --samples 0

model-params: tools model layout  ## bench blocks at every corner, BLOCKS_JOBS corners at once (one process each); writes model/params/CORNER.params, which the lane trains on: commit them
	bash benches/blocks/make_params.sh --jobs $(BLOCKS_JOBS)

deser: tools layout  ## the deserialiser's transistor bench at CORNER
	signoff sim signoff/obrix.toml deser --corner $(CORNER) --samples 0

power-blocks: tools  ## the lane's power and energy per bit by block at typ (schematic; about 30 to 60 minutes): build/power-blocks
	bash benches/lane/power_blocks.sh $(BUILD)/power-blocks

stress-hot: tools layout  ## the lane's device-stress counts (power-down, start-up, run) at ff and 100 C, no corner of the specification (about 30 minutes): build/stress-hot; record them in docs/runs/
	bash benches/lane/stress_hot.sh $(BUILD)/stress-hot

code-scan: tools ## scan of the data-clock code on the lane at typ (16 codes: about 50 minutes on 8 cores)
	bash benches/lane/code_scan.sh $(BUILD)/code-scan

# The modes (docs/runs/modes.md, generated, with docs/plots/bathtub.png): every boost code,
# two GAINS settings and the margin scan, from the model on the committed parameter files;
# MODES_JOBS model runs at once (36 runs of about 25 CPU s each).
MODES_JOBS ?= 3
modes: tools model plot-setup  ## the boost and loop-bandwidth modes and the margin scan from the model: docs/runs/modes.md, docs/plots/bathtub.png (commit them)
	$(PYTHON) model/modes.py --model $(BUILD)/bin/obrix-model --params-dir model/params \
	  --work $(BUILD)/modes --out docs/runs/modes.md --plot docs/plots/bathtub.png \
	  --commit "$$(git describe --always --dirty --abbrev=7)" --jobs $(MODES_JOBS) \
	  $$(test -f docs/runs/hmargin-lane-typ.csv && echo --lane-csv docs/runs/hmargin-lane-typ.csv)

# Too long for CI: each offset is one lane run of about 20 minutes at typ, LANE_JOBS at once.
LANE_JOBS ?= 3
hmargin-lane: tools model  ## the margin scan on the transistor lane at typ about its trained code (OFFSETS="-16 -14 ..."; LANE_JOBS runs at once; hours)
	bash benches/lane/hmargin_scan.sh $(BUILD)/hmargin-lane --jobs $(LANE_JOBS) $(OFFSETS)

plots: tools model plot-setup  ## remake the committed PNGs in docs/plots but the bathtub, `make modes`' and the layout's, from a whole signoff run's lane folders (PLOT_LANE, PLOT_COMMIT)
	$(PYTHON) benches/parts/plot_channel.py --out docs/plots/channel_loss.png --run "the project's channel model, commit $(PLOT_COMMIT)"
	$(PYTHON) benches/lane/plot_eye.py $(PLOT_LANE)/typ docs/plots/eye_ctle_typ.png "typ, schematic with the extracted interpolator, signoff run on $(PLOT_COMMIT)"
	$(PYTHON) benches/lane/plot_eye.py $(PLOT_LANE)/slow_cold docs/plots/eye_ctle_slow_cold.png "slow_cold, schematic with the extracted interpolator, signoff run on $(PLOT_COMMIT)"
	mkdir -p $(BUILD)/plots
	$(BUILD)/bin/obrix-model run --params $(PLOT_LANE)/typ/model.params \
	  --trace $(BUILD)/plots/trace.csv > $(BUILD)/plots/model.txt
	$(PYTHON) model/plot.py trace $(BUILD)/plots/trace.csv docs/plots/training_trace.png "typ parameters of the signoff run on $(PLOT_COMMIT)"

scaffold-lane: tools  ## the lane bench on the behavioural scaffold (bring-up only, not IP)
	bash scaffold/run.sh $(BUILD)/scaffold

signoff: tools model layout  ## signoff run on every configuration, as CI does
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

# The logic (rtl/, its file list rtl/files.f): lint, synthesis and tests; outputs under
# build/rtl/.
rtl-lint:        ## Verilator lint (-Wall) of the logic's top obrix_ctrl (build/rtl/lint.log)
	@bash tests/logic/lint.sh $(BUILD)/rtl

rtl-synth:       ## Yosys (read_slang) synthesis of obrix_ctrl: no latch, no error (build/rtl/synth.log)
	@bash tests/logic/synth.sh $(BUILD)/rtl

rtl-test: tools  ## the logic's tests (Icarus benches, reset test, faults); last line 'N passed, N failed'
	@bash tests/logic/run.sh $(BUILD)

# The logic through Yosys and the kit's stock OpenROAD flow (ORFS under FLOW_HOME, platform
# ihp-sg13g2, 3 cores): flow/run.sh, outputs under build/flow/ (log build/flow/flow.log).
flow:            ## the logic through Yosys and the stock ORFS flow to the routed design: slack, route violations, area
	@bash flow/run.sh

clean:
	rm -rf $(BUILD)
