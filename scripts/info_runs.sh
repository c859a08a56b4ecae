#!/usr/bin/env bash
# info_runs.sh BUILD "extracted=NETLIST:CELL" "screen=NETLIST:CELL@STEP" JOBS
# Printed-only figures at tt and its calibrated code: the tank's Q at every trim code (bench qtank, extracted view,
# AC) and f0 / gain / FM-to-AM at VDD 1.14 and 1.26 V (screening view); rows q_tank, f0_vdd, gain_vdd, fm_am_vdd
# (corner tt#vdd1.14 / tt#vdd1.26).
set -euo pipefail
B=$1; EXT=$2; SCREEN=$3; JOBS=$4
code=$(awk -F'\t' '$1 == "trim_code" && $2 == "screen" && $3 == "tt" {print $4}' "$B/results_sim.tsv")
python3 scripts/run_benches.py --jobs "$JOBS" --corners tt --benches qtank --view "$EXT" --set code="$code" \
    --out "$B/qtank_rows.tsv" --sim-dir "$B/sim_qtank" > "$B/qtank_runs.log" 2>&1 || { cat "$B/qtank_runs.log"; exit 1; }
python3 scripts/qtank.py --meas "$B/sim_qtank/meas.tsv" --code "$code" --out "$B/results_qtank.tsv"
for v in 1.14 1.26; do
    python3 scripts/run_benches.py --jobs "$JOBS" --corners tt --benches fr,env --view "$SCREEN" --set code="$code" \
        --set vdd=$v --out "$B/vdd_$v.tsv" --sim-dir "$B/sim_vdd_$v"
done
{ printf 'row\tview\tcorner\tvalue\n'
  for v in 1.14 1.26; do
      awk -F'\t' -v v=$v 'NR > 1 && $1 != "i_avg" {print $1 "_vdd\t" $2 "\t" $3 "#vdd" v "\t" $4}' "$B/vdd_$v.tsv"
  done
} > "$B/results_vdd.tsv"
echo "VDD at tt, code $code (screening view):"; column -t "$B/results_vdd.tsv" | sed 's/^/  /'
