#!/usr/bin/env bash
# compare_miller: indirect against Miller compensation
# From the project's root: bash benches/compare_miller.sh [OUT]   (default build/miller)
# The product, copied to OUT/product, and the same copy in OUT/variant with
# tests/cases/miller_tuned.patch applied (Cc to o1 through Rz, tuned to the product's pm_settle),
# each through signoff's loop and psrr benches at every corner with no mismatch samples;
# OUT/compare.md from what signoff printed (benches/miller_table.py).
# MILLER_JOBS: cores for each signoff sim (default 2).
set -euo pipefail

out=${1:-build/miller}
corners=(tt ss_cold ff_hot ff_hot_low)
patchfile=tests/cases/miller_tuned.patch
jobs=${MILLER_JOBS:-2}

fail() { echo "compare_miller: $*" >&2; exit 1; }

[[ -f signoff/gulltail.toml && -f $patchfile ]] || fail "run from the project's root"
# the benches need the drawn OTA core (make layout) and the cosim build (make rtl)
[[ -f build/gds/gt_ota.gds ]] || fail "build/gds/gt_ota.gds missing: make layout"
[[ -d build/rtl ]] || fail "build/rtl missing: make rtl"
root=$(pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
[[ $out != "$root" && $root/ != "$out"/* ]] || fail "OUT must not hold the project"

start=$(date +%s)
rm -rf "$out/product" "$out/variant" "$out/runs" "$out/logs" "$out/compare.md"
mkdir -p "$out/product/build" "$out/runs" "$out/logs"

# copies: the project without build/ (but build/gds and build/rtl), its history or OUT, taken once
# so that both sides run the same files whatever changes in the project meanwhile
excl=(--anchored --exclude=./build --exclude=./.git)
if [[ $out == "$root"/* ]]; then excl+=("--exclude=./${out#"$root"/}"); fi
tar -cf - "${excl[@]}" . | tar -xf - -C "$out/product"
cp -r build/gds build/rtl "$out/product/build/"
cp -a "$out/product" "$out/variant"
rev=$(git rev-parse --short HEAD 2>/dev/null || echo "no git")
if [[ $rev != "no git" && -n $(git status --porcelain --untracked-files=no) ]]; then
  rev="$rev with local changes"
fi

# patch: exactly as written (no fuzz, no offset)
plog=$out/logs/patch.log
(cd "$out/variant" && patch -p1 --fuzz=0 --no-backup-if-mismatch < "$root/$patchfile") \
  > "$plog" 2>&1 || { cat "$plog" >&2; fail "$patchfile does not apply"; }
if grep -qiE 'offset|fuzz' "$plog"; then
  cat "$plog" >&2
  fail "$patchfile applies only with an offset: make it again on the current design/gt_chan.spice"
fi
changed=$(cd "$out" && diff -rq product variant || true)
[[ $changed == "Files product/design/gt_chan.spice and variant/design/gt_chan.spice differ" ]] \
  || fail "the copies differ in more than design/gt_chan.spice: $changed"

# runs: loop and psrr, product then variant, one corner at a time
for c in "${corners[@]}"; do
  for side in product variant; do
    dir=$out/$side
    log=$out/logs/${side}_$c.log
    echo "compare_miller: $side at $c"
    (cd "$dir" && signoff sim signoff/gulltail.toml loop psrr --corner "$c" --samples 0 \
       -j "$jobs" --out "$out/runs/$side/$c") > "$log" 2>&1 \
      || { tail -n 20 "$log" >&2; fail "signoff sim failed for the $side at $c (log: $log)"; }
  done
done

seconds=$(( $(date +%s) - start ))
corner_list=$(IFS=,; echo "${corners[*]}")
run="Run: \`signoff sim signoff/gulltail.toml loop psrr --corner C --samples 0\`"
run+=" at ${corner_list//,/, }, in a copy of the project ($rev; indirect: Cc from OUT to the"
run+=" cascode node cn) and in the same copy with $patchfile applied (Miller: Cc from OUT to the"
run+=" second-stage gate o1 through Rz), OTA core extracted, no mismatch samples;"
run+=" $(date -u +%Y-%m-%d), $((seconds / 60)) min $((seconds % 60)) s"
run+=" by benches/compare_miller.sh."
python3 benches/miller_table.py "$out" --corners "$corner_list" --run "$run"
echo "compare_miller: $out/compare.md"
