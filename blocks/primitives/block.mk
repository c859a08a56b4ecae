# The stages only primitives has, included by the top Makefile with BLOCK=primitives (B, RES, VIEWS, TOP, PEXNET,
# STAGE, JOBS and DECL come from there). Its rows are comparisons of each drawn device with the kit's model, so its
# one stage runs the benches on the schematic view (the kit's device cards at the CDL's sizes) and on the extracted
# view, and compare.py writes the rows $(RES)/compare.tsv that the specification table reads.

PR       := blocks/primitives
NOMINAL  := $(shell $(DECL) get $(BLOCK) corners.nominal)
RESSET   := $(shell $(DECL) get $(BLOCK) corners.resistor)

BLOCK_SPEC := sim
BLOCK_FLOW :=
# The block is a test vehicle placed in no design: every pin sits on its device terminal's own metal, with no wire to it,
# so that the comparisons see the device and its own contacts alone, and a router has no access to most of them.
# Its LEF is still written and checked (views: flow/lef_check.py against the GDS, the CDL and README.md).
BLOCK_ROUTE := noroute

.PHONY: sim noroute

noroute: views
	@$(STAGE) route echo "route: not run for $(BLOCK), a test vehicle placed in no design (pins on the devices' own metal, no wires to them); its LEF is checked by flow/lef_check.py"

# dc and ac at the corners of the `resistor` set (the nominal corner and the resistor corners at 27 C), on both views; then the comparison table and the
# independent check (bare kit cards, the model's own operating-point capacitances, the resistance by hand).
sim: views pex
	@$(STAGE) sim bash -c "python3 flow/runner.py --block $(BLOCK) --jobs $(JOBS) \
	        --view schematic=$(VIEWS)/$(TOP).spice --view extracted=$(PEXNET):$(TOP)_pex \
	        --corners $(RESSET) --benches dc,ac --out $(B)/sim_rows.tsv --sim-dir $(B)/sim && \
	    python3 $(PR)/compare.py --meas $(B)/sim/meas.tsv --cdl $(VIEWS)/$(TOP).cdl --out $(RES)/compare.tsv \
	        --table $(B)/tables/compare.tsv --pex $(PEXNET) --work $(B)/independent"
