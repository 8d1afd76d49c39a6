#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_dir=$PDK_ROOT/sky130A/libs.tech/openlane
cores=$(( $(nproc) < 2 ? $(nproc) : 2 ))

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
  rm -rf "$work"
  mkdir -p "$work"
else
  work=$(mktemp -d)
fi

# logs are named, not echoed, because their own "name = number" lines would read as figures
fail() {
  echo "flow: $1${2:+, see $2}" >&2
  exit 1
}

# synthesis
LIBERTY=$liberty_dir/sky130_fd_sc_hd__tt_025C_1v80.lib RTL=$root/rtl/vref_testctl.sv \
  NETLIST=$work/vref_testctl.v yosys -q -l "$work/synth.log" -c "$root/flow/synth.tcl" \
  >/dev/null 2>&1 || fail "synthesis failed" "$work/synth.log"

# stock flow, floorplan to final database
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work/orfs" NUM_CORES=$cores SYNTH_NETLIST="$work/vref_testctl.v" finish) \
  >"$work/orfs.log" 2>&1 || fail "OpenROAD flow failed" "$work/orfs.log"
odb=$work/orfs/results/sky130hd/vref_testctl/base/6_final.odb
[ -s "$odb" ] || fail "no final database"

# timing, one corner a session
run_sta() {
  local corner=$1 liberty=$2 rules=$3
  LIBERTY=$liberty_dir/$liberty RC_RULES=$rc_dir/$rules ODB=$odb \
    SDC=$root/flow/constraint.sdc SPEF=$work/$corner.spef RESULT=$work/sta_$corner.txt \
    openroad -no_init -threads $cores -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed" "$work/sta_$corner.log"
}
run_sta slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
run_sta fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# routing checks
ODB=$odb DRC_REPORT=$work/drc.rpt ANTENNA_REPORT=$work/antenna.rpt RESULT=$work/routed.txt \
  openroad -no_init -threads $cores -exit "$root/flow/routed_checks.tcl" >"$work/routed.log" 2>&1 \
  || fail "routing checks failed" "$work/routed.log"

python3 "$root/tools/flow_figures.py" "$work"

[ -n "${SIGNOFF_DIR:-}" ] || rm -rf "$work"
