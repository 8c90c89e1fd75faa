from __future__ import annotations

from dataclasses import dataclass, field

from .plan import (BUS_HW, CELL, GATE_PAD_HALF_H, NWELL_OVER, STRAP_HW, TAP_W,
                   TRUNK_HW, Floorplan)


def um(nanometres: int) -> str:
    text = f"{nanometres / 1000:.3f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def runs(names):
    """Device names in runs, as the script's comments give them: M1x2 M2x4."""
    out = []
    for n in names:
        if out and out[-1][0] == n:
            out[-1][1] += 1
        else:
            out.append([n, 1])
    return " ".join(f"{n}x{k}" if k > 1 else n for n, k in out)


@dataclass
class Canvas:
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1) or ("#", comment)
    insts: list = field(default_factory=list)     # dicts for the template
    labels: list = field(default_factory=list)    # (text, layer, x0, y0, x1, y1, port index)

    def note(self, text):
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

    def bbox(self):
        shapes = [r for r in self.rects if r[0] != "#"]
        return (min(r[1] for r in shapes), min(r[2] for r in shapes),
                max(r[3] for r in shapes), max(r[4] for r in shapes))


# ROWS AND RINGS
def draw_row(cv, row, bus_x0, bus_x1, ring_x0, ring_x1):
    cv.note(f"row of {', '.join(s.name for s in row.segs)}: sources and drains down to "
            f"buses {' '.join(row.sd_nets)}; gates up to buses {' '.join(row.g_nets)}")
    for s in row.segs:
        cv.insts.append(dict(
            name=s.name, gen=f"sky130_fd_pr__{s.kind}_01v8", x=um(s.x), y=um(s.origin_y),
            params=f"w {um(s.w)} l {um(s.l)} nf {s.nf} m 1 guard 0 topc 1 botc 0",
            devs=runs(s.devs)))
        if s.tie:
            draw_dummy(cv, s, ring_x0, ring_x1)
            continue

        # sources and drains down to their buses
        for j, net in enumerate(s.regions):
            x = s.region_x(j)
            y = row.sd_bus_y(net)
            cv.rect("m1", x - 130, y - 160, x + 130, s.ydb + 100)
            cv.via1(x, y, m2=False)

        # gate bar over each run of one net, stub up to its bus
        k = 0
        while k < s.nf:
            last = k
            while last + 1 < s.nf and s.gates[last + 1] == s.gates[k]:
                last += 1
            gy = s.gate_y
            cv.rect("m1", s.finger_x(k) - s.gate_pad_hw, gy - GATE_PAD_HALF_H,
                    s.finger_x(last) + s.gate_pad_hw, gy + GATE_PAD_HALF_H)
            x = s.finger_x(k)
            y = row.g_bus_y(s.gates[k])
            cv.rect("m1", x - 130, gy, x + 130, y)
            cv.via1(x, y, m2=False)
            k = last + 1

    for net in row.sd_nets:
        y = row.sd_bus_y(net)
        cv.rect("m2", bus_x0, y - BUS_HW, bus_x1, y + BUS_HW)
    for net in row.g_nets:
        y = row.g_bus_y(net)
        cv.rect("m2", bus_x0, y - BUS_HW, bus_x1, y + BUS_HW)


def draw_dummy(cv, s, ring_x0, ring_x1):
    """Gate, source and drain joined on met1, and on to the ring's met1 (VSS)."""
    gy = s.gate_y
    left, right = s.region_x(0), s.region_x(s.nf)
    for x in (left, right):
        cv.rect("m1", x - 115, s.ydb + s.w - 100, x + 115, gy)
    cv.rect("m1", left - 115, gy - GATE_PAD_HALF_H, right + 115, gy + GATE_PAD_HALF_H)

    yc = s.y_centre
    if s.tie == "left":
        cv.rect("m1", ring_x0, yc - 150, left + 115, yc + 150)
    else:
        cv.rect("m1", right - 115, yc - 150, ring_x1, yc + 150)


def draw_ring(cv, block):
    x0, y0, x1, y1, t = block.ix0, block.iy0, block.ix1, block.iy1, TAP_W
    cv.note(f"{block.name}: {'p+ (ptap)' if block.kind == 'p' else 'n-tap'} ring on "
            f"{block.net}" + (", n-well" if block.kind == "n" else ""))
    tap, cont = ("psd", "psc") if block.kind == "p" else ("nsd", "nsc")
    sides = [(x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0 - t, x1 + t, y0),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for side in sides:
        cv.rect(tap, *side)
    for side in sides:
        cv.rect("li", *side)
        cv.rect("m1", *side)

    # contacts along each side's centre line, clear of the corners
    h = t // 2
    for (xa, ya, xb, yb) in [(x0 + 100, y1 + h, x1 - 100, y1 + h),
                             (x0 + 100, y0 - h, x1 - 100, y0 - h)]:
        cv.rect(cont, xa, ya - 85, xb, yb + 85)
        cv.rect("mcon", xa + 100, ya - 85, xb - 100, yb + 85)
    for (xa, ya, xb, yb) in [(x0 - h, y0 + 100, x0 - h, y1 - 100),
                             (x1 + h, y0 + 100, x1 + h, y1 - 100)]:
        cv.rect(cont, xa - 85, ya, xb + 85, yb)
        cv.rect("mcon", xa - 85, ya + 100, xb + 85, yb - 100)

    for yc in block.strips_y:
        cv.note(f"{block.name}: tap strip across the block, joined to the ring")
        cv.rect(tap, x0, yc - h, x1, yc + h)
        cv.rect("li", x0, yc - h, x1, yc + h)
        cv.rect("m1", x0, yc - h, x1, yc + h)
        cv.rect(cont, x0 + 100, yc - 85, x1 - 100, yc + 85)
        cv.rect("mcon", x0 + 200, yc - 85, x1 - 200, yc + 85)
    if block.kind == "n":
        o = t + NWELL_OVER
        cv.rect("nwell", x0 - o, y0 - o, x1 + o, y1 + o)


def draw_block(cv, block):
    bus_x0, bus_x1 = block.bus_x
    for row in block.rows:
        draw_row(cv, row, bus_x0, bus_x1, block.ix0, block.ix1)
    draw_ring(cv, block)


# RZ AND CC
def draw_rz(cv, rz):
    cv.insts.append(dict(
        name=f"{CELL}_RZ", gen="sky130_fd_pr__res_high_po_0p35", x=um(rz.x), y=um(rz.y),
        params=f"w 0.35 l {um(rz.l)} nx {len(rz.segments_x)} m 1 guard 1", devs="RZ"))
    if rz.series:
        draw_rz_series(cv, rz)
        return
    xs = rz.segments_x
    cv.note("Rz: segments joined at each end on met1; X1 end (top) on met2 to its trunk, "
            "NZ end (bottom) up to met5")
    for y in (rz.y_x1, rz.y_nz):
        cv.rect("m1", min(xs[0] - 125, rz.x - 200), y - 600, max(xs[-1] + 125, rz.x + 200),
                y + 600)
        for x in xs:
            cv.via1(x, y)

    # X1 end left to its trunk
    cv.rect("m2", rz.trunk_x - TRUNK_HW, rz.y_x1 - BUS_HW, xs[-1] + 160, rz.y_x1 + BUS_HW)

    # NZ end up to met5
    cv.rect("m2", xs[0] - 160, rz.y_nz - BUS_HW, xs[-1] + 160, rz.y_nz + BUS_HW)
    cv.via2(rz.x, rz.y_nz)
    cv.rect("m3", rz.x - 300, rz.y_nz - 300, rz.x + 300, rz.y_nz + 300)
    cv.via3(rz.x, rz.y_nz)
    cv.via4(rz.x, rz.y_nz)


def draw_rz_series(cv, rz):
    xs = rz.segments_x
    cv.note("Rz: segments in series, their ends joined in turn by met1 jumpers; X1 at the first "
            "segment's top on met2 to its trunk, NZ at the last segment's bottom up to met5")
    for first, second, y in rz.jumpers:
        cv.rect("m1", xs[first] - 125, y - 600, xs[second] + 125, y + 600)

    # X1 end left to its trunk
    x, y = xs[0], rz.y_x1
    cv.rect("m1", x - 200, y - 600, x + 200, y + 600)
    cv.via1(x, y)
    cv.rect("m2", rz.trunk_x - TRUNK_HW, y - BUS_HW, x + 160, y + BUS_HW)

    # NZ end up to met5
    x, y = rz.x_nz, rz.y_nz
    cv.rect("m1", x - 200, y - 600, x + 200, y + 600)
    cv.via1(x, y)
    cv.via2(x, y)
    cv.rect("m3", x - 300, y - 300, x + 300, y + 300)
    cv.via3(x, y)
    cv.via4(x, y)


def draw_cc(cv, cc, rz):
    cv.insts.append(dict(
        name=f"{CELL}_CC", gen="sky130_fd_pr__cap_mim_m3_2", x=um(cc.x), y=um(cc.y),
        params=f"w {um(cc.w)} l {um(cc.l)} nx 1 ny {cc.units} tconnect 1 bconnect 1",
        devs="CC"))
    cv.note("NZ: met5 from Rz's bottom end onto Cc's top plate")
    cv.rect("m5", rz.x_nz - 800, rz.y_nz - 800, cc.centre, rz.y_nz + 800)


# STRAPS, TRUNKS AND PORTS
def draw_straps(cv, straps, trunks):
    for s in straps:
        cv.note(f"{s.net}: met4 strap" + (" to Cc's bottom plate" if s.net == "OUT" else
                                            " between the columns' trunks"))
        cv.rect("m4", s.x0 - STRAP_HW, s.y - STRAP_HW, s.x1 + STRAP_HW, s.y + STRAP_HW)
        for t in trunks.values():
            if t.net == s.net and s.x0 <= t.x <= s.x1:
                cv.via3(t.x, s.y)


def draw_trunks(cv, trunks):
    for t in trunks.values():
        cv.note(f"{t.net}: met3 trunk of column {t.column + 1}, via2 onto its buses "
                f"(via1 and via2 onto a ring)")
        cv.rect("m3", t.x - TRUNK_HW, min(t.ys) - 300, t.x + TRUNK_HW, max(t.ys) + 300)
        for p in t.pins:
            if p.kind == "ring":
                cv.via1(t.x, p.y)
            cv.via2(t.x, p.y)


def draw_ports(cv, ports):
    for i, (net, x, y) in enumerate(ports, start=1):
        cv.labels.append((net, "m3", x - TRUNK_HW, y - 200, x + TRUNK_HW, y + 200, i))


def draw(floorplan: Floorplan) -> Canvas:
    cv = Canvas()
    for column in floorplan.columns:
        for block in column.blocks:
            draw_block(cv, block)
    draw_rz(cv, floorplan.rz)
    draw_cc(cv, floorplan.cc, floorplan.rz)
    draw_straps(cv, floorplan.straps, floorplan.trunks)
    draw_trunks(cv, floorplan.trunks)
    draw_ports(cv, floorplan.ports)
    return cv
