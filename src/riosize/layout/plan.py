from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import InputError

CELL = "opamp_2stage"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

# SIZES IN NM
# The generator figures come from sky130A.tcl (mos_device, mos_draw, cap_device, res_draw),
# compared with the shapes it wrote for a few sizes of each device.
CONTACT_REGION = 290      # finger pitch minus l: one diffusion contact and its gate spacing
DIFF_END = 145            # diffusion beyond the centre of an end contact
GATE_TO_PCONT = {"nfet": 275, "pfet": 320}    # gate edge to poly contact centre
GATE_PAD_HALF_H = 115     # met1 over a poly contact, 0.23 um tall
MIN_L_DRAWN = 260         # mos_draw staggers the gate contacts below it (min_allc)

# With topc 1 and botc 0 the cell's origin sits above the diffusion centre by half of
# (gate_to_polycont + 0.035). The pfet's 0.1775 um is drawn as 0.18 um.
DIFF_CENTRE_BELOW_ORIGIN = {"nfet": 155, "pfet": 180}

# wiring
BUS_HW = 190              # met2 bus 0.38 um, holds via1 and via2 with their enclosures
BUS_PITCH = 600
SD_GAP = 450              # diffusion bottom to the nearest source/drain bus centre
GATE_GAP = 510            # gate bar top to the nearest gate bus centre
SEG_GAP = 350             # diffusion to diffusion between generated devices in a row
ROW_GAP = 500             # between the shapes of two rows
STRIP_GAP = 1300          # between two rows with a 0.34 um tap strip in the middle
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
COL_GAP = 2000
ROW_MAX_W = 16000         # rows split above this width, or above the pair rows' if wider

# Rz, res_high_po_0p35 with guard 1
RZ_PITCH = 830            # 0.35 um body and 0.48 um spacing between parallel segments
RZ_HALF_EXTRA = 535       # cell half-width beyond the outer segments' centres
RZ_END_CENTRE = 1000      # end contact centre beyond l/2 (met1 pad l/2-0.055 .. l/2+2.05)
RZ_MIN_L = 550            # Magic's DRC flags P+poly.1a at the generator's 0.5 um lmin

# Cc, cap_mim_m3_2
CC_X_OFFSET = 1345        # capm2 centre left of the cell origin
CC_PLATE_OVER = 400       # met4 plate around capm2
CC_STACK_SPACE = 1200     # between units stacked with ny, plus the plate's own 0.8 um

NETS = {  # device: (drain, gate, source); the body is the source for every device here
    "M1": ("N1", "INN", "TAIL"), "M2": ("X1", "INP", "TAIL"),
    "M3": ("N1", "N1", "VDD"), "M4": ("X1", "N1", "VDD"),
    "M5": ("TAIL", "IBIAS", "VSS"), "M6": ("OUT", "X1", "VDD"),
    "M7": ("OUT", "IBIAS", "VSS"), "M8": ("IBIAS", "IBIAS", "VSS"),
}
TRUNK_ORDER = ["VSS", "VDD", "IBIAS", "TAIL", "INN", "INP", "N1", "X1", "OUT"]


def nm(microns: float) -> int:
    return int(round(microns * 1000))


@dataclass
class Pin:
    """Where a trunk lands."""
    net: str
    y: int
    kind: str             # "bus" (met2) or "ring" (the ring's met1 side)


# TRANSISTORS
@dataclass
class Segment:
    """One call of the kit's MOS generator. Every finger has its own gate net and every
    source/drain region its own net; tie marks a dummy tied to the ring on that side."""
    name: str
    kind: str
    w: int
    l: int
    devs: list
    gates: list
    regions: list
    tie: str | None = None
    x: int = 0            # cell origin, the centre of the fingers
    ydb: int = 0          # diffusion bottom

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

    @property
    def ydb(self):
        return self.y0 + BUS_HW + SD_GAP + (len(self.sd_nets) - 1) * BUS_PITCH

    def sd_bus_y(self, net):
        return self.ydb - SD_GAP - self.sd_nets.index(net) * BUS_PITCH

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

    def pins(self):
        return ([Pin(net, self.sd_bus_y(net), "bus") for net in self.sd_nets]
                + [Pin(net, self.g_bus_y(net), "bus") for net in self.g_nets])


@dataclass
class Block:
    """Rows, bottom to top, inside a guard ring: kind "p" is a ptap ring on VSS around NMOS,
    kind "n" an n-tap ring on VDD in an n-well around PMOS."""
    name: str
    kind: str
    rows: list
    strips: set = field(default_factory=set)      # rows with a tap strip below them
    strips_y: list = field(default_factory=list)
    ix0: int = 0
    iy0: int = 0
    ix1: int = 0
    iy1: int = 0

    @property
    def net(self):
        return "VSS" if self.kind == "p" else "VDD"

    @property
    def nets(self):
        found = {self.net}
        for r in self.rows:
            found |= set(r.sd_nets) | set(r.g_nets)
        return found

    @property
    def content_w(self):
        return max(r.width for r in self.rows)

    @property
    def outer_over(self):
        """How far the block's shapes reach beyond the ring's inner edge."""
        return TAP_W + (NWELL_OVER if self.kind == "n" else 0)

    @property
    def bus_x(self):
        return self.ix0 + 300, self.ix1 - 300

    def stack(self, iy0):
        """Row bottoms and tap-strip centres above the ring's inner bottom edge, and the inner
        top edge."""
        y, rows_y, strips_y = iy0 + RING_MY, [], []
        for i, r in enumerate(self.rows):
            if i in self.strips:
                strips_y.append(y - ROW_GAP + STRIP_GAP // 2)
                y += STRIP_GAP - ROW_GAP
            rows_y.append(y)
            y += r.height + ROW_GAP
        return rows_y, strips_y, y - ROW_GAP + RING_MY

    def plan_strips(self):
        # Magic's LU.2 and LU.3 ask for under 15 um from diffusion to tap: a strip joined to
        # the ring goes below every row whose diffusion lies beyond LATCHUP_REACH of a tap.
        self.strips = set()
        while True:
            rows_y, strips_y, top = self.stack(0)
            taps = sorted([0, top, *strips_y])
            for i, (r, y0) in enumerate(zip(self.rows, rows_y)):
                low = y0 + (r.ydb - r.y0)
                high = low + max(s.w for s in r.segs)
                below = max(t for t in taps if t <= low)
                above = min(t for t in taps if t >= high)
                if high - below > LATCHUP_REACH and above - low > LATCHUP_REACH:
                    break
            else:
                return
            if i == 0 or i in self.strips:      # a row taller than the reach: no strip helps
                return
            self.strips.add(i)

    def place(self, ix0, ix1, iy0):
        self.ix0, self.ix1, self.iy0 = ix0, ix1, iy0
        rows_y, self.strips_y, self.iy1 = self.stack(iy0)
        xc = (ix0 + ix1) // 2
        for r, y in zip(self.rows, rows_y):
            r.place(xc, y)

    def pins(self):
        found = [p for r in self.rows for p in r.pins()]
        return found + [Pin(self.net, self.iy0 - TAP_W // 2, "ring")]     # the bottom side


@dataclass
class Column:
    """Blocks stacked bottom to top on one vertical axis xc, with one met3 trunk for each net.
    The nets found in most blocks take the tracks nearest the axis, so that a ring need only be
    as wide as its rows and the trunks that land in it."""
    blocks: list
    xc: int = 0
    half: int = 0                # half of the widest block, n-well included
    trunks: dict = field(default_factory=dict)   # net: x

    @property
    def x1(self):
        return self.xc + self.half

    @property
    def top(self):
        return self.blocks[-1].iy1 + self.blocks[-1].outer_over

    def plan_x(self, x0):
        nets = set().union(*(b.nets for b in self.blocks))
        share = {n: sum(n in b.nets for b in self.blocks) for n in nets}
        ranked = sorted(nets, key=lambda n: (-share[n], _trunk_rank(n), n))
        offsets = {n: ((i + 1) // 2) * (1 if i % 2 else -1) * TRUNK_PITCH
                   for i, n in enumerate(ranked)}
        halves = []
        for b in self.blocks:
            need = max(abs(offsets[n]) for n in b.nets) + TRUNK_HW + 600
            h = max(b.content_w // 2 + RING_MX, need)
            halves.append(h + (-h) % 10)
        self.half = max(h + b.outer_over for h, b in zip(halves, self.blocks))
        self.xc = x0 + self.half
        self.xc += (-self.xc) % 10
        self.trunks = {n: self.xc + o for n, o in offsets.items()}
        return halves

    def place(self, x0):
        for b in self.blocks:
            b.plan_strips()
        halves = self.plan_x(x0)
        y = self.blocks[0].outer_over
        for b, h in zip(self.blocks, halves):
            if b is not self.blocks[0]:
                y += b.outer_over
            b.place(self.xc - h, self.xc + h, y)
            y = b.iy1 + b.outer_over + BLOCK_GAP

    def pins(self):
        return [p for b in self.blocks for p in b.pins()]


def _trunk_rank(net):
    return TRUNK_ORDER.index(net) if net in TRUNK_ORDER else len(TRUNK_ORDER)


# ROWS OF EACH COLUMN
def _mos_size(d, name):
    dev = d[name]
    w, l = nm(dev["w"]), nm(dev["l"])

    # The generator centres each finger, so only a 0.01 um grid is drawn exactly.
    for key, v in (("w", w), ("l", l)):
        if v % 10:
            raise InputError(f"key {name}.{key}: {dev[key]} um is not on the 0.01 um grid that the "
                             f"kit's generator draws exactly (it centres each finger)")
    if l < MIN_L_DRAWN:
        raise InputError(f"key {name}.l: {dev['l']} um is below the {MIN_L_DRAWN / 1000} um that "
                         f"this layout draws (the generator staggers gate contacts below it)")
    return w, l


def _segments(units, d, kind, prefix):
    """Generated devices for units [(device, fingers)] in order. Neighbouring units share a
    source region when their source nets, sizes and kind agree; a unit that ends on a drain
    (odd fingers) or changes size starts a new device."""
    segs = []
    current = None
    for dev, n in units:
        w, l = _mos_size(d, dev)
        drain, gate, source = NETS[dev]
        if current is None or current.w != w or current.l != l or current.regions[-1] != source:
            current = Segment(f"{prefix}_{len(segs)}", kind, w, l, [], [], [source])
            segs.append(current)
        for _ in range(n):
            current.devs.append(dev)
            current.gates.append(gate)
            current.regions.append(drain if current.regions[-1] == source else source)
    return segs


def _dx(d, dev):
    return _mos_size(d, dev)[1] + CONTACT_REGION


def _split(d, dev, fingers, maxw):
    """Balanced finger counts for rows of one device at most maxw wide, even before the last."""
    cap = max(2, (maxw - 2 * DIFF_END) // _dx(d, dev))
    cap -= cap % 2
    nrows = math.ceil(fingers / cap)
    counts, left = [], fingers
    for r in range(nrows):
        c = math.ceil(left / (nrows - r))
        if c % 2 and c < left:
            c += 1
        c = min(c, cap, left)
        counts.append(c)
        left -= c
    return counts


def _abba(a, na, b, nb):
    """Units of two fingers, interdigitated ABBA when the counts allow, leftovers last."""
    ua, ub = na // 2, nb // 2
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
    """The input pair in two common-centroid rows, ABBA over its complement, in units of two
    fingers sharing a drain, each row between two dummies on VSS."""
    fingers = d["M1"]["fingers"]          # a multiple of 4, checked by design.load
    w, l = _mos_size(d, "M1")
    rows = []
    for r in range(2):
        units = []
        for i in range(fingers // 2):
            first = (i % 4 in (0, 3)) != (r == 1)
            units.append(("M1" if first else "M2", 2))
        segs = _segments(units, d, "nfet", f"{CELL}_pair{r}")
        left = Segment(f"{CELL}_pair{r}_dummyL", "nfet", w, l, ["dummy"], ["VSS"],
                       ["VSS", "VSS"], tie="left")
        right = Segment(f"{CELL}_pair{r}_dummyR", "nfet", w, l, ["dummy"], ["VSS"],
                        ["VSS", "VSS"], tie="right")
        rows.append(Row([left, *segs, right]))
    return rows


def device_rows(d, devs, kind, prefix, maxw):
    """Rows of devices side by side (M5 and M8, for one), each at most maxw wide."""
    rows, current, current_w = [], [], 0
    for dev in devs:
        for c in _split(d, dev, d[dev]["fingers"], maxw):
            width = c * _dx(d, dev) + 2 * DIFF_END + SEG_GAP
            if current and current_w + width > maxw:
                rows.append(current)
                current, current_w = [], 0
            current.append((dev, c))
            current_w += width
    if current:
        rows.append(current)
    return [Row(_segments(units, d, kind, f"{prefix}_r{i}")) for i, units in enumerate(rows)]


def mirror_rows(d):
    units = _abba("M3", d["M3"]["fingers"], "M4", d["M4"]["fingers"])
    return [Row(_segments(units, d, "pfet", f"{CELL}_mirror"))]


def stage_columns(d):
    pairs = pair_rows(d)
    maxw = max(ROW_MAX_W, max(r.width for r in pairs))
    first_nmos = Block("first_nmos", "p",
                       [*device_rows(d, ["M5", "M8"], "nfet", f"{CELL}_tail", maxw), *pairs])
    first_pmos = Block("first_pmos", "n", mirror_rows(d))
    second_nmos = Block("second_nmos", "p", device_rows(d, ["M7"], "nfet", f"{CELL}_M7", maxw))
    second_pmos = Block("second_pmos", "n", device_rows(d, ["M6"], "pfet", f"{CELL}_M6", maxw))
    return [Column([first_nmos, first_pmos]), Column([second_nmos, second_pmos])]


# RINGS AND TAP STRIPS
def place_columns(columns):
    x = 0
    for column in columns:
        column.place(x)
        x = column.x1 + COL_GAP


# RZ AND CC
@dataclass
class Resistor:
    x: int
    y: int
    l: int
    half: int
    segments_x: list
    y_x1: int             # centre of the X1 end (top)
    y_nz: int             # centre of the NZ end (bottom), also of its met4 and met5 pads
    trunk_x: int          # the X1 trunk of column 3, left of Rz
    series: bool = False
    jumpers: list = field(default_factory=list)   # (segment, next segment, y of the joined ends)

    @property
    def x_nz(self):
        """Where NZ climbs to met5: the middle of the row, or the last segment in series."""
        return self.segments_x[-1] if self.series else self.x


@dataclass
class Capacitor:
    x: int
    y: int
    w: int
    l: int
    units: int
    plate_x0: int

    @property
    def centre(self):
        return self.x - CC_X_OFFSET


def _core_height(d):
    units, cl = d["CC"]["units"], nm(d["CC"]["l"])
    return units * (cl + 2 * CC_PLATE_OVER) + (units - 1) * CC_STACK_SPACE


def out_strap_y(d, columns):
    # The OUT strap runs 1 um above the bottom of Cc's plate, which is centred on the taller
    # column, or starts at the bottom when Cc is the tallest.
    height = max(column.top for column in columns)
    y = max(0, (height - _core_height(d)) // 2) + 1000
    return y - y % 10


def place_rz(d, trunk_x, y_out):
    l, count = nm(d["RZ"]["l"]), d["RZ"]["segments"]
    if l < RZ_MIN_L:
        raise InputError(f"key RZ.l: {d['RZ']['l']} um is below the {RZ_MIN_L / 1000} um that "
                         f"this layout draws (Magic's DRC, P+poly.1a, flags the kit generator's "
                         f"0.5 um body)")
    half = (count - 1) * RZ_PITCH // 2 + 415 + RZ_HALF_EXTRA
    x = trunk_x + TRUNK_HW + 800 + half
    x -= x % 10
    y_nz = y_out + STRAP_HW + 500 + 800
    y = y_nz + l // 2 + RZ_END_CENTRE
    y -= y % 10
    rz = Resistor(x=x, y=y, l=l, half=half,
                  segments_x=[x + (2 * i - (count - 1)) * RZ_PITCH // 2 for i in range(count)],
                  y_x1=y + l // 2 + RZ_END_CENTRE, y_nz=y - l // 2 - RZ_END_CENTRE,
                  trunk_x=trunk_x)

    # series jumpers: bottoms of 0 and 1, tops of 1 and 2, and so on down to NZ
    if d["RZ"]["connect"] == "series" and count > 1:
        rz.series = True
        rz.jumpers = [(i, i + 1, rz.y_x1 if i % 2 else rz.y_nz) for i in range(count - 1)]
    return rz


def place_cc(d, rz, y_out):
    w, l, units = nm(d["CC"]["w"]), nm(d["CC"]["l"]), d["CC"]["units"]
    plate_x0 = rz.x + max(rz.half, 800) + 1300
    x = plate_x0 + w // 2 + CC_PLATE_OVER + CC_X_OFFSET
    y = y_out - 1000 + _core_height(d) // 2
    x -= x % 10
    y -= y % 10
    return Capacitor(x=x, y=y, w=w, l=l, units=units,
                     plate_x0=x - CC_X_OFFSET - w // 2 - CC_PLATE_OVER)


# BUSES AND TRUNKS
@dataclass
class Trunk:
    column: int           # from 0
    net: str
    x: int
    pins: list
    ys: list              # its pins' and straps' y


def plan_trunks(columns, rz):
    """The met3 trunks in order of their first pin, column by column, then column 3's X1."""
    trunks = {}
    for ci, column in enumerate(columns):
        for p in column.pins():
            key = (ci, p.net)
            if key not in trunks:
                trunks[key] = Trunk(ci, p.net, column.trunks[p.net], [], [])
            trunks[key].pins.append(p)
            trunks[key].ys.append(p.y)
    trunks[(2, "X1")] = Trunk(2, "X1", rz.trunk_x, [Pin("X1", rz.y_x1, "bus")], [rz.y_x1])
    return trunks


# STRAPS
@dataclass
class Strap:
    net: str
    y: int
    x0: int
    x1: int


def plan_straps(trunks, y_out, cc):
    """OUT from column 2's trunk to Cc's bottom plate, then one met4 strap across the columns'
    trunks for each other net found in more than one column."""
    straps = [Strap("OUT", y_out, trunks[(1, "OUT")].x, cc.plate_x0 + 300)]
    trunks[(1, "OUT")].ys.append(y_out)

    def free(y, x0, x1):
        return all(abs(y - s.y) >= STRAP_PITCH or x1 + STRAP_HW + 300 <= s.x0
                   or x0 >= s.x1 + STRAP_HW + 300 for s in straps)

    for net in ["X1", "IBIAS", "VDD", "VSS"]:
        joined = [trunks[key] for key in sorted(k for k in trunks if k[1] == net)]
        if len(joined) < 2:
            continue
        xs = [t.x for t in joined]
        ys = sorted({y for t in joined for y in t.ys})
        low = max(min(t.ys) for t in joined)
        high = min(max(t.ys) for t in joined)
        candidates = [y for y in ys if low <= y <= high] + ys
        candidates += [c + k * STRAP_PITCH for k in range(1, 40) for c in ys]
        for y in candidates:
            if free(y, min(xs), max(xs)):
                break
        else:
            raise RuntimeError(f"no room for the met4 strap of {net}")
        straps.append(Strap(net, y, min(xs), max(xs)))
        for t in joined:
            t.ys.append(y)
    return straps


# PORTS
def plan_ports(trunks):
    """Each port's label at the middle of its met3 trunk, in column 1 when the net has one."""
    ports = []
    for net in PORTS:
        t = trunks[(0, net)] if (0, net) in trunks else trunks[(1, net)]
        y = (min(t.ys) + max(t.ys)) // 2
        ports.append((net, t.x, y - y % 10))
    return ports


@dataclass
class Floorplan:
    columns: list
    rz: Resistor
    cc: Capacitor
    trunks: dict          # (column, net): Trunk
    straps: list
    ports: list           # (net, x, y)


def plan(d) -> Floorplan:
    columns = stage_columns(d)
    place_columns(columns)
    y_out = out_strap_y(d, columns)
    rz = place_rz(d, columns[-1].x1 + COL_GAP, y_out)
    cc = place_cc(d, rz, y_out)
    trunks = plan_trunks(columns, rz)
    straps = plan_straps(trunks, y_out, cc)
    return Floorplan(columns, rz, cc, trunks, straps, plan_ports(trunks))
