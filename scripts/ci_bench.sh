#!/usr/bin/env bash
# ci_bench.sh -- make ci-bench: the CI time of the brief ("ends within 60
# minutes") measured as CI sees it: a clean clone of HEAD, HOME an empty
# folder, .ci/run, once on two cores (taskset -c 0,1) and once on every
# core.  Appends one row per run to reports/ci.md, which checks/unmet.tcl
# reads (the newest two-core row must be green within 60 minutes).
#   CI_BENCH_CORES="2 all" (default) selects the runs; CI_BENCH_COMMIT
#   another commit than HEAD.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/ci-bench"
report="$root/reports/ci.md"
# CI_BENCH_COMMIT measures another commit than HEAD
commit="$(git -C "$root" rev-parse --short "${CI_BENCH_COMMIT:-HEAD}")" || exit 1
if [ -z "${CI_BENCH_COMMIT:-}" ] && [ -n "$(git -C "$root" status --porcelain --untracked-files=no)" ]; then
  echo "ci-bench: the work tree has uncommitted changes; the bench measures HEAD ($commit)"
fi
all="$(env -u OMP_NUM_THREADS nproc)"
for cores in ${CI_BENCH_CORES:-2 all}; do
  [ "$cores" = all ] && cores="$all"
  clone="$work/clone-$cores"; home="$work/home-$cores"
  rm -rf "$clone" "$home"; mkdir -p "$home"
  git clone -q "$root" "$clone" || exit 1
  git -C "$clone" checkout -q "$commit"
  cpus="0-$((cores - 1))"
  echo "ci-bench: commit $commit on $cores cores (taskset -c $cpus), HOME=$home"
  t0=$(date +%s)
  ( cd "$clone" && env HOME="$home" taskset -c "$cpus" .ci/run > "$work/ci-$cores.log" 2>&1 )
  rc=$?
  t1=$(date +%s)
  summary="$(tail -n 1 "$work/ci-$cores.log")"
  homefiles="$(find "$home" -mindepth 1 | wc -l)"
  wall=$(awk -v s=$((t1 - t0)) 'BEGIN { printf "%.1f", s / 60 }')
  echo "ci-bench: $cores cores: $wall min, exit $rc, $summary, $homefiles files written to HOME"
  [ -f "$report" ] || printf '%s\n' "# CI time: clean-clone .ci/run" "" \
    "Rows appended by \`make ci-bench\` (scripts/ci_bench.sh): a clean clone of the commit, HOME an" \
    "empty folder, \`.ci/run\` under \`taskset\` on the cores given. The brief's limit is 60 minutes;" \
    "checks/unmet.tcl reads the newest two-core row." "" \
    "| date | commit | cores | wall min | result | exit | files in HOME |" "|---|---|---|---|---|---|---|" > "$report"
  echo "| $(date -u +%Y-%m-%d) | $commit | $cores | $wall | $summary | $rc | $homefiles |" >> "$report"
done
