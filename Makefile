# SRO core for a 4.5 GHz FM-UWB receiver, IHP SG13G2.
#   make sro   generate, sign off, simulate, print the specification table, the cross-checks and the router test
#   make test  everything `make sro` does, plus the unit and gate tests, the repeat extraction and the planted faults
# Outputs go to build/ (never committed). See README.md.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := sro

export PDK_ROOT ?= /opt/pdk
# The kit's .spiceinit reads $PDK; this machine's default ($PDK=sky130A) would load the wrong kit.
export PDK      := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CARGO       ?= cargo
# Shared out among ngspice/DRC runs (one thread each).
JOBS        ?= $(shell nproc)

# The block the flow signs off: its generator's output stem, top cell, and netlist of views.
B       := build
TOP     := sro_core
GEN     := target/release/sro-gen
MODEL   := target/release/sro-model
STAGE   := scripts/stage.sh
VIEWS   := $(B)/sro
PEXNET  := $(B)/pex/sro_pex.spice
SPECQ   := python3 scripts/specdb.py
# The corners, seeds and conditions live in spec/spec.tsv (cond rows); nothing here restates them.
CORNERS ?= $(shell $(SPECQ) corners)
SEEDS   := $(shell $(SPECQ) seeds)
EXT     := extracted=$(PEXNET):$(TOP)_pex

include signoff/pex.mk

# From the first release (a v* tag) on, an unmet binding row fails the flow.
SPEC_STRICT := $(if $(shell git tag -l 'v*' 2>/dev/null | head -1),--strict,)

.PHONY: sro test flow kit rust model views drc lvs pex pexrepeat sim mc diag spiral area spec xcheck route faults unit \
        gates stages clean

kit:
	@scripts/check_kit.sh

rust:
	@$(STAGE) build $(CARGO) build --release --workspace --quiet

# The SRO analysis model: the paper's reference case, ours beside the paper's figures, and its run time.
model: rust
	@mkdir -p $(B)/model && $(STAGE) model $(MODEL) reference --out $(B)/model/reference.tsv

# One command writes every view of the core from one circuit description.
views: kit rust
	@$(STAGE) views $(GEN) --out $(VIEWS)
	@$(PYTHON_EXE) scripts/lef_check.py $(VIEWS)/sro.lef $(VIEWS)/sro.gds $(VIEWS)/sro.cdl $(TOP) README.md

drc: views
	@$(STAGE) drc $(PYTHON_EXE) signoff/drc.py --gds $(VIEWS)/sro.gds --top $(TOP) --run-dir $(B)/drc

lvs: views
	@$(STAGE) lvs $(PYTHON_EXE) signoff/lvs.py --gds $(VIEWS)/sro.gds --cdl $(VIEWS)/sro.cdl --top $(TOP) --run-dir $(B)/lvs

# RC extraction of the layout (spirals spliced back as our lumped model, see README), in a canonical order.
PEXARGS = --kpex $(KPEX) --gds $(VIEWS)/sro_pex_in.gds --cdl $(VIEWS)/sro_pex_in.cdl --top $(TOP) \
          --splice $(VIEWS)/sro_spirals.spice --reduce ticer
pex: views kpex
	@$(STAGE) pex $(PEX_VENV)/bin/python signoff/pex.py $(PEXARGS) --out-dir $(B)/pex/run --out $(PEXNET)

# Two more extractions of the same GDS, side by side: identical to each other and to the flow's, byte for byte.
pexrepeat: pex
	@$(STAGE) pexrepeat bash -c "python3 tests/test_pex_canonical.py --extract --work $(B)/pex2 && \
	    cmp $(PEXNET) $(B)/pex2/x1/sro_pex.spice && echo 'the flow extraction is identical too'"

# The trim calibration and the benches at the calibrated code (cal, fr until the code nearest fin_c is bracketed, env;
# fr and env at the mid code too) on the extracted netlist at the spec's corners; the schematic at tt at the mid code
# only (fr, env), for the cross-check against the extracted view's mid-code runs.
sim: views pex
	@$(STAGE) sim python3 scripts/run_benches.py --calibrate --jobs $(JOBS) --corners $(CORNERS) \
	    --view schematic=$(VIEWS)/sro.spice --view-corners schematic=tt --mid-only schematic --view $(EXT) \
	    --out $(B)/results_sim.tsv --sim-dir $(B)/sim

# Fixed-seed mismatch Monte Carlo on the extracted netlist (seeds 1..mc_seeds, seed 1 twice), at the trim code the
# calibration chose at tt: gain statistics, and the signal over the envelope that grows from mismatch alone.
TRIM_TT := --trim-from $(B)/results_sim.tsv:extracted:tt
mc: sim
	@$(STAGE) mc bash -c "python3 scripts/run_benches.py --jobs $(JOBS) --corners tt_mm --benches mc --seeds $(SEEDS) \
	    --rerun 1 --view $(EXT) $(TRIM_TT) --out $(B)/sim_mc.tsv --sim-dir $(B)/sim_mc && \
	    python3 scripts/mc_stats.py --meas $(B)/sim_mc/meas.tsv --out $(B)/results_mc.tsv"

# The other benches on the extracted view at tt and its calibrated trim code, for the cross-checks: linear-mode
# check (compression at 2x input, headroom to the saturated envelope), the two-period current, the mc deck's nominal run.
diag: sim
	@$(STAGE) diag python3 scripts/run_benches.py --jobs $(JOBS) --corners tt --benches lin,cur,mc --view $(EXT) $(TRIM_TT) \
	    --out $(B)/results_diag.tsv --sim-dir $(B)/sim_diag \
	    --show code,compression_db,headroom_db,itot_avg_a,idd_avg_a,iq_avg_a,gain_db

# The spiral model: held against the measured IHP spiral L6n2 (spec rows spiral_*), the tank spiral's L, Q and
# SRF by two methods, the tanks' coupling, and a PNG of L and Q versus frequency.
PLOTPY  ?= /usr/bin/python3
spiral: views
	@$(STAGE) spiral python3 scripts/spiral_check.py --gen $(GEN) --cdl $(VIEWS)/sro.cdl --spice $(VIEWS)/sro.spice \
	    --fixture tests/fixtures/l6n2_measured.tsv --out-dir $(B)/spiral --results $(B)/results_spiral.tsv
	@$(PLOTPY) scripts/spiral_plot.py --dir $(B)/spiral --fixture tests/fixtures/l6n2_measured.tsv --out $(B)/spiral/spiral_lq.png

area: views
	@$(STAGE) area $(PYTHON_EXE) scripts/area.py $(VIEWS)/sro.gds $(TOP) $(B)/results_area.tsv $(VIEWS)/sro.lef $(B)/area_meas.tsv

spec: sim mc area spiral
	@python3 scripts/pvt_cover.py --results $(B)/results_sim.tsv --view extracted --out $(B)/results_pvt.tsv
	@{ cat $(B)/results_sim.tsv; for f in mc area pvt spiral; do tail -n +2 $(B)/results_$$f.tsv; done; } > $(B)/results.tsv
	@$(STAGE) spec python3 scripts/spec_table.py --spec spec/spec.tsv --results $(B)/results.tsv --out $(B)/spec.tsv $(SPEC_STRICT)

# Every figure against an independent bench or method.
xcheck: sim diag area
	@$(STAGE) xcheck python3 scripts/crosscheck.py --meas $(B)/sim/meas.tsv --meas $(B)/sim_diag/meas.tsv \
	    --meas $(B)/area_meas.tsv --view extracted --corner tt --out $(B)/crosscheck.tsv

# The LEF in a real client: OpenROAD places the macro and routes a net to each signal pin.
route: views
	@$(STAGE) route python3 signoff/route_lef.py --lef $(VIEWS)/sro.lef --top $(TOP) --run-dir $(B)/route

flow: model drc lvs spec xcheck route

sro:
	@rm -f $(B)/stages.tsv
	@$(MAKE) --no-print-directory flow
	@$(MAKE) --no-print-directory stages

# Unit tests: the Rust crates, and the scripts against committed cases (tests/cases): the gate cases of every
# spec row, the cross-check's planted disagreements, the conditions and corners the benches use, nokit.
unit: rust
	@$(STAGE) unit bash -c "$(CARGO) test --release --workspace --quiet && for t in tests/test_*.py; do python3 \$$t; done"

faults: rust kpex
	@$(STAGE) faults python3 scripts/faults.py --gen $(GEN) --kpex $(KPEX) --out $(B)/faults --jobs $(JOBS)

# The gate table: every gate's just-past and just-inside cases, as the unit tests and the faults found them.
gates:
	@python3 scripts/gates.py $(B)/gates_spec.tsv $(B)/faults/gates.tsv

test:
	@rm -f $(B)/stages.tsv
	@$(MAKE) --no-print-directory unit flow pexrepeat faults
	@$(MAKE) --no-print-directory gates stages

stages:
	@echo "Stage wall times (s):"; awk -F'\t' '{printf "  %-9s %7s  %s\n", $$1, $$2, $$3}' $(B)/stages.tsv

clean:
	rm -rf $(B)
