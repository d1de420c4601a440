#!/usr/bin/env bash
# times `hoopgain sweep` on N workers against a plain serial loop of ngspice over the same decks
set -euo pipefail
grid=${1:-designs/lna24/sweep/step1.grid}
jobs=${2:-4}
out=build/benchmark
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

rm -rf "$out"
start=$(date +%s.%N)
tclsh hoopgain/bin/hoopgain sweep "$grid" -jobs "$jobs" -out "$out/parallel" -table "$out/table.tsv" 2>/dev/null
parallel=$(awk -v a="$(date +%s.%N)" -v b="$start" 'BEGIN { printf "%.1f", a - b }')

decks=$(find "$out/parallel" -name '*.sp' | sort)
count=$(echo "$decks" | wc -l)
start=$(date +%s.%N)
for deck in $decks; do
  (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")" >/dev/null 2>&1) || { echo "benchmark: $deck failed" >&2; exit 1; }
done
serial=$(awk -v a="$(date +%s.%N)" -v b="$start" 'BEGIN { printf "%.1f", a - b }')

echo "points: $(($(wc -l < "$out/table.tsv") - 2)), decks: $count"
echo "parallel sweep on $jobs workers: $parallel s"
echo "serial ngspice loop over the same decks: $serial s"
echo "ratio serial / parallel: $(awk -v s="$serial" -v p="$parallel" 'BEGIN { printf "%.2f", s / p }')"
