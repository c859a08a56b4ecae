#!/usr/bin/env bash
# full_view.sh BUILD "extracted=NETLIST:CELL" JOBS
# The full extracted view (2 ps): fr and env at tt and at the screening view's worst corner of every row
# (scripts/screen.py pick), each at the trim code calibrated there on the screening view; then fr at codes 0 and 31
# at tt, the trim's reach measured (rows f0_code0, f0_code31), which scripts/screen.py check holds against the AC
# prediction.
set -euo pipefail
B=$1; EXT=$2; JOBS=$3
corners=$(python3 scripts/screen.py pick --results "$B/results_sim.tsv")
echo "full view (2 ps) at: $corners"
python3 scripts/run_benches.py --jobs "$JOBS" --corners "$corners" --benches fr,env --view "$EXT" \
    --codes-from "$B/results_sim.tsv:screen" --out "$B/results_full.tsv" --sim-dir "$B/sim_full"
for c in 0 31; do
    python3 scripts/run_benches.py --jobs "$JOBS" --corners tt --benches fr --view "$EXT" --set code=$c \
        --out "$B/reach_$c.tsv" --sim-dir "$B/sim_reach_$c"
done
{ printf 'row\tview\tcorner\tvalue\n'
  for c in 0 31; do awk -F'\t' -v c=$c 'NR > 1 && $1 == "f0" {print "f0_code" c "\t" $2 "\t" $3 "\t" $4}' "$B/reach_$c.tsv"; done
} > "$B/results_reach.tsv"
