#!/usr/bin/env bash
# ============================================================================
# search.sh  Band search testbench in Icarus
# ============================================================================
# Usage: benches/search.sh [band table], from any folder. Runs in
# $SIGNOFF_DIR when set, else in build/search.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
table="$(realpath -m "${1:-$root/tests/cases/band_table.txt}")"
out="${SIGNOFF_DIR:-$root/build/search}"
mkdir -p "$out"
cd "$out"

iverilog -g2012 -o band_search_tb.vvp "$root/rtl/band_search.sv" "$root/benches/band_search_tb.sv"

status=0
vvp -n band_search_tb.vvp "+table=$table" > search.log 2>&1 || status=$?
cat search.log
if [ "$status" -ne 0 ]; then
  echo "search: the testbench stopped with status $status" >&2
  exit "$status"
fi

for figure in failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" search.log; then
    echo "search: no $figure line in the testbench output" >&2
    exit 1
  fi
done
if ! grep -Eq "^least_margin_mhz = [0-9]+(\.[0-9]+)?$" search.log; then
  echo "search: no least_margin_mhz line with a number in the testbench output" >&2
  exit 1
fi
