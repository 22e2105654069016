#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-$root/build}/flow
cores=${NUM_CORES:-2}
if (( cores > 2 )); then cores=2; fi
: "${FLOW_HOME:=/opt/orfs/flow}"

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  > "$work/make.log" 2>&1 || { tail -n 40 "$work/make.log" >&2; echo "flow: the stock flow failed" >&2; exit 1; }

# ONE CORNER A SESSION
results=$work/results/sky130hd/decimator/base
for name in slow fast; do
  variable=${name^^}_LIB_FILES
  library=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$variable" | sed -n "s/^$variable: //p")
  test -f "$library" || { echo "flow: no Liberty for the $name corner" >&2; exit 1; }
  RESULTS_DIR=$results CORNER_LIB=$library DECIMATOR_SDC=$root/flow/constraint.sdc \
    REPORT=$work/figures_$name.txt openroad -no_init -threads 1 -exit flow/report.tcl \
    > "$work/report_$name.log" 2>&1 || { tail -n 40 "$work/report_$name.log" >&2; exit 1; }
done

python3 -m measure.flow --work "$work"
