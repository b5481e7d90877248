#!/usr/bin/env bash
# col_bank (64 columns) through the stock OpenROAD flow, then its timing and DRC figures
#
#   bash flow/run.sh            from the project root
# Work folder: $SIGNOFF_DIR when set (a signoff command bench), else build/flow.
# Prints violations, setup_slack_ns, hold_slack_ns (flow/report.py), judged as flow.NAME.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$(mkdir -p "${SIGNOFF_DIR:-$ROOT/build/flow}" && cd "${SIGNOFF_DIR:-$ROOT/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
PYTHON=${PYTHON:-python3}

export COLREADOUT_ROOT=$ROOT
export TMPDIR=${TMPDIR:-/tmp}           # Yosys's abc writes there

# the flow from scratch: synthesis to the filled, routed design and its SPEF (2 threads)
rm -rf "$WORK"/{logs,objects,reports,results}
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" \
  NUM_CORES=2 \
  finish > "$WORK/flow.log" 2>&1 || {
    tail -n 40 "$WORK/flow.log" >&2
    echo "flow: OpenROAD flow failed (log: $WORK/flow.log)" >&2
    exit 1
  }

RES=$WORK/results/ihp-sg13g2/col_bank/base
REP=$WORK/reports/ihp-sg13g2/col_bank/base
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

# sign-off timing of the routed design: one corner a session, 5 % derate; RC 11 % from
# nominal (slow: max RC, fast: min RC), on the flow's own extraction rules
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
    fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
  esac
  rm -f "$WORK/sta_$corner.rpt"
  ODB=$RES/6_final.odb SDC=$ROOT/flow/col_bank.sdc LIB_FILE=$lib \
    RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules RC_FACTOR=$rc \
    SPEF=$WORK/col_bank_$corner.spef RPT=$WORK/sta_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/sta.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 || {
      tail -n 20 "$WORK/sta_$corner.log" >&2
      echo "flow: OpenSTA at $corner failed" >&2
      exit 1
    }
done

exec "$PYTHON" "$ROOT/flow/report.py" \
  --slow "$WORK/sta_slow.rpt" --fast "$WORK/sta_fast.rpt" \
  --drc "$REP/5_route_drc.rpt" --route-log "$WORK/logs/ihp-sg13g2/col_bank/base/5_2_route.log"
