#!/usr/bin/env bash
set -euo pipefail

NEAREST=0
if [ "${1:-}" = "--nearest" ]; then
  NEAREST=1
  shift
fi
if [ $# -ne 2 ]; then
  echo "usage: benchmarks/sweep_signoff.sh [--nearest] ROOT SCRATCH (the project, and an empty folder for the copy)" >&2
  exit 2
fi
[ -e "$1/.git" ] || { echo "sweep: $1 is not a project clone (no .git)" >&2; exit 2; }
ROOT=$(cd "$1" && pwd)
SCRATCH=$2
SHARED=${SHARED:-$(dirname "$ROOT")/shared}
JOBS=2                    # sizings and sign-offs at once
CORES=2                   # signoff -j, as on CI
MACHINE_CORES=$(nproc)
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1

if [ -e "$SCRATCH/main" ] || [ -e "$SCRATCH/shared" ]; then
  echo "sweep: $SCRATCH already holds main or shared; give an empty folder" >&2
  exit 2
fi
[ -d "$ROOT/build/lut" ] || { echo "sweep: $ROOT/build/lut missing (make lut there first)" >&2; exit 2; }
[ -d "$SHARED" ] || { echo "sweep: $SHARED missing (set SHARED)" >&2; exit 2; }

# THE COPY
mkdir -p "$SCRATCH"
SCRATCH=$(cd "$SCRATCH" && pwd)
cp -r "$SHARED" "$SCRATCH/shared"
git clone -q "$ROOT" "$SCRATCH/main"
cd "$SCRATCH/main"
mkdir -p build sweep
ln -s "$ROOT/build/lut" build/lut

echo "run_date = $(date -u +%Y-%m-%dT%H:%MZ)"
echo "commit = $(git rev-parse --short HEAD)"
echo "cores = $MACHINE_CORES, $JOBS runs at once, signoff -j $CORES"

names=()
for case in tests/cases/size/sweep_*.toml; do
  stem=$(basename "$case" .toml)
  name=${stem#sweep_}
  cp "$case" "spec/grid/$name.toml"
  names+=("$name")
done
[ ${#names[@]} -gt 0 ] || { echo "sweep: no tests/cases/size/sweep_*.toml in the clone" >&2; exit 2; }

# Runs "$@" NAME for every name, JOBS at once, each into sweep/NAME.STEP.log
each() {
  local step=$1; shift
  local name
  for name in "${names[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || true; done
    ( set +e; "$@" "$name" > "sweep/$name.$step.log" 2>&1; echo $? > "sweep/$name.$step.rc" ) &
  done
  wait
}

# SIZING
size_one() {
  PYTHONPATH=src python3 -m riosize.cli size "spec/grid/$1.toml" --vdd 1.5
}
each size size_one

# A refused spec leaves no design file, and generate.py stops on the first spec without one, so
# its spec leaves the copy's spec/grid before the configurations are written. With --nearest the
# sizer writes its nearest miss instead (--write-unmet), which is then signed off as well. Exit 2
# is bad input, not a refusal.
sized=()
refused=()
for name in "${names[@]}"; do
  case $(cat "sweep/$name.size.rc") in
    0) sized+=("$name") ;;
    1) refused+=("$name") ;;
    *) rm "spec/grid/$name.toml" ;;
  esac
done
nearest_one() {
  PYTHONPATH=src python3 -m riosize.cli size "spec/grid/$1.toml" --vdd 1.5 --write-unmet
}
if [ "$NEAREST" = 1 ] && [ ${#refused[@]} -gt 0 ]; then
  names=("${refused[@]}")
  each nearest nearest_one
fi
for name in "${refused[@]}"; do
  if [ -f "design/grid/$name.sized.toml" ]; then
    sized+=("$name")
  else
    rm "spec/grid/$name.toml"
  fi
done
python3 signoff/grid/generate.py > sweep/generate.log

# LAYOUT AND SIGN-OFF
names=("${sized[@]}")
build_one() {
  make --no-print-directory cells benches layout "NAME=grid/$1"
}
signoff_one() {
  signoff run "signoff/grid/$1.toml" -j "$CORES"
}
if [ ${#names[@]} -gt 0 ]; then
  each build build_one
  for name in "${names[@]}"; do
    if [ "$(cat "sweep/$name.build.rc")" != 0 ]; then
      echo "sweep: make cells benches layout NAME=grid/$name failed (sweep/$name.build.log)" >&2
      exit 1
    fi
  done
  each signoff signoff_one
fi

# VERDICTS
status=0
for case in tests/cases/size/sweep_*.toml; do
  stem=$(basename "$case" .toml)
  name=${stem#sweep_}
  code=$(cat "sweep/$name.size.rc")
  if [ "$code" = 0 ]; then
    echo "$name: $(tail -n 1 "sweep/$name.signoff.log")"
    continue
  fi
  if [ "$code" != 1 ]; then
    echo "$name: error: $(grep -m1 '^riosize size: ' "sweep/$name.size.log" || echo "exit $code")"
    status=1
    continue
  fi
  echo "$name: refused: $(grep -m1 '^riosize size: ' "sweep/$name.size.log")"
  if [ -f "sweep/$name.signoff.log" ]; then
    echo "$name: nearest miss: $(tail -n 1 "sweep/$name.signoff.log")"
  fi
done

# FIGURES
# The worst of each row over the eleven corners and the figure of merit, as signoff/grid/table.py
# takes them, for every design that was signed off
python3 - "${sized[@]}" <<'PYTHON'
import importlib.util
import sys
import tomllib
from pathlib import Path

spec = importlib.util.spec_from_file_location("table", "signoff/grid/table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)
print("| design | verdict | GBW MHz | PM deg | gain dB | IDD uA | idd_bias uA | FoM MHz pF / mA |")
print("|---|---|---|---|---|---|---|---|")
for name in sorted(sys.argv[1:]):
    report = Path("build/signoff") / name / "report.json"
    if not report.is_file():
        print(f"| {name} | no report | | | | | | |")
        continue
    r = table.read(report)
    f = r["figures"]
    gbw = table.worst(f, table.GBW_ROWS, min)
    idd = table.worst(f, table.IDD_ROWS, max)
    pm = table.worst(f, ("spec.phase_margin", "spec.phase_margin_crossings"), min)
    gain = table.worst(f, ("spec.dc_gain", "spec.dc_gain_crossings"), min)
    cload = tomllib.loads(Path(f"spec/grid/{name}.toml").read_text())["cload_f"]
    fom = gbw / 1e6 * cload * 1e12 / (idd / 1e3)
    print(f"| {name} | {r['verdict']} | {gbw / 1e6:.2f} | {pm:.1f} | {gain:.1f} | {idd:.1f} | "
          f"{f.get('spec.idd_bias', float('nan')):.1f} | {fom:.0f} |")
PYTHON
echo "logs in $SCRATCH/main/sweep, reports in $SCRATCH/main/build/signoff/NAME/report.json"
exit $status
