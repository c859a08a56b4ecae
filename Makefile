# CLARQ: an SRO for a 4.5 GHz FM-UWB sensor-node receiver on IHP SG13G2, grown block by block (blocks/<name>/).
#   make sro    every built block through its flow, then one summary: every block's specification rows and ONE
#               UNMET list over the whole specification
#   make test   the same, plus the unit and gate tests, the repeat extraction and the planted faults
#   make BLOCK=<name> views drc lvs pex sim spec ...   one block's stages (default block: sro_core)
# Outputs go to build/<block>/ (never committed). See README.md.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := sro

export PDK_ROOT ?= /opt/pdk
# The kit's .spiceinit reads $PDK; this machine's default ($PDK=sky130A) would load the wrong kit.
export PDK      := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CARGO       ?= cargo
# Shared out among ngspice / DRC runs (one thread each).
JOBS        ?= $(shell nproc)
PLOTPY      ?= /usr/bin/python3

# The block the stages take: its declaration blocks/$(BLOCK)/block.toml names its top cell, ports, benches and
# corner sets; everything it makes goes to build/$(BLOCK)/.
BLOCK   ?= sro_core
DECL    := python3 -m flow.blocks
BUILT   := $(shell $(DECL) built)
B       := build/$(BLOCK)
TOP     := $(shell $(DECL) get $(BLOCK) top)
GEN     := target/release/sro-gen
MODEL   := target/release/sro-model
STAGE   := flow/stage.sh $(BLOCK)
VIEWS   := $(B)/views
PEXNET  := $(B)/pex/$(TOP)_pex.spice
RES     := $(B)/results

include signoff/pex.mk

# From the first release (a v* tag) on, an unmet binding row fails the flow.
SPEC_STRICT := $(if $(shell git tag -l 'v*' 2>/dev/null | head -1),--strict,)

.PHONY: sro test flow kit rust model views drc lvs pex pexrepeat area route spec datasheet faults unit gates \
        summary stages clean

kit:
	@flow/check_kit.sh

rust:
	@flow/stage.sh - build $(CARGO) build --release --workspace --quiet

# The SRO analysis model: the reference case of "Signal and Noise Power Spectra in Superregenerative Oscillators",
# ours beside the paper's figures, and its run time (a comparison, never a pass mark).
model: rust
	@mkdir -p build/model && flow/stage.sh - model $(MODEL) reference --out build/model/reference.tsv

# One command writes every view of the block from one circuit description.
views: kit rust
	@$(STAGE) views $(GEN) --block $(BLOCK) --out $(VIEWS)
	@$(PYTHON_EXE) flow/lef_check.py $(VIEWS)/$(TOP).lef $(VIEWS)/$(TOP).gds $(VIEWS)/$(TOP).cdl $(TOP) blocks/$(BLOCK)/README.md

drc: views
	@$(STAGE) drc $(PYTHON_EXE) signoff/drc.py --gds $(VIEWS)/$(TOP).gds --top $(TOP) --run-dir $(B)/drc

lvs: views
	@$(STAGE) lvs $(PYTHON_EXE) signoff/lvs.py --gds $(VIEWS)/$(TOP).gds --cdl $(VIEWS)/$(TOP).cdl --top $(TOP) --run-dir $(B)/lvs

# RC extraction of the layout (drawn spirals spliced back as our lumped model), in a canonical order.
PEXARGS = --kpex $(KPEX) --gds $(VIEWS)/$(TOP)_pex_in.gds --cdl $(VIEWS)/$(TOP)_pex_in.cdl --top $(TOP) \
          --splice $(VIEWS)/$(TOP)_spirals.spice --reduce ticer
pex: views kpex
	@$(STAGE) pex $(PEX_VENV)/bin/python signoff/pex.py $(PEXARGS) --out-dir $(B)/pex/run --out $(PEXNET)

# Two more extractions of the same GDS, side by side: identical to each other and to the flow's, byte for byte.
pexrepeat: pex
	@$(STAGE) pexrepeat bash -c "python3 tests/test_pex_canonical.py --extract --views $(VIEWS) --top $(TOP) \
	    --work $(B)/pex2 && cmp $(PEXNET) $(B)/pex2/x1/$(TOP)_pex.spice && echo 'the flow extraction is identical too'"

area: views
	@$(STAGE) area $(PYTHON_EXE) flow/area.py $(VIEWS)/$(TOP).gds $(TOP) $(RES)/area.tsv $(VIEWS)/$(TOP).lef $(B)/area_meas.tsv

# The LEF in a real client: OpenROAD places the macro and routes a net to each signal pin.
route: views
	@$(STAGE) route python3 signoff/route_lef.py --lef $(VIEWS)/$(TOP).lef --top $(TOP) --run-dir $(B)/route

# The block's own stages (its benches, calibration, cross-checks, plots): blocks/<name>/block.mk defines sim, the
# stages only it has, BLOCK_SPEC (the stages whose results/*.tsv the specification table reads) and BLOCK_FLOW.
# BLOCK_ROUTE is the route check of the flow; a block placed in no design (a test vehicle) may put a stage in its
# place that says why it is not routed (blocks/primitives/block.mk).
BLOCK_ROUTE := route
-include blocks/$(BLOCK)/block.mk

# The specification table: every results/*.tsv row against blocks/$(BLOCK)/spec.tsv.
spec: $(BLOCK_SPEC)
	@$(STAGE) spec bash -c "python3 flow/tables.py cat $(RES)/*.tsv > $(B)/results.tsv && \
	    python3 flow/spec_table.py --block $(BLOCK) --results $(B)/results.tsv --out-dir $(B) $(SPEC_STRICT)"

# The block's datasheet (build/$(BLOCK)/datasheet.md): its table with corners, limits and margins, and its plots.
datasheet: spec
	@$(STAGE) datasheet python3 flow/datasheet.py --block $(BLOCK) --dir $(B)

faults: rust kpex
	@$(STAGE) faults python3 flow/faults.py --block $(BLOCK) --gen $(GEN) --kpex $(KPEX) --out $(B)/faults --jobs $(JOBS)

flow: model drc lvs spec $(BLOCK_FLOW) $(BLOCK_ROUTE) datasheet

# Unit tests: the Rust crates, and every test script (tests/test_*.py) against committed cases; the stage fails if
# any one script fails (flow/run_tests.py).
unit: rust
	@flow/stage.sh - unit bash -c "$(CARGO) test --release --workspace --quiet && python3 flow/run_tests.py tests"

# The gate table: every gate's just-past and just-inside cases, as the unit tests and the faults found them.
gates:
	@python3 flow/gates.py build/gates_spec.tsv $(foreach b,$(BUILT),build/$(b)/faults/gates.tsv)

# One summary over every declared block: a row per block and specification row, and ONE UNMET list.
summary:
	@python3 flow/summary.py $(SPEC_STRICT)

sro:
	@rm -f build/stages.tsv
	@for b in $(BUILT); do $(MAKE) --no-print-directory BLOCK=$$b flow; done
	@$(MAKE) --no-print-directory stages summary

# The built blocks are independent of one another: `make test` runs them side by side, one make per block (its own
# stages in order), each block's output printed whole when it ends (--output-sync); the shared tools (the
# Rust build, the klayout-pex venv) are made first. A block's simulations take JOBS workers each; where one block
# waits on a single long run, the other's stages take the idle core.
test:
	@rm -f build/stages.tsv
	@$(MAKE) --no-print-directory unit kpex
	@$(MAKE) --no-print-directory -j$(words $(BUILT)) --output-sync=recurse $(addprefix test-,$(BUILT))
	@$(MAKE) --no-print-directory gates stages summary

test-%:
	@$(MAKE) --no-print-directory BLOCK=$* flow pexrepeat faults

# A block's stages run in order, one at a time, whatever -j says (a stage's own runs share out the cores).
ifeq ($(origin BLOCK),command line)
.NOTPARALLEL:
endif

stages:
	@echo "Stage wall times (s):"; awk -F'\t' '{printf "  %-24s %7s  %s\n", $$1, $$2, $$3}' build/stages.tsv

clean:
	rm -rf build
