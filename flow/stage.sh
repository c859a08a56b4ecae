#!/usr/bin/env bash
# stage.sh BLOCK NAME CMD...: run one flow stage of BLOCK (- for a stage of no block), print its wall time, and
# record it in build/stages.tsv as BLOCK/NAME. The stage's exit status is passed on, so make stops at the first
# failing stage.
set -uo pipefail
block=$1; name=$2; shift 2
[ "$block" = "-" ] || name="$block/$name"
mkdir -p build
t0=$(date +%s.%N)
echo "==> $name"
"$@"; rc=$?
t1=$(date +%s.%N)
dt=$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}')
status=$([ $rc -eq 0 ] && echo ok || echo "FAILED($rc)")
printf '%s\t%s\t%s\n' "$name" "$dt" "$status" >> build/stages.tsv
echo "<== $name: $dt s, $status"
exit $rc
