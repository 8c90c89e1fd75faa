from __future__ import annotations

import concurrent.futures as cf
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import corners, ngspice, runfolder
from .errors import InputError

# GRID
L_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)
VSB = (0.0, 0.2, 0.4, 0.6)
STEP = 0.025
NV = 79                                   # 0 .. 1.95 V by 25 mV
V = tuple(round(i * STEP, 4) for i in range(NV))
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)

# DEVICES AND QUANTITIES
# The widths are the layout's fingers (design/buffer_2stage.sized.toml has every nfet at
# w = 4.0 and every pfet at w = 5.0, and tests/test_lutbuild.py holds them equal).
DEVICES = {"nfet_01v8": ("n", 4.0), "pfet_01v8": ("p", 5.0)}
FALLBACK_W = (5.0, 4.0, 3.0, 2.0, 1.0)
NOISE_VDS = 0.75                          # VDD/2 at the 1.5 V sizing supply
NOISE_HZ = 1.0
QUANTITIES = {"id_w": "A/um", "gm_id": "1/V", "gm_gds": "1", "gmb_gm": "1", "ft_hz": "Hz", "vdsat": "V",
              "vth": "V", "cgg_w": "F/um", "cgd_w": "F/um", "cgs_w": "F/um", "cdg_w": "F/um",
              "cdd_w": "F/um", "cds_w": "F/um", "csg_w": "F/um", "csd_w": "F/um", "css_w": "F/um"}
NOISE_Q = {"noise_th_w": "A^2/Hz/um", "noise_fl_w": "A^2/Hz/um"}
OP = ("id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd",
      "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")
REFUSAL = re.compile(r"^\s*Fatal:.*|.*could not find a valid modelname.*", re.I | re.M)
# header keys a reused table must match (the format is given in riosize.lut)
MATCH = ("device", "corner", "process", "res", "cap", "temp_c", "grid", "finger_w_asked",
         "model_hash", "ngspice_version", "quantities")


def temp_tag(t: int) -> str:
    return f"m{-t}" if t < 0 else str(t)


def model_hash(files) -> str:
    """sha256 over the bytes of every file, in order."""
    h = hashlib.sha256()
    for f in files:
        h.update(Path(f).read_bytes())
    return h.hexdigest()


def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise InputError("ngspice: not found on PATH")
    p = subprocess.run([exe, "-v"], capture_output=True, text=True)
    for line in p.stdout.splitlines():
        if "ngspice" in line:
            return line.strip("* ").strip()
    raise InputError(f"ngspice -v: no version line in {p.stdout[:80]!r}")


def device_check(name: str) -> tuple[str, float]:
    if name not in DEVICES:
        raise InputError(f"--devices: unknown device {name!r}: riosize lut characterises "
                         f"{', '.join(DEVICES)} of kit {corners.KIT}")
    return DEVICES[name]


def inst(name: str, i: int, j: int) -> str:
    return f"m.xl{i}b{j}.msky130_fd_pr__{name}"


# DECKS

def sweep_deck(device: str, corner: str, temp: int, widths: dict[int, float], head: str,
               bare: bool = False) -> str:
    """The deck of one table, written into its run folder as lut.sp. WIDTHS maps an L index to
    its finger width, and an L left out is not simulated. BARE gives the same analyses with no
    save and no write, the floor of the benchmark."""
    # The deck opens with the corner header of riosize.corners (the corner built as signoff
    # builds it) and .temp. There is one finger (nf = 1) of the layout's width per (L, VSB),
    # 10 x 4 = 40 instances, with every gate on VG, every drain on VD, the sources at ground and
    # each VSB group's body on its own source. The sources hold every device, so the instances
    # do not load each other and one nested dc sweep covers the whole grid. For the pfet the
    # gate, drain and body sources are turned round, so each swept value is a magnitude (VSG,
    # VSD, VBS).
    #
    # The noise part sets VD to NOISE_VDS and runs a .noise of v(nz) at each VGS of the grid.
    # HN turns the current of VD into a voltage (1 V/A), so the contributions of each VSB = 0
    # instance give its drain current noise, the channel thermal part ('id') and the flicker
    # part ('1overf'), both read at 1 Hz.
    pol, _ = device_check(device)
    sign = 1 if pol == "n" else -1
    model = f"sky130_fd_pr__{device}"
    L = [(i, L_UM[i]) for i in sorted(widths)]
    out = [f"* riosize lut: {device} at corner {corner}, {temp} C: ID, gm, gds, gmbs, VDSsat, VTH and the charge derivatives",
           f"* over VGS and VDS 0..1.95 V by 25 mV, VSB {', '.join(map(str, VSB))} V, "
           f"L {', '.join(f'{l:g}' for _, l in L)} um; drain noise at VDS = {NOISE_VDS} V, VSB = 0",
           head.rstrip("\n"),
           f".temp {temp}",
           "* the circuit: one finger per (L, VSB); gate, drain and each body on ideal sources"
           + ("" if pol == "n" else " (turned round for the pfet: values are magnitudes)"),
           "VG g 0 dc 0 ac 1" if pol == "n" else "VG 0 g dc 0 ac 1",
           "VD d 0 dc 0" if pol == "n" else "VD 0 d dc 0"]
    for j, vsb in enumerate(VSB):
        out.append(f"VB{j} b{j} 0 dc {-sign * vsb:g}")
        for i, l in L:
            out.append(f"XL{i}B{j} d g 0 b{j} {model} W={widths[i]:g} L={l:g} nf=1")
    out.append("* the drain current of VD as a voltage (1 V/A), the output of .noise")
    out.append("HN nz 0 VD 1")
    out += [".control", "set noaskquit", "set filetype=binary"]
    if not bare:
        names = [f"@{inst(device, i, j)}[{q}]" for j in range(len(VSB)) for i, _ in L for q in OP]
        for k in range(0, len(names), 10):
            out.append("save " + " ".join(names[k:k + 10]))
    out.append(f"dc VD 0 {V[-1]} {STEP} VG 0 {V[-1]} {STEP}")
    if not bare:
        out += ["write sweep.raw", "delete all"]   # the saves would hide the noise vectors
    out.append(f"alter VD dc={NOISE_VDS}")
    out.append("foreach vg " + " ".join(f"{v:g}" for v in V))
    out.append("  alter VG dc=$vg")
    out.append(f"  noise v(nz) VG dec 1 {NOISE_HZ:g} {10 * NOISE_HZ:g} 1")
    if not bare:
        nz = " ".join(f"onoise.{inst(device, i, 0)}.{part}" for i, _ in L for part in ("id", "1overf"))
        out += ["  setplot noise1", f"  write noise.raw {nz}", "  set appendwrite"]
    out += ["  destroy all", "end", ".endc", ".end"]
    return "\n".join(out) + "\n"


def probe_deck(device: str, head: str, temp: int, l_um: float, w: float) -> str:
    pol, _ = device_check(device)
    g, d = ("g 0", "d 0") if pol == "n" else ("0 g", "0 d")
    return "\n".join([
        f"* riosize lut probe: does {device} take W = {w:g} um at L = {l_um:g} um? (op)",
        head.rstrip("\n"), f".temp {temp}",
        f"VG {g} dc 0.9", f"VD {d} dc 0.9",
        f"XL0B0 d g 0 0 sky130_fd_pr__{device} W={w:g} L={l_um:g} nf=1",
        ".control", "op", f"print @{inst(device, 0, 0)}[id]", ".endc", ".end"]) + "\n"


# RAW FILES

def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """Every plot of an ngspice binary raw file (real data), as {vector name: array}."""
    data = path.read_bytes()
    plots, pos = [], 0
    while pos < len(data):
        i = data.find(b"Binary:\n", pos)
        if i < 0:
            raise RuntimeError(f"{path}: garbled raw file (no 'Binary:' after byte {pos})")
        head = data[pos:i].decode("ascii", "replace").splitlines()
        nvar = npts = None
        names: list[str] = []
        for k, ln in enumerate(head):
            if ln.startswith("No. Variables:"):
                nvar = int(ln.split(":")[1])
            elif ln.startswith("No. Points:"):
                npts = int(ln.split(":")[1])
            elif ln.startswith("Flags:") and "complex" in ln:
                raise RuntimeError(f"{path}: complex data, expected real")
            elif ln.startswith("Variables:"):
                names = [h.split()[1] for h in head[k + 1:k + 1 + (nvar or 0)]]
        if not nvar or npts is None or len(names) != nvar:
            raise RuntimeError(f"{path}: garbled raw header near byte {pos}")
        n = nvar * npts * 8
        body = data[i + 8:i + 8 + n]
        if len(body) != n:
            raise RuntimeError(f"{path}: raw file cut short ({len(body)} of {n} bytes)")
        arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
        plots.append({nm: arr[:, k] for k, nm in enumerate(names)})
        pos = i + 8 + n
    return plots


def _vec(plot: dict, name: str, q: str, where: Path) -> np.ndarray:
    for key in (f"@{name}[{q}]", f"i(@{name}[{q}])", f"v(@{name}[{q}])"):
        if key in plot:
            return plot[key]
    raise RuntimeError(f"{where}: {name}[{q}] missing from sweep.raw")


# ONE TABLE

class Request:
    """One table as asked, with the header a cached table must match."""

    def __init__(self, device, corner, temp, width, limits, version):
        _, default_w = device_check(device)
        c = corners.corner(corner, limits)
        self.head, files = corners.header(corner, limits)
        self.device, self.corner, self.temp = device, corner, int(temp)
        self.asked = [width if width is not None else default_w]
        self.asked += [w for w in FALLBACK_W if w not in self.asked]
        root = corners.pdk_root()
        self.header = {
            "generated_by": "riosize lut", "device": device, "model": f"sky130_fd_pr__{device}",
            "corner": corner, "process": c["process"], "res": c["res"], "cap": c["cap"],
            "temp_c": int(temp),
            "grid": {"l_um": list(L_UM), "vsb": list(VSB), "vgs": list(V), "vds": list(V)},
            "finger_w_asked": self.asked,
            "model_hash": model_hash(files),
            "model_files": [str(f.relative_to(root)) if f.is_relative_to(root) else str(f)
                            for f in files],
            "ngspice_version": version,
            "quantities": dict(QUANTITIES, **NOISE_Q),
            "noise": {"vds": NOISE_VDS, "vsb": 0.0, "thermal_hz": NOISE_HZ,
                      "flicker_hz": NOISE_HZ},
        }

    @property
    def name(self) -> str:
        return f"{self.device}_{self.corner}_{temp_tag(self.temp)}"

    def path(self, out: Path) -> Path:
        return out / self.device / f"{self.corner}_{temp_tag(self.temp)}.npz"


def cached(req: Request, path: Path) -> str | None:
    """Why the table at PATH cannot be reused, or None when its header matches the request."""
    if not path.exists():
        return "no table yet"
    try:
        with np.load(path, allow_pickle=False) as z:
            h = json.loads(str(z["header"][()]))
    except Exception as e:  # a garbled or cut table is rebuilt
        return f"unreadable ({type(e).__name__})"
    for k in MATCH:
        if h.get(k) != req.header[k]:
            return f"header key {k} differs"
    return None


def _probe(req: Request, folder: Path) -> tuple[dict[int, float], list[dict]]:
    """Each L alone in an op deck, trying the asked width and then FALLBACK_W in turn."""
    widths, refused = {}, []
    for i, l_um in enumerate(L_UM):
        for w in req.asked:
            deck = folder / f"probe_L{l_um:g}_W{w:g}.sp"
            deck.write_text(probe_deck(req.device, req.head, req.temp, l_um, w))
            try:
                ngspice.run(deck, folder=folder)
            except RuntimeError as e:
                log = (folder / f"{deck.stem}.log").read_text()
                m = REFUSAL.search(log)
                if not m:
                    raise RuntimeError(f"{e}") from None
                refused.append({"l_um": l_um, "w_um": w, "reason": m.group(0).strip()})
                continue
            widths[i] = w
            break
    return widths, refused


def build(req: Request, out: Path) -> Path:
    """Run the deck of REQ in OUT/run/NAME and write its table atomically."""
    if ngspice.stopped():
        raise ngspice.Interrupted(f"{req.name}: not started, interrupted")
    folder = out / "run" / req.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        arrays, widths, refused = _simulate(req, folder)
    except ngspice.Interrupted:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    for raw in ("sweep.raw", "noise.raw"):   # 20 MB a table once read, the deck and log stay
        (folder / raw).unlink()

    # WRITE
    header = dict(req.header, finger_w_um={f"{L_UM[i]:g}": widths.get(i) for i in range(len(L_UM))},
                  refused=refused)
    path = req.path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    try:
        with open(tmp, "wb") as f:
            np.savez(f, header=np.array(json.dumps(header)),
                     l_um=np.array(L_UM, np.float32), vsb=np.array(VSB, np.float32),
                     vgs=np.array(V, np.float32), vds=np.array(V, np.float32), **arrays)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


def _simulate(req: Request, folder: Path):
    widths = {i: req.asked[0] for i in range(len(L_UM))}
    refused: list[dict] = []
    deck = folder / "lut.sp"
    deck.write_text(sweep_deck(req.device, req.corner, req.temp, widths, req.head))
    try:
        ngspice.run(deck, folder=folder)
    except RuntimeError:
        # A model refusal is a BSIM4 'Fatal:' parameter check, or 'could not find a valid
        # modelname' for a width outside every bin. Each L is then probed alone, the header's
        # `refused` list takes every refusal with ngspice's line, and `finger_w_um` says which
        # width each L used.
        log = (folder / "lut.log").read_text()
        if not REFUSAL.search(log):
            raise
        widths, refused = _probe(req, folder)
        if not widths:
            raise RuntimeError(f"ngspice run in {folder}: the models refuse every width at every L "
                               f"({refused[0]['reason']})") from None
        deck.write_text(sweep_deck(req.device, req.corner, req.temp, widths, req.head))
        ngspice.run(deck, folder=folder)
    return _arrays(req, folder, widths), widths, refused


def _arrays(req: Request, folder: Path, widths: dict[int, float]) -> dict[str, np.ndarray]:
    raw = folder / "sweep.raw"
    plots = read_raw(raw)
    if len(plots) != 1:
        raise RuntimeError(f"{raw}: {len(plots)} plots, expected one dc sweep")
    p = plots[0]
    sweep = p.get("v(v-sweep)")
    if sweep is None or sweep.size != NV * NV or not np.allclose(sweep[:NV], V, atol=1e-9):
        raise RuntimeError(f"{raw}: the dc sweep is not the {NV} x {NV} grid")

    # OPERATING POINT
    # BSIM4's charge derivatives in ngspice (cXY = dQx/dVy) are the intrinsic part only, so the
    # overlap caps and the junctions (capbd, capbs, from the model's default junction areas as in
    # the schematic) are added to the entries they touch. cgd_w and cgs_w are stored with the sign
    # turned, as the customary positive Cgd and Cgs, and cdg_w is the drain charge's whole
    # dQd/dVg, negative, in saturation far larger than -Cgd, and the source of a right-half-plane
    # zero near fT in a slow input pair. gm, gds and gmbs are BSIM4's own, taken at the internal
    # nodes behind the small source and drain series resistance (about 16 Ohm for a 4 um finger).
    shape = (len(L_UM), len(VSB), NV, NV)
    a = {k: np.full(shape, np.nan) for k in QUANTITIES}
    for i, w in widths.items():
        for j in range(len(VSB)):
            name = inst(req.device, i, j)
            q = {k: _vec(p, name, k, raw).reshape(NV, NV) for k in OP}   # [vgs, vds]
            idd = np.abs(q["id"])
            cgg = q["cgg"] + q["cgso"] + q["cgdo"] + q["cgbo"]
            with np.errstate(divide="ignore", invalid="ignore"):
                a["id_w"][i, j] = idd / w
                a["gm_id"][i, j] = np.where(idd > 0, q["gm"] / np.where(idd > 0, idd, 1), np.nan)
                a["gm_gds"][i, j] = q["gm"] / q["gds"]
                a["gmb_gm"][i, j] = np.where(q["gm"] > 0, q["gmbs"] / np.where(q["gm"] > 0, q["gm"], 1), np.nan)
                a["ft_hz"][i, j] = q["gm"] / (2 * math.pi * cgg)
            a["vdsat"][i, j] = np.abs(q["vdsat"])
            a["vth"][i, j] = np.abs(q["vth"])
            a["cgg_w"][i, j] = cgg / w
            a["cgd_w"][i, j] = (q["cgdo"] - q["cgd"]) / w
            a["cgs_w"][i, j] = (q["cgso"] - q["cgs"]) / w
            a["cdg_w"][i, j] = (q["cdg"] - q["cgdo"]) / w
            a["cdd_w"][i, j] = (q["cdd"] + q["cgdo"] + q["capbd"]) / w
            a["cds_w"][i, j] = q["cds"] / w
            a["csg_w"][i, j] = (q["csg"] - q["cgso"]) / w
            a["csd_w"][i, j] = q["csd"] / w
            a["css_w"][i, j] = (q["css"] + q["cgso"] + q["capbs"]) / w
    out = {k: v.astype(np.float32) for k, v in a.items()}

    # NOISE
    nraw = folder / "noise.raw"
    plots = read_raw(nraw)
    if len(plots) != NV:
        raise RuntimeError(f"{nraw}: {len(plots)} noise plots, expected {NV} (one per VGS)")
    th = np.full((len(L_UM), NV), np.nan)
    fl = np.full((len(L_UM), NV), np.nan)
    for k, pl in enumerate(plots):
        f = pl.get("frequency")
        if f is None or abs(f[0] - NOISE_HZ) > 1e-9:
            raise RuntimeError(f"{nraw}: plot {k} does not start at {NOISE_HZ} Hz")
        for i, w in widths.items():
            base = f"onoise.{inst(req.device, i, 0)}"
            for arr, part in ((th, "id"), (fl, "1overf")):
                v = pl.get(f"{base}.{part}")
                if v is None:
                    raise RuntimeError(f"{nraw}: {base}.{part} missing")
                arr[i, k] = v[0] ** 2 / w           # V/sqrt(Hz) through 1 V/A -> A^2/Hz, per um
    out["noise_th_w"] = th.astype(np.float32)
    out["noise_fl_w"] = fl.astype(np.float32)
    for k, v in out.items():
        if np.isinf(v).any():
            raise RuntimeError(f"{folder}: {k} has infinite values")
    return out


# MANY TABLES

def parse_list(text: str, what: str, conv=str) -> list:
    items = [t.strip() for t in text.split(",")]
    if not text.strip() or any(not t for t in items):
        raise InputError(f"{what}: empty item in {text!r}")
    try:
        values = [conv(t) for t in items]
    except ValueError:
        raise InputError(f"{what}: not a list of numbers: {text!r}") from None
    twice = sorted({str(v) for v in values if values.count(v) > 1})
    if twice and what != "--widths":
        raise InputError(f"{what}: {', '.join(twice)} given twice")
    return values


def requests(devices, corner_names, temps, widths, limits) -> list[Request]:
    for d in devices:
        device_check(d)
    if widths is not None and len(widths) != len(devices):
        raise InputError(f"--widths: {len(widths)} widths for {len(devices)} devices "
                         "(one finger width per device, in the order of --devices)")
    for t in temps:
        if not -55 <= t <= 150:
            raise InputError(f"--temps: {t} C is outside -55..150")
    for w in widths or []:
        if not 0.1 <= w <= 100:
            raise InputError(f"--widths: {w} um is outside 0.1..100")
    version = ngspice_version()
    return [Request(d, c, t, None if widths is None else widths[k], limits, version)
            for k, d in enumerate(devices) for c in corner_names for t in temps]


def build_all(reqs: list[Request], out: Path, jobs: int, say=print) -> list[Path]:
    """Build every table whose header does not match, one ngspice process and one run folder
    (OUT/run/DEVICE_CORNER_T) each, up to JOBS at once."""
    todo = []
    n = len(reqs)
    for r in reqs:
        why = cached(r, r.path(out))
        if why is None:
            say(f"lut: {r.name}: header matches, not rebuilt ({r.path(out)})")
        else:
            todo.append(r)
            if why != "no table yet":
                say(f"lut: {r.name}: {why}, rebuilt")
    if not todo:
        say(f"lut: all {n} tables up to date")
        return [r.path(out) for r in reqs]

    # BUILD
    # The first failure cancels the tables not started, and the tables done stay written. An
    # interruption (ngspice.stop) also kills the runs under way, which leave no table and no
    # run folder behind.
    say(f"lut: building {len(todo)} of {n} tables, {min(jobs, len(todo))} at a time, in {out}")
    done, first_error = 0, None
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build, r, out): r for r in todo}
        for future in cf.as_completed(futures):
            r = futures[future]
            try:
                path = future.result()
            except Exception as e:
                error = InputError(f"{e.filename or out}: {e.strerror or e}") if isinstance(e, OSError) else e
                if first_error is None and not isinstance(e, (ngspice.Interrupted, cf.CancelledError)):
                    first_error = error
                for f in futures:
                    f.cancel()
                continue
            done += 1
            say(f"lut: [{done}/{len(todo)}] {r.name} -> {path} ({time.monotonic() - t0:.1f} s)")
    if ngspice.stopped():
        kept = n - len(todo) + done
        raise ngspice.Interrupted(f"{kept} {'table' if kept == 1 else 'tables'} kept, "
                                  f"{n - kept} not built")
    if first_error is not None:
        raise first_error
    return [r.path(out) for r in reqs]


def main(args) -> int:
    return runfolder.interruptible("lut", _main, args)


def _main(args) -> int:
    devices = parse_list(args.devices, "--devices")
    corner_names = parse_list(args.corners, "--corners")
    temps = parse_list(args.temps, "--temps", int)
    widths = parse_list(args.widths, "--widths", float) if args.widths else None
    jobs = args.jobs if args.jobs is not None else runfolder.default_jobs()
    if jobs < 1:
        raise InputError(f"--jobs: {jobs} is less than 1")
    reqs = requests(devices, corner_names, temps, widths, args.limits)
    out = Path(args.out)
    lock = runfolder.lock_folder(out, "lut")
    try:
        say = lambda s: print(s, flush=True)  # noqa: E731
        build_all(reqs, out, jobs, say)
    finally:
        os.close(lock)
    return 0
