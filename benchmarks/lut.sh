#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
OUT=${OUT:-build/bench-lut}
RIOSIZE="env PYTHONPATH=src python3 -m riosize.cli"
DEVICES=nfet_01v8,pfet_01v8

# The figures of "Performance and sign-off figures of riosize", section 6, one a line
if pgrep -f "signoff run" >/dev/null; then
  echo "bench-lut: signoff run is running; run this when it has ended" >&2
  exit 1
fi
command -v /usr/bin/time >/dev/null || { echo "bench-lut: /usr/bin/time missing" >&2; exit 1; }

echo "run_date = $(date -u +%Y-%m-%dT%H:%MZ)"
echo "cores = $(nproc)"
if [ -n "$(git status --porcelain --untracked-files=normal -- src Makefile benchmarks tests)" ]; then
  echo "commit = working tree on top of $(git rev-parse --short HEAD)"
else
  echo "commit = $(git rev-parse --short HEAD)"
fi
echo "ngspice = $(ngspice -v | grep -m1 ngspice | tr -d '*' | xargs)"

# The summed RSS of PID and its descendants is sampled every 0.2 s, because time -v gives the
# largest single process only and the peak of all ngspice runs at once is wanted. Result in MB.
sample_tree() {
  local pid=$1 peak=0 now
  while kill -0 "$pid" 2>/dev/null; do
    now=$(ps -e -o pid=,ppid=,rss= | awk -v root="$pid" '
      { p[$1] = $2; r[$1] = $3 }
      END { for (k in p) { q = k; while (q != "" && q != 0 && q != root) q = p[q];
                           if (q == root) s += r[k] } ; print s + 0 }')
    [ "$now" -gt "$peak" ] && peak=$now
    sleep 0.2
  done
  echo $((peak / 1024))
}

timed() {  # NAME CMD..., giving wall s, CPU s, largest process MB and tree peak MB
  local name=$1; shift
  /usr/bin/time -v -o "$OUT/$name.time" "$@" > "$OUT/$name.out" 2>&1 &
  local pid=$!
  local peak; peak=$(sample_tree "$pid")
  wait "$pid" || { echo "bench-lut: $name failed, see $OUT/$name.out" >&2; exit 1; }
  local wall user sys rss
  wall=$(awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, t, ":"); s = 0;
          for (i = 1; i <= n; i++) s = s * 60 + t[i]; print s }' "$OUT/$name.time")
  user=$(awk -F': ' '/User time/ { print $2 }' "$OUT/$name.time")
  sys=$(awk -F': ' '/System time/ { print $2 }' "$OUT/$name.time")
  rss=$(awk -F': ' '/Maximum resident/ { printf "%d", $2 / 1024 }' "$OUT/$name.time")
  echo "${name}_wall_s = $wall"
  echo "${name}_cpu_s = $(echo "$user + $sys" | bc)"
  echo "${name}_largest_process_mb = $rss"
  echo "${name}_tree_peak_mb = $peak"
}

rm -rf "$OUT"; mkdir -p "$OUT"

# ALL 30 TABLES
# from nothing on all cores, then on two
timed all8 $RIOSIZE lut --devices $DEVICES --jobs 8 --out "$OUT/all8"
timed two2 taskset -c 0,1 $RIOSIZE lut --devices $DEVICES --jobs 2 --out "$OUT/two2"
echo "tables = $(find "$OUT/all8" -name '*.npz' -not -path '*/run/*' | wc -l)"
echo "tables_size_mb = $(du -sb "$OUT/all8/nfet_01v8" "$OUT/all8/pfet_01v8" | awk '{ s += $1 } END { printf "%.1f", s / 1e6 }')"
echo "run_folders_size_mb = $(du -sb "$OUT/all8/run" | awk '{ printf "%.1f", $1 / 1e6 }')"

# FLOOR
# One table (nfet_01v8, tt, 27 C) on one core, through riosize lut and as the bare ngspice run of
# its deck without the save and write lines, against the same deck whole.
timed one $RIOSIZE lut --devices nfet_01v8 --corners tt --temps 27 --jobs 1 --out "$OUT/one"
mkdir -p "$OUT/floor/bare" "$OUT/floor/whole"
PYTHONPATH=src python3 - "$OUT/floor" <<'PY'
import sys
from pathlib import Path
from riosize import corners, lutbuild
head, _ = corners.header("tt")
widths = {i: 4.0 for i in range(len(lutbuild.L_UM))}
out = Path(sys.argv[1])
for name, bare in (("bare", True), ("whole", False)):
    (out / name / "lut.sp").write_text(lutbuild.sweep_deck("nfet_01v8", "tt", 27, widths, head, bare=bare))
    (out / name / ".spiceinit").write_text("set num_threads=1\n")
PY
for kind in bare whole; do
  (cd "$OUT/floor/$kind" && OMP_NUM_THREADS=1 /usr/bin/time -v -o ../$kind.time ngspice -b lut.sp > lut.log 2>&1)
  echo "floor_${kind}_ngspice_s = $(awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, t, ":"); s = 0;
        for (i = 1; i <= n; i++) s = s * 60 + t[i]; print s }' "$OUT/floor/$kind.time")"
done
bare=$(awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, t, ":"); s = 0; for (i = 1; i <= n; i++) s = s * 60 + t[i]; print s }' "$OUT/floor/bare.time")
whole=$(awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, t, ":"); s = 0; for (i = 1; i <= n; i++) s = s * 60 + t[i]; print s }' "$OUT/floor/whole.time")
one=$(awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, t, ":"); s = 0; for (i = 1; i <= n; i++) s = s * 60 + t[i]; print s }' "$OUT/one.time")
echo "ratio_whole_deck_to_floor = $(echo "scale=2; $whole / $bare" | bc)"
echo "ratio_riosize_lut_one_table_to_floor = $(echo "scale=2; $one / $bare" | bc)"
