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
                  # builds every netlist and layout from source, runs the tests, then
                  # `signoff run signoff/buffer_2stage.toml` whole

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
| sign-off | `make signoff` | build/signoff/buffer_2stage/report.json and the verdict line |

design/buffer_2stage.sized.toml is the sized design: each device's finger width, length and
finger count, Rz's body length and Cc's size, with the hand arithmetic that chose them. It is a
committed source; every later step starts from it.

The benches are plain ngspice decks that signoff runs at each corner: `loop` prints
dc_gain_db, gbw_hz, pm_deg and pass (the loop gain of the unity-gain buffer by two injections
at one break point), `dc` prints idd_ua and offset_mv. `signoff sim signoff/buffer_2stage.toml
loop --corner ss --schematic` runs one while designing.

Not built yet (each has its row in signoff/pending): `riosize hand`, `lut`, `size`, `sim`, `mc`,
`pz` and `views` exit 2 and say so.

## Open items and faults

signoff/pending lists every open item, one explicit row each, and every part of the
specification not built yet (riosize:... rows); CI prints it. The planted faults are the
[[fault]] entries of signoff/buffer_2stage.toml, patches under tests/faults/ that signoff
applies to a copy of the project.

`make lock` copies ../shared/lock into the project; CI never runs it.
