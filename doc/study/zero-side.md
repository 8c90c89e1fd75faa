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
study that checks this on the block comes with the sim step (riosize:pz).

## Runs

All three runs were made on this machine on 2026-12-25.

| run | what was run |
|---|---|
| A | `ngspice -b tests/cases/review/zero_side_case1.sp` (ngspice-45), the deck of case 1 of the second review of the plan (Design review of riosize, second review case 1), with Rz stepped over 0.5, 0.9, 1.1 and 2 / gm2. It gives the same four roots as that review's run of the deck |
| B | the two formulas of parts 1 and 2, evaluated in Python 3.11 at the figures of case 1 (gm2 = 1 mS, Cc = 1.5 pF, Cgd = 0.03 pF) |
| C | `riosize hand spec/buffer_2stage.toml`, the hand flow as committed with this note at 9d2e69b, on the default spec of that commit (GBW 26 MHz, p2 at 2 GBW) |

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

## 5. The simulation

The .pz study of the block comes with the sim step and stands as riosize:pz in signoff/pending. It
will take the zero of least magnitude at each Rz and report the other apart, check its sign at 0.9
and 1.1/gm2, and compare the .pz roots with the quadratic within 20% at Rz = 0, 0.5/gm2, 2/gm2 and
(1 + CL/Cc)/gm2. The study circuit has an ideal Rz (Design review of the plan, DR-5). Note that
Design review of the plan, R-9, moves the left-side check to 1.1 (1 + Cff/Cc)/gm2, with Cff the
drain-to-gate feed-forward capacitance of M6 read from an AC or transcapacitance measurement.
Until the study is built, the study circuit of case 1 (tests/cases/review/zero_side_case1.sp) and
run A are what stands.

## Key points

- The zero of Rz in series with Cc is at s = 1 / (Cc (1/gm2 - Rz)), left only for Rz > 1/gm2.
- The "slightly less than 1/gm2" of the reference is the wrong sense. riosize prints it as the
  error of the reference beside the correct one.
- With Cgd, two zeros straddle the axis. The compensation zero is the one of least magnitude, and
  it changes side at (1 + Cgd/Cc)/gm2 (1.02/gm2 in case 1).
- Case 1 (run A) gives +3.22e9 rad/s at 0.9/gm2 and -3.44e9 rad/s at 1.1/gm2.
- The zero on p2 needs Rz = (1 + CL/Cc + C1/Cc + C1 CL/Cc^2)/gm2, which is 5.633/gm2 for the default
  spec of run C.
