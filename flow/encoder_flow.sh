#!/usr/bin/env bash
# ifm_encoder through the stock OpenROAD flow (ORFS, sky130hd), then its
# figures as `name = value` lines on stdout: synth_cells, the worst setup and
# hold slack at the slow and the fast corner after routing (each corner loaded
# alone, flow/encoder_sta.tcl), and violations (routed DRC, antenna nets, and
# the flow's KLayout DRC of the final GDS).
#   bash flow/encoder_flow.sh        from the project's root
# Work folder: $SIGNOFF_DIR when set, else build/encoder_flow. NUM_CORES: at
# most nproc (the default). Exits non-zero when the flow fails or a figure
# can't be read.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/encoder_flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=$(nproc)
if [[ -n ${NUM_CORES:-} && ${NUM_CORES} -lt ${cores} ]]; then cores=$NUM_CORES; fi

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export ENCODER_ROOT=$root

# a fresh run: the flow's own folders only (the work folder may hold others')
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/sta_{slow,fast}.{rpt,log}
log=$work/flow.log
start=$SECONDS
# the whole flow, then its KLayout DRC of the final GDS (make drc)
for target in all drc; do
  if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES="$cores" "$target" >>"$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "encoder_flow: make $target failed (log: $log)" >&2
    exit 1
  fi
done
echo "encoder_flow: flow and DRC done in $((SECONDS - start)) s on $cores cores" >&2

part=sky130hd/ifm_encoder/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=(
  [slow]=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  if ! STA_CORNER=$corner STA_LIB=${corner_lib[$corner]} STA_RESULTS=$work/results/$part \
      ENCODER_SDC=$root/flow/constraint.sdc STA_REPORT=$work/sta_$corner.rpt \
      openroad -exit -no_init -threads 1 "$root/flow/encoder_sta.tcl" >"$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "encoder_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/flow_figures.py" \
  --synth-stat "$work/reports/$part/synth_stat.txt" \
  --sta-slow "$work/sta_slow.rpt" --sta-fast "$work/sta_fast.rpt" \
  --route-log "$work/logs/$part/5_2_route.log" \
  --route-drc "$work/reports/$part/5_route_drc.rpt" \
  --antennas "$work/reports/$part/drt_antennas.log" \
  --gds-drc "$work/reports/$part/6_drc.lyrdb"
