from __future__ import annotations

import csv
import io
import math
import re
from pathlib import Path

from . import corners as corners_mod
from . import design as design_mod
from . import ngspice
from . import spec as spec_mod
from .errors import InputError, NeedError
from .render import env, write_atomic

RES_MODELS = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# STUDY POINTS
# Rz in units of 1/gm2. The side is held right up to RIGHT_UP_TO and left from LEFT_FROM times
# (1 + Cff/Cc). The exchange lies between, so the steps there are reported and not held.
FIXED_STEPS = (0.0, 0.5, 0.9, 1.1, 2.0)
RIGHT_UP_TO = 0.9
LEFT_FROM = 1.1
COMPARED = ("0", "0.5", "2", "1 + CL/Cc")   # steps held to the quadratic
TOLERANCE = 0.20

# ZEROS THAT ARE NOT THE QUADRATIC'S
# Both bounds are in units of gm2/Cc. The holding inductor puts a zero at the origin, which .pz
# printed as exactly 0 at all five corners. The fets add zeros of their own from 1070 gm2/Cc up
# (ff), most of them from the body resistors of the kit's models (rbodymod = 1). The quadratic's
# far root is largest at Rz = 0.5/gm2, 16 gm2/Cc at most here and 54 for the review's Cff/Cc of
# 0.02. A count other than the quadratic's fails the step rather than guess.
NEGLIGIBLE = 1e-3
DEVICE = 300.0

HOLD_H = 1e3                # output-holding inductor, H
MEASURE_HZ = 1e6            # gm2 and Cff read the same from 1 kHz to 100 MHz at tt
HELD = 1e-3                 # mismatch of I6 and I7, and inductor current over I6
OP_FIGURES = ("vg_v", "vbias_v", "i6_a", "i7_a", "cgd_model_f", "rz_design_ohm", "gm2_s", "cff_f",
              "cc_f")

PLACE = {"right": "in the right half plane", "left": "in the left half plane",
         "axis": "on the imaginary axis"}

LABEL = re.compile(r"^rz_gm2\s*=\s*(\S+)$")
# ngspice warns of a .pz search it gave up on and still prints the zeros it has, exit 0
GAVE_UP = re.compile(r"pole-zero iteration limit|pz simulation\(s\) aborted", re.I)
ZERO = re.compile(r"^zero\((\d+)\)\s*=\s*([^,\s]+),([^,\s]+)$")


# .PZ OUTPUT
def read_zeros(text: str, where: str) -> dict[str, list[complex]]:
    """The zeros printed after each `rz_gm2 = K` line, by K as printed."""
    blocks: dict[str, list[complex]] = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if GAVE_UP.search(line):
            raise RuntimeError(f"{where}: line {number}: .pz did not converge: {line}")
        label = LABEL.match(line)
        if label:
            current = label.group(1)
            try:
                value = float(current)
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise RuntimeError(f"{where}: line {number}: rz_gm2 is not a number: {current!r}")
            if current in blocks:
                raise RuntimeError(f"{where}: line {number}: rz_gm2 = {current} printed twice")
            blocks[current] = []
            continue
        if not line.startswith("zero"):
            continue
        if current is None:
            raise RuntimeError(f"{where}: line {number}: a zero before any rz_gm2 line")
        m = ZERO.match(line)
        if not m:
            raise RuntimeError(f"{where}: line {number}: not a .pz zero: {line!r}")
        index, real, imag = m.groups()
        try:
            z = complex(float(real), float(imag))
        except ValueError:
            z = complex(math.nan)
        if not (math.isfinite(z.real) and math.isfinite(z.imag)):
            raise RuntimeError(f"{where}: line {number}: zero({index}) is not a number: {line!r}")
        if int(index) != len(blocks[current]) + 1:
            raise RuntimeError(f"{where}: line {number}: zero({index}) out of order at "
                               f"rz_gm2 = {current}")
        blocks[current].append(z)
    if not blocks:
        raise RuntimeError(f"{where}: no rz_gm2 line, so no .pz output")
    for label, zeros in blocks.items():
        if not zeros:
            raise RuntimeError(f"{where}: rz_gm2 = {label}: .pz printed no zeros")
    return blocks


def read_output(path: Path) -> dict[str, list[complex]]:
    """read_zeros over a log written by ngspice.run, its standard output and error."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise RuntimeError(f"{path}: no .pz output (the file is missing)") from None
    except OSError as e:
        raise RuntimeError(f"{path}: cannot read the .pz output ({e.strerror or e})") from None
    return read_zeros(text, str(path))


# CLASSIFIER
def side(z: complex) -> str:
    """right or left half plane, or axis for a real part of exactly 0 (neither half plane)."""
    if z.real > 0:
        return "right"
    if z.real < 0:
        return "left"
    return "axis"


def least(pair: list[complex]) -> tuple[complex, complex | None]:
    """The root of least magnitude and the other."""
    # An exact tie can only come at the exchange, where no side is held, and goes to the right root
    if len(pair) == 1:
        return pair[0], None
    a, b = pair
    if abs(a) < abs(b) or (abs(a) == abs(b) and a.real > b.real):
        return a, b
    return b, a


def classify(zeros: list[complex], gm2: float, cc: float, rz: float, where: str) -> dict:
    """The compensation zero among the roots of the numerator's quadratic in ZEROS."""
    scale = gm2 / cc
    origin = [z for z in zeros if abs(z) < NEGLIGIBLE * scale]
    device = [z for z in zeros if abs(z) > DEVICE * scale]
    pair = [z for z in zeros if NEGLIGIBLE * scale <= abs(z) <= DEVICE * scale]

    # At Rz = 0 the quadratic is linear, with one root
    want = 1 if rz == 0 else 2
    if len(pair) != want:
        found = ", ".join(_fmt(z) for z in pair) or "none"
        raise RuntimeError(f"{where}: {_count([len(pair)])} between {NEGLIGIBLE:g} and {DEVICE:g} "
                           f"gm2/Cc where the quadratic has {_count([want])} ({found})")
    if want == 2 and sorted(side(z) for z in pair) != ["left", "right"]:
        raise NeedError(f"{where}: the two roots do not straddle the axis ({_fmt(pair[0])}, "
                        f"{_fmt(pair[1])})")
    compensation, other = least(pair)
    return {"pair": pair, "compensation": compensation, "other": other, "side": side(compensation),
            "dropped_origin": len(origin), "dropped_device": len(device)}


def quadratic(gm2: float, cc: float, cff: float, rz: float) -> list[float]:
    """Roots of s^2 Cff Cc Rz + s (Cc + Cff - gm2 Cc Rz) - gm2, least magnitude first."""
    if rz == 0:
        return [gm2 / (cc + cff)]
    a, b, c = cff * cc * rz, cc + cff - gm2 * cc * rz, -gm2
    # the form without cancellation between -b and the square root
    q = -0.5 * (b + math.copysign(math.sqrt(b * b - 4 * a * c), b))
    return sorted([q / a, c / q], key=abs)


def expected_side(rz_gm2: float, cff_over_cc: float) -> str | None:
    if rz_gm2 <= RIGHT_UP_TO:
        return "right"
    if rz_gm2 >= LEFT_FROM * (1 + cff_over_cc):
        return "left"
    return None


def against_quadratic(result: dict, roots: list[float]) -> dict[str, float]:
    """.pz over the quadratic for the compensation zero and the other, each matched by side."""
    by_side = {side(complex(r)): r for r in roots}
    ratios = {}
    for key in ("compensation", "other"):
        z = result[key]
        if z is None:
            continue
        r = by_side.get(side(z))
        ratios[key] = z.real / r if r is not None else math.nan
    return ratios


# RUNS
def _num(x: float) -> str:
    return f"{x:.9g}"


def _head(name: str, limits: Path, temp: float) -> str:
    text, _ = corners_mod.header(name, limits, models=("fet", "resistors", "capacitors"))
    res = corners_mod.pdk_root() / RES_MODELS
    if not res.is_file():
        raise InputError(f"{res}: model file missing (PDK_ROOT={corners_mod.pdk_root()})")
    return f"{text}.include {res}\n.temp {_num(temp)}\n"


def _render(template: str, path: Path, **params) -> Path:
    text = env().get_template(f"pz/{template}").render(num=_num, **params)
    write_atomic(path, text)
    return path


def _corner_row(name: str, limits: Path) -> dict:
    row = corners_mod.corner(name, limits)
    params = row.get("params") if isinstance(row.get("params"), dict) else {}
    values = {"temp": row.get("temp"), "vdd": row.get("vdd"),
              "params.cload": params.get("cload"), "params.iref": params.get("iref")}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{limits}: key corner.{name}.{key}: missing or not a number")
    if not 1.0 <= values["vdd"] <= 1.95:
        raise InputError(f"{limits}: key corner.{name}.vdd: {values['vdd']} is outside 1.0..1.95 V")
    for key in ("params.cload", "params.iref"):
        if values[key] <= 0:
            raise InputError(f"{limits}: key corner.{name}.{key}: {values[key]} is not above 0")
    return dict(row, temp=float(values["temp"]), vdd=float(values["vdd"]),
                cload=float(values["params.cload"]), iref=float(values["params.iref"]))


def operating_point(folder: Path, context: dict) -> dict:
    deck = _render("op.sp.j2", folder / "op.sp", freq=MEASURE_HZ, **context)
    op = ngspice.run(deck, want=OP_FIGURES, folder=folder)
    op = {k: op[k] for k in OP_FIGURES}
    where = f"ngspice run in {folder} ({deck.name})"
    if abs(op["i6_a"] - op["i7_a"]) > HELD * op["i7_a"]:
        raise RuntimeError(f"{where}: I6 {op['i6_a']:.4g} A does not match I7 {op['i7_a']:.4g} A")
    for key in ("gm2_s", "cff_f", "cc_f", "rz_design_ohm"):
        if op[key] <= 0:
            raise RuntimeError(f"{where}: {key} = {op[key]:.4g} is not above 0")
    return op


def _steps(op: dict, cload: float) -> list[dict]:
    f = op["cff_f"] / op["cc_f"]
    named = {f"{k:g}": k for k in FIXED_STEPS}
    named.update({"1 + Cff/Cc": 1 + f, "1.1 (1 + Cff/Cc)": LEFT_FROM * (1 + f),
                  "1 + CL/Cc": 1 + cload / op["cc_f"], "design": op["rz_design_ohm"] * op["gm2_s"]})
    steps = sorted(named.items(), key=lambda item: item[1])
    return [{"step": step, "rz_gm2": k, "rz_ohm": k / op["gm2_s"], "label": f"{k:.6g}",
             "folder": f"rz{i}", "expect": expected_side(k, f)} for i, (step, k) in enumerate(steps)]


def corner_study(name: str, limits: Path, d: dict, folder: Path, spec_name: str) -> dict:
    row = _corner_row(name, limits)
    vout = row["vdd"] / 2      # the unity-gain buffer at VCM = VDD/2
    context = {"name": spec_name, "corner": name, "head": _head(name, limits, row["temp"]),
               "d": d, "vdd": row["vdd"], "vout": vout, "iref": row["iref"]}
    op = operating_point(folder / "op", context)
    gm2, cc, cff = op["gm2_s"], op["cc_f"], op["cff_f"]

    rows = []
    for step in _steps(op, row["cload"]):
        run = folder / step["folder"]
        deck = _render("zeros.sp.j2", run / "zeros.sp", rz=step["rz_ohm"], label=step["label"],
                       vg=op["vg_v"], vbias=op["vbias_v"], hold=HOLD_H, cload=row["cload"], **context)
        where = f"corner {name}, Rz = {step['label']}/gm2"
        try:
            figures = ngspice.run(deck, want=("hold_a",), folder=run)
            blocks = read_output(run / "zeros.log")
        except RuntimeError as e:
            raise RuntimeError(f"{where}: {e}") from None
        where += f" ({run / 'zeros.log'})"
        if abs(figures["hold_a"]) > HELD * op["i6_a"]:
            raise RuntimeError(f"{where}: the holding inductor carries {figures['hold_a']:.3g} A, "
                               "so OUT is not at its op point")
        if list(blocks) != [step["label"]]:
            raise RuntimeError(f"{where}: .pz printed rz_gm2 = {', '.join(blocks)}")
        result = classify(blocks[step["label"]], gm2, cc, step["rz_ohm"], where)
        roots = quadratic(gm2, cc, cff, step["rz_ohm"])
        result.update(step, quadratic=roots, ratios=against_quadratic(result, roots))
        rows.append(result)
    return {"corner": name, "row": row, "op": op, "rows": rows}


# CHECKS
def check(study: dict) -> None:
    """Raises NeedError at the first wrong side or .pz root off the quadratic."""
    name = study["corner"]
    for r in study["rows"]:
        where = f"corner {name}, Rz = {r['label']}/gm2 ({r['rz_ohm']:.1f} Ohm)"
        if r["expect"] and r["side"] != r["expect"]:
            raise NeedError(f"{where}: the compensation zero ({_fmt(r['compensation'])} rad/s) lies "
                            f"{PLACE[r['side']]}, where the {r['expect']} half plane is expected")
        if r["step"] in COMPARED:
            for key, ratio in r["ratios"].items():
                if not abs(ratio - 1) <= TOLERANCE:
                    raise NeedError(f"{where}: the {key} zero of .pz is {ratio:.3f} times the "
                                    f"quadratic's, outside {TOLERANCE:.0%}")


# REPORT
def _exchange(study: dict) -> tuple[float, float]:
    op = study["op"]
    k = 1 + op["cff_f"] / op["cc_f"]
    return k, k / op["gm2_s"]


def _split(r: dict) -> tuple[complex | None, complex | None]:
    right = [z for z in r["pair"] if side(z) == "right"]
    left = [z for z in r["pair"] if side(z) == "left"]
    return (right[0] if right else None), (left[0] if left else None)


def _fmt(z: complex | None) -> str:
    if z is None:
        return ""
    return f"{z.real:+.4e}" if z.imag == 0 else f"{z.real:+.4e}{z.imag:+.4e}j"


def _count(counts: list[int]) -> str:
    text = str(counts[0]) if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
    return text + (" zero" if counts == [1] else " zeros")


def line(study: dict) -> str:
    op = study["op"]
    k, ohm = _exchange(study)
    rows = study["rows"]
    design = next(r for r in rows if r["step"] == "design")
    worst = max((abs(x - 1) for r in rows if r["step"] in COMPARED for x in r["ratios"].values()),
                default=math.nan)
    right = max(r["rz_gm2"] for r in rows if r["expect"] == "right")
    left = min(r["rz_gm2"] for r in rows if r["expect"] == "left")
    return (f"pz: {study['corner']}: gm2 {op['gm2_s'] * 1e3:.3f} mS, Cff {op['cff_f'] * 1e15:.1f} fF, "
            f"Cc {op['cc_f'] * 1e12:.3f} pF, exchange at {k:.3f}/gm2 ({ohm:.1f} Ohm), design Rz "
            f"{op['rz_design_ohm']:.0f} Ohm = {design['rz_gm2']:.2f}/gm2 with the zero at "
            f"{design['compensation'].real:+.3e} rad/s, right up to {right:g}/gm2 and left from "
            f"{left:.3f}/gm2, .pz within {worst:.1%} of the quadratic")


CSV_COLUMNS = ("corner", "step", "rz_gm2", "rz_ohm", "zero_right_rad_s", "zero_left_rad_s",
               "compensation_rad_s", "side", "held_side", "quadratic_compensation_rad_s",
               "pz_over_quadratic_compensation", "pz_over_quadratic_other", "cff_f", "cc_f", "gm2_s",
               "exchange_rz_gm2", "exchange_ohm", "dropped_origin", "dropped_device")


def table_csv(studies: list[dict]) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for study in studies:
        op = study["op"]
        k, ohm = _exchange(study)
        for r in study["rows"]:
            right, left = _split(r)
            ratios = r["ratios"]
            writer.writerow([study["corner"], r["step"], f"{r['rz_gm2']:.6g}", f"{r['rz_ohm']:.6g}",
                             f"{right.real:.6e}" if right else "", f"{left.real:.6e}" if left else "",
                             f"{r['compensation'].real:.6e}", r["side"], r["expect"] or "",
                             f"{r['quadratic'][0]:.6e}",
                             f"{ratios['compensation']:.4f}" if "compensation" in ratios else "",
                             f"{ratios['other']:.4f}" if "other" in ratios else "",
                             f"{op['cff_f']:.6e}", f"{op['cc_f']:.6e}", f"{op['gm2_s']:.6e}",
                             f"{k:.6g}", f"{ohm:.6g}", r["dropped_origin"], r["dropped_device"]])
    return out.getvalue()


def table_md(studies: list[dict], command: str) -> str:
    lines = [f"Generated by `{command}`; do not edit.", "",
             "# .pz study of the compensation zero", "",
             "## Op point by corner", "",
             "| corner | process | res | cap | temp C | I6 uA | gm2 mS | Cff fF | @m cgd fF | Cc pF "
             "| exchange Rz gm2 | exchange Ohm | design Rz Ohm | design Rz gm2 |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        op, row = study["op"], study["row"]
        k, ohm = _exchange(study)
        design = next(r for r in study["rows"] if r["step"] == "design")
        lines.append(f"| {study['corner']} | {row['process']} | {row['res']} | {row['cap']} | "
                     f"{row['temp']:g} | {op['i6_a'] * 1e6:.1f} | {op['gm2_s'] * 1e3:.3f} | "
                     f"{op['cff_f'] * 1e15:.1f} | {op['cgd_model_f'] * 1e15:.2f} | "
                     f"{op['cc_f'] * 1e12:.3f} | "
                     f"{k:.4f} | {ohm:.1f} | {op['rz_design_ohm']:.0f} | {design['rz_gm2']:.2f} |")
    lines += ["", "## Zeros by Rz", "",
              "Zeros in rad/s. The compensation zero is the root of least magnitude of the two. "
              "The ratio is .pz over the quadratic for the compensation zero and the other.", "",
              "| corner | step | Rz gm2 | Rz Ohm | right zero | left zero | compensation zero | side "
              "| held | .pz / quadratic |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    dropped = set()
    for study in studies:
        for r in study["rows"]:
            right, left = _split(r)
            ratios = " ".join(f"{x:.3f}" for x in r["ratios"].values())
            lines.append(f"| {study['corner']} | {r['step']} | {r['rz_gm2']:.4g} | {r['rz_ohm']:.1f} | "
                         f"{_fmt(right)} | {_fmt(left)} | {_fmt(r['compensation'])} | {r['side']} | "
                         f"{r['expect'] or 'not held'} | {ratios} |")
            dropped.add((r["dropped_origin"], r["dropped_device"]))
    origin = sorted({a for a, _ in dropped})
    device = sorted({b for _, b in dropped})
    lines += ["", f"Before the pick, {_count(origin)} under {NEGLIGIBLE:g} gm2/Cc (the holding "
              f"inductor's, at the origin) and {_count(device)} over {DEVICE:g} gm2/Cc (the fets' own) "
              "were dropped at each Rz.", ""]
    return "\n".join(lines)


# COMMAND
def _corner_names(text: str | None, limits: Path) -> list[str]:
    if text is None:
        return list(PROCESS_CORNERS)
    names = [n.strip() for n in text.split(",")]
    if not all(names):
        raise InputError(f"--corners {text!r}: an empty name")
    for n in names:
        if names.count(n) > 1:
            raise InputError(f"--corners {text!r}: {n} given twice")
    known = corners_mod.table(limits)
    for n in names:
        if n not in known:
            raise InputError(f"{limits}: key corner.name: no corner named {n!r} "
                             f"(the table has {', '.join(known)})")
    return names


def main(args) -> int:
    spec_path = Path(args.spec)
    spec = spec_mod.load(spec_path)
    limits = Path(args.limits)
    design_path = Path(args.design) if args.design else Path("design") / f"{spec['name']}.sized.toml"
    out = Path(args.out) if args.out else Path("build") / spec["name"] / "pz"
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: --out is a file, where a folder is expected")
    d = design_mod.load(design_path)
    names = _corner_names(args.corners, limits)
    for n in names:
        _corner_row(n, limits)

    command = f"riosize pz {args.spec}" + (f" --corners {args.corners}" if args.corners else "")
    studies = []
    for n in names:
        study = corner_study(n, limits, d, out / "runs" / n, spec["name"])
        check(study)
        print(line(study))
        studies.append(study)

    # written only once every corner has passed, so a failed run leaves the earlier tables
    tables = ((out / "table.csv", table_csv(studies)), (out / "table.md", table_md(studies, command)))
    for path, text in tables:
        write_atomic(path, text)
        print(f"pz: wrote {path}")
    return 0
