import argparse
import datetime
import os
import re
import resource
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from riosize import mc  # noqa: E402
from riosize import spec as spec_mod  # noqa: E402


def cpu_of_children() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main() -> int:
    p = argparse.ArgumentParser(description="Times `riosize mc` over the fifteen conditions against "
                                "one ngspice process a sample on a subset, in the same run.")
    p.add_argument("--runs", type=int, default=40)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--subset", default="tt:1.5,sf:1.95,ff:1.8", help="corner:vdd pairs of the "
                   "one-process-a-sample runs")
    p.add_argument("--singles", type=int, default=8, help="samples at each pair of the subset")
    p.add_argument("--decks", type=int, default=20, help="decks of 50 offsets at tt and 1.5 V "
                   "compared with single-DUT decks (0 leaves the comparison out)")
    p.add_argument("--singles-compared", type=int, default=200, help="single-DUT decks in that comparison")
    p.add_argument("--out", default="build/bench-mc")
    args = p.parse_args()
    os.chdir(ROOT)
    out = Path(args.out)
    spec = spec_mod.load("spec/buffer_2stage.toml")
    cell = mc.netlist(spec, extracted=False)
    print(f"mc_bench: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
          f"{args.jobs} jobs, cores {sorted(os.sched_getaffinity(0))}, load {os.getloadavg()[0]:.2f}")

    # THE CHUNKED RUN
    command = [sys.executable, "-m", "riosize.cli", "mc", "spec/buffer_2stage.toml", "--runs",
               str(args.runs), "--seed", str(args.seed), "--jobs", str(args.jobs), "--out",
               str(out / "mc")]
    cpu = cpu_of_children()
    start = time.monotonic()
    done = subprocess.run(command, env=dict(os.environ, PYTHONPATH="src"), capture_output=True, text=True)
    mc_wall = time.monotonic() - start
    mc_cpu = cpu_of_children() - cpu
    if done.returncode != 0:
        print(done.stdout[-2000:] + done.stderr[-2000:])
        return 1
    conditions = len(spec["vdd_v"]) * len(mc.PROCESS_CORNERS)
    samples = conditions * args.runs

    # ONE PROCESS A SAMPLE
    pairs = [item.split(":") for item in args.subset.split(",")]
    work = []
    for corner, vdd in pairs:
        condition = mc.conditions(mc.pick_corners(corner, mc.LIMITS), [float(vdd)])[0]
        for seed_value in range(1, args.singles + 1):
            for fixture in mc.FIXTURES:
                folder = out / "single" / condition.tag / f"{fixture}_{seed_value}"
                work.append((folder, mc.bench_deck(fixture, condition, seed_value, cell.resolve(), spec["cell"])))
    cpu = cpu_of_children()
    start = time.monotonic()
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda item: mc.run_deck(*item), work))
    single_wall = time.monotonic() - start
    single_cpu = cpu_of_children() - cpu
    single_samples = len(pairs) * args.singles
    estimate = single_wall / single_samples * samples

    # REPORT
    print(f"mc_bench: `{' '.join(command[2:])}`: {conditions} conditions x {args.runs} samples, "
          f"{mc_wall:.1f} s wall, {mc_cpu:.1f} CPU-s, {mc_wall / samples * 1e3:.1f} ms a sample")
    print(f"mc_bench: one process a sample at {args.subset}, {args.singles} samples each, loop and dc: "
          f"{single_samples} samples, {single_wall:.1f} s wall, {single_cpu:.1f} CPU-s, "
          f"{single_wall / single_samples * 1e3:.1f} ms a sample")
    print(f"mc_bench: one process a sample for all {samples} samples, scaled: {estimate:.1f} s wall")
    print(f"mc_bench: ratio {estimate / mc_wall:.2f} in wall time, "
          f"{single_cpu / single_samples * samples / mc_cpu:.2f} in CPU time")

    # THE SAME DRAWS BOTH WAYS
    # Offsets at tt and 1.5 V from decks of 50 copies against single-DUT decks of seeds 1 to N, as
    # signoff draws them, and the spread of the decks' means against sigma / sqrt(50), which a
    # draw shared by the copies of a deck would widen.
    if args.decks:
        condition = mc.conditions(mc.pick_corners("tt", mc.LIMITS), [1.5])[0]

        def deck_of(k):
            chunk = mc.Chunk(condition, "dc", k, 1 + mc.CHUNK * k, mc.CHUNK, mc.seed(args.seed, k))
            return [c["offset_mv"] for c in mc.run_chunk(chunk, out / "compare", cell.resolve(), spec["cell"])]

        def single(seed_value):
            text = mc.run_deck(out / "compare" / f"single_{seed_value}",
                               mc.bench_deck("dc", condition, seed_value, cell.resolve(), spec["cell"]))
            return float(re.search(r"^offset_mv = (\S+)", text, re.M)[1])

        with ThreadPoolExecutor(args.jobs) as pool:
            decks = list(pool.map(deck_of, range(args.decks)))
            singles = list(pool.map(single, range(1, args.singles_compared + 1)))
        chunked = [v for d in decks for v in d]
        within = statistics.fmean(statistics.variance(d) for d in decks) ** 0.5
        low, high = mc.sigma_ratio_bounds(len(chunked), len(singles))
        ratio = statistics.stdev(chunked) / statistics.stdev(singles)
        print(f"mc_bench: offset at tt 1.5 V: sigma {statistics.stdev(chunked):.4f} mV (mean "
              f"{statistics.fmean(chunked):+.4f}) from {len(chunked)} samples in decks of {mc.CHUNK} from seed "
              f"{args.seed}, {statistics.stdev(singles):.4f} mV (mean {statistics.fmean(singles):+.4f}) from "
              f"single decks of seeds 1 to {len(singles)}; ratio {ratio:.3f}, 95 % range {low:.3f} to {high:.3f}")
        print(f"mc_bench: sigma of the {len(decks)} deck means {statistics.stdev(statistics.fmean(d) for d in decks):.4f} mV "
              f"against {within / mc.CHUNK ** 0.5:.4f} mV for independent copies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
