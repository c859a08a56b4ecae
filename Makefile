# SRO core for a 4.5 GHz FM-UWB receiver, IHP SG13G2.
#   make sro   generate, simulate, sign off, print the specification table (the main job)
#   make test  everything `make sro` does (Monte Carlo included), plus unit tests and the planted faults
# Outputs go to build/ (never committed). See README.md.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := sro

export PDK_ROOT ?= /opt/pdk
# The kit's .spiceinit reads $PDK; this machine's default ($PDK=sky130A) would load the wrong kit.
export PDK      := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
# Shared out among ngspice/DRC runs (one thread each).
JOBS        ?= $(shell nproc)
CORNERS     ?= tt,ss,ff

B       := build
TOP     := sro_core
GEN     := target/release/sro-gen
MODEL   := target/release/sro-model
STAGE   := scripts/stage.sh
VIEWS   := $(B)/sro
PEXNET  := $(B)/pex/sro_pex.spice

include signoff/pex.mk

# From the first release (a v* tag) on, an unmet binding row fails the flow.
SPEC_STRICT := $(if $(shell git tag -l 'v*' 2>/dev/null | head -1),--strict,)

.PHONY: sro test flow kit rust model views drc lvs pex sim mc diag area spec faults unit stages clean

kit:
	@scripts/check_kit.sh

rust:
	@$(STAGE) build cargo build --release --workspace --quiet

# The SRO analysis model: the paper's reference case, ours beside the paper's figures, and its run time.
model: rust
	@$(STAGE) model $(MODEL) reference --out $(B)/model/reference.tsv

# One command writes every view of the core from one circuit description.
views: kit rust
	@$(STAGE) views $(GEN) --out $(VIEWS)
	@$(PYTHON_EXE) scripts/lef_check.py $(VIEWS)/sro.lef $(VIEWS)/sro.gds $(TOP) VDD VSS outp outn rfp rfn q

drc: views
	@$(STAGE) drc $(PYTHON_EXE) signoff/drc.py --gds $(VIEWS)/sro.gds --top $(TOP) --run-dir $(B)/drc

lvs: views
	@$(STAGE) lvs $(PYTHON_EXE) signoff/lvs.py --gds $(VIEWS)/sro.gds --cdl $(VIEWS)/sro.cdl --top $(TOP) --run-dir $(B)/lvs

# RC extraction of the layout (spirals spliced back as our lumped model, see README).
pex: views kpex
	@$(STAGE) pex $(PEX_VENV)/bin/python signoff/pex.py --kpex $(KPEX) --gds $(VIEWS)/sro_pex_in.gds \
	    --cdl $(VIEWS)/sro_pex_in.cdl --top $(TOP) --out-dir $(B)/pex/run --out $(PEXNET) \
	    --splice $(VIEWS)/sro_spirals.spice --reduce ticer

# Benches on the schematic and the extracted netlist at the corners.
sim: views pex
	@$(STAGE) sim python3 scripts/run_benches.py --jobs $(JOBS) --corners $(CORNERS) --benches fr,env \
	    --view schematic=$(VIEWS)/sro.spice --view extracted=$(PEXNET):$(TOP)_pex \
	    --out $(B)/results_sim.tsv --sim-dir $(B)/sim

# Short fixed-seed Monte Carlo of device mismatch on the extracted netlist (gain, and the signal over the
# envelope that grows from mismatch alone with no input).
mc: pex
	@$(STAGE) mc python3 scripts/run_benches.py --jobs $(JOBS) --corners tt_mm --benches mc --seeds 1,2,3 \
	    --view extracted=$(PEXNET):$(TOP)_pex --out $(B)/results_mc.tsv --sim-dir $(B)/sim_mc \
	    --show gain_db,selfstart_db,sig_over_selfstart_db

# The remaining benches, short form: linear-mode check (compression at 2x input, headroom to the saturated
# envelope) on the extracted view, and the dedicated two-period current bench on the schematic.
diag: views pex
	@$(STAGE) diag bash -c "python3 scripts/run_benches.py --jobs $(JOBS) --corners tt --benches lin \
	    --view extracted=$(PEXNET):$(TOP)_pex --out $(B)/results_lin.tsv --sim-dir $(B)/sim_diag \
	    --show compression_db,headroom_db,env_vin_v && python3 scripts/run_benches.py --jobs $(JOBS) --corners tt \
	    --benches cur --view schematic=$(VIEWS)/sro.spice --out $(B)/results_cur.tsv --sim-dir $(B)/sim_diag \
	    --show itot_avg_a,idd_avg_a,iq_avg_a"

area: views
	@$(STAGE) area $(PYTHON_EXE) scripts/area.py $(VIEWS)/sro.gds $(TOP) $(B)/results_area.tsv

spec: sim mc area
	@{ cat $(B)/results_sim.tsv; tail -n +2 $(B)/results_mc.tsv; tail -n +2 $(B)/results_area.tsv; } > $(B)/results.tsv
	@$(STAGE) spec python3 scripts/spec_table.py --spec spec/spec.tsv --results $(B)/results.tsv --out $(B)/spec.tsv $(SPEC_STRICT)

flow: model drc lvs spec diag

sro:
	@rm -f $(B)/stages.tsv
	@$(MAKE) --no-print-directory flow
	@$(MAKE) --no-print-directory stages

unit: rust
	@$(STAGE) unit bash -c "cargo test --release --workspace --quiet && python3 tests/test_spec_table.py"

faults: rust kpex
	@$(STAGE) faults python3 scripts/faults.py --gen $(GEN) --kpex $(KPEX) --out $(B)/faults --jobs $(JOBS)

test:
	@rm -f $(B)/stages.tsv
	@$(MAKE) --no-print-directory unit flow faults
	@$(MAKE) --no-print-directory stages

stages:
	@echo "Stage wall times (s):"; awk -F'\t' '{printf "  %-8s %7s  %s\n", $$1, $$2, $$3}' $(B)/stages.tsv

clean:
	rm -rf $(B)
