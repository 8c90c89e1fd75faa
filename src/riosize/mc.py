from __future__ import annotations

import concurrent.futures as cf
import csv
import datetime
import hashlib
import importlib.util
import io
import math
import os
import re
import shutil
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corners_mod
from . import ngspice, render, runfolder
from . import spec as spec_mod
from .errors import InputError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "buffer_2stage.limits.toml"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")     # relative to $PDK_ROOT
SPICEINIT = ngspice.SIGNOFF_SPICEINIT
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIXTURES = ("loop", "dc")
FIGURES = {"loop": ("dc_gain_db", "gbw_hz", "pm_deg", "pass"), "dc": ("idd_ua", "offset_mv")}
PARAMS = ("cload", "iref", "yield_gain_min_db", "yield_gbw_min_hz", "yield_pm_min_deg")
BOUNDS = {"dc_gain_db": "yield_gain_min_db", "gbw_hz": "yield_gbw_min_hz", "pm_deg": "yield_pm_min_deg"}
CHUNK = 50                    # most copies in one deck
# A copy of the extracted netlist holds 273 devices and takes about 0.24 GB in ngspice. Decks of 2
# and 5 such copies ran fastest a sample (2.7 s at sf_cold) and one of 10 took 3.6 s.
EXTRACTED_CHUNK = 5
MOST_RUNS = 100_000
MOST_JOBS = 256
SEEDS = 2**31 - 1             # ngspice keeps the seed as a 32-bit int
CONFIDENCE = 0.95
SUPPLY_TOL_V = 1e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)_(\d+)\s*=\s*(\S+)\s*$")
FAULT = re.compile(r"^\s*(error|fatal)\b|error:|^\s*meas\b.*\bfailed!?\s*$|dc solution failed|"
                   r"simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
                   r"unable to open input file|^\s*too (few|many) parameters for subcircuit|"
                   r"no simulations run", re.I)


# STATISTICS
def binomial_tail(n: int, k: int, p: float) -> float:
    """P(X >= k) for X binomial in N draws of probability P."""
    if k <= 0 or p >= 1.0:
        return 1.0
    if k > n or p <= 0.0:
        return 0.0
    lp, lq, top = math.log(p), math.log1p(-p), math.lgamma(n + 1)
    total = sum(math.exp(top - math.lgamma(i + 1) - math.lgamma(n - i + 1) + i * lp + (n - i) * lq)
                for i in range(k, n + 1))
    return min(total, 1.0)


def _bisect(rising, target: float, low: float, high: float) -> float:
    # 200 halvings reach the resolution of a double on any bracket used here
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if rising(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def yield_lower_bound(passed: int, samples: int, confidence: float = CONFIDENCE) -> float:
    """One-sided Clopper-Pearson lower bound of a yield of PASSED in SAMPLES: the p at which
    PASSED or more passes have probability 1 - CONFIDENCE."""
    if samples < 1 or not 0 <= passed <= samples:
        raise ValueError(f"{passed} passed of {samples}")
    if passed == 0:
        return 0.0
    return _bisect(lambda p: binomial_tail(samples, passed, p), 1.0 - confidence, 0.0, 1.0)


def _gamma_p(a: float, x: float) -> float:
    """Regularized lower incomplete gamma function."""
    if x <= 0.0:
        return 0.0
    log_front = -x + a * math.log(x) - math.lgamma(a)
    if x < a + 1.0:
        term = total = 1.0 / a
        n = a
        for _ in range(100_000):
            n += 1.0
            term *= x / n
            total += term
            if abs(term) < abs(total) * 1e-16:
                break
        return total * math.exp(log_front)

    # continued fraction of the upper part (modified Lentz)
    tiny = 1e-300
    b = x + 1.0 - a
    c, d = 1.0 / tiny, 1.0 / b
    h = d
    for i in range(1, 100_000):
        an = -i * (i - a)
        b += 2.0
        d = an * d + b
        d = d if abs(d) > tiny else tiny
        c = b + an / c
        c = c if abs(c) > tiny else tiny
        d = 1.0 / d
        h *= d * c
        if abs(d * c - 1.0) < 1e-16:
            break
    return 1.0 - math.exp(log_front) * h


def chi2_cdf(x: float, dof: int) -> float:
    return _gamma_p(dof / 2.0, x / 2.0)


def chi2_quantile(q: float, dof: int) -> float:
    high = dof + 20.0 * math.sqrt(dof) + 50.0
    return _bisect(lambda x: chi2_cdf(x, dof), q, 0.0, high)


def sigma_interval(sigma: float, samples: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Two-sided chi-square interval of a normal population's sigma from a sample sigma."""
    if samples < 2:
        raise ValueError(f"{samples} samples")
    tail = (1.0 - confidence) / 2.0
    dof = samples - 1
    return (sigma * math.sqrt(dof / chi2_quantile(1.0 - tail, dof)),
            sigma * math.sqrt(dof / chi2_quantile(tail, dof)))


def _beta_fraction(x: float, a: float, b: float) -> float:
    tiny = 1e-300
    c, d = 1.0, 1.0 - (a + b) * x / (a + 1.0)
    d = 1.0 / (d if abs(d) > tiny else tiny)
    h = d
    for m in range(1, 100_000):
        for an in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                   -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1.0 + an * d
            d = 1.0 / (d if abs(d) > tiny else tiny)
            c = 1.0 + an / c
            c = c if abs(c) > tiny else tiny
            h *= d * c
        if abs(d * c - 1.0) < 1e-16:
            break
    return h


def beta_cdf(x: float, a: float, b: float) -> float:
    """Regularized incomplete beta function I_x(a, b)."""
    if x <= 0.0:
        return 0.0
    if x >= 1.0:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b)
                     + a * math.log(x) + b * math.log1p(-x))
    if x < (a + 1.0) / (a + b + 2.0):
        return front * _beta_fraction(x, a, b) / a
    return 1.0 - front * _beta_fraction(1.0 - x, b, a) / b


def f_quantile(q: float, dof1: int, dof2: int) -> float:
    def cdf(f):
        return beta_cdf(dof1 * f / (dof1 * f + dof2), dof1 / 2.0, dof2 / 2.0)
    high = 1.0
    for _ in range(200):
        if cdf(high) >= q:
            break
        high *= 2.0
    return _bisect(cdf, q, 0.0, high)


def sigma_ratio_bounds(samples1: int, samples2: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Two-sided range of s1 / s2, two sample sigmas of one normal population, by the F
    distribution."""
    tail = (1.0 - confidence) / 2.0
    return (math.sqrt(f_quantile(tail, samples1 - 1, samples2 - 1)),
            math.sqrt(f_quantile(1.0 - tail, samples1 - 1, samples2 - 1)))


# CONDITIONS
@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    params: dict = field(hash=False, compare=False)

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.vdd:g}V"

    @property
    def label(self) -> str:
        return f"{self.corner} {self.vdd:g} V"


def pick_corners(text: str | None, limits: Path) -> list[dict]:
    """The [[corner]] entries named by --corners: 'all', a comma list, or the five processes."""
    table = corners_mod.table(limits)
    if text is None:
        names = [n for n in table if n in PROCESS_CORNERS]
    elif text == "all":
        names = list(table)
    else:
        names = [t.strip() for t in text.split(",")]
        if any(not n for n in names):
            raise InputError(f"--corners: empty item in {text!r}")
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise InputError(f"--corners: {', '.join(twice)} given twice")
    picked = []
    for name in names:
        c = corners_mod.corner(name, limits)
        where = f"{limits}: key corner.{name}"
        temp = c.get("temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -55 <= temp <= 150:
            raise InputError(f"{where}.temp: expected a number in -55..150 C, got {temp!r}")
        params = c.get("params")
        if not isinstance(params, dict):
            raise InputError(f"{where}.params: missing table of bench parameters")
        for key in PARAMS:
            value = params.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}.params.{key}: expected a number, got {value!r}")
            if key in ("cload", "iref", "yield_gbw_min_hz") and value <= 0:
                raise InputError(f"{where}.params.{key}: {value!r} is not above 0")
        picked.append(c)
    return picked


def pick_supplies(text: str | None, spec: dict) -> list[float]:
    supplies = spec["vdd_v"]
    if len({round(v / SUPPLY_TOL_V) for v in supplies}) != len(supplies):
        raise InputError(f"{spec['path']}: key vdd_v: a supply is given twice")
    if text is None:
        return list(supplies)
    picked = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise InputError(f"--vdd: {item.strip()!r} is not a number") from None
        match = [v for v in supplies if abs(v - value) < SUPPLY_TOL_V]
        if not match:
            raise InputError(f"--vdd: {value:g} V is not one of the supplies of {spec['path']} "
                             f"(key vdd_v: {', '.join(f'{v:g}' for v in supplies)})")
        if match[0] in picked:
            raise InputError(f"--vdd: {value:g} V given twice")
        picked.append(match[0])
    return picked


def conditions(picked: list[dict], supplies: list[float]) -> list[Condition]:
    return [Condition(c["name"], c["process"], c["res"], c["cap"], float(c["temp"]), vdd,
                      dict(c["params"])) for c in picked for vdd in supplies]


def netlist(spec: dict, extracted: bool, root: Path = Path(".")) -> Path:
    """The cell netlist, or with EXTRACTED the newer of signoff's two extractions."""
    cell = spec["cell"]
    if extracted:
        # `signoff run` leaves its extraction under build/signoff/NAME/netlists and
        # `signoff extract` writes build/extracted. Both come from the same layout, so the
        # newer one is taken.
        places = [root / "build" / "signoff" / spec["name"] / "netlists" / f"{cell}.spice",
                  root / "build" / "extracted" / f"{cell}.spice"]
        found = sorted((p for p in places if p.is_file()), key=lambda p: p.stat().st_mtime, reverse=True)
        if not found:
            raise InputError(f"{places[0]}: no extracted netlist, nor {places[1]} (run `signoff "
                             f"extract signoff/{spec['name']}.toml` after `make layout`)")
        path = found[0]
    else:
        path = root / "build" / spec["name"] / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise InputError(f"{path}: no cell netlist (run `make cells`)")
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as e:
        raise InputError(f"{path}: cannot read the netlist ({e.strerror or e})") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, flags=re.M | re.I):
        raise InputError(f"{path}: no .subckt {cell} in the netlist (key cell of {spec['path']})")
    return path


# SEEDS
def seed(base: int, chunk: int) -> int:
    """The ngspice seed of chunk CHUNK (0, 1, ...) of a run with seed BASE, in 1..2^31 - 1."""
    digest = hashlib.sha256(f"riosize mc {base} {chunk}".encode()).digest()
    return int.from_bytes(digest[:8], "big") % SEEDS + 1


def chunk_sizes(runs: int, chunk: int) -> list[int]:
    full, rest = divmod(runs, chunk)
    return [chunk] * full + ([rest] if rest else [])


# DECKS
def header(condition: Condition, seed_value: int) -> str:
    """The corner's models with mismatch on, built as signoff builds them, then the seed and
    temperature."""
    # The PROCESS_mm section of the kit's library sets MC_MM_SWITCH=1. Its resistors and
    # capacitors are nominal, so the passive corner files are swapped in by name.
    library = corners_mod.pdk_root() / LIBRARY
    try:
        text = library.read_text()
    except OSError as e:
        raise InputError(f"{library}: cannot read the kit's model library ({e.strerror or e})") from None
    section = f"{condition.process}_mm"
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise InputError(f"{library}: no section {section}")
    lines = []
    for line in found[1].split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith(".lib "):
            raise InputError(f"{library}: section {section} calls another section ({line.strip()})")
        elif line.startswith("."):
            lines.append(line.strip())
    body = "\n".join(lines)
    if condition.res != "nom" or condition.cap != "nom":
        if "res_nom" not in body:
            raise InputError(f"{library}: section {section} names no passive corner to replace")
        body = (body.replace("res_nom", f"res_{condition.res}").replace("cap_nom", f"cap_{condition.cap}")
                .replace("res_typical__cap_typical", f"res_{condition.res}__cap_{condition.cap}"))
    return f"{body}\n.option seed={seed_value}\n.temp {condition.temp:g}"


def deck(fixture: str, condition: Condition, seed_value: int, copies: int, netlist_path: str | Path,
         cell: str) -> str:
    p = {key: f"{value:.12g}" for key, value in condition.params.items() if key in PARAMS}
    return render.env().get_template(f"mc/{fixture}.sp.j2").render(
        copies=copies, cell=cell, corner=condition.corner, vdd=f"{condition.vdd:.12g}",
        header=header(condition, seed_value), netlist=netlist_path, cload=p["cload"], iref=p["iref"],
        gain_min_db=p["yield_gain_min_db"], gbw_min_hz=p["yield_gbw_min_hz"],
        pm_min_deg=p["yield_pm_min_deg"])


def bench_deck(fixture: str, condition: Condition, seed_value: int, netlist_path: Path, cell: str) -> str:
    """The bench of `riosize benches` itself with its one DUT, wrapped as signoff wraps a sample:
    a second route to the first copy of a chunk with the same seed."""
    body = render.env().get_template(f"benches/{fixture}.sp.j2").render(cell=cell)
    title, rest = body.split("\n", 1)
    params = " ".join(f"{k}={condition.params[k]:.12g}" for k in PARAMS)
    return (f"{title}\n{header(condition, seed_value)}\n.param vdd={condition.vdd:.12g} {params}\n"
            f".include {netlist_path}\n{rest}")


# OUTPUT OF A CHUNK
def first_fault(text: str) -> str | None:
    """The first error line of an ngspice printout, else its first other fault line."""
    # ngspice warns "gmin stepping failed" and then tries source stepping and a transient op, so
    # only the lines of a final failure count.
    faults = [line.strip() for line in text.splitlines() if FAULT.search(line)]
    errors = [line for line in faults if line.lower().startswith("error")]
    chosen = errors or faults
    return chosen[0][:160] if chosen else None


def read_output(text: str, fixture: str, copies: int, where: str) -> list[dict]:
    """Each copy's figures, in copy order. A fault line, a missing, doubled or non-numeric
    figure, or a copy out of range is an error naming WHERE."""
    fault = first_fault(text)
    if fault:
        raise RuntimeError(f"{where}: {fault}")
    names = FIGURES[fixture]
    found: list[dict] = [{} for _ in range(copies)]
    for number, line in enumerate(text.splitlines(), 1):
        m = FIGURE.match(line)
        if not m or m[1] not in names:
            continue
        name, copy, value_text = m[1], int(m[2]), m[3]
        if copy >= copies:
            raise RuntimeError(f"{where}: line {number}: {name}_{copy} is past the {copies} copies")
        try:
            value = float(value_text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RuntimeError(f"{where}: line {number}: {name}_{copy} is not a number: {value_text!r}")
        if name in found[copy] and found[copy][name] != value:
            raise RuntimeError(f"{where}: line {number}: {name}_{copy} printed twice, "
                               f"{found[copy][name]} and {value}")
        found[copy][name] = value
    for copy, figures in enumerate(found):
        for name in names:
            if name not in figures:
                raise RuntimeError(f"{where}: {name}_{copy} missing from the output")
        if fixture == "loop" and figures["pass"] not in (0.0, 1.0):
            raise RuntimeError(f"{where}: pass_{copy} is {figures['pass']!r}, not 0 or 1")
    return found


# RUNNING
def find_ngspice() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise InputError("ngspice: not found on PATH")
    return exe


def run_deck(folder: Path, text: str, name: str = "deck") -> str:
    """Run the deck TEXT in batch, in FOLDER (emptied first), with one thread and signoff's
    start-up settings, and return its printout. Raises naming FOLDER when ngspice exits
    non-zero."""
    if ngspice.stopped():
        raise ngspice.Interrupted(f"{folder}: not started")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))

    returncode, stdout, stderr = ngspice.spawn([find_ngspice(), "-b", f"{name}.sp"], folder, env)
    (folder / f"{name}.log").write_text(stdout + "\n--- stderr ---\n" + stderr)
    if returncode != 0:
        fault = first_fault(stdout + "\n" + stderr) or "no error line"
        raise RuntimeError(f"ngspice exit {returncode}: {fault}")
    return stdout + "\n" + stderr


@dataclass(frozen=True)
class Chunk:
    condition: Condition
    fixture: str
    index: int
    first: int                # sample number of copy 0, from 1
    copies: int
    seed: int

    @property
    def label(self) -> str:
        return (f"{self.condition.label} {self.fixture} chunk {self.index + 1} (samples {self.first}-"
                f"{self.first + self.copies - 1}, seed {self.seed})")


def plan(conds: list[Condition], runs: int, base_seed: int, chunk: int) -> list[Chunk]:
    # Chunk k has the same seed at every condition and in both fixtures, so sample n is one
    # draw of the devices, measured by the loop and the dc decks alike.
    sizes = chunk_sizes(runs, chunk)
    firsts = [1 + sum(sizes[:k]) for k in range(len(sizes))]
    seeds = [seed(base_seed, k) for k in range(len(sizes))]
    return [Chunk(c, fixture, k, firsts[k], sizes[k], seeds[k])
            for fixture in FIXTURES for c in conds for k in range(len(sizes))]


def run_chunk(chunk: Chunk, runs_folder: Path, netlist_path: Path, cell: str) -> list[dict]:
    folder = runs_folder / chunk.condition.tag / f"{chunk.fixture}_{chunk.index + 1}"
    # included by a relative path, so that a deck still runs once its folder is renamed
    include = os.path.relpath(netlist_path, folder)
    text = deck(chunk.fixture, chunk.condition, chunk.seed, chunk.copies, include, cell)
    where = f"{chunk.label} in {folder}"
    try:
        output = run_deck(folder, text)
    except RuntimeError as e:
        raise RuntimeError(f"{where}: {e}") from None
    return read_output(output, chunk.fixture, chunk.copies, where)


def run_all(chunks: list[Chunk], runs_folder: Path, netlist_path: Path, cell: str, jobs: int,
            say=print) -> dict:
    """{(condition tag, fixture, chunk index): figures of each copy}. The first failure cancels
    the chunks not started and is raised once the running ones end."""
    results: dict = {}
    first_error = None
    start = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_chunk, c, runs_folder, netlist_path, cell): c for c in chunks}
        try:
            for future in cf.as_completed(futures):
                c = futures[future]
                try:
                    results[(c.condition.tag, c.fixture, c.index)] = future.result()
                except (cf.CancelledError, ngspice.Interrupted):
                    continue
                except Exception as e:
                    if first_error is None:
                        first_error = e
                        for f in futures:
                            f.cancel()
                    continue
                say(f"mc: [{len(results)}/{len(chunks)}] {c.label}: done at "
                    f"{time.monotonic() - start:.1f} s")
        except BaseException:
            ngspice.stop()
            for f in futures:
                f.cancel()
            raise
    if ngspice.stopped():
        raise ngspice.Interrupted(f"{len(results)} of {len(chunks)} chunks done, no table written")
    if first_error is not None:
        raise first_error
    return results


def samples_of(results: dict, chunks: list[Chunk], conds: list[Condition]) -> dict[str, list[dict]]:
    """Every sample of each condition, loop and dc figures together, in sample order."""
    out: dict[str, list[dict]] = {c.tag: [] for c in conds}
    for c in chunks:
        if c.fixture != "loop":
            continue
        loop = results[(c.condition.tag, "loop", c.index)]
        dc = results[(c.condition.tag, "dc", c.index)]
        for copy in range(c.copies):
            out[c.condition.tag].append(dict(sample=c.first + copy, chunk=c.index + 1, seed=c.seed,
                                             copy=copy, **loop[copy], **dc[copy]))
    return out


# SUMMARY
def margin(sample: dict, params: dict) -> float:
    """The least of the sample's gain, GBW and PM margins to the yield bounds, each over its bound."""
    return min((sample[name] - params[key]) / abs(params[key]) if params[key] else sample[name] - params[key]
               for name, key in BOUNDS.items())


def summary(condition: Condition, samples: list[dict]) -> dict:
    n = len(samples)
    passed = int(sum(s["pass"] for s in samples))
    offsets = [s["offset_mv"] for s in samples]
    sigma = statistics.stdev(offsets)
    low, high = sigma_interval(sigma, n)
    return dict(corner=condition.corner, vdd_v=condition.vdd, temp_c=condition.temp, samples=n,
                passed=passed, **{"yield": passed / n}, yield_low95=yield_lower_bound(passed, n),
                gain_min_db=min(s["dc_gain_db"] for s in samples),
                gbw_min_hz=min(s["gbw_hz"] for s in samples),
                pm_min_deg=min(s["pm_deg"] for s in samples),
                margin_mean=statistics.fmean(margin(s, condition.params) for s in samples),
                offset_mean_mv=statistics.fmean(offsets), offset_sigma_mv=sigma,
                offset_sigma_low95_mv=low, offset_sigma_high95_mv=high,
                idd_mean_ua=statistics.fmean(s["idd_ua"] for s in samples),
                idd_max_ua=max(s["idd_ua"] for s in samples))


def worst(summaries: dict[str, dict]) -> str:
    """The condition of least yield, and of least mean margin among equal yields."""
    if not summaries:
        raise ValueError("no conditions")
    return min(summaries, key=lambda tag: (summaries[tag]["yield"], summaries[tag]["margin_mean"]))


CSV_COLUMNS = ("corner", "vdd_v", "temp_c", "samples", "passed", "yield", "yield_low95",
               "gain_min_db", "gbw_min_hz", "pm_min_deg", "offset_mean_mv", "offset_sigma_mv",
               "offset_sigma_low95_mv", "offset_sigma_high95_mv", "idd_mean_ua", "idd_max_ua")
SAMPLE_COLUMNS = ("corner", "vdd_v", "sample", "chunk", "seed", "copy", "dc_gain_db", "gbw_hz",
                  "pm_deg", "pass", "idd_ua", "offset_mv")


def csv_text(summaries: dict[str, dict]) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for s in summaries.values():
        writer.writerow([s[k] if isinstance(s[k], (str, int)) else f"{s[k]:.10g}" for k in CSV_COLUMNS])
    return buffer.getvalue()


def samples_csv(samples: dict[str, list[dict]], conds: list[Condition]) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(SAMPLE_COLUMNS)
    for c in conds:
        for s in samples[c.tag]:
            row = dict(s, corner=c.corner, vdd_v=c.vdd)
            writer.writerow([row[k] if isinstance(row[k], (str, int)) else f"{row[k]:.10g}"
                             for k in SAMPLE_COLUMNS])
    return buffer.getvalue()


def md_text(command: str, when: str, netlist_path: Path, extracted: bool, runs: int, chunk: int,
            seeds: list[int], summaries: dict[str, dict], worst_tag: str, plot: str | None) -> str:
    kind = "extracted netlist" if extracted else "cell netlist"
    w = summaries[worst_tag]
    lines = [
        "# Monte Carlo under mismatch",
        "",
        f"Made by `{command}` on {when}, on the {kind} {netlist_path}. Every condition has {runs} "
        f"samples, run in decks of up to {chunk} copies. Chunk k has the same seed at every "
        "condition and in both the loop and the dc deck, so a sample is one draw of the devices "
        "measured by both. " + (f"The seeds by chunk are {', '.join(str(s) for s in seeds)}."
                                if len(seeds) <= 10 else "samples.csv gives each sample's chunk and seed."),
        "",
        "A sample passes when its gain, GBW and phase margin all meet the yield bounds of its corner "
        "(yield_gain_min_db, yield_gbw_min_hz and yield_pm_min_deg of the locked [[corner]] table). "
        "The yield's bound is the one-sided 95 % Clopper-Pearson lower bound, and the sigma's "
        "interval the two-sided 95 % chi-square interval.",
        "",
        "| corner | VDD (V) | temp (C) | samples | passed | yield | yield, 95 % lower bound "
        "| least gain (dB) | least GBW (MHz) | least PM (deg) | offset mean (mV) | offset sigma (mV) "
        "| sigma, 95 % interval (mV) | greatest IDD (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for s in summaries.values():
        lines.append(
            f"| {s['corner']} | {s['vdd_v']:g} | {s['temp_c']:g} | {s['samples']} | {s['passed']} "
            f"| {100 * s['yield']:.2f} % | {100 * s['yield_low95']:.2f} % | {s['gain_min_db']:.2f} "
            f"| {s['gbw_min_hz'] / 1e6:.2f} | {s['pm_min_deg']:.2f} | {s['offset_mean_mv']:+.3f} "
            f"| {s['offset_sigma_mv']:.3f} | {s['offset_sigma_low95_mv']:.3f} to "
            f"{s['offset_sigma_high95_mv']:.3f} | {s['idd_max_ua']:.1f} |")
    lines += ["", f"The worst condition is {w['corner']} at {w['vdd_v']:g} V, the least yield and, among "
              "equal yields, the least mean margin of gain, GBW and PM over their bounds."
              + (f" Its histograms are in {plot}." if plot else ""), ""]
    return "\n".join(lines)


def draw(path: Path, condition: Condition, samples: list[dict]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [("dc_gain_db", "gain (dB)", 1.0, "yield_gain_min_db"),
              ("gbw_hz", "GBW (MHz)", 1e-6, "yield_gbw_min_hz"),
              ("pm_deg", "phase margin (deg)", 1.0, "yield_pm_min_deg"),
              ("offset_mv", "offset (mV)", 1.0, None),
              ("idd_ua", "IDD (uA)", 1.0, None)]
    figure, axes = pyplot.subplots(1, len(panels), figsize=(4 * len(panels), 3.4))
    for ax, (name, label, scale, bound) in zip(axes, panels):
        ax.hist([s[name] * scale for s in samples], bins=min(30, max(5, len(samples) // 5)))
        if bound:
            ax.axvline(condition.params[bound] * scale, color="tab:red", linestyle="--")
        ax.set_xlabel(label)
    axes[0].set_ylabel("samples")
    figure.suptitle(f"{condition.label}, {condition.temp:g} C: {len(samples)} mismatch samples")
    figure.tight_layout()
    tmp = path.with_name(path.name + ".tmp")
    try:
        figure.savefig(tmp, format="png", dpi=100)
        os.replace(tmp, path)
    finally:
        pyplot.close(figure)
        if tmp.exists():
            tmp.unlink()


# COMMAND
def swap_folder(new: Path, final: Path) -> None:
    old = final.with_name(final.name + ".old")
    if old.exists():
        shutil.rmtree(old)
    if final.exists():
        final.rename(old)
    new.rename(final)
    if old.exists():
        shutil.rmtree(old)


def command_line(args) -> str:
    words = ["riosize", "mc", args.spec, "--runs", str(args.runs), "--seed", str(args.seed)]
    for flag, value in (("--corners", args.corners), ("--vdd", args.vdd), ("--chunk", args.chunk),
                        ("--jobs", args.jobs), ("--out", args.out)):
        if value is not None:
            words += [flag, str(value)]
    if args.extracted:
        words.append("--extracted")
    if Path(args.limits).resolve() != LIMITS.resolve():
        words += ["--limits", str(args.limits)]
    return " ".join(words)


def check_numbers(args) -> tuple[int, int]:
    if not 2 <= args.runs <= MOST_RUNS:
        raise InputError(f"--runs: {args.runs} is outside 2..{MOST_RUNS} (a sigma needs two samples)")
    if not 0 <= args.seed < SEEDS:
        raise InputError(f"--seed: {args.seed} is outside 0..{SEEDS - 1}")
    chunk = args.chunk
    if chunk is None:
        chunk = EXTRACTED_CHUNK if args.extracted else CHUNK
    if not 1 <= chunk <= CHUNK:
        raise InputError(f"--chunk: {chunk} is outside 1..{CHUNK}")
    jobs = runfolder.default_jobs() if args.jobs is None else args.jobs
    if not 1 <= jobs <= MOST_JOBS:
        raise InputError(f"--jobs: {jobs} is outside 1..{MOST_JOBS}")
    return chunk, jobs


def main(args) -> int:
    return runfolder.interruptible("mc", _main, args)


def _main(args) -> int:
    chunk, jobs = check_numbers(args)
    spec = spec_mod.load(args.spec)
    limits = Path(args.limits)
    conds = conditions(pick_corners(args.corners, limits), pick_supplies(args.vdd, spec))
    netlist_path = netlist(spec, args.extracted)
    find_ngspice()
    corners_mod.pdk_root()
    if importlib.util.find_spec("matplotlib") is None:
        raise InputError("matplotlib: not installed, and the histograms need it (pip install -e .)")
    out = Path(args.out) if args.out else Path("build") / spec["name"] / "mc"
    chunks = plan(conds, args.runs, args.seed, chunk)
    seeds = sorted({c.index: c.seed for c in chunks}.items())

    lock = runfolder.lock_folder(out, "mc")
    try:
        # The runs go to runs.new, which replaces runs only once the tables are written, so a
        # failed run leaves the earlier tables and their runs as they were.
        runs_new = out / "runs.new"
        if runs_new.exists():
            shutil.rmtree(runs_new)
        runs_new.mkdir(parents=True)
        copied = runs_new / netlist_path.name
        shutil.copyfile(netlist_path, copied)
        print(f"mc: {len(conds)} conditions x {args.runs} samples in {len(chunks)} decks on "
              f"{netlist_path}, {min(jobs, len(chunks))} at a time, in {out}", flush=True)
        ngspice.reset()
        results = run_all(chunks, runs_new, copied.resolve(), spec["cell"], jobs,
                          say=lambda s: print(s, flush=True))

        samples = samples_of(results, chunks, conds)
        summaries = {c.tag: summary(c, samples[c.tag]) for c in conds}
        worst_tag = worst(summaries)
        worst_condition = next(c for c in conds if c.tag == worst_tag)
        plot = "histograms.png"
        draw(out / plot, worst_condition, samples[worst_tag])
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        render.write_atomic(out / "samples.csv", samples_csv(samples, conds))
        render.write_atomic(out / "table.csv", csv_text(summaries))
        render.write_atomic(out / "table.md", md_text(command_line(args), when, netlist_path,
                                                      args.extracted, args.runs, chunk,
                                                      [s for _, s in seeds], summaries, worst_tag, plot))
        swap_folder(runs_new, out / "runs")
    finally:
        os.close(lock)

    w = summaries[worst_tag]
    print(f"mc: worst {w['corner']} {w['vdd_v']:g} V: yield {w['passed']}/{w['samples']} "
          f"({100 * w['yield']:.2f} %, 95 % lower bound {100 * w['yield_low95']:.2f} %), offset sigma "
          f"{w['offset_sigma_mv']:.3f} mV", flush=True)
    print(f"mc: wrote {out / 'table.md'}, {out / 'table.csv'}, {out / 'samples.csv'} and "
          f"{out / plot}", flush=True)
    return 0
