#!/bin/bash
# seq: gt_seq logic bench and reset test (Icarus)
#
# Run from the repository root with $SIGNOFF_DIR set (the run folder). Prints
#   checks = M            checks of both benches
#   failures = N          bench mismatches against its reference model, plus the
#                         reset test's known outputs of the wrong value
#   unknown_outputs = U   X or Z outputs at or after reset (reset test)
# Exits non-zero when a compile or a run fails or a figure line is missing. gt_seq's clock gate
# is the kit's sky130_fd_sc_hd__dlclkp_1, simulated from the kit's own Verilog model under
# $PDK_ROOT (functional view, library files: only the cells used are elaborated).
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
KIT_V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$KIT_V/primitives.v" "$KIT_V/sky130_fd_sc_hd.v"; do
    [ -s "$f" ] || { echo "seq: no $f" >&2; exit 1; }
done

# the one "NAME = integer" line of a log
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+\$" "$2" || true)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "seq: $2 has no single '$1 = N' line" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

# compile and run one top: TOP FILE
run() {
    local top=$1 src=$2
    "$IVERILOG" -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -I rtl -s "$top" -o "$SIGNOFF_DIR/$top.vvp" \
        "$src" rtl/gt_seq.sv -l "$KIT_V/primitives.v" -l "$KIT_V/sky130_fd_sc_hd.v" \
        > "$SIGNOFF_DIR/$top.compile.log" 2>&1 || {
        cat "$SIGNOFF_DIR/$top.compile.log" >&2
        echo "seq: $top does not compile" >&2
        exit 1
    }
    "$VVP" -n "$SIGNOFF_DIR/$top.vvp" > "$SIGNOFF_DIR/$top.log" 2>&1 || {
        tail -n 20 "$SIGNOFF_DIR/$top.log" >&2
        echo "seq: $top failed" >&2
        exit 1
    }
}

run tb_gt_seq       rtl/tb_gt_seq.sv
run tb_gt_seq_reset rtl/tb_gt_seq_reset.sv

bench_checks=$(figure checks "$SIGNOFF_DIR/tb_gt_seq.log")
bench_failures=$(figure failures "$SIGNOFF_DIR/tb_gt_seq.log")
reset_checks=$(figure checks "$SIGNOFF_DIR/tb_gt_seq_reset.log")
reset_failures=$(figure failures "$SIGNOFF_DIR/tb_gt_seq_reset.log")
unknown=$(figure unknown_outputs "$SIGNOFF_DIR/tb_gt_seq_reset.log")

# no checks: nothing was judged
if [ "$bench_checks" -eq 0 ] || [ "$reset_checks" -eq 0 ]; then
    echo "seq: a bench made no checks" >&2
    exit 1
fi

echo "checks = $((bench_checks + reset_checks))"
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown"
