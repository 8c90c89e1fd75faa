# riosize

riosize sizes a two-stage Miller op-amp (and, later, a folded cascode) on SKY130 1.8 V devices,
lays it out, and signs it off after extraction, with proof of yield at a sagging 1.5 V supply.
The default design is the unity-gain buffer buffer_2stage (cell opamp_2stage). Its locked
specification is signoff/buffer_2stage.limits.toml, an equal copy of the project's lock, and
"riosize: architecture" is the plan.

## Two commands on a fresh machine

    make          # the default spec end to end
    make test     # what CI runs (.ci/run calls it)

`make` installs the package, renders the cell netlist and the benches, draws the layout with
Magic, builds the 30 lookup tables, and runs `signoff run signoff/buffer_2stage.toml`. `make test`
does the same with the test extra and runs the tests before sign-off, and then builds and signs
off the six grid designs (`make grid-signoff`, below). The whole of .ci/run took 20.6 minutes on
two cores (run C1, the performance notes, part 17), of which the tables took about a minute, the
tests 6 minutes and the default design's sign-off 4.5 minutes. Sign-off prints nothing for minutes
while it simulates, so `make` says what runs next and how long it takes.

Both commands need these tools on the PATH. The machine has them and no registry does.
- `signoff`, the project's sign-off command (`signoff help`). It judges, and riosize builds. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
  that failed stands in signoff/pending, and it is not a sign-off.
- ngspice, Magic and Netgen (run through signoff), KLayout's Python module, and the sky130A kit in
  $PDK_ROOT. Python 3.11 with Jinja2 and NumPy (installed by `make install`).

## Reading the result

Sign-off writes build/signoff/buffer_2stage/spec/table.md and build/signoff/buffer_2stage/report.json,
and `make` names both when it ends. The table has one line for each row of the specification.

| column | meaning |
|---|---|
| Row | what the row measures, in the specification's words |
| Limit | the locked bound |
| Worst | the worst figure over the row's corners, or for a mismatch row the worst of its statistic over the samples |
| Where | the corner of the worst figure, with its supply, temperature or bias when the row steps one, or the statistic over the mismatch samples |
| Least, Greatest | the range over the corners |
| Status | met, or how the row failed, with "not measured" where no bench reads it and "(stretch)" for a row that does not bind |

The first eight lines hold the binding rows at the five process corners (tt, ss, ff, sf, fs). The
next eight are the same rows at the six crossings (ss_cold, ff_hot, ss_rclow, ff_rchigh, sf_cold,
fs_hot), which the report names with the suffix `_crossings`. The stretch rows follow. A row not
measured has no bench yet, and its riosize row in signoff/pending says so. report.json holds the
same figures with every check and its items.

## What is built

| step | command | writes |
|---|---|---|
| cell netlist | `make cells` (`riosize cells DESIGN --out FILE`) | build/buffer_2stage/cells/opamp_2stage.spice from design/buffer_2stage.sized.toml through templates/cells/opamp_2stage.spice.j2 |
| benches | `make benches` (`riosize benches loop dc step psrr swing --out DIR`) | build/buffer_2stage/benches/NAME.sp from templates/benches/ |
| layout | `make layout` (`riosize layout DESIGN --out DIR`) | build/buffer_2stage/layout/opamp_2stage.tcl, .mag and .gds (Magic, the kit's device generators), moved into place only when Magic succeeds |
| hand flow | `riosize hand SPEC` | build/NAME/hand.json: the five steps' figures, the predicted PM of the design and of each fault, and the hash of the spec it was made from. `riosize size` works the same flow itself, or sizes from a hand.json given with `--hand` |
| lookup tables | `make lut` (`riosize lut --devices nfet_01v8,pfet_01v8 [--corners ...] [--temps ...] [--jobs N]`) | build/lut/DEVICE/CORNER_T.npz: 30 tables (2 devices x 5 corners x -40, 27, 125 C), 460 MB. A table whose header matches the request is not rebuilt. The format is described in src/riosize/lut.py, and `riosize.lut` reads it |
| sizing | `make size` (`riosize size SPEC --vdd 1.5`) | design/buffer_2stage.sized.toml, then the cell netlist |
| mismatch sigmas | `make sigma` (`signoff sim ... loop --schematic`, then `riosize sigma LOG --design DESIGN --out FILE`) | design/buffer_2stage.mismatch.toml |
| sizing and sigmas in turn | `make cycle` (`riosize cycle SPEC`) | the design file and the mismatch file, once the design repeats or after four rounds |
| sign-off | `make signoff` | build/signoff/buffer_2stage/spec/table.md, report.json and the verdict line |
| grid designs | `make grid` (cells, benches and layout of each), `make grid-signoff` (then `signoff run signoff/grid/NAME.toml` for each) | build/grid/NAME/ and build/signoff/NAME/ |
| grid sizing | `make grid-size` (`make grid-configs`, then `make size NAME=grid/NAME` for each), `make sigma NAME=grid/NAME` | design/grid/NAME.sized.toml and .mismatch.toml, signoff/grid/NAME.toml and .limits.toml. CI never runs them |

Every command exits 0 on success, 1 on a design need that cannot be met or a failed run of
ngspice or Magic (its run folder named), and 2 on bad input. Bad input gets one line naming the
file and key, and no earlier output is lost. An output path equal to an input is refused. Ctrl-C
stops `riosize lut` with exit 130 (SIGTERM with 143) and keeps only whole tables, and a second `riosize lut` into the
same folder is refused while the first runs.

### The sized design

design/buffer_2stage.sized.toml holds each device's finger width, length and finger count, Rz's
body length and Cc's size, with the figures the sizer expects at each corner. `make size` writes
it. It is committed, and every later step (cells, layout, faults) starts from it and never
re-sizes. CI never runs the sizing, and a test holds a fresh run equal to the committed file. A
need that no design meets stops the sizer (exit 1) and it writes nothing.

The sizer picks each device from the tables at every corner of the locked [[corner]] table
(process, temperature, res and cap) and reads Rz and Cc from ngspice at each corner's own process,
res and cap levels and temperature. It holds these needs at every corner:
- the tail's and the pair's saturation margins (30 mV),
- the gm1 and gm2 needs,
- the gain, the loop's crossing and the phase margin of a nodal model of the unity-gain loop
  (every device with its body transconductance and its charge derivatives, the bias line a node
  of its own, 100 fF of wiring on X1), above the locked limits by 2.7 mismatch sigmas and then by
  an allowance for the extraction (1 dB, 15 % and 2 deg),
- IDD at 1.95 V under 400 uA,
- the offset sigma at tt, predicted by Pelgrom's rule from the pair's and the mirror's area,
  under the locked limit over 1.25, and the systematic offset within the locked 1 mV over 1.4,
- at most 200 fingers a device, the design file's limit.

Cc larger than one 30 um MIM unit is drawn as several equal units, and an Rz body longer than 25 um
is split into an odd count of series bodies (`connect = "series"`). A spec without `c1_f` has C1
counted from M6's own gate, Cgd2 and the wiring, with M6 at the longest L that keeps C1 under half
of Cc.

The sizer sizes the first choices and a fixed list of moves (p2 up or down, the zero's place or
the lhp rule's Rz, gm1 up, a shorter or longer pair, M7 longer, M6 at a higher gm/ID, a longer or
wider mirror, a larger Cc for the offset). Of the designs
that meet every need it takes the one that draws the least IDD, one that meets the stretch row
idd_bias before one that does not, and the design its mismatch file was measured on before any
other while that one meets every need. The design taken is then run on the schematic's loop bench
at its corners of least PM and least GBW margin, and where the bench parts from the model by more
than 1 dB, 10 % or 3 deg the bench's figure decides. The design file's header names the move and
records both figures. When no design meets every need the spec is refused (exit 1) with the
nearest miss named, and with `--write-unmet` that nearest miss is written with its misses in its
header, and the exit stays 1. The notes "The loop model against the schematic" and "Re-sizing with
the mended loop model" give the model's error and the re-sizing's figures.

design/buffer_2stage.mismatch.toml holds the sigma of gain, GBW and PM over 30 mismatch samples
at each locked corner, measured on the committed design. After a re-sizing, run `make cycle`,
which sizes and measures the sigmas in turn until the design repeats (or for four rounds), then
`python3 tests/faults/make_design_faults.py` to rewrite the two design-file faults. The note
"First sizing of the buffer" keeps the hand-worked first sizing, and the crossing study the
re-sizing for the eleven locked corners.

### A new spec

One command sizes a spec the project has never seen:

    riosize size spec/NAME.toml --vdd 1.5

For spec/REL.toml the sizer reads its own signoff/REL.limits.toml and design/REL.mismatch.toml
where they exist. Without a limits file it takes the lock's rows with the gbw rows at the spec's
GBW target over 1.3, as the grid's generator writes them. Without a mismatch file it estimates the
sigmas of gain, GBW and PM from the committed designs whose sigmas were measured on them, by the
spread of their loop gain at its crossing, and the design file says that they are an estimate. It prints every file it read, and writes
design/REL.sized.toml. To measure the sigmas and sign the design off, put the spec under
spec/grid/, add its name to GRID in the Makefile and then run:

    riosize size spec/grid/NAME.toml --vdd 1.5   # the design on estimated sigmas
    make grid-configs                  # signoff/grid/NAME.toml and .limits.toml, from the design
    make cycle NAME=grid/NAME          # sizes and measures the sigmas until the design repeats
    make grid-configs                  # again, as the faults follow the design's predictions
    make cells benches layout NAME=grid/NAME
    signoff run signoff/grid/NAME.toml

The grid's generator needs a design file for every spec under spec/grid/, so a spec that is
refused stays out of spec/grid/ until it is sized.

### Benches and hand flow

The benches are plain ngspice decks that signoff runs at each corner. Each prints its figures as
"name = number", and a measure that finds no crossing fails the run rather than reading zero.

| bench | figures | method |
|---|---|---|
| loop | dc_gain_db, gbw_hz, pm_deg, pass | loop gain of the unity-gain buffer at VDD/2, by two injections at one break point |
| dc | idd_ua, offset_mv | op point of the unity-gain buffer at VDD/2 |
| openloop | a0_db, f3db_hz, ugf_hz, pm_ol_deg | open-loop AC, held at its op point by an LC servo that opens above 0.2 mHz |
| step | overshoot_pct, settle_ns, slew_rise_vus, slew_fall_vus, slew_vus | a 10 mV step at VDD/2 (overshoot, settling to 1 %), then VDD/2 -+ 0.2 V (20 to 80 % slope, the lesser edge) |
| psrr | psrr_1k_db, psrr_100k_db, and the noise figures | VDD ripple to the output over the input's gain, unity-gain buffer |
| noise | vn_1k_nv, vn_int_uv | input-referred noise of the unity-gain buffer, at 1 kHz and over 1 Hz to 10 MHz |
| swing | swing_vpp, out_low_v, out_high_v, and the openloop figures | output range within 6 dB of the open-loop gain at VDD/2, each edge found by bisection |
| inrange | in_low_v, in_high_v | the unity-gain buffer's input range, where it follows its input within 2 mV, each edge found by bisection |

Every row is specified and measured with the buffer's input at VDD/2, and is not met far from it at
1.5 V. As the input falls from VDD/2 the tail leaves saturation and the GBW falls, and as it rises
the input pair does and the gain falls. The inrange figures give where the buffer follows its input,
not where the rows hold. The rows slew, psrr and swing are stretch rows. Signoff prints them at
every corner and they gate nothing. Signoff runs only the benches that a row reads, so the psrr deck
also prints the noise figures and the swing deck the open-loop ones, from the same template parts as
the noise and openloop decks. No row reads the input range, so signoff never runs inrange, and
`riosize sim` runs it with the rest. Those figures are in each corner's run log
(build/signoff/buffer_2stage/spec/BENCH/CORNER/run.log).
`signoff sim signoff/buffer_2stage.toml loop --corner ss --schematic` runs one bench while
designing.

`riosize hand spec/buffer_2stage.toml` works the reference's five hand steps and writes
build/buffer_2stage/hand.json. `riosize hand --doc-example` recomputes the reference's worked
case (see "The spec file" below). `riosize views` is not built yet. It exits 2 and says so, and
its rows stand in signoff/pending.

### Characterisation, Monte Carlo and the zero study

| command | does | writes |
|---|---|---|
| `riosize sim SPEC [--corners all] [--extracted]` | every bench at tt, ss, ff, sf and fs (and the six crossings with `--corners all`), each at the spec's supplies, one ngspice process per corner that steps the supply by alterparam and reset | build/NAME/sim/table.csv, table.md (each figure against the specification's rows) and Bode and step plots at tt and at each row's worst condition |
| `riosize mc SPEC --runs N --seed S [--corners all] [--extracted]` | the loop and dc benches under mismatch at each condition, each deck one corner, one supply and one fixture with up to 50 copies and a seed fixed per chunk | build/NAME/mc/table.md and table.csv: the yield with its one-sided 95 % Clopper-Pearson lower bound, the offset's mean and sigma with the sigma's interval, and histograms at the worst condition |
| `make mc-long` | `riosize mc` with 500 samples at sf_cold and 1.5 V on the extracted netlist, in decks of 5 under a stated memory bound (never in CI) | build/buffer_2stage/mc-long/ |
| `riosize pz SPEC` | ngspice .pz of the second stage at the five process corners, with an ideal Rz swept from 0 to (1 + CL/Cc)/gm2 and the design's own Rz, Cff read from M6's drain current per gate volt | build/NAME/pz/table.md and table.csv: the two zeros, the compensation zero (the lesser of the two) and its side, where they exchange roles |

`riosize sim` exits 1 when a binding row is missed or a run fails, naming the corner, supply and
run folder and keeping the earlier table. `riosize pz` exits 1 when the compensation zero lies on
the wrong side (right up to 0.9/gm2, left from 1.1 (1 + Cff/Cc)/gm2), when .pz leaves the
quadratic by more than 20 %, or when a .pz run fails. The zero-side note records the study, and
the performance notes the time that `riosize sim` takes against separate runs.

## The spec file

A spec file (spec/NAME.toml, TOML, SI units) states what the design must do, and `riosize hand`
and `riosize size` read it. Every key is checked. A missing, unknown, duplicated, out-of-range or
wrongly typed key, a garbled file or a missing file stops the command with one line naming the
file and the key (exit 2), and nothing earlier is overwritten.

| key | unit | meaning |
|---|---|---|
| `name` | | the design's name, which names the folder build/NAME (letters, digits, `_ . -`) |
| `topology` | | `"two_stage_miller"` (the only one built) |
| `cell` | | the cell that realises it (`"opamp_2stage"`) |
| `gbw_hz` | Hz | the GBW target: gm1 / (2 pi Cc) at every corner (1 kHz to 1 GHz) |
| `cload_f` | F | the load CL (1 fF to 1 nF) |
| `cc_f` | F | the Miller capacitor Cc, given (or `cc_over_cl`). A shortfall in offset sigma may take Cc at 1.5 to 3 times this, and the design file names the move |
| `cc_over_cl` | ratio | Cc as a share of CL (0.01 to 10). Exactly one of `cc_f` and `cc_over_cl` is given |
| `p2_over_gbw` | ratio | where the second pole goes, as a multiple of GBW (0.5 to 20), below 2.5 only with `rz_rule = "on_p2"`. `riosize size` holds it at each corner's own GBW |
| `c1_f` | F | the first-stage output node (gate of M6), counted in p2 and in the Rz on p2, below `cload_f`. `riosize size` takes the longest M6 whose gate fits in it, and counts it in the loop model where the devices give less. Without it, `riosize hand` takes 0.3 Cc and `riosize size` counts C1 from the devices |
| `rz_rule` | | `"infinite"` (Rz = 1/gm2), `"lhp"` (Rz = rz_gm2/gm2) or `"on_p2"` (the left-half-plane zero on p2, the default) |
| `rz_gm2` | ratio | Rz times gm2, above 1 (up to 100), with `rz_rule = "lhp"` and only then. A shortfall in phase margin, GBW or IDD may take Rz at 0.8 to 3 times this, and the design file names the move |
| `zero_over_p2` | ratio | with `rz_rule = "on_p2"` only, the zero at this share of p2 (0.3 to 1, default 1). Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2. The sizer may move it within 0.3 to 1, and the design file names the move |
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

The hand flow on it follows the five steps of "Two-stage op-amp and folded cascode: pole
positions before and after compensation", section 4.2, part 2:

    riosize hand spec/buffer_2stage.toml              # prints each step, writes build/buffer_2stage/hand.json
    riosize hand spec/buffer_2stage.toml --out FILE   # the same, written to FILE
    riosize hand --doc-example                        # the reference's worked case, writes nothing

It exits 1 when a design need fails (Cc below 0.3 CL, or p2 below 2.5 GBW with a rule other
than `on_p2`). The need and its figures are named and nothing is written. hand.json is written
under a temporary name and then renamed. Its first key names the command and the spec that made
it, and spec_sha256 is the hash of the spec's keys and values, which `riosize size` compares. The
note "The side of the compensation zero" holds the erratum to the reference's step 3 (the side
of the zero against Rz) that the printout repeats.

## Open items and faults

signoff/pending lists every open item with one explicit row each, and every part of the
specification not built yet (riosize:... rows). CI prints it. The planted faults are the
[[fault]] entries of signoff/buffer_2stage.toml, patches under tests/faults/ that signoff
applies to a copy of the project. The design review table (doc/design_review.rst) lists every
finding of the reviews with its test or run, and the open ones with their pending rows.

The grid designs plant the layout generator's faults through their own configurations: Rz shorted
against LVS and one pair finger removed always, and Rz shorted against the phase margin where the
design file predicts that fault's PM at least 3 deg below the limit (the loop model's bound against
the schematic), with the reason written in the configuration where it does not. The notes "The
grid of six specs" give each grid spec's choices and results.
cl5p_40mhz is not signed off: its IDD is out of reach, and `make grid-signoff` holds its sign-off
to failing exactly its listed misses (GRID_MISSES in the Makefile, riosize:grid-cl5p_40mhz-idd).

`make lock` copies the project's lock (../shared/lock) into signoff/. CI never runs it.
