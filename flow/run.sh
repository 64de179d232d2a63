#!/bin/sh
# clugain_dec through the stock ORFS flow in build/flow, then its timing, registers and SPICE netlist
set -eu

root=$(pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDKs}"
seed=$(sed -n 's/^export OR_SEED *= *//p' flow/config.mk)

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp
export CLUGAIN_ROOT=$root

# flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow: ORFS stopped, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

# sign-off timing and register count
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
export RESULTS_DIR=results/ihp-sg13g2/clugain_dec/base
export SDC_FILE=$root/flow/clugain_dec.sdc
export SLOW_LIB_FILES=$stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TECH_LEF=$stdcell/lef/sg13g2_tech.lef
export SC_LEF=$stdcell/lef/sg13g2_stdcell.lef
for step in timing registers; do
  if ! openroad -exit -no_init "$root/flow/$step.tcl" > $step.log 2>&1; then
    tail -n 20 $step.log
    echo "flow: flow/$step.tcl stopped, see build/flow/$step.log" >&2
    exit 1
  fi
done

# the routed netlist for the channel
cd "$root"
python3 netlist/routed_to_spice.py "$work/$RESULTS_DIR/6_final.v" \
  --kit-spice "$stdcell/spice/sg13g2_stdcell.spice" \
  --source "flow/run.sh (ORFS for ihp-sg13g2, OR_SEED $seed)" -o "$work/clugain_dec.spice"

python3 -m measure.flow "$work"
