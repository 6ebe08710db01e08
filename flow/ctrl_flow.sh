#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kits}"
root=$(pwd)
work=$root/build/flow
base=ihp-sg13g2/yuccabuck_ctrl/base
[ -s build/ctrl/yuccabuck_ctrl.v ] || { echo "flow: build/ctrl/yuccabuck_ctrl.v missing (make ctrl)" >&2; exit 1; }

# klayout and the flow's GUI keep settings under HOME
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
  HOME=$(mktemp -d)
  export HOME
fi

rm -rf "$work"
mkdir -p "$work"

# stock flow, from make ctrl's netlist to the routed block
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# The kit's full deck runs without its density rules, as on the drawn bridge:
# density is met on the chip, where fill is placed.
if ! python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$work/results/$base/6_final.gds" --topcell=yuccabuck_ctrl --run_dir="$work/drc" \
    --run_mode=deep --no_density --mp=1 > "$work/drc.log" 2>&1; then
  tail -20 "$work/drc.log" >&2
  echo "flow: the kit's DRC did not run, see build/flow/drc.log" >&2
  exit 1
fi

# figures
python3 flow/flow_figures.py --logs "$work/logs/$base" --reports "$work/reports/$base" \
  --drc "$work/drc/6_final_yuccabuck_ctrl_full.lyrdb"
