#!/usr/bin/env bash
# gt_seq flow: OpenROAD-flow-scripts on sky130hd, then sign-off timing one corner at a time
#
#   bash flow/run.sh [OUT]   OUT defaults to $SIGNOFF_DIR/flow
#
# Prints route_violations, setup/hold slack (ns) at the slow and fast corners and the flops of
# the final netlist as "name = number"; writes OUT/gt_seq_gates.spice (flow/gates_spice.py). Any failed step or
# unparsed figure exits non-zero and prints no figure.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
if [ $# -ge 1 ]; then
  out=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  out=$SIGNOFF_DIR/flow
else
  echo "flow/run.sh: give an output folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
die() { echo "flow/run.sh: $*" >&2; exit 1; }

# flow, from scratch: everything under OUT
orfs=(make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$out" FLOW_VARIANT=base)
rm -rf "$out"/{logs,objects,reports,results} "$out/gt_seq_gates.spice"
"${orfs[@]}" > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log" >&2; die "the flow failed (log: $out/flow.log)"; }
res=$out/results/sky130hd/gt_seq/base
log=$out/logs/sky130hd/gt_seq/base
rpt=$out/reports/sky130hd/gt_seq/base
for f in "$res"/6_final.{odb,v,spef,gds} "$log/5_2_route.log" "$log/6_report.log"; do
  [ -s "$f" ] || die "missing $f"
done
[ -e "$rpt/5_route_drc.rpt" ] || die "missing $rpt/5_route_drc.rpt"

# route violations: the detailed router's count after its last iteration, and its final report
drc=$(grep -E 'Number of violations = [0-9]+' "$log/5_2_route.log" | tail -1 | sed -E 's/.*= ([0-9]+).*/\1/')
[[ $drc =~ ^[0-9]+$ ]] || die "no violation count in $log/5_2_route.log"
listed=$(grep -c 'violation type' "$rpt/5_route_drc.rpt" || true)
[ "$listed" -eq "$drc" ] || die "route log counts $drc violations, its report lists $listed"

# sign-off timing: one corner's Liberty at a time, final netlist and SPEF, the SDC's 5% derate
declare -A slack
for corner in slow fast; do
  lib=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: *//p")
  [ -f "$lib" ] || die "no Liberty for corner $corner"
  STA_LIB=$lib STA_RESULTS=$res STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || die "sta failed at $corner ($out/sta_$corner.log)"
  ! grep -qiE '^(warning|error)' "$out/sta_$corner.log" || die "sta warned at $corner ($out/sta_$corner.log)"
  grep -q '^Found 0 unannotated drivers' "$out/sta_$corner.log" || die "unannotated nets at $corner"
  grep -q '^Found 0 partially unannotated drivers' "$out/sta_$corner.log" || die "partly annotated nets at $corner"
  for kind in max min; do
    v=$(sed -n "s/^worst slack $kind \(-\?[0-9][0-9.]*\)$/\1/p" "$out/sta_$corner.log")
    [[ $v =~ ^-?[0-9]+\.[0-9]+$ ]] || die "no $kind slack at $corner"
    slack[$corner.$kind]=$v
  done
done

# gate netlist with power pins, from the final database, as SPICE
printf 'read_db %s\nwrite_verilog -include_pwr_gnd %s\n' "$res/6_final.odb" "$res/6_final_pg.v" > "$out/pg.tcl"
openroad -no_init -no_splash -threads 1 -exit "$out/pg.tcl" > "$out/pg.log" 2>&1 \
  || die "openroad could not write the power netlist ($out/pg.log)"
python3 "$root/flow/gates_spice.py" "$res/6_final_pg.v" "$res/6_final.v" "$res/6_final.spef" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$out/gt_seq_gates.spice" \
  2> "$out/gates.log" || { cat "$out/gates.log" >&2; die "gate netlist conversion failed"; }
flops=$(sed -n 's/^flops = \([0-9][0-9]*\)$/\1/p' "$out/gates.log")
[[ $flops =~ ^[0-9]+$ ]] || die "no flop count in $out/gates.log"

echo "route_violations = $drc"
echo "setup_slack_slow_ns = ${slack[slow.max]}"
echo "hold_slack_slow_ns = ${slack[slow.min]}"
echo "setup_slack_fast_ns = ${slack[fast.max]}"
echo "hold_slack_fast_ns = ${slack[fast.min]}"
echo "flops = $flops"
