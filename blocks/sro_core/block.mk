# The stages only sro_core has, included by the top Makefile with BLOCK=sro_core (B, RES, VIEWS, TOP, PEXNET,
# STAGE, JOBS, GEN and PLOTPY come from there). Every stage writes the rows the specification table reads into
# $(RES)/<stage>.tsv; the calibrated trim codes are one file, $(CODES), that every later stage reads.

SC       := blocks/sro_core
CODES    := $(B)/calibration.tsv
NOMINAL  := $(shell $(DECL) get $(BLOCK) corners.nominal)
BINDING  := $(shell $(DECL) get $(BLOCK) corners.binding)
MC       := $(shell $(DECL) get $(BLOCK) corners.mc)
SUPPLY   := $(shell $(DECL) get $(BLOCK) corners.supply)
TOPCODE  := $(shell $(DECL) get $(BLOCK) code.top)
SEEDS    := 1-$(shell python3 -m flow.spec cond $(BLOCK) mc_seeds)
RUNNER   := python3 flow/runner.py --block $(BLOCK) --jobs $(JOBS)
# The views: the full extracted view at the benches' step (2 ps), and the screening view, the same extracted netlist
# at a coarser step, its tones and free-running frequencies mapped through the trapezoidal rule's frequency warping
# (flow/warp.py). Every corner of the binding set runs on the screening view; the full view at the nominal corner and
# at every row's worst corner (screen.py pick), and screen.py check shows that they agree.
EXT      := extracted=$(PEXNET):$(TOP)_pex
SCREEN   := screen=$(PEXNET):$(TOP)_pex@$(shell $(DECL) get $(BLOCK) screen.step)
SCH      := schematic=$(VIEWS)/$(TOP).spice@$(shell $(DECL) get $(BLOCK) screen.step)

BLOCK_SPEC := sim sch full stepcheck info mc area spiral
BLOCK_FLOW := xcheck plots compare

.PHONY: sim sch full stepcheck info mc diag spiral xcheck plots compare

# The trim calibrated at every corner of the binding set on the screening view, as a chip calibrates (the code whose
# fr f0 is closest to fin_c); fr and env at the mid code too at the nominal corner; the PVT set's cover.
sim: views pex
	@$(STAGE) sim bash -c "python3 $(SC)/calibrate.py --jobs $(JOBS) --corners $(BINDING) --view $(SCREEN) \
	        --mid-corners $(NOMINAL) --cal-prior 1.025 --codes-out $(CODES) --out $(RES)/sim.tsv --sim-dir $(B)/sim && \
	    python3 flow/pvt_cover.py --block $(BLOCK) --results $(RES)/sim.tsv --view screen --out $(RES)/pvt.tsv"

# The schematic (pre-layout, information) at the nominal corner at the screening step: calibrated on its own (its
# f0, gain and FM-to-AM at its code), and fr at the code the screening view calibrated (the cross-check's sch/f0).
sch: sim
	@$(STAGE) sch bash -c "python3 $(SC)/calibrate.py --no-mid --jobs $(JOBS) --corners $(NOMINAL) --view $(SCH) \
	        --out $(RES)/sch.tsv --sim-dir $(B)/sim_sch && \
	    python3 $(SC)/calibrate.py --at-codes $(CODES):screen --benches fr --jobs $(JOBS) --corners $(NOMINAL) \
	        --view $(SCH) --out $(B)/sch_same.tsv --sim-dir $(B)/sim_sch_same"

# The full extracted view (2 ps) at the nominal corner and the screening view's worst corner of every row, each at
# the code calibrated there; fr at code 0 and the top code at the nominal corner, the trim's reach measured.
full: sim
	@$(STAGE) full bash -c "corners=\$$(python3 $(SC)/screen.py pick --results $(RES)/sim.tsv) && \
	    echo \"full view (2 ps) at: \$$corners\" && \
	    python3 $(SC)/calibrate.py --at-codes $(CODES):screen --jobs $(JOBS) --corners \$$corners --view $(EXT) \
	        --out $(RES)/full.tsv --sim-dir $(B)/sim_full && \
	    $(RUNNER) --corners $(NOMINAL) --benches fr --view $(EXT) --set code=0 --rows f0 --suffix _code0 \
	        --out $(B)/reach_0.tsv --sim-dir $(B)/sim_reach_0 && \
	    $(RUNNER) --corners $(NOMINAL) --benches fr --view $(EXT) --set code=$(TOPCODE) --rows f0 --suffix _code$(TOPCODE) \
	        --out $(B)/reach_top.tsv --sim-dir $(B)/sim_reach_top && \
	    python3 flow/tables.py cat $(B)/reach_0.tsv $(B)/reach_top.tsv > $(B)/reach.tsv"

# Time-step convergence: env at 2 ps and 1 ps at the nominal and the full view's worst corner (rows step_*).
stepcheck: full
	@$(STAGE) stepcheck python3 $(SC)/step_check.py --dut $(PEXNET) --wrap $(TOP)_pex --view extracted \
	    --corners-from $(RES)/full.tsv --codes $(CODES):screen --coarse-from $(B)/sim_full/meas.tsv --steps 2p,1p \
	    --benches env --jobs $(JOBS) --sim-dir $(B)/sim_step --out $(RES)/step.tsv

# Information at the nominal corner and its calibrated code: the tank's Q at every trim code (extracted view, AC),
# and f0 / gain / FM-to-AM at the supply corners (screening view).
info: sim
	@$(STAGE) info bash -c "$(RUNNER) --corners $(NOMINAL) --benches qtank --view $(EXT) --codes $(CODES):screen \
	        --out $(B)/qtank_rows.tsv --sim-dir $(B)/sim_qtank > $(B)/qtank_runs.log 2>&1 || { cat $(B)/qtank_runs.log; exit 1; } && \
	    python3 $(SC)/qtank.py --meas $(B)/sim_qtank/meas.tsv --codes $(CODES):screen --out $(RES)/qtank.tsv && \
	    $(RUNNER) --corners $(SUPPLY) --benches fr,env --view $(SCREEN) --codes $(CODES):screen --rows f0,gain,fm_am \
	        --suffix _vdd --out $(RES)/vdd.tsv --sim-dir $(B)/sim_vdd"

# Fixed-seed mismatch Monte Carlo on the screening view (seeds 1..mc_seeds, seed 1 twice), at the code calibrated
# at the nominal corner: gain statistics, and the signal over the envelope that grows from mismatch alone.
mc: sim
	@$(STAGE) mc bash -c "$(RUNNER) --corners $(MC) --benches mc --seeds $(SEEDS) --rerun 1 --view $(SCREEN) \
	        --codes $(CODES):screen --out $(B)/sim_mc.tsv --sim-dir $(B)/sim_mc && \
	    python3 $(SC)/mc_stats.py --meas $(B)/sim_mc/meas.tsv --view screen --out $(RES)/mc.tsv"

# The other benches on the full extracted view at the nominal corner and its calibrated code, for the cross-checks:
# linear-mode check (compression at 2x input, headroom to the saturated envelope), the two-period current, the mc
# deck's nominal run.
diag: sim
	@$(STAGE) diag $(RUNNER) --corners $(NOMINAL) --benches lin,cur,mc --view $(EXT) --codes $(CODES):screen \
	    --out $(B)/diag.tsv --sim-dir $(B)/sim_diag --show code,compression_db,headroom_db,itot_avg_a,idd_avg_a,iq_avg_a,gain_db

# The spiral model: held against the measured IHP spiral L6n2 (rows spiral_*), the tank spiral's L, Q and SRF by
# two methods, the tanks' coupling, and a PNG of L and Q versus frequency.
spiral: views
	@$(STAGE) spiral python3 $(SC)/spiral_check.py --gen $(GEN) --cdl $(VIEWS)/$(TOP).cdl --spice $(VIEWS)/$(TOP).spice \
	    --fixture tests/fixtures/l6n2_measured.tsv --out-dir $(B)/spiral --results $(RES)/spiral.tsv
	@$(PLOTPY) $(SC)/spiral_plot.py --dir $(B)/spiral --fixture tests/fixtures/l6n2_measured.tsv --out $(B)/spiral/spiral_lq.png

# Every figure against an independent bench or method; the screening view against the full view.
xcheck: sim sch full diag area
	@$(STAGE) xcheck bash -c "python3 $(SC)/crosscheck.py --meas $(B)/sim_sch_same/meas.tsv --meas $(B)/sim_sch/meas.tsv \
	    --meas $(B)/sim_full/meas.tsv --meas $(B)/sim_diag/meas.tsv --meas $(B)/area_meas.tsv --view extracted \
	    --out $(B)/crosscheck.tsv && \
	    python3 $(SC)/screen.py check --results $(RES)/sim.tsv --results $(RES)/full.tsv --reach $(B)/reach.tsv \
	        --out $(B)/screen.tsv"

# The receive response at the nominal corner and its calibrated code (screening view), cross-checked against the
# flow's env run there (0.1 dB); its plot; the corner map of the FM-to-AM and gain margins over the PVT grid.
plots: spec
	@$(STAGE) plots bash -c "python3 $(SC)/fmam_response.py --dut $(PEXNET) --wrap $(TOP)_pex --view screen \
	    --step $(shell $(DECL) get $(BLOCK) screen.step) --codes $(CODES):screen --meas $(B)/sim/meas.tsv --jobs $(JOBS) \
	    --sim-dir $(B)/sim_fmam --out $(B)/fmam/response.tsv && \
	    $(PLOTPY) $(SC)/fmam_plot.py --tsv $(B)/fmam/response.tsv --out $(B)/fmam/fmam.png && \
	    $(PLOTPY) $(SC)/corner_map.py --results $(B)/results.tsv --view screen --out $(B)/corner_map.png"

# The table against the one the flow printed before the blocks became folders (tests/fixtures): every row, view and
# corner equal to the printed digit.
compare: spec
	@$(STAGE) compare python3 $(SC)/compare_table.py --fixture tests/fixtures/sro_core_table_422c48c.tsv --table $(B)/spec.tsv
