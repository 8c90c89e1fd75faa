# The side of the compensation zero: an erratum to step 3 of the reference

Step 3 of "Two-stage op-amp and folded cascode: pole positions before and after compensation"
(section 4.2, part 2) says that Rz "slightly less than 1/gm2" pushes the right-half-plane zero into
the left half plane to cancel the second pole. The sense is the other way round. With Rz in series
with Cc across a second stage of transconductance gm2, the zero is at s = 1 / (Cc (1/gm2 - Rz)).
It lies in the right half plane for Rz < 1/gm2, at infinity for Rz = 1/gm2, and in the left half
plane only for Rz > 1/gm2. The signal-path argument of "An intuitive way to judge the zero
position in a two-stage amplifier" (parts 1 and 2) reaches the same sense.

With the Cgd of M6 counted, the numerator becomes a quadratic whose two roots always straddle the
axis. The compensation zero is the root of least magnitude, and it changes side at
Rz = (1 + Cgd/Cc)/gm2, which is 1/gm2 to within Cgd/Cc.

riosize therefore sets Rz above 1/gm2, with the zero on p2 or below it by the spec key
zero_over_p2, and `riosize hand` prints the reference's wording beside the correct sense. The .pz
study that checks this on the block is `riosize pz` (parts 5 and 6).

## Runs

Every run was made on this machine on 2026-12-25. Runs D to G were made on a working tree on top
of commit 273bc3b, with `riosize pz` not yet committed.

| run | what was run |
|---|---|
| A | `ngspice -b tests/cases/review/zero_side_case1.sp` (ngspice-45), the deck of case 1 of the second review of the plan (Design review of riosize, second review case 1), with Rz stepped over 0.5, 0.9, 1.1 and 2 / gm2. It gives the same four roots as that review's run of the deck |
| B | the two formulas of parts 1 and 2, evaluated in Python 3.11 at the figures of case 1 (gm2 = 1 mS, Cc = 1.5 pF, Cgd = 0.03 pF) |
| C | `riosize hand spec/buffer_2stage.toml`, the hand flow as committed with this note at 9d2e69b, on the default spec of that commit (GBW 26 MHz, p2 at 2 GBW) |
| D | `PYTHONPATH=src python3 -m riosize.cli pz spec/buffer_2stage.toml` (ngspice-45, Python 3.11.7), the study of part 5 on design/buffer_2stage.sized.toml at tt, ss, ff, sf and fs. It wrote build/buffer_2stage/pz/table.md and table.csv, which part 6 quotes |
| E | ngspice op of the design's res_high_po_0p35 (L = 1.55 um) at 0.1 V, with the res parameters of level high under the fet parameter files of tt and ss, and of level low under those of tt and ff |
| F | the tt decks of run D changed by hand and run with ngspice-45: M7's gate on the bias mirror (10 uA into the M8 diode) in place of a source, .pz poles at 0.9/gm2 with and without the mirror, @m[gm] of M6 printed beside the AC figure, and the fet models with rbodymod = 1 set to 0 in a copy |
| G | `PYTHONPATH=src python3 -m riosize.cli pz spec/buffer_2stage.toml --corners ss_cold,ff_hot,sf_cold,fs_hot` with --out in /tmp, which stopped at ss_cold, and then the same with `--corners NAME` for each of the other five crossings of the locked table |

## 1. The zero without Cgd

The zero of v(out)/v(x) is the s at which the output current is nought with v(x) = v nonzero.
There the current that the Rz-Cc branch carries into OUT equals the current gm2 v that the second
stage draws from it. With v(out) = 0 the branch carries v / (Rz + 1/(s Cc)) = s Cc v / (1 + s Cc Rz),
so

    s Cc / (1 + s Cc Rz) = gm2   ->   s (Cc - gm2 Cc Rz) = gm2   ->   s = 1 / (Cc (1/gm2 - Rz))

| Rz | zero s = 1 / (Cc (1/gm2 - Rz)) | side | case 1 (run B) |
|---|---|---|---|
| 0 | +gm2 / Cc | right | +6.667e8 rad/s |
| 0.5 / gm2 | +2 gm2 / Cc | right | +1.333e9 rad/s |
| 0.9 / gm2 | +10 gm2 / Cc | right | +6.667e9 rad/s |
| 1 / gm2 | at infinity | neither | infinity |
| 1.1 / gm2 | -10 gm2 / Cc | left | -6.667e9 rad/s |
| 2 / gm2 | -gm2 / Cc | left | -6.667e8 rad/s |
| (1 + CL/Cc) / gm2 | -gm2 / CL | left, on p2 = gm2/CL (C1 left out) | |

Rz slightly below 1/gm2 does not move the zero left. It moves it further out to the right, to ten
times gm2/Cc at 0.9/gm2. The zero passes through infinity at Rz = 1/gm2 and comes back from minus
infinity, and every further step of Rz above 1/gm2 brings it closer in on the left. With C1
counted, the value that puts it on p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)) is

    Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2

For the default spec of run C (gm2 = 2.335 mS, Cc = 1.5 pF, CL = 5 pF, C1 = 0.45 pF) this is
5.633 / gm2 = 2.413 kOhm, far above 1/gm2 = 428.3 Ohm.

## 2. With the Cgd of M6, a quadratic whose roots straddle the axis

The gate-drain capacitance Cgd of M6 sits from X to OUT beside the Rz-Cc branch. The zero
condition becomes s Cgd + s Cc / (1 + s Cc Rz) = gm2, which multiplies out to

    s^2 Cgd Cc Rz + s (Cc + Cgd - gm2 Cc Rz) - gm2 = 0

The product of the roots is -gm2 / (Cgd Cc Rz) < 0, so at every Rz > 0 one root is right and one
is left. "The zero is left" therefore cannot be read off the set of zeros, and the zero meant must
be named. As Cgd -> 0 the root of least magnitude tends to the zero of part 1 and the other runs
off to infinity. The root of least magnitude is the compensation zero, and the other is the Cgd
zero.

Their magnitudes are equal where the middle coefficient vanishes, at Rz = (1 + Cgd/Cc) / gm2. Below
it the right root is the smaller, and above it the left. The compensation zero therefore changes
side at (1 + Cgd/Cc)/gm2, which is 1.02/gm2 in case 1. The zero tracked continuously from
+gm2/(Cc + Cgd) at Rz = 0 never changes side at all, because the roots never cross the axis. It
hands the compensation role to the other root on the way.

Case 1 (gm2 = 1 mS, Cc = 1.5 pF, Cgd = 0.03 pF), roots in rad/s, least magnitude first:

| Rz | quadratic (run B) | ngspice .pz (run A) | formula of part 1 (run B) | part 1 / least root |
|---|---|---|---|---|
| 0.5 / gm2 | +1.238e9, -3.590e10 | +1.238e9, -3.590e10 | +1.333e9 | 1.08 |
| 0.9 / gm2 | +3.221e9, -7.666e9 | +3.221e9, -7.666e9 | +6.667e9 | 2.07 |
| 1.0 / gm2 | +4.392e9, -5.059e9 | (not in the deck) | infinity | |
| 1.02 / gm2 | +4.668e9, -4.668e9 | (not in the deck) | -3.333e10 | |
| 1.1 / gm2 | -3.443e9, +5.867e9 | -3.443e9, +5.867e9 | -6.667e9 | 1.94 |
| 2 / gm2 | -6.541e8, +1.699e10 | -6.541e8, +1.699e10 | -6.667e8 | 1.02 |

The compensation zero is right at 0.9/gm2 (+3.22e9 rad/s) and left at 1.1/gm2 (-3.44e9 rad/s),
as part 1 says. Near 1/gm2 the formula of part 1 gives about twice the magnitude of the least
root. Well away from it, at 0.5 and 2/gm2, it is within 8%.

## 3. The signal-path argument of the second reference

Part 1 of "An intuitive way to judge the zero position in a two-stage amplifier" states that more
than one path between two nodes gives a zero. When the high-frequency signals of the paths add in
phase at the output, the zero is in the left half plane, and when they add in anti-phase it is in
the right half plane. Its example of the first kind is the mirror zero of the five-transistor
pair, whose two paths reach the output with the same sign.

For the Miller stage the reference replaces Cc by a resistor Rm. Rm = 0 forces input and output in
phase, so the feedforward overturns the inverting stage and the zero is in the right half plane.
An infinite Rm isolates them and keeps the inverting sign. Between the two lies a boundary value
of Rm where the sign changes. The expression of that boundary is missing from the copy of the
reference held here, whose sentence breaks off before it.

The boundary follows from the gain at high frequency, where Cc is a short and only Rz is left in
the feedforward path (load left out):

    v(out)/v(x) = 1 - gm2 Rz

For Rz < 1/gm2 the feedforward overturns the inverting sign of the main path, in anti-phase with
it, so the zero is in the right half plane. For Rz > 1/gm2 the sum keeps the sign of the main
path, in phase with it, so the zero is in the left half plane. The boundary is Rz = 1/gm2. The
argument of the second reference therefore agrees with part 1. The zero is left only for Rz larger
than 1/gm2, which is the side of larger Rm in its own thought experiment.

## 4. The wording of the reference against the correct sense

| | wording |
|---|---|
| the reference, step 3 | Rz = 1/gm2 moves the zero to infinity, "or take Rz slightly less than 1/gm2 to push the zero into the left half plane and cancel the second pole" |
| correct | Rz = 1/gm2 moves it to infinity. Rz less than 1/gm2 leaves it in the right half plane, further out. Rz greater than 1/gm2 brings it into the left half plane, onto p2 at (1 + CL/Cc + C1/Cc + C1 CL/Cc^2)/gm2 |

`riosize hand` prints both lines in its step 3 and marks the first as the error of the reference.

## Pitfalls

- Rz set "slightly less than 1/gm2", as the reference says, leaves a right-half-plane zero near
  ten times gm2/Cc. That gives phase lag where the reference expected lead.
- With Cgd, one zero of a .pz run is always on the right, so "left at 1.1/gm2" fails if every zero
  is read (Design review of the plan, DR-5). Read the zero of least magnitude and report the other
  apart.
- The formula of part 1 is about twice off near 1/gm2 in case 1 (the table of part 2). Use the
  quadratic there.
- The model's @m[cgd] of M6 reads 1.6 to 1.7 fF, against 132.5 fF of drain-to-gate feed-forward
  capacitance from the AC current (part 5). Read Cff from the current.
- A .pz of the block also returns the fets' own zeros, and a zero of the bias node with M7 on the
  mirror (part 6). Pick only between the two roots of the quadratic.
- ngspice-45 can give up a .pz search with a warning, still print zeros and exit 0 (seen with a
  floating bias diode in the deck). The study fails on that warning.

## 5. The .pz study of the block

`riosize pz SPEC` runs ngspice .pz on the second stage of the sized design at each process corner
(tt, ss, ff, sf and fs, with the res and cap levels and the temperature of the locked [[corner]]
table). The study circuit is not the block. Its Rz is ideal (Design review of the plan, DR-5), and
it holds:

- M6 and M7 of the kit with the design's W, L and fingers. In a first op run, M7 mirrors the 10 uA
  reference through M8 and M6's gate is set where the two drain currents cancel with OUT at VDD/2.
  I6 equals the design file's figure to 0.1 uA at every corner (327.2 uA at tt).
- For the .pz runs, a source on M7's gate at the mirror's voltage, the input source on X at M6's
  gate voltage, and a 1 kH inductor from OUT to a DC source at VDD/2, which holds OUT at its op
  point.
- Cc, the design's cap_mim_m3_2 at the corner, and CL, the corner's 5 pF.

We read gm2 and Cff in the op run from the drain current of M6 per gate volt at 1 MHz, with OUT at
AC ground. gm2 is minus its real part and Cff its imaginary part over omega. Cff is the
drain-to-gate feed-forward capacitance of M6, which Design review of the plan, R-9, asks to be read
from an AC or transcapacitance measurement, and it takes the place of Cgd in the quadratic of
part 2. The model's @m[cgd] is not used, because it reads 1.6 to 1.7 fF against 132.5 fF from the
current.

Rz is stepped over 0, 0.5, 0.9, 1 + Cff/Cc, 1.1, 1.1 (1 + Cff/Cc), 2 and 1 + CL/Cc times 1/gm2,
and over the design's own Rz at the corner, one .pz run each. At Rz = 0, Cc is placed directly on
X and the quadratic is linear, with the one root +gm2/(Cc + Cff).

.pz returns more zeros than the quadratic's two, so the study drops two groups before the pick:

- zeros under 0.001 gm2/Cc. The holding inductor gives one, printed as exactly 0.
- zeros over 300 gm2/Cc, which belong to the fets (9 or 10 at each Rz, from 1070 gm2/Cc up). With
  rbodymod set to 0 in run F, 3 of the 9 at tt and 0.9/gm2 were left, so most of them come from
  the body resistors of the kit's models.

What remains must be the quadratic's one root at Rz = 0, and two roots elsewhere, one on each
side, or the step fails. The compensation zero is the root of least magnitude of those two, and
the other is reported apart. The quadratic's far root is largest at 0.5/gm2, where it reaches
16 gm2/Cc on the block and 54 gm2/Cc in case 1, well inside the bounds. A zero with a real part of
exactly 0 lies on the imaginary axis, in neither half plane, and fails wherever a side is held. An
exact tie of magnitudes can only come at the exchange, where no side is held, and goes to the right
root.

The study holds the compensation zero right for Rz up to 0.9/gm2 and left from
1.1 (1 + Cff/Cc)/gm2, where R-9 of the same review moves the left-side check from 1.1/gm2. The
steps between, around the exchange, are reported and not held. At 0, 0.5/gm2, 2/gm2 and
(1 + CL/Cc)/gm2, every .pz root must be within 20% of the quadratic's root on its side, with the
quadratic taken at the gm2, Cff and Cc of the op run. A wrong side, a root off the quadratic, a
.pz that gives up or prints garbage, and a missing output each fail the study with exit 1, naming
the corner and Rz. The tables are written only once every corner has passed.

The tests of `riosize pz` run the deck of case 1 (run A) through the same reader and classifier.
They get the compensation zero right at 0.9/gm2 (+3.221e9 rad/s) and left at 1.1/gm2
(-3.443e9 rad/s).

## 6. Results at the five process corners

In run D the compensation zero is right at 0, 0.5 and 0.9/gm2 and left from 1.1 (1 + Cff/Cc)/gm2
up, including the design's own Rz, at every corner. Every .pz root at the four compared steps is
within 0.81% of the quadratic.

| corner | res, cap | gm2 (mS) | Cff (fF) | Cc (pF) | exchange, Rz gm2 | zero at 0.9/gm2 (rad/s) | zero at 1.1 (1 + Cff/Cc)/gm2 (rad/s) | design Rz (Ohm) | design Rz gm2 | zero at the design's Rz (rad/s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nom, nom | 4.072 | 132.5 | 1.500 | 1.088 | +6.941e9 | -7.063e9 | 2505 | 10.20 | -2.946e8 |
| ss | high, high | 4.027 | 132.5 | 1.685 | 1.079 | +6.466e9 | -6.562e9 | 2758 | 11.11 | -2.363e8 |
| ff | low, low | 4.117 | 132.5 | 1.326 | 1.100 | +7.467e9 | -7.622e9 | 2220 | 9.14 | -3.809e8 |
| sf | nom, nom | 4.079 | 132.5 | 1.500 | 1.088 | +6.951e9 | -7.074e9 | 2505 | 10.22 | -2.946e8 |
| fs | nom, nom | 4.062 | 132.6 | 1.500 | 1.088 | +6.921e9 | -7.043e9 | 2505 | 10.18 | -2.947e8 |

The sweep at tt, zeros in rad/s, with .pz over the quadratic for the compensation zero and then
the other:

| Rz gm2 | Rz (Ohm) | right zero | left zero | compensation zero | held | .pz / quadratic |
|---|---|---|---|---|---|---|
| 0 | 0 | +2.494e9 | | +2.494e9, right | right | 1.000 |
| 0.5 | 122.8 | +4.141e9 | -3.998e10 | +4.141e9, right | right | 1.000, 0.992 |
| 0.9 | 221.0 | +6.941e9 | -1.334e10 | +6.941e9, right | right | 1.001, 0.998 |
| 1.088 (1 + Cff/Cc) | 267.2 | +8.767e9 | -8.748e9 | -8.748e9, left | not held | 0.999, 1.001 |
| 1.1 | 270.1 | +8.886e9 | -8.540e9 | -8.540e9, left | not held | 0.999, 1.001 |
| 1.197, 1.1 (1 + Cff/Cc) | 294.0 | +9.878e9 | -7.063e9 | -7.063e9, left | left | 0.999, 1.002 |
| 2 | 491.1 | +1.660e10 | -2.523e9 | -2.523e9, left | left | 1.000, 1.004 |
| 4.332 (1 + CL/Cc) | 1063.9 | +2.397e10 | -8.083e8 | -8.083e8, left | left | 1.000, 1.006 |
| 10.20, the design | 2505.5 | +2.795e10 | -2.946e8 | -2.946e8, left | left | 1.000, 1.007 |

- Cff is 132.5 fF at every corner and Cff/Cc runs from 0.079 (ss) to 0.100 (ff), so the exchange
  falls at 1.079 to 1.100/gm2 (266.8 to 268.0 Ohm). At Rz = (1 + Cff/Cc)/gm2 the two .pz roots
  differ by 0.21 to 0.24% in magnitude, and the left one is the smaller at every corner.
- At 1.1/gm2 the compensation zero is left at every corner, but at ff the step is only 0.005%
  beyond the exchange and its two roots are 0.25% apart. The left side is therefore held at
  1.1 (1 + Cff/Cc)/gm2.
- Rz gm2 of the design is 9.14 (ff) to 11.11 (ss), far above the exchange, with the compensation
  zero at -2.36e8 to -3.81e8 rad/s.
- The design's Rz reads 2758 Ohm at ss and 2220 Ohm at ff, where the design file's header gives
  2843 and 2152 Ohm. In run E, res_high_po_0p35 follows the fet parameter file as well as the res
  level. At level high it is 2843 Ohm under the fet file of tt and 2758 Ohm under that of ss, and at
  level low 2152 Ohm under tt and 2220 Ohm under ff. The sizer's R(L) takes the fet file of tt at
  every level.
- gm2 from the AC current at tt is 4.072 mS, 0.55% under @m[gm] of the op (4.095 mS, run F).
- With M7 on the bias mirror (run F), .pz printed a further zero at -6.59e7 rad/s at every Rz at
  tt, below the compensation zero. It comes with the bias node, which OUT reaches through M7, and
  at 0.9/gm2 the mirror adds a pole as well (.pz poles at -1.13e8 and -9.14e6 rad/s, against
  -1.57e7 rad/s with M7's gate on a source). The study holds M7's gate on a source, so that only
  the quadratic's roots are left between the two bounds.
- The study is held at the five process corners only. Of the six crossings (run G), five pass with
  the same sides. At ss_cold, ngspice-45 gave up the .pz search at Rz = 0 after 524 trials, so
  the study failed there, although the quadratic's root (+2.586e9 rad/s) was among the zeros it
  printed.

## Key points

- The zero of Rz in series with Cc is at s = 1 / (Cc (1/gm2 - Rz)), left only for Rz > 1/gm2.
- The "slightly less than 1/gm2" of the reference is the wrong sense. riosize prints it as the
  error of the reference beside the correct one.
- With Cgd, two zeros straddle the axis. The compensation zero is the one of least magnitude, and
  it changes side at (1 + Cgd/Cc)/gm2 (1.02/gm2 in case 1).
- Case 1 (run A) gives +3.22e9 rad/s at 0.9/gm2 and -3.44e9 rad/s at 1.1/gm2.
- The zero on p2 needs Rz = (1 + CL/Cc + C1/Cc + C1 CL/Cc^2)/gm2, which is 5.633/gm2 for the default
  spec of run C.
- On the block (run D), the compensation zero is right up to 0.9/gm2 and left from
  1.1 (1 + Cff/Cc)/gm2 at all five process corners, with .pz within 0.81% of the quadratic. Cff is
  132.5 fF and the exchange falls at 1.079 to 1.100/gm2.
- Rz gm2 of the design is 9.14 to 11.11 over the five process corners.
