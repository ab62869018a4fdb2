#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
[ "$work" != / ] && [ "$work" != "$root" ] || { echo "run_flow.sh: $work can't be the work folder" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (its Makefile)}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# fresh design folder, with the rtl as it stands now
design=$work/design
rm -rf "$design" "$work"/logs "$work"/objects "$work"/reports "$work"/results
mkdir -p "$design"
cp "$root"/rtl/komet_rx_seq.sv "$design"/
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/make_tracks.tcl "$root"/flow/fastroute.tcl "$design"/

# flow, one thread
# make runs from the work folder, because the tools leave scratch files in their own folder
start=$SECONDS
echo "run_flow.sh: ORFS in $work, log in $work/flow.log" >&2
(cd "$work" && make --file="$FLOW_HOME"/Makefile DESIGN_CONFIG="$design"/config.mk WORK_HOME="$work" \
  NUM_CORES=1 finish) >"$work"/flow.log 2>&1 || {
  tail -n 30 "$work"/flow.log >&2
  fail "the flow failed, see $work/flow.log"
}
echo "run_flow.sh: flow took $((SECONDS - start)) s" >&2

# timing at each corner on the final layout
results=$work/results/ihp-sg13g2/komet_rx_seq/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$design/constraint.sdc LIBERTY=$lib CORNER=$corner \
    openroad -exit -no_init -threads 1 "$root"/flow/corner_sta.tcl >"$work"/sta_$corner.log 2>&1 ||
    fail "timing at the $corner corner failed, see $work/sta_$corner.log"
done

python3 "$root"/flow/flow_figures.py "$work"/logs/ihp-sg13g2/komet_rx_seq/base/5_2_route.json \
  "$work"/sta_slow.log "$work"/sta_fast.log
