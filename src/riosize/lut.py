from __future__ import annotations

import itertools
import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np

from .errors import InputError

# TABLE FORMAT
# The builder (riosize.lutbuild) writes this format and the reader below reads it, so this text
# is the agreement between the two.
#
# There is one table per device, corner and temperature, build/lut/DEVICE/CORNER_T.npz, written
# by numpy.savez (not compressed). DEVICE is nfet_01v8 or pfet_01v8, CORNER is tt, ss, ff, sf or
# fs, and T is the temperature as written (m40, 27, 125).
#
# The grids are float32 1-D arrays:
#   l_um  10 lengths (0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4)
#   vsb   4 values (0 0.2 0.4 0.6)
#   vgs   79 values, 0 to 1.95 by 0.025
#   vds   79 values, 0 to 1.95 by 0.025
# For the pfet every voltage is a magnitude (vgs is VSG, vds is VSD, vsb is VBS), and currents
# are positive.
#
# The quantities are float32 arrays on the grid, of shape (len(l_um), len(vsb), len(vgs),
# len(vds)), per unit of total width (W is the finger width times the fingers, one finger here):
#   id_w    A/um   drain current per um of width
#   gm_id   1/V    gm / ID
#   gm_gds  1      gm / gds
#   gmb_gm  1      gmbs / gm, the body's transconductance over the gate's
#   ft_hz   Hz     gm / (2 pi Cgg)
#   vdsat   V
#   vth     V
#   cgg_w   F/um   Cgg per um
#   cgd_w   F/um   Cgd per um, the gate's charge against the drain (-dQg/dVd), overlap included
#   cgs_w   F/um   Cgs per um, -dQg/dVs, overlap included
#   cdg_w   F/um   dQd/dVg per um, overlap included, the drain's transcapacitance (negative)
#   cdd_w   F/um   dQd/dVd per um, the drain overlap and junction included
#   cds_w   F/um   dQd/dVs per um
#   csg_w   F/um   dQs/dVg per um, overlap included
#   csd_w   F/um   dQs/dVd per um
#   css_w   F/um   dQs/dVs per um, the source overlap and junction included
# The charge derivatives are taken with the body held, and the junctions are those of the model's
# default areas (no AD or AS), as in the schematic.
# NaN marks a point with no value, never zero. Such a point was not simulated (an L whose finger
# widths the models all refuse) or is not defined (gm_id and gm_gds where ID = 0, the VDS = 0 row).
# Grids are stored as float32 and read rounded to 1e-6, so a request of L = 0.15 meets the stored
# 0.15.
#
# The noise lines are taken at VDS = 0.75 V (VDD/2 at the 1.5 V sizing supply) and VSB = 0, one
# line per L over the vgs grid, of shape (len(l_um), len(vgs)), in A^2/Hz per um:
#   noise_th_w  drain thermal current noise PSD (white, at 100 MHz or the flat part), divided by W
#   noise_fl_w  drain flicker current noise PSD at the frequency the header names
#               (noise.flicker_hz), divided by W
#
# The header is a 0-d numpy string array holding JSON with these keys:
#   generated_by     "riosize lut"
#   device, model    nfet_01v8 and sky130_fd_pr__nfet_01v8, for example
#   corner, process, res, cap
#   finger_w_asked   the finger widths the request asked, um, in the order tried
#   temp_c           a number
#   grid             {l_um, vsb, vgs, vds}, as lists
#   finger_w_um      {"L": width used} for each L
#   refused          [{l_um, w_um, reason}], every (L, width) the models refused, with ngspice's
#                    fatal line
#   model_hash       sha256 over the bytes of every model and parameter file the deck includes,
#                    in order
#   model_files      those files, relative to $PDK_ROOT
#   ngspice_version  the first line of `ngspice -v`
#   quantities       {name: unit}
#   noise            {vds: 0.75, vsb: 0, thermal_hz, flicker_hz}
# A table is reused only if its header's device, corner, process, res, cap, temp_c, grid, finger
# widths asked, model_hash, ngspice_version and quantities all equal the request. Otherwise the
# builder rebuilds it and the reader refuses it.
#
# READER
# load() reads every array at once and checks the keys, shapes and header. The grids are taken
# as float64 rounded to 1e-6, because the float32 grids hold 0.15 as 0.15000000596.
#
# Lookups are multilinear in (vsb, vgs, vds) and linear in log L between grid lengths. A quantity
# that is positive at every point of its stencil (all but vth, in practice) is interpolated as its
# logarithm. A power of L (ID/W as 1/L, Cgg/W as L) and ID's exponential rise near threshold then
# come out exact between grid points. Plain linear interpolation read ID 14 to 25% high at 0.1 V
# off the VSB grid near threshold (the builder's check at tt). A point within 1e-9 of a grid value
# is that grid value, and a stencil holds only the points of non-zero weight. A NaN or infinite
# value in the stencil is an error that names the point. A point outside the grid by more than
# 1e-9 on any axis is an error naming the axis, the value and the grid's range.
#
# The inverse lookups work on one VGS line, interpolated in L, VDS and VSB at each grid VGS, and
# take one crossing of the target. gm/ID is taken at its crossing of highest VGS, the
# strong-inversion side. It falls with VGS, but for the pfet not everywhere, since the kit's
# models give a small rise just below threshold. ID/W is taken at its crossing of lowest VGS.
# Between the two grid points of the crossing, VGS is interpolated linearly in the logarithm of
# the line's value (in the value itself where it is not positive). A target the line never
# reaches is an error naming the range the line gives.

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
AXES = ("l_um", "vsb", "vgs", "vds")  # axis order of every quantity array
QUANTITIES = ("id_w", "gm_id", "gm_gds", "gmb_gm", "ft_hz", "vdsat", "vth", "cgg_w", "cgd_w", "cgs_w",
              "cdg_w", "cdd_w", "cds_w", "csg_w", "csd_w", "css_w")
NOISE = ("noise_th_w", "noise_fl_w")  # axes (l_um, vgs) at the header's noise vds and vsb
HEADER_KEYS = ("generated_by", "device", "model", "corner", "process", "res", "cap", "temp_c",
               "grid", "finger_w_um", "refused", "model_hash", "model_files", "ngspice_version",
               "quantities", "noise")
TOL = 1e-9  # on a grid value within this, outside the grid beyond it
GRID_DIGITS = 6  # grids rounded to 1e-6 on reading
REL = 1e-6  # relative reach of an inverse target past a line's end (ID/W is tiny)
HEADER_TOL = 1e-6  # header numbers against the request (float32 grids)


def path_for(root, device: str, corner: str, temp_c) -> Path:
    """ROOT/build/lut/DEVICE/CORNER_T.npz, with T written as m40, 27 or 125."""
    if device not in DEVICES:
        raise InputError(f"device {device!r}: not one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise InputError(f"corner {corner!r}: not one of {', '.join(CORNERS)}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or temp_c != int(temp_c):
        raise InputError(f"temp_c {temp_c!r}: expected a whole number of degrees C")
    t = int(temp_c)
    name = f"{corner}_{'m' if t < 0 else ''}{abs(t)}.npz"
    return Path(root) / "build" / "lut" / device / name


def _same(a, b) -> bool:
    """Header value a equals request b, numbers within HEADER_TOL and lists and dicts item by item."""
    num = (int, float)
    if isinstance(a, num) and isinstance(b, num) and not isinstance(a, bool) and not isinstance(b, bool):
        return abs(a - b) <= HEADER_TOL
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(_same(a[k], b[k]) for k in a)
    if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    return type(a) is type(b) and a == b


def _plain(value):
    """A request value as JSON would hold it, NumPy arrays and numbers made lists and floats."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, dict):
        return {str(k): _plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    return value


def load(path, expect: dict | None = None) -> "Table":
    """Read one table. Every fault of the file, or of its header against EXPECT, is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such table (build it with `riosize lut`)")
    arrays = {}
    try:
        z = np.load(path, allow_pickle=False)
        if not hasattr(z, "files"):
            raise InputError(f"{path}: not an .npz archive (a single .npy array)")
        with z:
            for key in ("header",) + AXES + QUANTITIES + NOISE:
                if key not in z.files:
                    raise InputError(f"{path}: key {key}: missing array")
                arrays[key] = np.asarray(z[key])
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as e:
        raise InputError(f"{path}: not a readable .npz ({type(e).__name__}: "
                         f"{str(e).splitlines()[0] if str(e) else 'no detail'})") from None

    raw = arrays.pop("header")
    if raw.shape != () or raw.dtype.kind not in "US":
        raise InputError(f"{path}: key header: expected a 0-d string array, got {raw.dtype} {raw.shape}")
    text = raw.item()
    try:
        header = json.loads(text.decode() if isinstance(text, bytes) else text)
    except (ValueError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: key header: not JSON ({e})") from None
    if not isinstance(header, dict):
        raise InputError(f"{path}: key header: expected a JSON object, got {type(header).__name__}")
    for key in HEADER_KEYS:
        if key not in header:
            raise InputError(f"{path}: key header.{key}: missing")

    grid = {}
    for axis in AXES:
        g = arrays[axis]
        if g.ndim != 1 or g.size == 0 or not np.all(np.isfinite(g)):
            raise InputError(f"{path}: key {axis}: expected a 1-D finite grid, got shape {g.shape}")
        g = np.round(g.astype(np.float64), GRID_DIGITS)
        if np.any(np.diff(g) <= 0):
            raise InputError(f"{path}: key {axis}: grid is not strictly increasing")
        grid[axis] = g
    if grid["l_um"][0] <= 0:
        raise InputError(f"{path}: key l_um: lengths must be positive, got {grid['l_um'][0]:g}")
    hgrid = header["grid"]
    if not isinstance(hgrid, dict) or set(hgrid) != set(AXES):
        raise InputError(f"{path}: key header.grid: expected the keys {', '.join(AXES)}")
    for axis in AXES:
        if not _same(hgrid[axis], grid[axis].tolist()):
            raise InputError(f"{path}: key header.grid.{axis}: differs from the array {axis}")

    shape = tuple(len(grid[a]) for a in AXES)
    for key in QUANTITIES:
        if arrays[key].shape != shape:
            raise InputError(f"{path}: key {key}: shape {arrays[key].shape}, the grids give {shape}")
    nshape = (len(grid["l_um"]), len(grid["vgs"]))
    for key in NOISE:
        if arrays[key].shape != nshape:
            raise InputError(f"{path}: key {key}: shape {arrays[key].shape}, the grids give {nshape}")

    for key, want in (expect or {}).items():
        if key not in header:
            raise InputError(f"{path}: key header.{key}: missing (the request gives {want!r})")
        want = _plain(want)
        if not _same(header[key], want):
            raise InputError(f"{path}: key header.{key}: the table has {header[key]!r}, "
                             f"the request {want!r} (stale table: rebuild with `riosize lut`)")
    return Table(path, header, grid, {k: arrays[k] for k in QUANTITIES + NOISE})


class Table:
    """One loaded table, with `header` (dict), `grid` (float64 array by axis) and `data` (array by name)."""

    def __init__(self, path: Path, header: dict, grid: dict, data: dict):
        self.path, self.header, self.grid, self.data = path, header, grid, data
        # The sizer asks the same points again and again over its moves, so lookups and lines
        # are kept. A table is read-only once loaded.
        self._looked: dict = {}
        self._lines: dict = {}

    def _axis(self, axis: str, x) -> list:
        """[(index, weight)] of the grid points that carry x, one on a grid point and two elsewhere."""
        g = self.grid[axis]
        x = float(x)
        if not g[0] - TOL <= x <= g[-1] + TOL:  # NaN fails here too
            raise InputError(f"{self.path}: {axis} = {x:g} is outside the grid {g[0]:g}..{g[-1]:g}")
        k = int(np.searchsorted(g, x))  # g[k - 1] < x <= g[k]
        for on in (k - 1, k):  # at most one, as grid steps are at least 1e-6
            if 0 <= on < len(g) and abs(g[on] - x) <= TOL:
                return [(on, 1.0)]
        i = k - 1  # g[i] < x < g[i+1]
        lo, hi = g[i], g[i + 1]
        if axis == "l_um":  # linear in log L
            t = (math.log(x) - math.log(lo)) / (math.log(hi) - math.log(lo))
        else:
            t = (x - lo) / (hi - lo)
        return [(i, 1.0 - t), (i + 1, t)]

    def _sum(self, name: str, axes: tuple, picks: list, point: str):
        """Weighted sum over the stencil, with picks[k] as [(index or slice, weight)] for axes[k].
        The sum is taken over logarithms where every stencil value is positive."""
        if name not in self.data:
            raise InputError(f"{self.path}: no quantity {name!r}; the table has "
                             f"{', '.join(self.data)}")
        arr = self.data[name]
        values, weights = [], []
        for combo in itertools.product(*picks):
            idx = tuple(i for i, _ in combo)
            v = np.asarray(arr[idx], dtype=np.float64)
            bad = np.flatnonzero(~np.isfinite(np.atleast_1d(v)))
            if bad.size:
                at = " ".join(f"{a}={self.grid[a][i]:g}" if not isinstance(i, slice)
                              else f"{a}={self.grid[a][bad[0]]:g}" for a, i in zip(axes, idx))
                raise InputError(f"{self.path}: {name} at {point}: the table has no value "
                                 f"at grid point {at} (NaN or inf: not simulated or not defined)")
            values.append(v)
            weights.append(math.prod(w for _, w in combo))
        linear = sum(w * v for w, v in zip(weights, values))
        if name == "vth":
            return linear
        positive = np.all([v > 0 for v in values], axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            logs = np.exp(sum(w * np.log(np.where(v > 0, v, 1.0)) for w, v in zip(weights, values)))
        return np.where(positive, logs, linear)

    def lookup(self, name: str, l_um, vgs, vds, vsb) -> float:
        """One quantity at (L, VGS, VDS, VSB), multilinear in vsb, vgs, vds and log L."""
        key = (name, l_um, vgs, vds, vsb)
        if key not in self._looked:
            point = f"l_um={l_um:g} vgs={vgs:g} vds={vds:g} vsb={vsb:g}"
            picks = [self._axis("l_um", l_um), self._axis("vsb", vsb),
                     self._axis("vgs", vgs), self._axis("vds", vds)]
            self._looked[key] = float(self._sum(name, AXES, picks, point))
        return self._looked[key]

    def noise(self, name: str, l_um, vgs) -> float:
        """noise_th_w or noise_fl_w at (L, VGS) on the noise line (header noise.vds, noise.vsb)."""
        if name not in NOISE:
            raise InputError(f"{self.path}: {name!r} is not a noise line ({', '.join(NOISE)})")
        picks = [self._axis("l_um", l_um), self._axis("vgs", vgs)]
        return float(self._sum(name, ("l_um", "vgs"), picks, f"l_um={l_um:g} vgs={vgs:g}"))

    def _line(self, name: str, l_um, vds, vsb) -> np.ndarray:
        """The quantity at every grid VGS for (L, VDS, VSB)."""
        key = (name, l_um, vds, vsb)
        if key not in self._lines:
            point = f"l_um={l_um:g} vds={vds:g} vsb={vsb:g} (all vgs)"
            picks = [self._axis("l_um", l_um), self._axis("vsb", vsb),
                     [(slice(None), 1.0)], self._axis("vds", vds)]
            self._lines[key] = self._sum(name, AXES, picks, point)
        return self._lines[key]

    def _inverse(self, name: str, target, l_um, vds, vsb, falling: bool) -> float:
        """The VGS where NAME crosses TARGET. A falling quantity (gm/ID) takes its crossing of
        highest VGS, and a rising one (ID/W) its crossing of lowest VGS."""
        y = np.asarray(self._line(name, l_um, vds, vsb), dtype=np.float64)
        g = self.grid["vgs"]
        target = float(target)
        ymin, ymax = float(y.min()), float(y.max())
        if not (math.isfinite(target) and ymin - REL * abs(ymin) <= target <= ymax + REL * abs(ymax)):
            raise InputError(f"{self.path}: {name} = {target:g} is out of reach at l_um={l_um:g} "
                             f"vds={vds:g} vsb={vsb:g}: the table gives {ymin:g}..{ymax:g} "
                             f"over vgs {g[0]:g}..{g[-1]:g}")
        for k in (range(len(y) - 2, -1, -1) if falling else range(len(y) - 1)):
            lo, hi = sorted((y[k], y[k + 1]))
            if lo - REL * abs(lo) <= target <= hi + REL * abs(hi):
                break
        else:  # the line spans the target, so two neighbours bracket it
            raise AssertionError("no crossing found inside the line's range")
        if y[k + 1] == y[k]:
            return float(g[k + 1] if falling else g[k])
        if y[k] > 0 and y[k + 1] > 0 and target > 0:
            t = (math.log(target) - math.log(y[k])) / (math.log(y[k + 1]) - math.log(y[k]))
        else:
            t = (target - y[k]) / (y[k + 1] - y[k])
        return float(g[k] + min(max(t, 0.0), 1.0) * (g[k + 1] - g[k]))

    def vgs_for_gm_id(self, gm_id, l_um, vds, vsb) -> float:
        """VGS giving gm/ID (1/V) at its crossing of highest VGS, the strong-inversion side."""
        return self._inverse("gm_id", gm_id, l_um, vds, vsb, falling=True)

    def vgs_for_id_w(self, id_w, l_um, vds, vsb) -> float:
        """VGS giving ID/W (A/um) at its crossing of lowest VGS."""
        return self._inverse("id_w", id_w, l_um, vds, vsb, falling=False)

    def at_gm_id(self, gm_id, l_um, vds, vsb) -> dict:
        """Every quantity of the grid, and vgs, at the VGS that gives gm/ID."""
        vgs = self.vgs_for_gm_id(gm_id, l_um, vds, vsb)
        out = {"vgs": vgs}
        for name in QUANTITIES:
            out[name] = self.lookup(name, l_um, vgs, vds, vsb)
        return out
