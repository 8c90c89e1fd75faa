import argparse
import concurrent.futures as cf
import os
import resource
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from riosize import corners, sim, spec as spec_mod  # noqa: E402

parser = argparse.ArgumentParser(description="Times `riosize sim` over the fifteen conditions "
                                 "against one ngspice process per bench and condition and against "
                                 "five bare model loads, on the cores it is given (run it under "
                                 "taskset), and prints the figures of the performance notes one a "
                                 "line. Run it from the project root after `make cells`.")
parser.add_argument("--out", default="build/bench-sim", help="scratch folder, emptied first")
args = parser.parse_args()

os.chdir(ROOT)
SPEC = "spec/buffer_2stage.toml"
OUT = Path(args.out)
CORES = sorted(os.sched_getaffinity(0))
JOBS = len(CORES)
spec = spec_mod.load(SPEC)
VDDS = spec["vdd_v"]
PICKED = sim.pick_corners(sim.default_corners(corners.LIMITS), corners.LIMITS)
CELL = sim.netlist(spec, False)


def say(name, value):
    print(f"{name} = {value}", flush=True)


def timed(name, work):
    """Wall and CPU seconds of WORK, whose processes are all waited for, with the load around it."""
    load = os.getloadavg()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    work()
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    say(f"{name}_wall_s", f"{wall:.2f}")
    say(f"{name}_cpu_s", f"{cpu:.2f}")
    say(f"{name}_load_before", f"{load:.2f}")
    say(f"{name}_load_after", f"{os.getloadavg()[0]:.2f}")
    return wall, cpu


def ngspice(folder: Path, deck: str):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        raise SystemExit(f"sim_bench: ngspice failed in {folder} on {deck}")


def all_at_once(folder: Path, decks: list[str]):
    with cf.ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda deck: ngspice(folder, deck), decks))


def folder_for(name: str) -> Path:
    folder = OUT / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(sim.SPICEINIT) + "\n")
    return folder


# DECKS
# The separate decks hold what riosize sim runs for one bench at one supply, its added lines
# included, so the two differ only in how often the models are loaded.
def separate_decks(corner: dict) -> tuple[Path, list[str]]:
    folder = folder_for(f"separate/{corner['name']}")
    names = []
    files = sim.decks(corner, VDDS, CELL, spec["cell"], corners.LIMITS)
    for bench in sim.BENCHES:
        _, _, control = sim.split_bench(bench, spec["cell"])
        circuit = files[f"{bench}.cir"].splitlines()[:-1]
        for vdd in VDDS:
            lines = [ln.replace(f".param vdd={VDDS[0]:g} ", f".param vdd={vdd:g} ", 1) for ln in circuit]
            extra = [ln.format(tag=sim.vtag(vdd)) for ln in sim.EXTRA.get(bench, [])]
            name = f"{bench}_{vdd:g}.sp"
            (folder / name).write_text("\n".join(lines + [".control", "set noaskquit",
                                                           "set wr_singlescale", "set wr_vecnames"]
                                                 + control + extra + [".endc", ".end"]) + "\n")
            names.append(name)
    return folder, names


def bare_deck(corner: dict, folder: Path) -> str:
    head, _ = corners.header(corner["name"], corners.LIMITS, models=("fet", "resistors", "capacitors"))
    name = f"bare_{corner['name']}.sp"
    (folder / name).write_text(f"* bare: the models of corner {corner['name']} and one op point\n"
                               f"{head}.include {corners.pdk_root() / sim.RES_MODEL}\n"
                               f".temp {corner['temp']:g}\nV1 a 0 1\nR1 a 0 1k\n"
                               ".control\nop\nprint v(a)\n.endc\n.end\n")
    return name


def idle_decks(folder: Path) -> list[str]:
    # the step bench at tt and 1.5 V alone, and with seven more buffers that no analysis needs
    files = sim.decks(PICKED[0], VDDS[:1], CELL, spec["cell"], corners.LIMITS)
    _, _, control = sim.split_bench("step", spec["cell"])
    circuit = files["step.cir"].splitlines()[:-1]
    idle = []
    for k in range(7):
        idle += [f"VDD{k} vdd{k} 0 {{vdd}}", f"IREF{k} vdd{k} ib{k} {{iref}}",
                 f"VCM{k} in{k} 0 {{vdd/2}}", f"XIDLE{k} vdd{k} 0 in{k} o{k} o{k} ib{k} {spec['cell']}",
                 f"CL{k} o{k} 0 {{cload}}"]
    tail = [".control", "set noaskquit"] + control + [".endc", ".end"]
    (folder / "step_alone.sp").write_text("\n".join(circuit + tail) + "\n")
    (folder / "step_idle7.sp").write_text("\n".join(circuit + idle + tail) + "\n")
    return ["step_alone.sp", "step_idle7.sp"]


# RUNS
if shutil.which("ngspice") is None:
    raise SystemExit("sim_bench: ngspice not found")
if OUT.exists():
    shutil.rmtree(OUT)
OUT.mkdir(parents=True)

say("run_date", datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%MZ"))
say("cores", ",".join(map(str, CORES)))
say("machine_cores", os.cpu_count())
dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "benchmarks", "templates"],
                       capture_output=True, text=True).stdout.strip()
head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
say("commit", f"working tree on top of {head}" if dirty else head)
say("ngspice", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.split("\n")[1].strip("* "))
say("conditions", f"{len(PICKED)} corners x {len(VDDS)} supplies")

command = [sys.executable, "-m", "riosize.cli", "sim", SPEC, "--jobs", str(JOBS), "--out", str(OUT / "sim")]
say("sim_command", "PYTHONPATH=src python3 -m riosize.cli " + " ".join(command[3:]))


def riosize_sim():
    done = subprocess.run(command, env=dict(os.environ, PYTHONPATH="src"), capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"sim_bench: riosize sim failed: {done.stderr.strip()}")


sim_wall, sim_cpu = timed("sim", riosize_sim)

separate = [separate_decks(c) for c in PICKED]
say("separate_runs", sum(len(names) for _, names in separate))


def separate_runs():
    with cf.ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda job: ngspice(*job), [(f, n) for f, names in separate for n in names]))


sep_wall, sep_cpu = timed("separate", separate_runs)

bare_folder = folder_for("bare")
bare = [bare_deck(c, bare_folder) for c in PICKED]
load_wall, load_cpu = timed("loads", lambda: all_at_once(bare_folder, bare))

idle_folder = folder_for("idle")
alone, idle7 = idle_decks(idle_folder)
timed("step_alone", lambda: ngspice(idle_folder, alone))
timed("step_idle7", lambda: ngspice(idle_folder, idle7))

# FLOOR
# The analyses are the separate runs less their model loads, and the floor adds five loads back.
# On JOBS cores it can at best be shared evenly.
runs = sum(len(names) for _, names in separate)
one_load = load_cpu / len(bare)
analyses = sep_cpu - runs * one_load
floor_cpu = analyses + len(bare) * one_load
say("one_load_cpu_s", f"{one_load:.3f}")
say("analyses_cpu_s", f"{analyses:.2f}")
say("floor_cpu_s", f"{floor_cpu:.2f}")
say("floor_wall_s", f"{floor_cpu / JOBS:.2f}")
say("sim_over_floor_wall", f"{sim_wall / (floor_cpu / JOBS):.2f}")
say("sim_over_floor_cpu", f"{sim_cpu / floor_cpu:.2f}")
say("separate_over_floor_wall", f"{sep_wall / (floor_cpu / JOBS):.2f}")
say("goal_met", "yes" if sim_wall <= 1.5 * floor_cpu / JOBS else "no")
