from __future__ import annotations

import concurrent.futures as cf
import csv
import io
import math
import os
import re
import shutil
import time
from pathlib import Path

from . import corners, ngspice, render, runfolder, spec as spec_mod, tomlfile
from .errors import InputError, NeedError

# BENCHES AND FIGURES
BENCHES = ("loop", "dc", "openloop", "step", "psrr", "noise", "swing", "inrange")
FIGURES = {
    "loop": ("dc_gain_db", "gbw_hz", "pm_deg", "pass"),
    "dc": ("idd_ua", "offset_mv", "supply_v", "input_v"),
    "openloop": ("a0_db", "f3db_hz", "ugf_hz", "pm_ol_deg"),
    "step": ("overshoot_pct", "settle_ns", "slew_rise_vus", "slew_fall_vus", "slew_vus"),
    "psrr": ("psrr_1k_db", "psrr_100k_db"),
    "noise": ("vn_1k_nv", "vn_int_uv"),
    "swing": ("out_low_v", "out_high_v", "swing_vpp"),
    "inrange": ("in_low_v", "in_high_v"),
}
COLUMNS = [f"{bench}.{name}" for bench in BENCHES for name in FIGURES[bench]]

# Lines added after a bench's own control lines. The dc fixture reports the supply and input
# it saw, so a supply step that misses the VCM source shows. The traces feed the plots.
EXTRA = {
    "dc": ["let supply_v = v(vdd)", "let input_v = v(inp)", "print supply_v", "print input_v"],
    "openloop": ["wrdata bode_{tag} gdb gph"],
    "step": ["wrdata step_{tag} v(out) v(inp)"],
}
TRACES = {"bode": ("gdb", "gph"), "step": ("v(out)", "v(inp)")}
PARAMS = ("cload", "iref", "yield_gain_min_db", "yield_gbw_min_hz", "yield_pm_min_deg")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_MODEL = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"

SPICEINIT = ngspice.SIGNOFF_SPICEINIT

MARK = re.compile(r"^riosize-sim (begin|end) (\w+) (\S+)$")
FIGURE = ngspice.FIGURE
# Signoff's error lines, with a failed measure and a run that never started
FAULT = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|^\s*meas\b.*\bfailed|simulation\(s\) aborted"
                   r"|simulation interrupted|interrupted due to error|timestep too small"
                   r"|no such command|is not a valid .* line, ignored|^undefined parameter"
                   r"|unable to open input file|message: .*(failed to|cannot open|mismatched)"
                   r"|^too (few|many) parameters for subcircuit|no simulations run", re.I)
SUPPLY_TOL_V = 1e-6


def vtag(vdd: float) -> str:
    return f"{vdd:g}V"


# INPUTS
def pick_corners(text: str, limits: Path) -> list[dict]:
    """The [[corner]] entries named by --corners: 'all', or a comma list."""
    table = corners.table(limits)
    if text == "all":
        names = list(table)
    else:
        names = [t.strip() for t in text.split(",")]
        if not text.strip() or any(not n for n in names):
            raise InputError(f"--corners: empty item in {text!r}")
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise InputError(f"--corners: {', '.join(twice)} given twice")
    out = []
    for name in names:
        c = corners.corner(name, limits)
        where = f"{limits}: key corner.{name}"
        temp, vdd = c.get("temp"), c.get("vdd")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -55 <= temp <= 150:
            raise InputError(f"{where}.temp: expected a number in -55..150 C, got {temp!r}")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd <= 1.95:
            raise InputError(f"{where}.vdd: expected a number in 0..1.95 V, got {vdd!r}")
        params = c.get("params")
        if not isinstance(params, dict):
            raise InputError(f"{where}.params: missing table of bench parameters")
        for key in PARAMS:
            value = params.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}.params.{key}: expected a number, got {value!r}")
        out.append(c)
    return out


def default_corners(limits: Path) -> str:
    return ",".join(n for n in corners.table(limits) if n in PROCESS_CORNERS)


def netlist(spec: dict, extracted: bool, root: Path = Path(".")) -> Path:
    """The cell netlist, or with EXTRACTED the newer of signoff's two extractions."""
    cell = spec["cell"]
    if not extracted:
        found = [root / "build" / spec["name"] / "cells" / f"{cell}.spice"]
    else:
        # `signoff run` leaves its extraction under build/signoff/NAME/netlists and
        # `signoff extract` writes build/extracted. Both come from the same layout, so the newer
        # is the one that matches it.
        places = [root / "build" / "signoff" / spec["name"] / "netlists" / f"{cell}.spice",
                  root / "build" / "extracted" / f"{cell}.spice"]
        found = sorted((p for p in places if p.is_file()), key=lambda p: p.stat().st_mtime,
                       reverse=True) or places
    path = found[0]
    if not path.is_file():
        what = ("no extracted netlist (run `signoff extract signoff/" + spec["name"] + ".toml`)"
                if extracted else "no cell netlist (run `make cells`)")
        raise InputError(f"{path}: {what}" + (f", nor {found[1]}" if extracted else ""))
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, flags=re.M | re.I):
        raise InputError(f"{path}: no .subckt {cell} in the netlist (key cell of {spec['path']})")
    return path


# DECK
def split_bench(bench: str, cell: str) -> tuple[str, list[str], list[str]]:
    """Title, netlist lines and control lines of a bench as `riosize benches` renders it."""
    text = render.env().get_template(f"benches/{bench}.sp.j2").render(cell=cell)
    lines = text.splitlines()
    where = render.TEMPLATES / "benches" / f"{bench}.sp.j2"
    if lines.count(".control") != 1 or lines.count(".endc") != 1 or lines[-1] != ".end":
        raise InputError(f"{where}: expected one .control block and a last line .end")
    start, end = lines.index(".control"), lines.index(".endc")
    if start > end or lines[end + 1:-1]:
        raise InputError(f"{where}: expected .control, .endc and .end in that order, at the end")
    body = [ln for ln in lines[1:start] if not ln.startswith("* Generated by")]
    control = [ln for ln in lines[start + 1:end] if ln.strip() != "set noaskquit"]
    return lines[0], body, control


def decks(corner: dict, vdds: list[float], cell_path: Path, cell: str, limits: Path) -> dict[str, str]:
    """The files of one corner's run: a circuit for each bench (BENCH.cir) and the control deck
    sim.sp, which loads each circuit in turn and steps its supply with alterparam and reset."""
    head, _ = corners.header(corner["name"], limits, models=("fet", "resistors", "capacitors"))
    res = corners.pdk_root() / RES_MODEL
    if not res.is_file():
        raise InputError(f"{res}: model file missing (PDK_ROOT={corners.pdk_root()})")
    params = " ".join(f"{k}={corner['params'][k]:.10g}" for k in PARAMS)
    common = [f".param vdd={vdds[0]:g} {params}", head.rstrip("\n"), f".include {res}",
              f".temp {corner['temp']:g}", f".include {cell_path.resolve()}"]

    # FIXTURES
    # Each bench is a circuit of its own. With seven idle buffers beside it in one circuit, the
    # step bench took more than 6 times as long, because every analysis solves every amplifier.
    # A .if block for each fixture cannot be used either, because ngspice then keeps every model
    # of the files it reads, and some of those name parameters that the corner's files do not
    # define.
    files = {}
    controls = {}
    for bench in BENCHES:
        title, body, control = split_bench(bench, cell)
        files[f"{bench}.cir"] = "\n".join([title] + common + body + [".end"]) + "\n"
        controls[bench] = control

    # CONTROL
    # Each bench starts with no plots, so the plot names its lines use (ac1, ac2) are those of
    # its own deck. A reset reloads the circuit with the new parameters, .csparam included.
    out = [f"* sim: every bench of {cell} at corner {corner['name']}, "
           f"{', '.join(f'{v:g}' for v in vdds)} V", ".control", "set noaskquit",
           "set wr_singlescale", "set wr_vecnames"]
    for bench in BENCHES:
        for k, vdd in enumerate(vdds):
            out.append(f"echo riosize-sim begin {bench} {vdd:g}")
            out += [f"source {bench}.cir"] if k == 0 else [f"alterparam vdd={vdd:g}", "reset"]
            out += controls[bench]
            out += [line.format(tag=vtag(vdd)) for line in EXTRA.get(bench, [])]
            out += ["destroy all", f"echo riosize-sim end {bench} {vdd:g}"]
        out.append("remcirc")
    files["sim.sp"] = "\n".join(out + [".endc", ".end"]) + "\n"
    return files


# OUTPUT OF ONE CORNER
def read_log(text: str, corner: str, vdds: list[float], folder: Path) -> dict:
    """{(vdd, bench): {figure: value}} from the printout of one corner's run. Every section must
    open and close, hold no error line and print each of its figures once as a number."""
    def where(vdd, bench):
        return f"corner {corner} at {vdd:g} V ({bench}): "

    def see():
        return f"; see {folder / 'sim.log'}"

    sections: dict[tuple[float, str], list[str]] = {}
    current = None
    for line in text.splitlines():
        m = MARK.match(line.strip())
        if m:
            kind, bench, vdd = m.group(1), m.group(2), float(m.group(3))
            if kind == "begin":
                current = (vdd, bench)
                sections[current] = []
            elif current == (vdd, bench):
                sections[current].append("riosize-sim end")
                current = None
            continue
        if current is not None:
            sections[current].append(line)
        elif FAULT.search(line):
            first = vdds[0] if not sections else list(sections)[-1][0]
            raise RuntimeError(f"corner {corner} at {first:g} V (deck): {line.strip()[:160]}{see()}")

    figures = {}
    for vdd in vdds:
        for bench in BENCHES:
            lines = sections.get((vdd, bench))
            if lines is None:
                raise RuntimeError(f"{where(vdd, bench)}no output from ngspice{see()}")
            if not lines or lines[-1] != "riosize-sim end":
                raise RuntimeError(f"{where(vdd, bench)}ngspice stopped inside the bench{see()}")
            faults = [ln.strip() for ln in lines if FAULT.search(ln)]
            if faults:
                raise RuntimeError(f"{where(vdd, bench)}{faults[0][:160]}{see()}")
            found: dict[str, str] = {}
            for ln in lines:
                m = FIGURE.match(ln)
                if m and m.group(1) in FIGURES[bench]:
                    name, value = m.groups()
                    if found.setdefault(name, value) != value:
                        raise RuntimeError(f"{where(vdd, bench)}{name} printed twice, "
                                           f"{found[name]} and {value}{see()}")
            values = {}
            for name in FIGURES[bench]:
                if name not in found:
                    raise RuntimeError(f"{where(vdd, bench)}{name} missing from the output{see()}")
                try:
                    values[name] = float(found[name])
                except ValueError:
                    values[name] = math.nan
                if not math.isfinite(values[name]):
                    raise RuntimeError(f"{where(vdd, bench)}{name} is not a number: "
                                       f"{found[name]!r}{see()}")
            figures[vdd, bench] = values

    # SUPPLY STEP
    for vdd in vdds:
        seen = figures[vdd, "dc"]
        if abs(seen["supply_v"] - vdd) > SUPPLY_TOL_V or abs(seen["input_v"] - vdd / 2) > SUPPLY_TOL_V:
            raise RuntimeError(f"{where(vdd, 'dc')}the supply did not step: VDD {seen['supply_v']:.6g} V "
                               f"and INP {seen['input_v']:.6g} V{see()}")
    return figures


def read_trace(path: Path, names: tuple[str, str]) -> dict[str, list[float]]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise RuntimeError(f"{path}: cannot read the trace ({e.strerror or e})") from None
    if not lines:
        raise RuntimeError(f"{path}: empty trace")
    head = lines[0].split()
    if len(head) != 3 or head[1:] != list(names):
        raise RuntimeError(f"{path}: expected the columns scale, {', '.join(names)}, got {lines[0]!r}")
    columns = {"x": [], names[0]: [], names[1]: []}
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        try:
            x, a, b = (float(p) for p in parts)
        except ValueError:
            raise RuntimeError(f"{path}: line {k} is not three numbers: {ln[:80]!r}") from None
        columns["x"].append(x)
        columns[names[0]].append(a)
        columns[names[1]].append(b)
    if len(columns["x"]) < 2:
        raise RuntimeError(f"{path}: fewer than two points")
    return columns


# RUNS
def tools() -> list[str]:
    found = []
    for name, why in (("stdbuf", "it keeps ngspice's messages in order"), ("ngspice", "")):
        path = shutil.which(name)
        if path is None:
            raise InputError(f"{name}: not found on PATH" + (f" ({why})" if why else ""))
        found.append(path)
    return found


def run_corner(corner: dict, vdds: list[float], cell_path: Path, cell: str, limits: Path,
               out: Path) -> dict:
    """Run one corner's decks in OUT/CORNER and return its figures by (vdd, bench)."""
    name = corner["name"]
    if ngspice.stopped():
        raise ngspice.Interrupted(f"corner {name}: not started")
    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    for file_name, text in decks(corner, vdds, cell_path, cell, limits).items():
        (folder / file_name).write_text(text)
    stdbuf, exe = tools()

    # Messages on stderr go into the same stream, line by line, so each lands in the section of
    # the bench that made it.
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        returncode, text, _ = ngspice.spawn([stdbuf, "-oL", "-eL", exe, "-b", "sim.sp"], folder, env,
                                            merge=True)
    except ngspice.Interrupted:
        raise ngspice.Interrupted(f"corner {name}: killed") from None
    (folder / "sim.log").write_text(text)
    if returncode != 0:
        begun = [m for m in map(MARK.match, text.splitlines()) if m and m.group(1) == "begin"]
        at = f"{float(begun[-1].group(3)):g} V ({begun[-1].group(2)})" if begun else f"{vdds[0]:g} V"
        raise RuntimeError(f"corner {name} at {at}: ngspice exit {returncode}; "
                           f"see {folder / 'sim.log'}")
    figures = read_log(text, name, vdds, folder)
    for vdd in vdds:
        for kind, names in TRACES.items():
            read_trace(folder / f"{kind}_{vtag(vdd)}", names)
    return figures


def run_all(picked: list[dict], vdds, cell_path, cell, limits, out, jobs, say=print,
            finished=lambda results: None) -> dict:
    """{corner: {(vdd, bench): figures}}, one ngspice process per corner, JOBS at once. FINISHED
    is called with the results so far as each corner ends. The first failure cancels the corners
    not started."""
    results: dict[str, dict] = {}
    first_error = None
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, c, vdds, cell_path, cell, limits, out): c for c in picked}
        try:
            for future in cf.as_completed(futures):
                c = futures[future]
                try:
                    results[c["name"]] = future.result()
                except (cf.CancelledError, ngspice.Interrupted):
                    continue
                except Exception as e:
                    if first_error is None:
                        first_error = e
                    for f in futures:
                        f.cancel()
                    continue
                say(f"sim: [{len(results)}/{len(picked)}] {c['name']}: {len(vdds)} supplies x "
                    f"{len(BENCHES)} benches in {time.monotonic() - t0:.1f} s ({out / c['name']})")
                if first_error is None and len(results) < len(picked):
                    finished(results)
        except BaseException:
            ngspice.stop()
            for f in futures:
                f.cancel()
            raise
    if ngspice.stopped():
        raise ngspice.Interrupted(f"{len(results)} of {len(picked)} corners done, no table written")
    if first_error is not None:
        raise first_error
    return results


def table_of(results: dict, picked: list[dict], vdds: list[float]) -> dict:
    """{(corner, vdd): {bench.figure: value}} of the corners in RESULTS."""
    table = {}
    for c in picked:
        if c["name"] not in results:
            continue
        for vdd in vdds:
            row = {}
            for bench in BENCHES:
                for name, value in results[c["name"]][vdd, bench].items():
                    row[f"{bench}.{name}"] = value
            table[c["name"], vdd] = row
    return table


# ROWS OF THE SPECIFICATION
def spec_rows(limits: Path) -> list[dict]:
    """The [[spec]] rows whose figure is BENCH.NAME of a bench run here."""
    doc = tomlfile.read(Path(limits), "the locked limits file")
    rows = doc.get("spec", [])
    if not isinstance(rows, list):
        raise InputError(f"{limits}: key spec: expected [[spec]] rows")
    out = []
    for i, row in enumerate(rows):
        where = f"{limits}: key spec[{i}]"
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str) or not isinstance(row.get("name"), str):
            raise InputError(f"{where}: a row needs a name and a figure")
        bench, _, name = figure.partition(".")
        if bench not in FIGURES:
            continue
        for key in ("min", "max"):
            value = row.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise InputError(f"{where}.{key}: expected a number, got {value!r}")
        if row.get("min") is None and row.get("max") is None:
            raise InputError(f"{where}: row {row['name']} has neither min nor max")
        at, names = row.get("at", {}), row.get("corners", [])
        if not isinstance(at, dict):
            raise InputError(f"{where}.at: expected a table such as {{vdd = 1.95}}, got {at!r}")
        supplies = at.get("vdd", [])
        supplies = supplies if isinstance(supplies, list) else [supplies]
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in supplies):
            raise InputError(f"{where}.at.vdd: expected supplies in V, got {at['vdd']!r}")
        if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
            raise InputError(f"{where}.corners: expected a list of corner names, got {names!r}")
        out.append(row)
    return out


def margin(value: float, low: float | None, high: float | None) -> float:
    """Distance inside the nearer bound, negative outside."""
    sides = [value - low] if low is not None else []
    if high is not None:
        sides.append(high - value)
    return min(sides)


def worst(values: list[tuple], low: float | None, high: float | None) -> tuple:
    """The (key, value) of least margin. The first of equal margins wins."""
    best = None
    for key, value in values:
        m = margin(value, low, high)
        if best is None or m < best[0]:
            best = (m, key, value)
    return best[1], best[2]


def coverage(row: dict, picked: list[dict], vdds: list[float]) -> tuple[list, str]:
    """The (corner, vdd) conditions of this run that a row applies to, or a reason it has none."""
    if row["figure"] not in COLUMNS:
        return [], f"riosize sim tabulates no figure {row['figure']}"
    if row.get("samples"):
        return [], f"{row['samples']} mismatch samples ({row.get('statistic', 'every sample')})"
    at = row.get("at", {})
    others = [k for k in at if k != "vdd"]
    if others:
        return [], "at " + ", ".join(f"{k} = {at[k]}" for k in others) + ", not stepped here"
    names = row.get("corners")
    conditions = []
    for c in picked:
        if names is not None and c["name"] not in names:
            continue
        want = at.get("vdd", c["vdd"])
        want = want if isinstance(want, list) else [want]
        conditions += [(c["name"], v) for v in vdds if any(abs(v - w) < 1e-9 for w in want)]
    if not conditions:
        return [], "none of its corners and supplies was run"
    return conditions, ""


def judge(rows: list[dict], table: dict, picked: list[dict], vdds: list[float]) -> list[dict]:
    out = []
    for row in rows:
        conditions, why = coverage(row, picked, vdds)
        low, high = row.get("min"), row.get("max")
        verdict = {"row": row, "conditions": conditions, "why": why}
        if conditions:
            values = [(key, table[key][row["figure"]]) for key in conditions]
            key, value = worst(values, low, high)
            verdict.update(worst=key, value=value,
                           met=all(margin(v, low, high) >= 0 for _, v in values))
        out.append(verdict)
    return out


# TABLES
def fmt(x: float) -> str:
    return f"{x:.5g}"


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("min") is not None and row.get("max") is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row.get("min") is not None:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def status(verdict: dict) -> str:
    word = "met" if verdict["met"] else "missed"
    return word + (" (stretch)" if verdict["row"].get("stretch") else "")


def csv_text(table: dict, picked: list[dict], vdds: list[float]) -> str:
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "vdd_v", "temp_c"] + COLUMNS)
    for c in picked:
        for vdd in vdds:
            row = table[c["name"], vdd]
            writer.writerow([c["name"], f"{vdd:g}", f"{c['temp']:g}"] + [f"{row[k]:.7g}" for k in COLUMNS])
    return stream.getvalue()


def md_text(spec: dict, cell_path: Path, extracted: bool, table: dict, verdicts: list[dict],
            picked: list[dict], vdds: list[float], plots: list[tuple]) -> str:
    kind = "extracted" if extracted else "schematic"
    lines = [f"# {spec['name']}: characterisation", "",
             f"Written by `riosize sim` from {spec['path']} on the {kind} netlist {cell_path}, at "
             f"{', '.join(c['name'] for c in picked)} and {', '.join(f'{v:g}' for v in vdds)} V.",
             "Every figure of every bench is in table.csv beside this file.", ""]

    # ROWS
    run = [v for v in verdicts if v["conditions"]]
    lines += ["## Rows of the specification", "",
              "| row | figure | limit | conditions | worst | where | status |",
              "|---|---|---|---|---|---|---|"]
    for v in run:
        row = v["row"]
        corner, vdd = v["worst"]
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {len(v['conditions'])} "
                     f"| {fmt(v['value'])} | {corner}, {vdd:g} V | {status(v)} |")
    skipped = [v for v in verdicts if not v["conditions"]]
    if skipped:
        lines += ["", "Rows not run here:", "", "| row | figure | why |", "|---|---|---|"]
        lines += [f"| {v['row']['name']} | {v['row']['figure']} | {v['why']} |" for v in skipped]

    # FIGURES
    misses: dict[tuple, list[str]] = {}
    for v in run:
        low, high = v["row"].get("min"), v["row"].get("max")
        for key in v["conditions"]:
            if margin(table[key][v["row"]["figure"]], low, high) < 0:
                misses.setdefault((key, v["row"]["figure"]), []).append(v["row"]["name"])
    lines += ["", "## Figures", "",
              "A figure that misses a row it is held to is marked with the row's name.", ""]
    for bench in BENCHES:
        names = [n for n in FIGURES[bench] if bench != "dc" or n not in ("supply_v", "input_v")]
        lines += [f"### {bench}", "", "| corner | vdd (V) | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for c in picked:
            for vdd in vdds:
                cells = []
                for n in names:
                    key = f"{bench}.{n}"
                    text = fmt(table[c["name"], vdd][key])
                    missed = misses.get(((c["name"], vdd), key))
                    cells.append(f"{text} (missed {', '.join(missed)})" if missed else text)
                lines.append(f"| {c['name']} | {vdd:g} | " + " | ".join(cells) + " |")
        lines.append("")

    # PLOTS
    lines += ["## Plots", "", "| condition | Bode | step | worst of |", "|---|---|---|---|"]
    for (corner, vdd), why, bode, step in plots:
        lines.append(f"| {corner}, {vdd:g} V | {bode} | {step} | {', '.join(why) or 'nominal'} |")
    return "\n".join(lines) + "\n"


# PLOTS
def plot_conditions(verdicts: list[dict], table: dict, first: tuple) -> list[tuple]:
    """[(condition, [figures])]: FIRST, then the worst condition of each figure that a run row
    holds, over all its rows."""
    by_figure: dict[str, list] = {}
    for v in verdicts:
        low, high = v["row"].get("min"), v["row"].get("max")
        for key in v["conditions"]:
            value = table[key][v["row"]["figure"]]
            by_figure.setdefault(v["row"]["figure"], []).append((margin(value, low, high), key))
    chosen = {first: []}
    for figure, margins in by_figure.items():
        key = min(margins, key=lambda item: item[0])[1]
        chosen.setdefault(key, []).append(figure)
    return list(chosen.items())


def draw(out: Path, runs: Path, conditions: list[tuple]) -> list[tuple]:
    """A Bode and a step plot of each condition, from the traces in the run folders, as
    [(condition, why, Bode file, step file)]."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    def save(figure, path):
        FigureCanvasAgg(figure)
        figure.savefig(path, dpi=100)

    made = []
    out.mkdir(parents=True, exist_ok=True)
    for (corner, vdd), why in conditions:
        tag = f"{corner}_{vtag(vdd)}"
        bode = read_trace(runs / corner / f"bode_{vtag(vdd)}", TRACES["bode"])
        step = read_trace(runs / corner / f"step_{vtag(vdd)}", TRACES["step"])

        # BODE
        figure = Figure(figsize=(7, 6))
        figure.subplots_adjust(left=0.12, right=0.96, top=0.94, bottom=0.09, hspace=0.1)
        gain, phase = figure.subplots(2, 1, sharex=True)
        gain.semilogx(bode["x"], bode["gdb"])
        gain.axhline(0, color="grey", linewidth=0.8)
        gain.set_ylabel("open-loop gain (dB)")
        gain.set_title(f"openloop bench, {corner} at {vdd:g} V")
        phase.semilogx(bode["x"], bode["gph"])
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        for axis in (gain, phase):
            axis.grid(True, linewidth=0.3)
        save(figure, out / f"bode_{tag}.png")

        # STEP
        # The 10 mV step is drawn again on its own, since it is lost beside the 0.4 V steps.
        figure = Figure(figsize=(7, 6))
        figure.subplots_adjust(left=0.12, right=0.96, top=0.94, bottom=0.09, hspace=0.35)
        whole, small = figure.subplots(2, 1)
        t_ns = [t * 1e9 for t in step["x"]]
        window = [k for k, t in enumerate(t_ns) if 90 <= t <= 250]
        for axis, keep in ((whole, range(len(t_ns))), (small, window)):
            axis.plot([t_ns[k] for k in keep], [step["v(inp)"][k] for k in keep], label="v(inp)",
                      linewidth=0.8)
            axis.plot([t_ns[k] for k in keep], [step["v(out)"][k] for k in keep], label="v(out)")
            axis.set_ylabel("V")
            axis.grid(True, linewidth=0.3)
        whole.set_title(f"step bench, {corner} at {vdd:g} V")
        whole.legend()
        small.set_xlabel("time (ns)")
        save(figure, out / f"step_{tag}.png")
        made.append(((corner, vdd), why, f"bode_{tag}.png", f"step_{tag}.png"))
    return made


class Plots:
    """Draws into OUT/plots.new while the last corners run, so that little is left to draw once
    they end. A condition drawn early that is no longer the worst of anything is deleted."""

    def __init__(self, out: Path, rows: list[dict], picked: list[dict], vdds: list[float]):
        self.out, self.rows, self.picked, self.vdds = out, rows, picked, vdds
        self.folder = out / "plots.new"
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.drawn: dict[tuple, tuple] = {}

    def wanted(self, table: dict) -> list[tuple]:
        done = [c for c in self.picked if (c["name"], self.vdds[0]) in table]
        verdicts = judge(self.rows, table, done, self.vdds)
        first = ("tt", self.vdds[0]) if ("tt", self.vdds[0]) in table else next(iter(table))
        return plot_conditions(verdicts, table, first)

    def update(self, results: dict) -> None:
        for key, why in self.wanted(table_of(results, self.picked, self.vdds)):
            if key not in self.drawn:
                self.drawn[key] = draw(self.folder, self.out, [(key, why)])[0]

    def finish(self, table: dict) -> list[tuple]:
        made = []
        for key, why in self.wanted(table):
            if key not in self.drawn:
                self.drawn[key] = draw(self.folder, self.out, [(key, why)])[0]
            made.append((key, why) + self.drawn[key][2:])
        keep = {name for item in made for name in item[2:]}
        for path in self.folder.iterdir():
            if path.name not in keep:
                path.unlink()
        swap_folder(self.folder, self.out / "plots")
        return made


def swap_folder(new: Path, final: Path) -> None:
    old = final.with_name(final.name + ".old")
    if old.exists():
        shutil.rmtree(old)
    if final.exists():
        final.rename(old)
    new.rename(final)
    if old.exists():
        shutil.rmtree(old)


# COMMAND
def main(args) -> int:
    return runfolder.interruptible("sim", _main, args)


def _main(args) -> int:
    spec = spec_mod.load(args.spec)
    limits = Path(args.limits)
    picked = pick_corners(args.corners or default_corners(limits), limits)
    rows = spec_rows(limits)
    jobs = args.jobs if args.jobs is not None else runfolder.default_jobs()
    if jobs < 1:
        raise InputError(f"--jobs: {jobs} is less than 1")
    cell_path = netlist(spec, args.extracted)
    tools()
    vdds = spec["vdd_v"]
    if len(set(vdds)) != len(vdds):
        raise InputError(f"{spec['path']}: key vdd_v: a supply is given twice")
    out = Path(args.out) if args.out else Path("build") / spec["name"] / "sim"

    lock = runfolder.lock_folder(out, "sim")
    try:
        print(f"sim: {len(picked)} corners x {len(vdds)} supplies on {cell_path}, "
              f"{min(jobs, len(picked))} at a time, in {out}", flush=True)
        ngspice.reset()
        drawing = Plots(out, rows, picked, vdds)
        results = run_all(picked, vdds, cell_path, spec["cell"], limits, out, jobs,
                          say=lambda s: print(s, flush=True), finished=drawing.update)
        table = table_of(results, picked, vdds)
        verdicts = judge(rows, table, picked, vdds)
        plots = drawing.finish(table)
        render.write_atomic(out / "table.csv", csv_text(table, picked, vdds))
        render.write_atomic(out / "table.md", md_text(spec, cell_path, args.extracted, table,
                                                      verdicts, picked, vdds, plots))
    finally:
        os.close(lock)
    print(f"sim: wrote {out / 'table.csv'}, {out / 'table.md'} and {len(plots)} pairs of plots "
          f"in {out / 'plots'}", flush=True)
    missed = [v for v in verdicts if v["conditions"] and not v["met"]]
    for v in missed:
        print(f"sim: row {v['row']['name']}: {miss_text(v)}", flush=True)
    binding = [v for v in missed if not v["row"].get("stretch")]
    if binding:
        raise NeedError(f"row {binding[0]['row']['name']}: {miss_text(binding[0])}"
                        + (f", and {len(binding) - 1} more binding rows" if len(binding) > 1 else ""))
    return 0


def miss_text(verdict: dict) -> str:
    corner, vdd = verdict["worst"]
    return (f"{status(verdict)}, {fmt(verdict['value'])} at {corner}, {vdd:g} V "
            f"({limit_text(verdict['row'])})")
