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
# The screening view: the same extracted netlist at a 5 ps step, its tones and free-running frequencies mapped
# through the trapezoidal rule's frequency warping onto the benches' 2 ps (scripts/warp.py); all 45 corners run on
# it, the full view (2 ps) at tt and at every row's worst corner, and scripts/screen.py shows that they agree.
SCREEN_STEP := 5p
SCREEN  := screen=$(PEXNET):$(TOP)_pex@$(SCREEN_STEP)
# The mid-code (untrimmed) env run, for information, at tt (elsewhere only f0_mid: fr where the calibration ran it,
# the AC prediction rescaled by fr/AC at the calibrated code otherwise); the CI budget keeps it to one corner.
MIDC    := tt
TRIM_TT := --trim-from $(B)/results_sim.tsv:screen:tt

include signoff/pex.mk

# From the first release (a v* tag) on, an unmet binding row fails the flow.
SPEC_STRICT := $(if $(shell git tag -l 'v*' 2>/dev/null | head -1),--strict,)

.PHONY: sro test flow kit rust model views drc lvs pex pexrepeat sim sch full stepcheck info plots mc diag spiral area spec \
        xcheck route faults unit \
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

# Calibration and benches at the spec's corners: the screening view at every corner (the trim code calibrated there:
# the code whose fr f0 is closest to fin_c; fr and env at the mid code too at MIDC).
sim: views pex
	@$(STAGE) sim python3 scripts/run_benches.py --calibrate --jobs $(JOBS) --corners $(CORNERS) \
	    --view $(SCREEN) --mid-corners $(MIDC) --cal-prior 1.025 --out $(B)/results_sim.tsv --sim-dir $(B)/sim

# The schematic (pre-layout, information) at tt at the screening step: calibrated on its own (its f0, gain and
# FM-to-AM at its code), and fr at the code the screening view calibrated (the cross-check's sch/f0).
sch: sim
	@$(STAGE) sch bash -c "python3 scripts/run_benches.py --calibrate --no-mid --jobs $(JOBS) --corners tt \
	        --view schematic=$(VIEWS)/sro.spice@$(SCREEN_STEP) --out $(B)/results_sch.tsv --sim-dir $(B)/sim_sch && \
	    python3 scripts/run_benches.py --jobs $(JOBS) --corners tt --benches fr --view schematic=$(VIEWS)/sro.spice@$(SCREEN_STEP) \
	        --codes-from $(B)/results_sim.tsv:screen --out $(B)/sch_same.tsv --sim-dir $(B)/sim_sch_same"

# The full extracted view (2 ps) at tt and at the screening view's worst corner of every row, each at the code
# calibrated there; fr at codes 0 and 31 at tt (the trim's reach, against the AC prediction).
full: sim
	@$(STAGE) full scripts/full_view.sh $(B) "$(EXT)" $(JOBS)

# Time-step convergence: env at 2 ps and 1 ps at tt and the full view's worst corner (rows step_gain_db, step_fmam_db).
stepcheck: full
	@$(STAGE) stepcheck python3 scripts/step_check.py --dut $(PEXNET) --wrap $(TOP)_pex --view extracted \
	    --corners-from $(B)/results_full.tsv --coarse-from $(B)/sim_full/meas.tsv --steps 2p,1p --benches env \
	    --jobs $(JOBS) --sim-dir $(B)/sim_step \
	    --out $(B)/results_step.tsv

# The tank's Q at every trim code (tt, extracted; AC), and the supply at 1.14 / 1.26 V at tt (screening view).
info: sim
	@$(STAGE) info scripts/info_runs.sh $(B) "$(EXT)" "$(SCREEN)" $(JOBS)

# Fixed-seed mismatch Monte Carlo on the screening view (seeds 1..mc_seeds, seed 1 twice), at the trim code the
# calibration chose at tt: gain statistics, and the signal over the envelope that grows from mismatch alone.
mc: sim
	@$(STAGE) mc bash -c "python3 scripts/run_benches.py --jobs $(JOBS) --corners tt_mm --benches mc --seeds $(SEEDS) \
	    --rerun 1 --view $(SCREEN) $(TRIM_TT) --out $(B)/sim_mc.tsv --sim-dir $(B)/sim_mc && \
	    python3 scripts/mc_stats.py --meas $(B)/sim_mc/meas.tsv --view screen --out $(B)/results_mc.tsv"

# The other benches on the full extracted view at tt and its calibrated trim code, for the cross-checks: linear-mode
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

spec: sim sch full stepcheck info mc area spiral
	@python3 scripts/pvt_cover.py --results $(B)/results_sim.tsv --view screen --out $(B)/results_pvt.tsv
	@{ cat $(B)/results_sim.tsv; for f in sch full mc area pvt spiral step qtank vdd; do tail -n +2 $(B)/results_$$f.tsv; done; } > $(B)/results.tsv
	@$(STAGE) spec python3 scripts/spec_table.py --spec spec/spec.tsv --results $(B)/results.tsv --out $(B)/spec.tsv $(SPEC_STRICT)

# Every figure against an independent bench or method.
xcheck: sim sch full diag area
	@$(STAGE) xcheck bash -c "python3 scripts/crosscheck.py --meas $(B)/sim_sch_same/meas.tsv --meas $(B)/sim_sch/meas.tsv \
	    --meas $(B)/sim_full/meas.tsv \
	    --meas $(B)/sim_diag/meas.tsv --meas $(B)/area_meas.tsv --view extracted --corner tt --out $(B)/crosscheck.tsv && \
	    python3 scripts/screen.py check --results $(B)/results_sim.tsv --results $(B)/results_full.tsv \
	        --reach $(B)/results_reach.tsv --out $(B)/results_screen.tsv"

# The receive response at tt and its calibrated code (screening view), cross-checked against the flow's env run
# there (0.1 dB); its plot; the corner map of the FM-to-AM and gain margins over the PVT grid.
plots: spec
	@$(STAGE) plots bash -c "python3 scripts/fmam_response.py --dut $(PEXNET) --wrap $(TOP)_pex --view screen --corner tt \
	    --step $(SCREEN_STEP) --code-from $(B)/results_sim.tsv --meas $(B)/sim/meas.tsv --jobs $(JOBS) \
	    --sim-dir $(B)/sim_fmam --out $(B)/fmam/response_tt.tsv && \
	    $(PLOTPY) scripts/fmam_plot.py --tsv $(B)/fmam/response_tt.tsv --out $(B)/fmam/fmam_tt.png && \
	    $(PLOTPY) scripts/corner_map.py --results $(B)/results.tsv --view screen --out $(B)/corner_map.png"

# The LEF in a real client: OpenROAD places the macro and routes a net to each signal pin.
route: views
	@$(STAGE) route python3 signoff/route_lef.py --lef $(VIEWS)/sro.lef --top $(TOP) --run-dir $(B)/route

flow: model drc lvs spec xcheck plots route

sro:
	@rm -f $(B)/stages.tsv
	@$(MAKE) --no-print-directory flow
	@$(MAKE) --no-print-directory stages

# Unit tests: the Rust crates, and the scripts against committed cases (tests/cases): the gate cases of every
# spec row, the cross-check's planted disagreements, the conditions and corners the benches use, nokit. Every
# script runs; the stage fails if any one fails (scripts/run_tests.py).
unit: rust
	@$(STAGE) unit bash -c "$(CARGO) test --release --workspace --quiet && python3 scripts/run_tests.py tests"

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
