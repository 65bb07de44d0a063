#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR names the run folder}"
: "${FLOW_HOME:?FLOW_HOME names the OpenROAD flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$SIGNOFF_DIR/orfs
design=ihp-sg13g2/locfa_encoder/base

# Results left by an earlier run would pass for done with make, and the RTL may
# have changed since, so every run starts from synthesis.
rm -rf "$work"
mkdir -p "$work"

# synthesis to detailed routing
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 route \
    > "$SIGNOFF_DIR/flow.log" 2>&1; then
  tail -n 30 "$SIGNOFF_DIR/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $SIGNOFF_DIR/flow.log" >&2
  exit 1
fi

# corner reports on the routed design
for corner in slow fast typical; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typical) liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  if ! LIBERTY=$liberty ROUTED=$work/results/$design/5_route.odb SDC=$root/flow/locfa_encoder.sdc \
      RCX_RULES=$platform/rcx_patterns.rules SPEF=$SIGNOFF_DIR/$corner.spef \
      openroad -no_init -exit "$root/flow/report.tcl" > "$SIGNOFF_DIR/$corner.rpt" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR/$corner.rpt" >&2
    echo "flow: timing at the $corner library failed, see $SIGNOFF_DIR/$corner.rpt" >&2
    exit 1
  fi
done

python3 "$root/flow/report.py" \
  --slow "$SIGNOFF_DIR/slow.rpt" --fast "$SIGNOFF_DIR/fast.rpt" --typical "$SIGNOFF_DIR/typical.rpt" \
  --liberty "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  --route-log "$work/logs/$design/5_2_route.log" \
  --drc-report "$work/reports/$design/5_route_drc.rpt"
