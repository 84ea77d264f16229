#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the process kit folder}"
run=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=$(nproc)
if ((cores > 2)); then
  cores=2
fi
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the extraction rules
for side in max min; do
  [[ -f $rules.$side.calibre ]] || fail "no sky130A extraction rules at $rules.$side.calibre"
done

# Yosys's abc can hang on a long TMPDIR
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$run" NUM_CORES="$cores")

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"
cd "$run"

# Run the flow to the final layout
echo "flow: running the flow in $run on $cores cores"
start=$SECONDS
status=0
"${flow[@]}" finish >flow.log 2>&1 || status=$?
if ((status != 0)); then
  tail -n 20 flow.log >&2
  fail "the flow failed with status $status, see $run/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s"

results=$run/results/sky130hd/gs_seq/base
logs=$run/logs/sky130hd/gs_seq/base
[[ -f $results/6_final.odb ]] || fail "no final layout in $results"

# Take the corner views from the configuration
view() {
  local path
  path=$("${flow[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p")
  [[ -f $path ]] || fail "$1 names no file: '$path'"
  echo "$path"
}
slow_lib=$(view SLOW_LIB_FILES)
fast_lib=$(view FAST_LIB_FILES)

# Read one figure in OpenROAD
# The figure's line must appear exactly once, so a failed or partial run never passes for a number.
figure() {
  local name=$1 pattern=$2 line
  shift 2
  env "$@" openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/figures.tcl" \
    >"$run/$name.log" 2>&1 || fail "OpenROAD failed on $name, see $run/$name.log"
  line=$(grep -E "^$name = $pattern\$" "$run/$name.log") || fail "no $name in $run/$name.log"
  [[ $(wc -l <<<"$line") -eq 1 ]] || fail "more than one $name in $run/$name.log"
  echo "$line"
}

# Time setup slow and hold fast, each on its own extraction
echo "flow: timing setup at the slow corner and hold at the fast corner"
setup=$(figure setup_slack_ns '-?[0-9]+\.[0-9]+' FIGURE=setup FIGURE_LIB="$slow_lib" \
  FIGURE_DESIGN="$results/6_final.odb" FIGURE_SDC="$root/flow/gs_seq.sdc" \
  FIGURE_RULES="$rules.max.calibre" FIGURE_SPEF="$run/slow.spef")
hold=$(figure hold_slack_ns '-?[0-9]+\.[0-9]+' FIGURE=hold FIGURE_LIB="$fast_lib" \
  FIGURE_DESIGN="$results/6_final.odb" FIGURE_SDC="$root/flow/gs_seq.sdc" \
  FIGURE_RULES="$rules.min.calibre" FIGURE_SPEF="$run/fast.spef")

# Count the router's violations
route=$(figure route_violations '[0-9]+' FIGURE=route FIGURE_LOG="$logs/5_2_route.log")

echo "$setup"
echo "$hold"
echo "$route"
