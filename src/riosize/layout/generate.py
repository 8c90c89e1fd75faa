"""Draws opamp_2stage in Magic from a sized design file (architecture, section 7).

Python plans every shape; Magic draws it. build() reads the design with riosize.design.load(),
places the kit's device generators (sky130A.tcl: nfet/pfet_01v8, res_high_po_0p35, cap_mim_m3_2)
and plans the wiring in integer nanometres, renders templates/layout/opamp_2stage.tcl.j2 into
OUT/opamp_2stage.tcl, and runs it in Magic in batch (folder OUT/run, log OUT/run/magic.log).
Magic writes OUT/opamp_2stage.mag (with one .mag for each generated device beside it) and
OUT/opamp_2stage.gds.

Floorplan, left to right:
  column 1, the first stage: the NMOS input pair M1/M2 in two rows, common-centroid by units of
    two fingers that share a drain (ABBA over BAAB), a dummy finger at each end of each pair row
    with gate, source and drain on VSS; below them the tail M5 with the bias diode M8; all inside
    a p+ guard ring (ptap) on VSS. Above: the PMOS mirror M3/M4 (units ABBA) in an n-well inside
    an n-tap ring on VDD.
  column 2, the second stage: M6 in its own n-well and n-tap ring on VDD above M7 in a ptap ring.
  then Rz (res_high_po_0p35, the kit's own guard ring), then Cc (cap_mim_m3_2): X1 reaches Rz's
    top end, Rz's bottom end (NZ) climbs to met5 and runs straight onto Cc's top plate, and OUT
    comes in on met4 to Cc's bottom plate.
  Where a row would lie more than 12 um from its ring (Magic's LU.2 and LU.3 ask for under
  15 um from diffusion to tap), a tap strip joined to the ring runs between two rows.

Wiring: in each transistor row the gates are joined on met1 over their contacts and reach met2
buses above the row; each source or drain stripe runs down on met1 to its net's met2 bus below
the row. Each net has one vertical met3 trunk per column that drops via2 onto its buses (and via1
plus via2 onto a guard ring); met4 straps join a net's trunks across columns. Ports are labelled
on their met3 trunk in the top cell.

Limits of the drawing (InputError when a design asks for more): MOS w and l on a 0.01 um grid (the
generator centres each finger and draws l = 0.505 as 0.51), MOS l of at least 0.26 um (below it
the generator staggers the gate contacts, which this wiring does not follow), and RZ.l of at
least 0.55 um (Magic's full DRC flags P+poly.1a on the generator's own 0.5 um body).
"""
from __future__ import annotations

import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import design as design_mod
from ..errors import InputError
from ..render import env, write_atomic

CELL = "opamp_2stage"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

# ---------------------------------------------------------------------------------------------
# Sizes in integer nanometres. The generator figures come from sky130A.tcl (mos_device, mos_draw,
# cap_device, res_draw), compared with the shapes it wrote for a few sizes of each device.
# ---------------------------------------------------------------------------------------------
CONTACT_REGION = 290      # finger pitch minus l: one diffusion contact with its spacing to gates
DIFF_END = 145            # diffusion beyond the centre of an end contact
GATE_TO_PCONT = {"nfet": 275, "pfet": 320}   # gate edge to poly contact centre
DIFF_CENTRE_BELOW_ORIGIN = {"nfet": 155, "pfet": 180}  # with topc 1 botc 0 the cell's origin
#                            sits above the diffusion centre by half of (gate_to_polycont + 0.035)
#                            (0.1775 um drawn as 0.18 um for the pfet)
GATE_PAD_HALF_H = 115     # met1 over a poly contact: 0.23 um tall
MIN_L_DRAWN = 260         # below it mos_draw staggers the gate contacts (min_allc)

# wiring
BUS_HW = 190              # met2 bus: 0.38 um, holds via1 and via2 with their enclosures
BUS_PITCH = 600
SD_GAP = 450              # diffusion bottom to the centre of the nearest source/drain bus
GATE_GAP = 510            # top of the gate bars to the centre of the nearest gate bus
SEG_GAP = 350             # diffusion to diffusion between generated devices in one row
ROW_GAP = 500             # between the shapes of two rows
STRIP_GAP = 1300          # between two rows with a tap strip (0.34 um) in the middle
LATCHUP_REACH = 12000     # farthest diffusion from a tap of the ring or a strip
TRUNK_HW = 200            # met3 trunk 0.4 um
TRUNK_PITCH = 800
STRAP_HW = 200            # met4 strap 0.4 um
STRAP_PITCH = 800
# guard rings
TAP_W = 340               # ring tap, met1 and li width
RING_MX = 800             # ring inner edge to the nearest device diffusion, x
RING_MY = 400             # ring inner edge to the nearest bus edge, y
NWELL_OVER = 250          # n-well beyond the n-tap ring
BLOCK_GAP = 1500          # p+ ring to the n-well of the next block
COL_GAP = 2000            # between columns
ROW_MAX_W = 16000         # rows split above this width, or above the pair rows' if wider
# Rz (res_high_po_0p35 with guard 1)
RZ_PITCH = 830            # 0.35 um body + 0.48 um spacing between parallel segments
RZ_HALF_EXTRA = 535       # cell half-width beyond the outer segments' centres
RZ_END_CENTRE = 1000      # end contact (met1 pad l/2-0.055 .. l/2+2.05) centre beyond l/2
RZ_MIN_L = 550            # at 0.5 um (the generator's lmin) Magic's DRC flags P+poly.1a
# Cc (cap_mim_m3_2): capm2 centred 1.345 um left of the cell origin, met4 plate 0.4 um around it
CC_X_OFFSET = 1345
CC_PLATE_OVER = 400
CC_STACK_SPACE = 1200     # between units stacked with ny, plus the plate's own 0.8 um


def nm(um: float) -> int:
    return int(round(um * 1000))


def um(v: int) -> str:
    s = f"{v / 1000:.3f}"
    return s.rstrip("0").rstrip(".") if "." in s else s


# ---------------------------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------------------------
@dataclass
class Canvas:
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1)
    insts: list = field(default_factory=list)     # dicts for the template
    labels: list = field(default_factory=list)    # (text, layer, x0, y0, x1, y1, port index)

    def note(self, text):
        """A comment line in the script, before the shapes it names."""
        self.rects.append(("#", text))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for v in (x0, y0, x1, y1):
            if v % 5:
                raise AssertionError(f"off-grid shape {layer} {x0} {y0} {x1} {y1}")
        self.rects.append((layer, x0, y0, x1, y1))

    def via1(self, x, y, m2=True):
        self.rect("m1", x - 130, y - 160, x + 130, y + 160)
        if m2:
            self.rect("m2", x - 160, y - 160, x + 160, y + 160)
        self.rect("via1", x - 130, y - 130, x + 130, y + 130)

    def via2(self, x, y):
        self.rect("m2", x - 200, y - 200, x + 200, y + 200)
        self.rect("m3", x - 200, y - 200, x + 200, y + 200)
        self.rect("via2", x - 140, y - 140, x + 140, y + 140)

    def via3(self, x, y):
        self.rect("m3", x - 250, y - 250, x + 250, y + 250)
        self.rect("m4", x - 250, y - 250, x + 250, y + 250)
        self.rect("via3", x - 160, y - 160, x + 160, y + 160)

    def via4(self, x, y):
        self.rect("m4", x - 800, y - 800, x + 800, y + 800)
        self.rect("m5", x - 800, y - 800, x + 800, y + 800)
        self.rect("via4", x - 590, y - 590, x + 590, y + 590)


@dataclass
class Pin:
    """A place where a trunk lands: a met2 bus (kind 'bus') or a ring's met1 side ('ring')."""
    net: str
    y: int
    kind: str


# ---------------------------------------------------------------------------------------------
# Transistors: a generated device (segment), rows of segments, blocks of rows in a ring
# ---------------------------------------------------------------------------------------------
@dataclass
class Seg:
    """One call of the kit's MOS generator: nf fingers of w x l, each finger its own gate net,
    nf+1 source/drain regions, each its own net. tie='left'/'right' marks a dummy tied to the
    ring on that side."""
    name: str
    kind: str
    w: int
    l: int
    devs: list
    gates: list
    regions: list
    tie: str | None = None
    x: int = 0          # cell origin x = centre of the fingers
    ydb: int = 0        # diffusion bottom

    @property
    def nf(self):
        return len(self.gates)

    @property
    def dx(self):
        return self.l + CONTACT_REGION

    @property
    def half(self):
        return self.nf * self.dx // 2 + DIFF_END

    @property
    def width(self):
        return 2 * self.half

    def finger_x(self, k):
        return self.x + (2 * k - (self.nf - 1)) * self.dx // 2

    def region_x(self, j):
        return self.x + (2 * j - self.nf) * self.dx // 2

    @property
    def y_centre(self):
        return self.ydb + self.w // 2

    @property
    def origin_y(self):
        return self.y_centre + DIFF_CENTRE_BELOW_ORIGIN[self.kind]

    @property
    def gate_y(self):
        return self.ydb + self.w + GATE_TO_PCONT[self.kind]

    @property
    def gate_pad_hw(self):
        return max(self.l, 330) // 2 - 20


@dataclass
class Row:
    segs: list
    sd_nets: list = field(default_factory=list)
    g_nets: list = field(default_factory=list)
    y0: int = 0

    def __post_init__(self):
        for s in self.segs:
            if s.tie:
                continue
            for n in s.regions:
                if n not in self.sd_nets:
                    self.sd_nets.append(n)
            for n in s.gates:
                if n not in self.g_nets:
                    self.g_nets.append(n)

    @property
    def width(self):
        return sum(s.width for s in self.segs) + SEG_GAP * (len(self.segs) - 1)

    # y figures relative to the row's bottom y0
    def sd_bus_y(self, net):
        j = self.sd_nets.index(net)
        return self.ydb - SD_GAP - j * BUS_PITCH

    @property
    def ydb(self):
        return self.y0 + BUS_HW + SD_GAP + (len(self.sd_nets) - 1) * BUS_PITCH

    @property
    def gate_top(self):
        return max(self.ydb + s.w + GATE_TO_PCONT[s.kind] + GATE_PAD_HALF_H for s in self.segs)

    def g_bus_y(self, net):
        return self.gate_top + GATE_GAP + self.g_nets.index(net) * BUS_PITCH

    @property
    def top(self):
        if self.g_nets:
            return self.g_bus_y(self.g_nets[-1]) + BUS_HW
        return self.gate_top + 300

    @property
    def height(self):
        return self.top - self.y0

    def place(self, xc, y0):
        self.y0 = y0
        x = xc - self.width // 2
        for s in self.segs:
            s.x = x + s.half
            s.ydb = self.ydb
            x += s.width + SEG_GAP

    def draw(self, cv: Canvas, bus_x0, bus_x1, ring_x0, ring_x1):
        pins = []
        cv.note(f"row of {', '.join(s.name for s in self.segs)}: sources and drains down to "
                f"buses {' '.join(self.sd_nets)}; gates up to buses {' '.join(self.g_nets)}")
        for s in self.segs:
            cv.insts.append(dict(
                name=s.name, gen=f"sky130_fd_pr__{s.kind}_01v8", x=um(s.x), y=um(s.origin_y),
                params=f"w {um(s.w)} l {um(s.l)} nf {s.nf} m 1 guard 0 topc 1 botc 0",
                kind=s.kind, devs=_runs(s.devs)))
            if s.tie:
                self._draw_dummy(cv, s, ring_x0, ring_x1)
                continue
            # sources and drains: met1 down to the net's met2 bus
            for j, net in enumerate(s.regions):
                xr = s.region_x(j)
                yb = self.sd_bus_y(net)
                cv.rect("m1", xr - 130, yb - 160, xr + 130, s.ydb + 100)
                cv.via1(xr, yb, m2=False)
            # gates: a met1 bar over each run of fingers on one net, a stub up to its bus
            k = 0
            while k < s.nf:
                k1 = k
                while k1 + 1 < s.nf and s.gates[k1 + 1] == s.gates[k]:
                    k1 += 1
                gy = s.gate_y
                cv.rect("m1", s.finger_x(k) - s.gate_pad_hw, gy - GATE_PAD_HALF_H,
                        s.finger_x(k1) + s.gate_pad_hw, gy + GATE_PAD_HALF_H)
                xs = s.finger_x(k)
                yb = self.g_bus_y(s.gates[k])
                cv.rect("m1", xs - 130, gy, xs + 130, yb)
                cv.via1(xs, yb, m2=False)
                k = k1 + 1
        for net in self.sd_nets:
            y = self.sd_bus_y(net)
            cv.rect("m2", bus_x0, y - BUS_HW, bus_x1, y + BUS_HW)
            pins.append(Pin(net, y, "bus"))
        for net in self.g_nets:
            y = self.g_bus_y(net)
            cv.rect("m2", bus_x0, y - BUS_HW, bus_x1, y + BUS_HW)
            pins.append(Pin(net, y, "bus"))
        return pins

    def _draw_dummy(self, cv, s, ring_x0, ring_x1):
        """Gate, source and drain on met1 together, and on to the ring's met1 (VSS)."""
        gy = s.gate_y
        xl, xr = s.region_x(0), s.region_x(s.nf)
        for xx in (xl, xr):
            cv.rect("m1", xx - 115, s.ydb + s.w - 100, xx + 115, gy)
        cv.rect("m1", xl - 115, gy - GATE_PAD_HALF_H, xr + 115, gy + GATE_PAD_HALF_H)
        yc = s.y_centre
        if s.tie == "left":
            cv.rect("m1", ring_x0, yc - 150, xl + 115, yc + 150)
        else:
            cv.rect("m1", xr - 115, yc - 150, ring_x1, yc + 150)


@dataclass
class Block:
    """Rows (bottom to top) inside a guard ring: 'p' a ptap ring on VSS around NMOS, 'n' an
    n-tap ring on VDD in an n-well around PMOS."""
    name: str
    kind: str
    rows: list
    ring_side: str = "bottom"    # where the ring meets its trunk
    strips: set = field(default_factory=set)       # rows with a tap strip below them
    strips_y: list = field(default_factory=list)
    ix0: int = 0
    iy0: int = 0
    ix1: int = 0
    iy1: int = 0

    @property
    def net(self):
        return "VSS" if self.kind == "p" else "VDD"

    @property
    def content_w(self):
        return max(r.width for r in self.rows)

    def _stack(self, iy0):
        """Row bottoms and tap-strip centres from the ring's inner bottom edge iy0, and the
        inner top edge."""
        y, rows_y, strips_y = iy0 + RING_MY, [], []
        for i, r in enumerate(self.rows):
            if i in self.strips:
                strips_y.append(y - ROW_GAP + STRIP_GAP // 2)
                y += STRIP_GAP - ROW_GAP
            rows_y.append(y)
            y += r.height + ROW_GAP
        return rows_y, strips_y, y - ROW_GAP + RING_MY

    def plan_strips(self):
        """Tap strips across the block between rows, wherever a row's diffusion would lie
        further than LATCHUP_REACH from the ring (Magic's LU.2 and LU.3 ask for under 15 um)."""
        self.strips = set()
        while True:
            rows_y, strips_y, top = self._stack(0)
            taps = sorted([0, top, *strips_y])
            for i, (r, y0) in enumerate(zip(self.rows, rows_y)):
                dlo = y0 + (r.ydb - r.y0)
                dhi = dlo + max(s.w for s in r.segs)
                below = max(t for t in taps if t <= dlo)
                above = min(t for t in taps if t >= dhi)
                if dhi - below > LATCHUP_REACH and above - dlo > LATCHUP_REACH:
                    break
            else:
                return
            if i == 0 or i in self.strips:      # a row taller than the reach: no strip helps
                return
            self.strips.add(i)

    @property
    def inner_h(self):
        return self._stack(0)[2]

    @property
    def outer_over(self):
        """How far the block's shapes reach beyond the ring's inner edge."""
        return TAP_W + (NWELL_OVER if self.kind == "n" else 0)

    def place(self, ix0, ix1, iy0):
        self.ix0, self.ix1, self.iy0 = ix0, ix1, iy0
        rows_y, self.strips_y, self.iy1 = self._stack(iy0)
        xc = (ix0 + ix1) // 2
        for r, y in zip(self.rows, rows_y):
            r.place(xc, y)

    @property
    def bus_x(self):
        return self.ix0 + 300, self.ix1 - 300

    def draw(self, cv: Canvas):
        pins = []
        bx0, bx1 = self.bus_x
        for r in self.rows:
            pins += r.draw(cv, bx0, bx1, self.ix0, self.ix1)
        self._ring(cv)
        yc = self.iy0 - TAP_W // 2 if self.ring_side == "bottom" else self.iy1 + TAP_W // 2
        pins.append(Pin(self.net, yc, "ring"))
        return pins

    def _ring(self, cv):
        x0, y0, x1, y1, t = self.ix0, self.iy0, self.ix1, self.iy1, TAP_W
        cv.note(f"{self.name}: {'p+ (ptap)' if self.kind == 'p' else 'n-tap'} ring on "
                f"{self.net}" + (", n-well" if self.kind == "n" else ""))
        tap, cont = ("psd", "psc") if self.kind == "p" else ("nsd", "nsc")
        sides = [(x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0 - t, x1 + t, y0),
                 (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
        for b in sides:
            cv.rect(tap, *b)
        for b in sides:
            cv.rect("li", *b)
            cv.rect("m1", *b)
        h = t // 2
        # contacts and mcon along the centre line of each side, clear of the corners
        for (xa, ya, xb, yb) in [(x0 + 100, y1 + h, x1 - 100, y1 + h),
                                 (x0 + 100, y0 - h, x1 - 100, y0 - h)]:
            cv.rect(cont, xa, ya - 85, xb, yb + 85)
            cv.rect("mcon", xa + 100, ya - 85, xb - 100, yb + 85)
        for (xa, ya, xb, yb) in [(x0 - h, y0 + 100, x0 - h, y1 - 100),
                                 (x1 + h, y0 + 100, x1 + h, y1 - 100)]:
            cv.rect(cont, xa - 85, ya, xb + 85, yb)
            cv.rect("mcon", xa - 85, ya + 100, xb + 85, yb - 100)
        for yc in self.strips_y:
            cv.note(f"{self.name}: tap strip across the block, joined to the ring")
            cv.rect(tap, x0, yc - h, x1, yc + h)
            cv.rect("li", x0, yc - h, x1, yc + h)
            cv.rect("m1", x0, yc - h, x1, yc + h)
            cv.rect(cont, x0 + 100, yc - 85, x1 - 100, yc + 85)
            cv.rect("mcon", x0 + 200, yc - 85, x1 - 200, yc + 85)
        if self.kind == "n":
            o = t + NWELL_OVER
            cv.rect("nwell", x0 - o, y0 - o, x1 + o, y1 + o)


# ---------------------------------------------------------------------------------------------
# From the design to rows
# ---------------------------------------------------------------------------------------------
NETS = {  # device: (drain, gate, source); the body is the source for every device here
    "M1": ("N1", "INN", "TAIL"), "M2": ("X1", "INP", "TAIL"),
    "M3": ("N1", "N1", "VDD"), "M4": ("X1", "N1", "VDD"),
    "M5": ("TAIL", "IBIAS", "VSS"), "M6": ("OUT", "X1", "VDD"),
    "M7": ("OUT", "IBIAS", "VSS"), "M8": ("IBIAS", "IBIAS", "VSS"),
}


def _mos_size(d, name):
    dev = d[name]
    w, l = nm(dev["w"]), nm(dev["l"])
    for key, v in (("w", w), ("l", l)):
        if v % 10:
            raise InputError(f"key {name}.{key}: {dev[key]} um is not on the 0.01 um grid that the "
                             f"kit's generator draws exactly (it centres each finger)")
    if l < MIN_L_DRAWN:
        raise InputError(f"key {name}.l: {dev['l']} um is below the {MIN_L_DRAWN / 1000} um that "
                         f"this layout draws (the generator staggers gate contacts below it)")
    return w, l


def _segments(units, d, kind, prefix):
    """Units [(device, fingers)] in order -> generated devices. Neighbouring units share a
    source region when their source nets, sizes and kind agree; a unit that ends on a drain
    (odd fingers) or changes size starts a new device."""
    segs = []
    cur = None
    for dev, n in units:
        w, l = _mos_size(d, dev)
        drain, gate, source = NETS[dev]
        if cur is None or cur.w != w or cur.l != l or cur.regions[-1] != source:
            cur = Seg(f"{prefix}_{len(segs)}", kind, w, l, [], [], [source])
            segs.append(cur)
        for _ in range(n):
            cur.devs.append(dev)
            cur.gates.append(gate)
            cur.regions.append(drain if cur.regions[-1] == source else source)
    return segs


def _dx(d, dev):
    return _mos_size(d, dev)[1] + CONTACT_REGION


def _split(d, dev, fingers, maxw):
    """Finger counts for rows of one device, each row at most maxw wide, even counts before
    the last row, balanced."""
    cap = max(2, (maxw - 2 * DIFF_END) // _dx(d, dev))
    cap -= cap % 2
    nrows = math.ceil(fingers / cap)
    out, left = [], fingers
    for r in range(nrows):
        c = math.ceil(left / (nrows - r))
        if c % 2 and c < left:
            c += 1
        c = min(c, cap, left)
        out.append(c)
        left -= c
    return out


def _abba(a, na, b, nb):
    """Interdigitated units of two fingers (ABBA...) when the counts allow, leftovers last."""
    ua, ub = na // 2, nb // 2
    seq = []
    if ua == ub:
        seq = [(a if i % 4 in (0, 3) else b, 2) for i in range(2 * ua)]
    else:
        seq = [(a, 2)] * ua + [(b, 2)] * ub
    if na % 2:
        seq.append((a, 1))
    if nb % 2:
        seq.append((b, 1))
    return seq


def pair_rows(d):
    """Two rows of the input pair, common-centroid: row 0 ABBA..., row 1 its complement, in
    units of two fingers sharing a drain, each row between two dummies on VSS."""
    f = d["M1"]["fingers"]          # a multiple of 4 (design.load checks it)
    w, l = _mos_size(d, "M1")
    rows = []
    for r in range(2):
        units = []
        for i in range(f // 2):
            first = (i % 4 in (0, 3)) != (r == 1)
            units.append(("M1" if first else "M2", 2))
        segs = _segments(units, d, "nfet", f"{CELL}_pair{r}")
        lo = Seg(f"{CELL}_pair{r}_dummyL", "nfet", w, l, ["dummy"], ["VSS"], ["VSS", "VSS"],
                 tie="left")
        hi = Seg(f"{CELL}_pair{r}_dummyR", "nfet", w, l, ["dummy"], ["VSS"], ["VSS", "VSS"],
                 tie="right")
        rows.append(Row([lo, *segs, hi]))
    return rows


def device_rows(d, devs, kind, prefix, maxw):
    """Rows for devices side by side (e.g. M5 and M8), each row at most maxw wide."""
    rows, cur, curw = [], [], 0
    for dev in devs:
        for c in _split(d, dev, d[dev]["fingers"], maxw):
            wdt = c * _dx(d, dev) + 2 * DIFF_END + SEG_GAP
            if cur and curw + wdt > maxw:
                rows.append(cur)
                cur, curw = [], 0
            cur.append((dev, c))
            curw += wdt
    if cur:
        rows.append(cur)
    return [Row(_segments(units, d, kind, f"{prefix}_r{i}")) for i, units in enumerate(rows)]


def mirror_rows(d):
    units = _abba("M3", d["M3"]["fingers"], "M4", d["M4"]["fingers"])
    return [Row(_segments(units, d, "pfet", f"{CELL}_mirror"))]


# ---------------------------------------------------------------------------------------------
# The whole cell
# ---------------------------------------------------------------------------------------------
@dataclass
class Column:
    """Blocks stacked bottom to top on one vertical axis xc. Each net of the column has one
    met3 trunk; the nets found in most blocks take the tracks nearest the axis, so that each
    block (ring) need only be as wide as its rows and the trunks that land in it."""
    blocks: list
    xc: int = 0
    half: int = 0                # half of the widest block, n-well included
    pins: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)   # net -> x

    @staticmethod
    def block_nets(b):
        s = {b.net}
        for r in b.rows:
            s |= set(r.sd_nets) | set(r.g_nets)
        return s

    def plan_x(self, x0):
        nets = set().union(*(self.block_nets(b) for b in self.blocks))
        share = {n: sum(n in self.block_nets(b) for b in self.blocks) for n in nets}
        ranked = sorted(nets, key=lambda n: (-share[n], _trunk_rank(n), n))
        offs = {n: ((i + 1) // 2) * (1 if i % 2 else -1) * TRUNK_PITCH
                for i, n in enumerate(ranked)}
        halves = []
        for b in self.blocks:
            need = max(abs(offs[n]) for n in self.block_nets(b)) + TRUNK_HW + 600
            h = max(b.content_w // 2 + RING_MX, need)
            halves.append(h + (-h) % 10)
        self.half = max(h + b.outer_over for h, b in zip(halves, self.blocks))
        self.xc = x0 + self.half
        self.xc += (-self.xc) % 10
        self.trunks = {n: self.xc + o for n, o in offs.items()}
        return halves

    @property
    def x1(self):
        return self.xc + self.half


def plan(d) -> Canvas:
    cv = Canvas()
    # --- column 1: first stage; column 2: second stage
    pairs = pair_rows(d)
    maxw = max(ROW_MAX_W, max(r.width for r in pairs))   # rows as wide as the pair's
    nblock = Block("first_nmos", "p", [*device_rows(d, ["M5", "M8"], "nfet", f"{CELL}_tail",
                                                    maxw), *pairs], ring_side="bottom")
    pblock = Block("first_pmos", "n", mirror_rows(d), ring_side="bottom")
    m7block = Block("second_nmos", "p", device_rows(d, ["M7"], "nfet", f"{CELL}_M7", maxw),
                    ring_side="bottom")
    m6block = Block("second_pmos", "n", device_rows(d, ["M6"], "pfet", f"{CELL}_M6", maxw),
                    ring_side="bottom")
    col1 = Column([nblock, pblock])
    col2 = Column([m7block, m6block])

    for b in (nblock, pblock, m7block, m6block):
        b.plan_strips()
    x = 0
    for col in (col1, col2):
        halves = col.plan_x(x)
        y = col.blocks[0].outer_over
        for b, h in zip(col.blocks, halves):
            if b is not col.blocks[0]:
                y += b.outer_over
            b.place(col.xc - h, col.xc + h, y)
            y = b.iy1 + b.outer_over + BLOCK_GAP
        for b in col.blocks:
            col.pins += b.draw(cv)
        x = col.x1 + COL_GAP

    # --- Rz: column 3, the X1 trunk on its left, the resistor to its right
    rz_l, nseg = nm(d["RZ"]["l"]), d["RZ"]["segments"]
    if rz_l < RZ_MIN_L:
        raise InputError(f"key RZ.l: {d['RZ']['l']} um is below the {RZ_MIN_L / 1000} um that "
                         f"this layout draws (Magic's DRC, P+poly.1a, flags the kit generator's "
                         f"0.5 um body)")
    rz_half = (nseg - 1) * RZ_PITCH // 2 + 415 + RZ_HALF_EXTRA
    x3_trunk = col2.x1 + COL_GAP
    rz_x = x3_trunk + TRUNK_HW + 800 + rz_half
    rz_x -= rz_x % 10
    # OUT: the strap leaves column 2's OUT trunk 1 um above the bottom of Cc's plate, which is
    # centred on the taller column (or starts at the bottom when Cc is the tallest)
    cw, cl, units = nm(d["CC"]["w"]), nm(d["CC"]["l"]), d["CC"]["units"]
    corey = units * (cl + 2 * CC_PLATE_OVER) + (units - 1) * CC_STACK_SPACE
    height = max(col.blocks[-1].iy1 + col.blocks[-1].outer_over for col in (col1, col2))
    y_out = max(0, (height - corey) // 2) + 1000
    y_out -= y_out % 10
    y_nz = y_out + STRAP_HW + 500 + 800          # centre of the NZ met4/met5 pads
    rz_y = y_nz + rz_l // 2 + RZ_END_CENTRE
    rz_y -= rz_y % 10
    y_nz = rz_y - rz_l // 2 - RZ_END_CENTRE
    y_x1 = rz_y + rz_l // 2 + RZ_END_CENTRE
    cv.insts.append(dict(
        name=f"{CELL}_RZ", gen="sky130_fd_pr__res_high_po_0p35", x=um(rz_x), y=um(rz_y),
        params=f"w 0.35 l {um(rz_l)} nx {nseg} m 1 guard 1", kind="res", devs="RZ"))
    seg_x = [rz_x + (2 * i - (nseg - 1)) * RZ_PITCH // 2 for i in range(nseg)]
    cv.note(f"Rz: segments joined at each end on met1; X1 end (top) on met2 to its trunk, "
            f"NZ end (bottom) up to met5")
    for yend in (y_x1, y_nz):
        cv.rect("m1", min(seg_x[0] - 125, rz_x - 200), yend - 600,
                max(seg_x[-1] + 125, rz_x + 200), yend + 600)
        for sx in seg_x:
            cv.via1(sx, yend)
    # X1 end: a met2 pin running left to the column-3 trunk
    cv.rect("m2", x3_trunk - TRUNK_HW, y_x1 - BUS_HW, seg_x[-1] + 160, y_x1 + BUS_HW)
    # NZ end: up to met5 and onto Cc's top plate
    cv.rect("m2", seg_x[0] - 160, y_nz - BUS_HW, seg_x[-1] + 160, y_nz + BUS_HW)
    cv.via2(rz_x, y_nz)
    cv.rect("m3", rz_x - 300, y_nz - 300, rz_x + 300, y_nz + 300)
    cv.via3(rz_x, y_nz)
    cv.via4(rz_x, y_nz)

    # --- Cc: column 4
    plate_x0 = rz_x + max(rz_half, 800) + 1300
    plate_y0 = y_out - 1000
    cc_x = plate_x0 + cw // 2 + CC_PLATE_OVER + CC_X_OFFSET
    cc_y = plate_y0 + corey // 2
    cc_x -= cc_x % 10
    cc_y -= cc_y % 10
    plate_x0 = cc_x - CC_X_OFFSET - cw // 2 - CC_PLATE_OVER
    cv.insts.append(dict(
        name=f"{CELL}_CC", gen="sky130_fd_pr__cap_mim_m3_2", x=um(cc_x), y=um(cc_y),
        params=f"w {um(cw)} l {um(cl)} nx 1 ny {units} tconnect 1 bconnect 1",
        kind="cap", devs="CC"))
    cc_centre = cc_x - CC_X_OFFSET
    cv.note("NZ: met5 from Rz's bottom end onto Cc's top plate")
    cv.rect("m5", rz_x - 800, y_nz - 800, cc_centre, y_nz + 800)

    # --- trunks and straps
    cols = [col1, col2]
    spans = {}
    for ci, col in enumerate(cols):
        for p in col.pins:
            spans.setdefault((ci, p.net), []).append(p.y)
    spans[(2, "X1")] = [y_x1]
    trunk_x = {(ci, n): cols[ci].trunks[n] for (ci, n) in spans if ci < 2}
    trunk_x[(2, "X1")] = x3_trunk

    straps = []   # (net, y, x0, x1)

    def free(y, x0, x1):
        return all(abs(y - sy) >= STRAP_PITCH or x1 + STRAP_HW + 300 <= sx0 or
                   x0 >= sx1 + STRAP_HW + 300 for (_, sy, sx0, sx1) in straps)

    # OUT first: column 2's trunk to Cc's bottom plate
    straps.append(("OUT", y_out, trunk_x[(1, "OUT")], plate_x0 + 300))
    spans[(1, "OUT")].append(y_out)
    for net in ["X1", "IBIAS", "VDD", "VSS"]:
        cis = sorted(ci for (ci, n) in spans if n == net)
        if len(cis) < 2:
            continue
        xs = [trunk_x[(ci, net)] for ci in cis]
        ys = sorted({y for ci in cis for y in spans[(ci, net)]})
        lo = max(min(spans[(ci, net)]) for ci in cis)
        hi = min(max(spans[(ci, net)]) for ci in cis)
        cands = [y for y in ys if lo <= y <= hi] + ys
        cands += [c + k * STRAP_PITCH for k in range(1, 40) for c in ys]
        for y in cands:
            if free(y, min(xs), max(xs)):
                break
        else:
            raise RuntimeError(f"no room for the met4 strap of {net}")
        straps.append((net, y, min(xs), max(xs)))
        for ci in cis:
            spans[(ci, net)].append(y)
    for (net, y, xa, xb) in straps:
        cv.note(f"{net}: met4 strap" + (" to Cc's bottom plate" if net == "OUT" else
                                          " between the columns' trunks"))
        cv.rect("m4", xa - STRAP_HW, y - STRAP_HW, xb + STRAP_HW, y + STRAP_HW)
        for (ci, n), tx in trunk_x.items():
            if n == net and xa <= tx <= xb:
                cv.via3(tx, y)
    pins = {(ci, p.net): [] for ci, col in enumerate(cols) for p in col.pins}
    for ci, col in enumerate(cols):
        for p in col.pins:
            pins[(ci, p.net)].append(p)
    pins[(2, "X1")] = [Pin("X1", y_x1, "bus")]
    for (ci, net), ys in spans.items():
        tx = trunk_x[(ci, net)]
        cv.note(f"{net}: met3 trunk of column {ci + 1}, via2 onto its buses "
                f"(via1 and via2 onto a ring)")
        cv.rect("m3", tx - TRUNK_HW, min(ys) - 300, tx + TRUNK_HW, max(ys) + 300)
        for p in pins[(ci, net)]:
            if p.kind == "ring":
                cv.via1(tx, p.y)
            cv.via2(tx, p.y)

    # --- ports on their met3 trunks
    for i, net in enumerate(PORTS, start=1):
        ci = 0 if (0, net) in trunk_x else 1
        tx = trunk_x[(ci, net)]
        ys = spans[(ci, net)]
        ym = (min(ys) + max(ys)) // 2
        ym -= ym % 10
        cv.labels.append((net, "m3", tx - TRUNK_HW, ym - 200, tx + TRUNK_HW, ym + 200, i))
    cv.bbox = _bbox(cv)
    return cv


def _trunk_rank(net):
    order = ["VSS", "VDD", "IBIAS", "TAIL", "INN", "INP", "N1", "X1", "OUT"]
    return order.index(net) if net in order else len(order)


def _bbox(cv):
    shapes = [r for r in cv.rects if r[0] != "#"]
    return (min(r[1] for r in shapes), min(r[2] for r in shapes),
            max(r[3] for r in shapes), max(r[4] for r in shapes))


def _runs(names):
    """M1 M1 M2 M2 M2 M2 -> 'M1x2 M2x4'."""
    out = []
    for n in names:
        if out and out[-1][0] == n:
            out[-1][1] += 1
        else:
            out.append([n, 1])
    return " ".join(f"{n}x{k}" if k > 1 else n for n, k in out)


# ---------------------------------------------------------------------------------------------
# Script and Magic
# ---------------------------------------------------------------------------------------------
def _shown(path: Path) -> str:
    """The design's path as the script's header names it: relative to the working folder when
    it lies under it, else its file name (never an absolute path into a clone)."""
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return path.name


def render_script(design_path: Path, out_dir: Path) -> Path:
    d = design_mod.load(design_path)
    try:
        cv = plan(d)
    except InputError as e:
        raise InputError(f"{design_path}: {e}") from None
    x0, y0, x1, y1 = cv.bbox
    text = env().get_template(f"layout/{CELL}.tcl.j2").render(
        cell=CELL, design=_shown(design_path), insts=cv.insts,
        rects=[r if r[0] == "#" else (r[0], um(r[1]), um(r[2]), um(r[3]), um(r[4]))
               for r in cv.rects],
        labels=[(t, layer, um(a), um(b), um(c), um(e), i) for (t, layer, a, b, c, e, i) in cv.labels],
        size=f"{um(x1 - x0)} x {um(y1 - y0)} um")
    out = out_dir / f"{CELL}.tcl"
    write_atomic(out, text)
    return out


def _magic():
    magic = shutil.which("magic")
    if magic is None:
        raise InputError("magic is not on PATH: the layout step needs Magic")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: the layout step needs the sky130A kit")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise InputError(f"{rc}: no such file: the layout step needs the sky130A kit's magicrc")
    return magic, rc


def build(design_path: Path, out_dir: Path, run_magic: bool = True) -> list[Path]:
    """Writes OUT/opamp_2stage.tcl and, with run_magic, OUT/opamp_2stage.mag and .gds."""
    design_path, out_dir = Path(design_path), Path(out_dir)
    if run_magic:
        magic, rc = _magic()
    out_dir.mkdir(parents=True, exist_ok=True)
    script = render_script(design_path, out_dir)
    if not run_magic:
        return [script]
    mag, gds = out_dir / f"{CELL}.mag", out_dir / f"{CELL}.gds"
    # Magic loads a .mag it finds before drawing a cell of that name: start from none.
    for old in out_dir.glob("*.mag"):
        old.unlink()
    gds.unlink(missing_ok=True)
    run = out_dir / "run"
    run.mkdir(exist_ok=True)
    log = run / "magic.log"
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), f"../{script.name}"]
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=run, stdout=fh, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=900)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"magic timed out after 900 s; log: {log}") from None
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.startswith("RIOSIZE-ERROR") or "couldn't be read" in ln
           or ln.startswith("Error") or "I/O error" in ln]
    if p.returncode != 0 or bad or "RIOSIZE-DONE" not in text:
        why = bad[0] if bad else f"exit status {p.returncode}"
        raise RuntimeError(f"magic failed ({why}); log: {log}")
    for f in (mag, gds):
        if not f.is_file() or f.stat().st_size == 0:
            raise RuntimeError(f"magic wrote no {f.name}; log: {log}")
    return [script, mag, gds]
