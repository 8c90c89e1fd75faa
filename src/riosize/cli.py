from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .errors import InputError, NeedError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "buffer_2stage.limits.toml"

# Steps that are not built yet say so and exit 2
NOT_BUILT = {
    "views": "the views (riosize:views)",
}

# Input files each command reads, by argument name
INPUTS = {
    "hand": ("spec",),
    "cells": ("design",),
    "size": ("spec", "hand", "mismatch", "limits"),
    "sigma": ("log", "design", "limits"),
}


# OUTPUT CHECKS
def _same_file(a: Path, b: Path) -> bool:
    try:
        if os.path.samefile(a, b):
            return True
    except OSError:
        pass
    try:
        return a.resolve() == b.resolve()
    except (OSError, RuntimeError):
        return False


def _refuse_overwrite(out: Path, args) -> None:
    for key in INPUTS.get(args.cmd, ()):
        given = getattr(args, key, None)
        if given and _same_file(out, Path(given)):
            raise InputError(f"{out}: --out names the input file {given}, which would be overwritten")


# COMMANDS
def _hand(args) -> int:
    from . import hand, spec
    if args.doc_example:
        if args.spec or args.out:
            raise InputError("--doc-example takes no spec file and no --out")
        print(hand.doc_example()[1])
        return 0
    if not args.spec:
        raise InputError("give a spec file (spec/NAME.toml) or --doc-example")
    s = spec.load(args.spec)
    out = Path(args.out) if args.out else Path("build") / s["name"] / "hand.json"
    if not args.out:
        _refuse_overwrite(out, args)
    result = hand.flow(s)
    print(hand.report(result, s))
    hand.check(result)
    hand.write(result, out)
    print(f"hand: wrote {out}")
    return 0


def _cells(args) -> int:
    from .render import render_cell
    out = render_cell(Path(args.design), Path(args.out))
    print(f"cells: wrote {out}")
    return 0


def _benches(args) -> int:
    from .render import check_bench, check_cell_name, render_bench
    check_cell_name(args.cell)
    for bench in args.bench:
        check_bench(bench)
    for bench in args.bench:
        out = render_bench(bench, Path(args.out) / f"{bench}.sp", cell=args.cell)
        print(f"benches: wrote {out}")
    return 0


def _layout(args) -> int:
    from .layout.generate import build
    for path in build(Path(args.design), Path(args.out), run_magic=not args.script_only):
        print(f"layout: wrote {path}")
    return 0


def _lut(args) -> int:
    from . import lutbuild
    return lutbuild.main(args)


def _size(args) -> int:
    from . import size
    return size.main(args)


def _cycle(args) -> int:
    from . import cycle
    return cycle.main(args)


def _sigma(args) -> int:
    from . import sigma
    return sigma.main(args)


def _pz(args) -> int:
    from . import pz
    return pz.main(args)


def _sim(args) -> int:
    from . import sim
    return sim.main(args)


def _mc(args) -> int:
    from . import mc
    return mc.main(args)


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(
        prog="riosize", description="Sizes the two-stage Miller op-amp, renders its netlist and "
        "benches and draws its layout, one sub-command for each step.",
        epilog="Exit 0 on success, 1 on a design need that cannot be met or a failed run of "
        "ngspice or Magic (its run folder or log named), 2 on bad input or a step not built yet, "
        "130 on Ctrl-C.")
    sub = p.add_subparsers(dest="cmd", required=True)

    h = sub.add_parser("hand", help="work the five hand steps of the two-stage op-amp, print "
                       "each and write hand.json")
    h.add_argument("spec", nargs="?", help="spec/NAME.toml")
    h.add_argument("--out", help="JSON file to write (default build/NAME/hand.json)")
    h.add_argument("--doc-example", action="store_true",
                   help="recompute the reference's worked case (GBW 100 MHz, Cc 2 pF, CL 5 pF) "
                        "and write nothing")
    h.set_defaults(func=_hand)

    c = sub.add_parser("cells", help="render the cell netlist from a sized design file")
    c.add_argument("design", help="design/NAME.sized.toml")
    c.add_argument("--out", required=True, help="SPICE file to write")
    c.set_defaults(func=_cells)

    b = sub.add_parser("benches", help="render the bench decks")
    b.add_argument("bench", nargs="+", help="bench names (templates/benches/NAME.sp.j2)")
    b.add_argument("--cell", default="opamp_2stage",
                   help="subcircuit the benches instantiate, a SPICE name (default opamp_2stage)")
    b.add_argument("--out", required=True, help="folder for the decks")
    b.set_defaults(func=_benches)

    lay = sub.add_parser("layout", help="write the Magic script and run Magic for CELL.mag and "
                         "CELL.gds")
    lay.add_argument("design", help="design/NAME.sized.toml")
    lay.add_argument("--out", required=True, help="folder for CELL.tcl, CELL.mag and CELL.gds")
    lay.add_argument("--script-only", action="store_true", help="write the Tcl script only")
    lay.set_defaults(func=_layout)

    sz = sub.add_parser("size", help="size the cell from the hand flow and the tables at every "
                        "locked corner, and write design/NAME.sized.toml and the cell netlist",
                        description="Sizes the cell at every locked corner. For spec/REL.toml the "
                        "defaults are design/REL.sized.toml, design/REL.mismatch.toml and "
                        "signoff/REL.limits.toml. Without a mismatch file the sigmas are estimated "
                        "by Pelgrom's rule from the committed designs, and without a limits file the "
                        "lock's rows are taken with the gbw rows at the spec's target over 1.3.")
    sz.add_argument("spec", help="spec/NAME.toml")
    sz.add_argument("--vdd", type=float, default=None,
                    help="supply the needs are taken at, V (default the spec's first, the sagging one)")
    sz.add_argument("--hand", default=None, help="hand.json to size from (default: the hand flow "
                    "worked on the spec here)")
    sz.add_argument("--lut-root", default=".", help="folder holding build/lut (default .)")
    sz.add_argument("--out", default=None, help="design file (default design/REL.sized.toml)")
    sz.add_argument("--no-cells", action="store_true", help="do not render the cell netlist")
    sz.add_argument("--write-unmet", action="store_true", help="where no sizing meets every need, "
                    "write the nearest miss with its misses in its header, and still exit 1")
    sz.add_argument("--mismatch", default=None, help="mismatch sigmas by corner, from `riosize "
                    "sigma` (default design/REL.mismatch.toml where it exists)")
    sz.add_argument("--limits", default=None, help="limits file with the corners and limits "
                    "(default signoff/REL.limits.toml where it exists)")
    sz.set_defaults(func=_size)

    cy = sub.add_parser("cycle", help="size, measure the mismatch sigmas on the design and size "
                        "again, until the design repeats or for --rounds rounds",
                        description="Runs riosize size and the sigma measurement (signoff sim of the "
                        "loop bench, 30 samples at every corner) in turn for spec/REL.toml, through "
                        "signoff/REL.toml. It stops when a design repeats an earlier one or after "
                        "--rounds rounds, and a refusal after a design that met every need puts that "
                        "design and its sigmas back.")
    cy.add_argument("spec", help="spec/REL.toml")
    cy.add_argument("--vdd", type=float, default=None, help="supply the needs are taken at, V")
    cy.add_argument("--rounds", type=int, default=4, help="rounds at most (default 4)")
    cy.set_defaults(func=_cycle)

    sg = sub.add_parser("sigma", help="take the gain and PM sigmas by corner from the printout of "
                        "`signoff sim CONFIG loop --schematic` and write design/NAME.mismatch.toml")
    sg.add_argument("log", help="saved printout of signoff sim")
    sg.add_argument("--design", required=True, help="design file that was simulated")
    sg.add_argument("--out", required=True, help="mismatch file to write")
    sg.add_argument("--limits", default=str(LIMITS), help="locked limits file with the corners")
    sg.add_argument("--samples", type=int, default=None, help="samples a corner in the printout "
                    "(default the mc_yield row's)")
    sg.set_defaults(func=_sigma)

    pz = sub.add_parser("pz", help="run ngspice .pz on the second stage at each process corner over "
                        "a sweep of an ideal Rz, and hold the side of the compensation zero")
    pz.add_argument("spec", help="spec/NAME.toml")
    pz.add_argument("--design", default=None, help="design file (default design/NAME.sized.toml)")
    pz.add_argument("--out", default=None, help="folder for table.md, table.csv and the runs "
                    "(default build/NAME/pz)")
    pz.add_argument("--corners", default=None, help="comma list of names from the locked [[corner]] "
                    "table (default tt,ss,ff,sf,fs)")
    pz.add_argument("--limits", default=str(LIMITS), help="locked limits file with the corners")
    pz.set_defaults(func=_pz)

    sm = sub.add_parser("sim", help="run every bench over the corners and the spec's supplies, one "
                        "ngspice process per corner, and write table.csv, table.md and plots",
                        description="Runs the loop, dc, openloop, step, psrr, noise and swing "
                        "benches at each corner and at each of the spec's supplies (vdd_v), the "
                        "crossings too, as the lock's supply rows are held there. Each corner is "
                        "one ngspice process, in which each bench is a circuit loaded once and "
                        "taken through the supplies by alterparam and reset. Exit 0 when every "
                        "binding row is met, 1 when one is missed or a run fails (its corner, "
                        "supply and folder named, the earlier table kept), 2 on bad input.")
    sm.add_argument("spec", help="spec/NAME.toml")
    sm.add_argument("--corners", default=None, help="'all' for every [[corner]] of the lock, or a "
                    "comma list of its names (default tt,ss,ff,sf,fs)")
    sm.add_argument("--extracted", action="store_true", help="simulate the extracted netlist, the "
                    "newer of build/signoff/NAME/netlists/CELL.spice and build/extracted/CELL.spice, "
                    "in place of build/NAME/cells/CELL.spice")
    sm.add_argument("--jobs", type=int, help="ngspice processes at once (default the cores)")
    sm.add_argument("--out", default=None, help="folder of the tables, plots and run folders "
                    "(default build/NAME/sim)")
    sm.add_argument("--limits", default=str(LIMITS), help="locked limits file with the corners "
                    "and the specification's rows")
    sm.set_defaults(func=_sim)

    mc = sub.add_parser("mc", help="run the loop and dc benches under mismatch over the corners and "
                        "the spec's supplies, and write the yield and offset tables",
                        description="Runs the loop and dc fixtures under the kit's mismatch at each "
                        "corner and each of the spec's supplies (vdd_v). A deck holds up to 50 "
                        "copies of the buffer at one corner and supply, one ngspice process each, "
                        "with its seed fixed by --seed and the chunk's place. Writes the yield on "
                        "gain, GBW and PM with its one-sided 95 % Clopper-Pearson lower bound, the "
                        "offset's mean and sigma with the sigma's 95 % interval, and histograms of "
                        "the worst condition. Exit 0 when every deck ran, 1 when one fails (its "
                        "seed and folder named, the earlier tables kept), 2 on bad input.")
    mc.add_argument("spec", help="spec/NAME.toml")
    mc.add_argument("--runs", type=int, required=True, help="samples at each condition")
    mc.add_argument("--seed", type=int, required=True, help="seed of the run; each chunk's ngspice "
                    "seed is drawn from it and the chunk's place")
    mc.add_argument("--corners", default=None, help="'all' for every [[corner]] of the lock, or a "
                    "comma list of its names (default tt,ss,ff,sf,fs)")
    mc.add_argument("--vdd", default=None, help="comma list of the spec's supplies, V (default all "
                    "of vdd_v)")
    mc.add_argument("--extracted", action="store_true", help="simulate the extracted netlist, the "
                    "newer of build/signoff/NAME/netlists/CELL.spice and build/extracted/CELL.spice, "
                    "in place of build/NAME/cells/CELL.spice")
    mc.add_argument("--chunk", type=int, default=None, help="copies in one deck, 1 to 50 (default "
                    "50, and 5 with --extracted, as one extracted copy takes about 0.24 GB in ngspice)")
    mc.add_argument("--jobs", type=int, help="ngspice processes at once (default the cores)")
    mc.add_argument("--out", default=None, help="folder of the tables, histograms and run folders "
                    "(default build/NAME/mc)")
    mc.add_argument("--limits", default=str(LIMITS), help="locked limits file with the corners")
    mc.set_defaults(func=_mc)

    lu = sub.add_parser("lut", help="build the lookup tables, one ngspice run per device, corner "
                        "and temperature",
                        description="Builds OUT/DEVICE/CORNER_T.npz for each device, corner and "
                        "temperature in the format that riosize.lut reads. A table whose header "
                        "matches the request is not rebuilt, and a second run into a folder in "
                        "use is refused. Exit 0 when all are built or up to date, 1 when an "
                        "ngspice run fails (its run folder named), 2 on bad input, 130 on Ctrl-C "
                        "and 143 on SIGTERM, keeping only whole tables.")
    lu.add_argument("--devices", required=True, help="comma list, for example nfet_01v8,pfet_01v8")
    lu.add_argument("--corners", default="tt,ss,ff,sf,fs",
                    help="comma list of names from the locked [[corner]] table (default all five)")
    lu.add_argument("--temps", default="-40,27,125", help="comma list, deg C (default -40,27,125)")
    lu.add_argument("--widths", help="finger width per device, um, in the order of --devices "
                    "(default the layout's, nfet 4.0 and pfet 5.0)")
    lu.add_argument("--jobs", type=int, help="ngspice processes at once (default the cores)")
    lu.add_argument("--out", default="build/lut", help="folder of the tables (default build/lut)")
    lu.add_argument("--limits", default=str(LIMITS),
                    help="locked limits file whose [[corner]] table gives the corners")
    lu.set_defaults(func=_lut)

    for name, what in NOT_BUILT.items():
        s = sub.add_parser(name, help=f"not built yet: {what}")
        s.add_argument("rest", nargs="*")
        s.set_defaults(func=None, what=what)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    if args.func is None:
        print(f"riosize {args.cmd}: not built yet: {args.what}", file=sys.stderr)
        return 2

    try:
        if getattr(args, "out", None):
            _refuse_overwrite(Path(args.out), args)
        return args.func(args)
    except InputError as e:
        print(f"riosize {args.cmd}: error: {e}", file=sys.stderr)
        return 2
    except NeedError as e:
        print(f"riosize {args.cmd}: need not met: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        where = f"{e.filename}: " if e.filename else ""
        print(f"riosize {args.cmd}: error: {where}{e.strerror or e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"riosize {args.cmd}: interrupted", file=sys.stderr)
        return 130
    except RuntimeError as e:
        # Tool runs raise plain RuntimeError naming their run folder or log. Subclasses such as
        # RecursionError are bugs and keep their traceback.
        if type(e) is not RuntimeError:
            raise
        print(f"riosize {args.cmd}: failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
