# The grid of six specs

We size, draw and sign off six specs beside the default buffer, to show that riosize sizes more
than the spec it was tuned on. Each is a two-stage Miller buffer on the same cell and benches, with
its own load and GBW target:

| design | CL | GBW target | gbw row | cc_over_cl | zero_over_p2 | result (run S2) |
|---|---|---|---|---|---|---|
| cl1p_40mhz | 1 pF | 40 MHz | 30.8 MHz | 1.5 | 0.7 | SIGNOFF PASS |
| cl2p_30mhz | 2 pF | 30 MHz | 23.1 MHz | 0.8 | 0.7 | SIGNOFF PASS |
| cl5p_10mhz | 5 pF | 10 MHz | 7.7 MHz | 0.3 | 0.5 | SIGNOFF PASS |
| cl10p_13mhz | 10 pF | 13 MHz | 10 MHz | 0.5 | 0.5 | SIGNOFF PASS |
| cl25p_8mhz | 25 pF | 8 MHz | 6.2 MHz | 0.3 | 0.5 | SIGNOFF PASS |
| cl5p_40mhz | 5 pF | 40 MHz | 30.8 MHz | 0.4 | 1.0 | SIGNOFF FAIL on IDD alone, out of reach |

The worst figure of every row, the area, IDD and the figure of merit GBW x CL / IDD of each
design are in "The grid's sign-off figures (run S2)", generated from run S2's reports by
`python3 signoff/grid/table.py "run S2"`. The figure of merit takes the least GBW and the greatest
IDD at 1.95 V over the eleven corners. It runs from 139 MHz pF / mA (cl1p_40mhz) to 995
(cl25p_8mhz), against 525 for the default design. Run S2 signed off the designs re-sized on the
mended loop model, and "Re-sizing with the mended loop model" sets them beside run G4's.

## Files

- spec/grid/NAME.toml is the spec. Its own choices are Cc, the zero and p2, and every other key
  is the default spec's.
- design/grid/NAME.sized.toml is written by `make size NAME=grid/NAME`, and
  design/grid/NAME.mismatch.toml by `make sigma NAME=grid/NAME`; `make cycle NAME=grid/NAME` runs
  the two in turn until the design repeats. Both are committed, and tests hold a fresh sizing equal
  to each design file and each mismatch file measured on its design.
- signoff/grid/NAME.limits.toml and signoff/grid/NAME.toml are written by
  `python3 signoff/grid/generate.py` (`make grid-configs`). The limits are the lock's corners and
  rows with the spec's CL as cload, the gbw rows (and the yield bound) at the GBW target over 1.3,
  and the mismatch rows at 10 samples at tt. No lock covers them.
- Every grid design plants the layout generator's faults: Rz shorted caught by lvs, and one pair
  finger removed caught by lvs. Rz shorted against the phase margin is planted where the design
  file predicts that fault's PM at least 3 deg below the 55 deg limit, the loop model's bound
  against the schematic, and the configuration says why where it is not. The lhp rule puts Rz
  near 1/gm2, where shorting it costs little. Every grid design of run S2 plants it (22.2 to 45.7
  deg predicted). The design-file faults of the default design are patches of its own design file,
  so the grid leaves them to it.

To begin a new spec, size it with `riosize size spec/grid/NAME.toml --vdd 1.5` (limits from the
lock with the gbw rows at the target over 1.3, sigmas estimated from the committed designs), add
it to GRID in the Makefile, then `make grid-configs`, `make cycle NAME=grid/NAME`, `make
grid-configs` again, and sign it off (the README, "A new spec").

## What the grid asked of the sizer

A sweep of seven specs at 86ade38 showed five ways the sizer failed. Each has a path now, and
tests/test_size.py holds a case just past each limit.

- Cc above one 30 um MIM unit is drawn as several equal units (cl10p_13mhz takes 3, cl25p_8mhz 5).
- An Rz body above 25 um is split into an odd count of series bodies, joined by met1 jumpers in the
  layout (doc/layout.md). No grid design needs it, and a scratch design of 3 and one of 5 series
  bodies with 4 Cc units passed DRC and LVS through signoff.
- A spec without `c1_f` has C1 counted from M6's own gate, Cgd2 and the wiring (30 fF at run G4,
  100 fF since the extraction of c396d57 read 98.6 fF on X1), passed until it holds still, and M6 takes the longest L that keeps C1 under half of Cc. The mirror's pole is
  counted in the nodal model and held above 3 GBW, with L down to 0.35 um.
- Phase margin and IDD are gated at every locked corner, and a miss of gain, GBW, phase margin, IDD,
  fingers or C1 alone goes on through a fixed list of moves before a refusal. A gain shortfall
  takes a longer pair, M7 at L 2 or the pair at a lower gm/ID, which leaves M2 more VDS at sf.
  A lower gm/ID never raises gm/gds by itself, so it is the last of those steps.
- A need that no move meets is refused with exit 1 and the nearest miss. Bad input stays exit 2.

Two needs came in with the grid. At 30 and 40 MHz into 1 and 2 pF the mirror is short and small,
and the first designs signed off with an offset sigma of 2.06 mV (cl2p_30mhz, 10 samples), over
the 2 mV limit. The sizer now predicts the offset sigma by Pelgrom's rule from the pair's and the
mirror's area, with coefficients measured on the kit (the performance notes, part 15), and holds
it under the limit over 1.25. More first-stage current lowers the mirror's share, so these specs
take a larger Cc. The layout draws no gate shorter than 0.26 um, so M6's L 0.25 was dropped from
the sizer's choices.

## cl5p_40mhz is out of reach on IDD

A GBW of 40 MHz into 5 pF asks 200 MHz pF. At 125 C the pair's gm falls, so the hot corners set the
tail, and then the cold corners cross near twice as high and need p2 above them. With M6 at gm/ID
12.5 that puts I6 near 400 uA before the tail and before the rise from 1.5 V to 1.95 V. We made
three attempts:

| attempt | spec and sizer | result |
|---|---|---|
| 1 | Cc 0.3 CL, zero at 0.5 p2, the first choices | PM -18.5 deg at ss_cold and 734 uA by the nodal model. No move met every need |
| 2 | Cc 0.4 CL, zero on p2, the pair at L 1 and p2 at 0.6 times, sized with sigmas scaled from cl5p_10mhz | 416.8 uA at sf and 417.5 uA at ff_hot after extraction, every other row met (run G0) |
| 3 | the same spec with the sigmas measured on attempt 2 | the nearest miss (the pair at L 1, p2 at 0.8 times) draws 578.5 uA at sf and 579.1 uA at ff_hot, every other row met (run G4) |
| 4 | the mended loop model, with sigmas measured on a schematic that draws its two Rz bodies in parallel | the nearest miss (the pair at L 1, p2 at 0.6 times) draws 433.1 uA at ff_hot, every other row met (run S2) |

The committed design is attempt 4, written by `riosize size --write-unmet`. It is not signed off.
The lock's pending list takes no rows of the grid's own configurations here, so its two IDD rows
stand as one riosize row (riosize:grid-cl5p_40mhz-idd) with attempt 2's figure as the best. CI
still signs off cl5p_40mhz whole, and signoff/grid/expect.py fails CI unless spec:idd and
spec:idd_crossings are exactly the items that failed. Attempts 1 to 3 drew Rz's two parallel bodies
as one instance with m=2 in the schematic, which ngspice read as one body, so their schematic runs
and sigmas saw twice the Rz of the layout. The sigma and size cycle of attempt 4 settled in three
rounds once Rz was drawn as two instances.

The stretch rows that the grid misses are the ones a designer expects to move with the spec. The
slew of the slow designs falls with their tail current (4.3 V/us at 25 pF and 8 MHz), the two
large-load designs exceed 20,000 um2 with 3 and 5 Cc units, and psrr misses 60 dB on every design
at its worst corner, as on the default design.

## Time in CI

Run C1 is the whole of .ci/run on a clean clone on two cores, with the default design and the six
re-sized grid designs signed off in turn. It took 20 min 37 s (the performance notes, part 17), and
run G4, on the designs before the re-sizing, 25 min 34 s (part 16).
