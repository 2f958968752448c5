#!/usr/bin/env bash
# ============================================================================
# flow.sh  Band search through the stock OpenROAD flow
# ============================================================================
# Runs in $SIGNOFF_DIR when set, else in build/flow, on FLOW_CORES cores
# (4 when unset).
set -euo pipefail
: "${FLOW_HOME:?must point at the OpenROAD flow}"
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
rm -rf "$out/work"
mkdir -p "$out"
cd "$out"

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$out/work" FLOW_VARIANT=base NUM_CORES="${FLOW_CORES:-4}")
results="$out/work/results/ihp-sg13g2/band_search/base"
reports="$out/work/reports/ihp-sg13g2/band_search/base"

# ----------------------------------------------------------------------------
# Flow to a routed and filled layout
# ----------------------------------------------------------------------------
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: the OpenROAD flow failed, log in $out/flow.log" >&2
  exit 1
fi
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt"; do
  [ -e "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done
route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)

# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------
# The flow's deck without its density rules, which a block meets only once
# the chip around it is filled.
if ! klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$out/drc.lyrdb" \
     -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > drc.log 2>&1; then
  tail -n 40 drc.log
  echo "flow: KLayout DRC failed" >&2
  exit 1
fi
grep -q "Number of DRC errors" drc.log && [ -s drc.lyrdb ] \
  || { echo "flow: KLayout DRC left no report" >&2; exit 1; }
klayout_drc=$(grep -c "<item>" drc.lyrdb || true)

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------
declare -A lib=([slow]="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
                [fast]="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")
declare -A rc=([slow]=1.11 [fast]=0.89)
for corner in slow fast; do
  if ! REPORT_CORNER=$corner RC_SCALE=${rc[$corner]} REPORT_DIR="$out" \
       RESULTS_DIR="$results" CORNER_LIB_FILES="${lib[$corner]}" \
       BAND_SEARCH_SDC="$root/flow/band_search.sdc" RCX_RULES="$platform/rcx_patterns.rules" \
       openroad -no_init -exit "$root/flow/report.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 40 "timing_$corner.log"
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figure() {
  local value
  value=$(awk -v corner="$1" -v name="$2" '$1 == "result" && $2 == corner && $3 == name {print $4}' \
          "timing_$1.log")
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: no $2 at $1" >&2; exit 1; }
  echo "$value"
}
[[ "$route_drc" =~ ^[0-9]+$ && "$klayout_drc" =~ ^[0-9]+$ ]] \
  || { echo "flow: DRC counts unreadable" >&2; exit 1; }

slack=""
electrical=0
for corner in slow fast; do
  setup=$(figure $corner setup_ns)
  hold=$(figure $corner hold_ns)
  count=$(figure $corner electrical)
  electrical=$((electrical + count))
  echo "$corner: setup slack $setup ns, hold slack $hold ns"
  slack=$(printf '%s\n' $slack "$setup" "$hold" | sort -g | head -n 1)
done
antennas=$(figure slow antennas)

echo "routing DRC $route_drc, KLayout DRC $klayout_drc, antennas $antennas, electrical $electrical"
echo "violations = $((route_drc + klayout_drc + antennas + electrical))"
echo "slack_ns = $slack"
