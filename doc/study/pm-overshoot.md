# Phase margin against step overshoot

We measured the phase margin of the loop gain (loop.pm_deg) and the overshoot of a 10 mV step in
the unity-gain buffer (step.overshoot_pct) on the extracted netlist of opamp_2stage, at the eleven
locked corners. This was done for the sized design and for the three planted phase-margin faults.
Each pair is set beside the overshoot of a second-order loop with the same phase margin, and beside
the rule of "Two-stage op-amp and folded cascode: pole positions before and after compensation"
(section 4.2, part 2, step 5) that 60 deg of phase margin gives about 10 % overshoot. The figures
are compared with that rule and never gated. No row of the specification reads overshoot_pct.

The design has 58.9 to 76.6 deg and overshoots by 0.34 to 8.78 %, under 10 % at every corner.
Its least margin (58.9 deg at sf_cold) gives 8.78 %, close to the rule and to the second-order
9.75 %. Below 70 deg the design overshoots less than the second-order loop, and above 73 deg more.
At ss, ff_rchigh and fs_hot that figure is a late bump of a slow settling tail, not ringing. Below
50 deg the faults overshoot by 17.4 to 63.5 %, and the four m7_third corners between 54.8 and
56.2 deg by 8.6 to 10.4 %. cc_halved and rz_short overshoot 1.00 to 1.17 times the second-order
figure, and m7_third 0.71 to 0.96 times.

## Runs

All runs were made on 2026-12-25 between 15:01 and 16:08 UTC, with ngspice-45 on four cores
(`taskset -c 2,3,4,5`, `-j 4`). Each case was a copy of the project as it stood at 15:01 UTC
(the shared working tree on top of commit 1468807). A fault's copy had its patch applied by
`patch -p1 < tests/faults/NAME.patch`, and every copy was built with `make cells benches layout`.
`signoff sim` takes the extracted netlist wherever a layout exists, and every run below reported
"Extracted netlists".

| run | what was run |
|---|---|
| L | `signoff sim signoff/buffer_2stage.toml loop`, with `--samples 0` for the faults, which leaves out only the mismatch rows. The loop bench is the same in 1468807 and 273bc3b |
| S | `signoff sim signoff/buffer_2stage.toml step` with templates/benches/step.sp.j2 of commit 273bc3b, put into the same copies and rendered by `make benches` |
| W | `ngspice -b` on the step decks of run S with `wrdata` of v(out) added, under the start-up file that signoff wrote for them (SPICE_USERINIT_DIR), for the design at all eleven corners and for each fault at tt. Each printed the overshoot of run S |

The design file of 273bc3b differs from that of the copies only in comments, and `riosize cells`
renders the same netlist from it. Runs L and S therefore also stand for 273bc3b. The step
template was revised twice in the working tree during the study. The first version took the
overshoot against the output at 599 ns, and the second took it against the input's level with a
0.05 ns time step. The first gave the overshoots of run S within 0.35 points, and the second
within 0.04. Five corners of run W (tt, ff, ss_rclow, sf_cold and ss_cold) were also run with
`.option reltol=1e-5 vntol=1e-8`, and their overshoot moved by at most 0.04 points against the
default tolerances.

## The second-order relation

riosize.hand.overshoot_pct takes the unity-feedback loop L(s) = wn^2 / (s (s + 2 zeta wn)), whose
phase margin is

    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

It finds zeta for the given PM by bisection and returns the step overshoot

    100 exp(-pi zeta / sqrt(1 - zeta^2)) %

which is zero for zeta of 1 and above (PM of 76.35 deg and above). It gives 8.77 % at 60 deg and
reaches 10 % at 58.6 deg. The reference's rule reads a little above this curve.

## The design

| corner | PM (deg) | measured overshoot (%) | second-order overshoot (%) |
|---|---|---|---|
| tt | 69.2 | 0.60 | 1.91 |
| ss | 75.3 | 0.40 | 0.00 |
| ff | 62.2 | 1.99 | 6.94 |
| sf | 68.6 | 0.54 | 2.26 |
| fs | 69.3 | 0.64 | 1.84 |
| ss_cold | 73.1 | 1.97 | 0.24 |
| ff_hot | 62.6 | 1.33 | 6.56 |
| ss_rclow | 60.3 | 3.94 | 8.52 |
| ff_rchigh | 76.3 | 0.34 | 0.00 |
| sf_cold | 58.9 | 8.78 | 9.75 |
| fs_hot | 76.6 | 0.45 | 0.00 |

The bench takes the largest output in the 500 ns after the step, and does not tell the first
peak of the ring from a later one. The waveforms of run W show two parts in every step of the
design. A fast ring peaks 7 to 15 ns after the input ramp ends (101 ns). A slow tail follows, with
a time constant of 16 to 23 ns (read from the error to the output at 599 ns, 60 and 100 ns after
the step). At six corners the first peak stays under the final value, and the figure of the bench
is a late bump of the tail.

| corner | first peak (%) | at (ns) | largest (%) | at (ns) | tail time constant (ns) |
|---|---|---|---|---|---|
| tt | -3.82 | 8.9 | 0.60 | 33.5 | 17.2 |
| ss | -6.55 | 8.1 | 0.40 | 43.7 | 18.3 |
| ff | 1.99 | 9.9 | 1.99 | 9.9 | 17.2 |
| sf | -2.62 | 8.9 | 0.54 | 33.5 | 17.2 |
| fs | -4.33 | 9.1 | 0.64 | 33.7 | 17.3 |
| ss_cold | 1.97 | 6.7 | 1.97 | 6.7 | 16.2 |
| ff_hot | 1.33 | 14.9 | 1.33 | 14.9 | 20.0 |
| ss_rclow | 3.94 | 11.3 | 3.94 | 11.3 | 17.3 |
| ff_rchigh | -3.84 | 7.5 | 0.34 | 42.3 | 18.8 |
| sf_cold | 8.78 | 8.5 | 8.78 | 8.5 | 15.6 |
| fs_hot | -12.88 | 10.7 | 0.45 | 50.3 | 23.0 |

Peaks are in percent of the step against the input's level, as in the bench, and times are from
101 ns.

## The planted faults

At tt every fault step rings in the ordinary way (run W). The first peak is the largest, at
42.71 % after 9.3 ns for cc_halved, 17.41 % after 16.1 ns for m7_third and 26.03 % after 16.9 ns
for rz_short. The second peak is 7.22, 0.50 and 1.65 %. Every corner of every fault produced
both figures.

cc_halved

| corner | PM (deg) | measured overshoot (%) | second-order overshoot (%) |
|---|---|---|---|
| tt | 31.5 | 42.71 | 39.53 |
| ss | 37.5 | 34.59 | 31.90 |
| ff | 25.1 | 52.70 | 48.72 |
| sf | 31.0 | 44.34 | 40.21 |
| fs | 31.7 | 42.30 | 39.28 |
| ss_cold | 34.6 | 41.45 | 35.49 |
| ff_hot | 27.1 | 48.69 | 45.70 |
| ss_rclow | 23.7 | 54.68 | 50.90 |
| ff_rchigh | 38.2 | 34.44 | 31.04 |
| sf_cold | 21.2 | 63.49 | 54.89 |
| fs_hot | 40.7 | 28.82 | 28.14 |

m7_third

| corner | PM (deg) | measured overshoot (%) | second-order overshoot (%) |
|---|---|---|---|
| tt | 48.1 | 17.41 | 20.02 |
| ss | 54.8 | 10.23 | 13.49 |
| ff | 41.0 | 25.87 | 27.78 |
| sf | 47.7 | 17.91 | 20.45 |
| fs | 48.3 | 17.45 | 19.88 |
| ss_cold | 55.6 | 10.42 | 12.68 |
| ff_hot | 41.0 | 25.91 | 27.72 |
| ss_rclow | 39.5 | 27.99 | 29.53 |
| ff_rchigh | 56.2 | 8.63 | 12.18 |
| sf_cold | 39.8 | 28.04 | 29.11 |
| fs_hot | 55.2 | 9.72 | 13.08 |

rz_short

| corner | PM (deg) | measured overshoot (%) | second-order overshoot (%) |
|---|---|---|---|
| tt | 43.9 | 26.03 | 24.53 |
| ss | 47.3 | 21.69 | 20.85 |
| ff | 40.1 | 31.12 | 28.86 |
| sf | 43.3 | 26.87 | 25.14 |
| fs | 44.2 | 25.73 | 24.19 |
| ss_cold | 46.4 | 23.52 | 21.86 |
| ff_hot | 42.4 | 27.78 | 26.22 |
| ss_rclow | 39.4 | 32.02 | 29.60 |
| ff_rchigh | 47.9 | 20.92 | 20.30 |
| sf_cold | 37.0 | 36.40 | 32.57 |
| fs_hot | 49.7 | 18.40 | 18.43 |

Note that m7_third keeps 55.2, 55.6 and 56.2 deg at fs_hot, ss_cold and ff_rchigh, above the
55 deg bar. The fault is still caught at its other eight corners.

## Against the reference's rule

- Every corner at or above 58.9 deg (all of them the design's) overshot by 8.78 % or less. The two
  design corners nearest 60 deg gave 3.94 % (ss_rclow, 60.3 deg) and 8.78 % (sf_cold, 58.9 deg).
- The four m7_third corners between 54.8 and 56.2 deg gave 8.63 to 10.42 %, about the rule's 10 %
  although 3.8 to 5.2 deg short of 60 deg.
- Every corner under 50 deg overshot by 17.4 % or more.
- Taken as a bound, 60 deg held every measured overshoot of this buffer under 10 %. Taken as a
  map from margin to overshoot, it says nothing about the design's corners above 70 deg, where
  the tail sets the figure.

## Why the pairs leave the second-order curve

The relation assumes two poles and no zero. Our loop also has the left-half-plane zero of Rz (Rz
is above 1/gm6), the pole of Rz with C1, and the mirror's pole with its zero at twice its
frequency. Each can move a pair off the curve.

- A zero of the loop is also a zero of the closed buffer. It speeds the rise and adds overshoot
  for a given margin.
- Poles above the crossing make the phase fall faster past the crossing than in a two-pole loop.
  For the same margin the closed loop then peaks more.
- A pole and zero close together below the crossing (a doublet) cost little phase at the crossing.
  They leave a slow part in the step, sized by their spacing, with a time constant set by their
  frequency.

The design's steps look like the third effect. The tail of 16 to 23 ns is slower than any of the
ringing, and at the six corners listed above it turns a first peak under the final value into a
late overshoot of 0.34 to 0.64 %. At ss_cold (73.1 deg) the first peak itself reaches 1.97 %,
against 0.24 % for the second-order loop. We have not traced the tail or this peak to a particular
pole and zero. A pole-zero analysis of the closed buffer at tt and ss_cold would show which roots
set them.

cc_halved and rz_short sit above the curve, which fits the first two effects. Halving Cc moves the
crossing up towards p2 and the Rz-C1 pole. Shorting Rz leaves the right-half-plane zero at
gm6/(2 pi Cc). m7_third sits below the curve at every corner, most at the corners of highest margin
(0.71 times at ff_rchigh). Its step at tt has no slow positive tail, and the design's explanation
does not carry over. We have not traced it either.
