# riosize

riosize sizes a two-stage Miller op-amp (and, later, a folded cascode) on SKY130 1.8 V devices,
lays it out, and signs it off after extraction, with proof of yield at a sagging 1.5 V supply.
The plan is ../shared/architecture.md; its known faults are ../shared/design-review.md; the
locked specification is signoff/buffer_2stage.limits.toml (an equal copy of ../shared/lock).

## Two commands on a fresh machine

    make          # the default spec (buffer_2stage) end to end, as far as it is built:
                  # installs the package, renders the cell netlist and the benches, draws the
                  # layout with Magic, and runs `signoff run signoff/buffer_2stage.toml`
    make test     # what CI runs (.ci/run calls it): installs the package with its test extra,
                  # builds every netlist and layout from source and the 30 lookup tables,
                  # runs the tests, then `signoff run signoff/buffer_2stage.toml` whole

Both need these tools on the PATH (the machine has them; no registry does):
- `signoff`, the project's sign-off command (`signoff help`). It judges; riosize builds. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
  failed stands in signoff/pending; it is not a sign-off.
- ngspice, Magic and Netgen (through signoff), KLayout's Python module, and the sky130A kit in
  $PDK_ROOT. Python 3.11 with Jinja2 and NumPy (installed by `make install`).

## What is built

| step | command | writes |
|---|---|---|
| cell netlist | `make cells` (`riosize cells DESIGN --out FILE`) | build/buffer_2stage/cells/opamp_2stage.spice from design/buffer_2stage.sized.toml through templates/cells/opamp_2stage.spice.j2 |
| benches | `make benches` (`riosize benches loop dc --out DIR`) | build/buffer_2stage/benches/loop.sp and dc.sp from templates/benches/ |
| layout | `make layout` (`riosize layout DESIGN --out DIR`) | build/buffer_2stage/layout/opamp_2stage.tcl, .mag and .gds (Magic, the kit's device generators) |
| hand flow | `riosize hand SPEC` | build/NAME/hand.json: the five steps' figures, the predicted PM of the design and of each fault |
| lookup tables | `make lut` (`riosize lut --devices nfet_01v8,pfet_01v8 [--corners ...] [--temps ...] [--jobs N]`) | build/lut/DEVICE/CORNER_T.npz: 30 tables (2 devices x 5 corners x -40, 27, 125 C), about 17 s on eight cores and 52 s on two, 240 MB; a table whose header matches the request is not rebuilt. The format heads src/riosize/lut.py; its reader is `riosize.lut` |
| sizing | `make size` (`riosize hand SPEC` then `riosize size SPEC --vdd 1.5`) | design/buffer_2stage.sized.toml, generated: each device's finger width, length and fingers picked from the tables at every locked corner (process, temperature, res and cap), Rz and Cc from ngspice at each res and cap level, and the figures it expects at each corner; then the cell netlist. A need it cannot meet stops it (exit 1) and it writes nothing. CI never runs it: a test holds a fresh run equal to the committed file |
| mismatch sigmas | `make sigma` (`signoff sim ... loop --schematic`, then `riosize sigma LOG --design DESIGN --out FILE`) | design/buffer_2stage.mismatch.toml, generated: the sigma of gain, GBW and PM over 30 mismatch samples at each locked corner, measured on the committed design, which `riosize size` reads. After a re-sizing, run `make sigma` and `make size` again until the design file no longer changes |
| sign-off | `make signoff` | build/signoff/buffer_2stage/report.json and the verdict line |

design/buffer_2stage.sized.toml is the sized design: each device's finger width, length and
finger count, Rz's body length and Cc's size, with the figures the sizer expects. `make size`
writes it; it is committed, and every later step (cells, layout, faults) starts from it and
never re-sizes. After a re-sizing, `python3 tests/faults/make_design_faults.py` rewrites the two
design-file faults. doc/study/first-sizing.md keeps the hand-worked first sizing, and
doc/study/crossings.md the re-sizing for the eleven locked corners.

The sizer holds each need at every corner of the locked [[corner]] table: the tail's and the
pair's saturation margins (30 mV), the gm1 and gm2 needs, the gain, the loop's crossing and the
phase margin of a nodal model of the unity-gain loop above the locked limits by 2.7 mismatch
sigmas of design/buffer_2stage.mismatch.toml plus an allowance for the model and extraction
(1 dB, 15% and 2 deg), and IDD at 1.95 V under 400 uA. The design file states each figure and
each need at each corner.

The benches are plain ngspice decks that signoff runs at each corner: `loop` prints
dc_gain_db, gbw_hz, pm_deg and pass (the loop gain of the unity-gain buffer by two injections
at one break point), `dc` prints idd_ua and offset_mv. `signoff sim signoff/buffer_2stage.toml
loop --corner ss --schematic` runs one while designing.

`riosize hand spec/buffer_2stage.toml` works the reference's five hand steps and writes
build/buffer_2stage/hand.json; `riosize hand --doc-example` recomputes the reference's worked
case (see "The spec file" below). Not built yet (each has its row in signoff/pending):
`riosize sim`, `mc`, `pz` and `views` exit 2 and say so.

## The spec file

A spec file (spec/NAME.toml, TOML, SI units) states what the design must do; `riosize hand`
and `riosize size` read it. Every key is checked: a missing, unknown, out-of-range or
wrongly typed key, a garbled file or a missing file stops with one line naming the file and the
key, exit 2, and nothing earlier is overwritten.

| key | unit | meaning |
|---|---|---|
| `name` | | the design's name; it names the folder build/NAME (letters, digits, `_ . -`) |
| `topology` | | `"two_stage_miller"` (the only one built) |
| `cell` | | the cell that realises it (`"opamp_2stage"`) |
| `gbw_hz` | Hz | the GBW target: gm1 / (2 pi Cc) at every corner (1 kHz to 1 GHz) |
| `cload_f` | F | the load CL (1 fF to 1 nF) |
| `cc_f` | F | the Miller capacitor Cc, given; or |
| `cc_over_cl` | ratio | Cc as a share of CL (0.01 to 10); exactly one of `cc_f` and `cc_over_cl` |
| `p2_over_gbw` | ratio | where the second pole goes, as a multiple of GBW (0.5 to 20); below 2.5 only with `rz_rule = "on_p2"`. `riosize size` holds it at each corner's own GBW |
| `c1_f` | F | the first-stage output node (gate of M6), counted in p2 and in the Rz on p2; below `cload_f`. `riosize size` takes the longest M6 whose gate fits in it, and counts it in the loop model where the devices give less |
| `rz_rule` | | `"infinite"` (Rz = 1/gm2), `"lhp"` (Rz = rz_gm2/gm2) or `"on_p2"` (the left-half-plane zero on p2; the default) |
| `rz_gm2` | ratio | Rz times gm2, above 1 (up to 100); with `rz_rule = "lhp"` and only then |
| `zero_over_p2` | ratio | with `rz_rule = "on_p2"` only: the zero at this share of p2 (0.3 to 1; default 1, on p2); below 1 it sits that far below p2, Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2 |
| `vdd_v` | V | the supplies, a list, the sizing supply first (1.0 to 1.95 V each) |
| `ibias_a` | A | the reference current into IBIAS (0.1 uA to 1 mA) |
| `[cap_scale]` `tt ss ff sf fs` | ratio | Cc at each corner over its nominal value (0.5 to 2), every corner given |

The example, spec/buffer_2stage.toml (its comments left out here):

    name = "buffer_2stage"
    topology = "two_stage_miller"
    cell = "opamp_2stage"
    gbw_hz = 22e6
    cload_f = 5e-12
    cc_over_cl = 0.3
    p2_over_gbw = 2.5
    c1_f = 0.45e-12
    rz_rule = "on_p2"
    zero_over_p2 = 0.5
    vdd_v = [1.5, 1.8, 1.95]
    ibias_a = 10e-6

    [cap_scale]
    tt = 1.0
    ss = 1.123
    ff = 0.884
    sf = 1.0
    fs = 1.0

The hand flow on it, the five steps of "Two-stage op-amp and folded cascode: pole positions
before and after compensation", section 4.2, part 2 (architecture section 3):

    riosize hand spec/buffer_2stage.toml              # prints each step, writes build/buffer_2stage/hand.json
    riosize hand spec/buffer_2stage.toml --out FILE   # the same, written to FILE
    riosize hand --doc-example                        # the reference's worked case; writes nothing

It exits 0 when every need is met, 1 when a design need fails (Cc below 0.3 CL, or p2 below
2.5 GBW with a rule other than `on_p2`; the need and its figures are named and nothing is
written), 2 on bad input. hand.json is written under a temporary name and then renamed; its
first key names the command and the spec that made it. doc/study/zero-side.md holds the
erratum to the reference's step 3 (the side of the zero against Rz) that the printout repeats.

## Open items and faults

signoff/pending lists every open item, one explicit row each, and every part of the
specification not built yet (riosize:... rows); CI prints it. The planted faults are the
[[fault]] entries of signoff/buffer_2stage.toml, patches under tests/faults/ that signoff
applies to a copy of the project.

`make lock` copies ../shared/lock into the project; CI never runs it.
