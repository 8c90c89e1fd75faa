import argparse
import concurrent.futures as cf
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from riosize import corners, ngspice  # noqa: E402

MODEL = {"n": "msky130_fd_pr__nfet_01v8"}
RES = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"


def finger(netlist: str, gate: str, drain: str, source: str) -> str:
    """The instance name of one nfet finger with these gate, drain and source nets (either way)."""
    for line in netlist.splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "xX" and f[5] == "sky130_fd_pr__nfet_01v8" and f[2].lower() == gate \
                and {f[1].lower(), f[3].lower()} == {drain, source}:
            return f[0].lower()
    raise SystemExit(f"no nfet with gate {gate}, drain {drain} and source {source}")


def run(cell: Path, corner: str, m2: str, m5: str, folder: Path) -> dict:
    head, _ = corners.header(corner, models=("fet", "resistors", "capacitors"))
    deck = folder / corner / "op.sp"
    deck.parent.mkdir(parents=True)
    q = {"x1": "v(xdut.x1)", "tail": "v(xdut.tail)",
         "vdsat2": f"@m.xdut.{m2}.{MODEL['n']}[vdsat]", "vdsat5": f"@m.xdut.{m5}.{MODEL['n']}[vdsat]"}
    lets = "\n".join(f"let {k} = {v}\nprint {k}" for k, v in q.items())
    deck.write_text(f"""* margins: op point of the unity-gain buffer at {corner}, VDD 1.5 V
{head}.include {corners.pdk_root() / RES}
.temp {corners.corner(corner)['temp']}
.include {cell}
VDD vdd 0 1.5
VSS vss 0 0
IREF vdd ibias 10u
VCM inp 0 0.75
XDUT vdd vss inp out out ibias opamp_2stage
CL out 0 5p
.control
op
{lets}
.endc
.end
""")
    return ngspice.run(deck, tuple(q), folder=deck.parent)


def main() -> int:
    p = argparse.ArgumentParser(description="Prints the pair's and the tail's saturation margins at "
                                "every locked corner as a Markdown table, from the op point of the "
                                "unity-gain buffer at VCM = VDD/2 and 1.5 V. One finger of M2 (gate "
                                "INP, drain X1) and one of M5 (gate IBIAS, drain TAIL) are found by "
                                "their nets.")
    p.add_argument("netlist", help="a netlist of opamp_2stage, the schematic or the extracted "
                   "netlist of `signoff extract`")
    cell = Path(p.parse_args().netlist).resolve()
    text = cell.read_text()
    m2, m5 = finger(text, "inp", "x1", "tail"), finger(text, "ibias", "tail", "vss")
    names = list(corners.table())
    with tempfile.TemporaryDirectory() as tmp, cf.ThreadPoolExecutor(4) as pool:
        figs = dict(zip(names, pool.map(lambda c: run(cell, c, m2, m5, Path(tmp)), names)))
    print(f"| corner | X1 V | VTAIL V | pair margin mV (X1 - VTAIL - VDSsat2) | tail margin mV (VTAIL - VDSsat5) |")
    print("|---|---|---|---|---|")
    for c in names:
        f = figs[c]
        print(f"| {c} | {f['x1']:.3f} | {f['tail']:.3f} | {1e3 * (f['x1'] - f['tail'] - f['vdsat2']):.1f} | "
              f"{1e3 * (f['tail'] - f['vdsat5']):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
