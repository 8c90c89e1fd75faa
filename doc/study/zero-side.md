# The side of the compensation zero: an erratum to step 3 of the reference

Summary. Step 3 of "Two-stage op-amp and folded cascode: pole positions before and after
compensation" (section 4.2, part 2) says that Rz "slightly less than 1/gm2" pushes the
right-half-plane zero into the left half plane to cancel the second pole. The sense is the other
way round. With Rz in series with Cc across a second stage of transconductance gm2, the zero is at
s = 1 / (Cc (1/gm2 - Rz)): right half plane for Rz < 1/gm2, at infinity for Rz = 1/gm2, left half
plane only for Rz > 1/gm2. "An intuitive way to judge the zero position in a two-stage amplifier"
(parts 1 and 2) reaches the same sense by its signal-path argument. With M6's Cgd counted the
numerator becomes a quadratic whose two roots always straddle the axis; the compensation zero is
the root of least magnitude, and it changes side at Rz = (1 + Cgd/Cc)/gm2, that is at 1/gm2 to
within Cgd/Cc. riosize sets Rz above 1/gm2 (architecture section 2.1: the zero on p2) and
`riosize hand` prints the reference's wording beside the correct sense. The .pz study that
checks this on the block comes with the sim step (riosize:pz).

Runs that made the figures below, all on this machine on 2026-12-25:
- run A: `ngspice -b tests/cases/review/zero_side_case1.sp` (ngspice-45), the second review's
  case 1 deck, Rz stepped over 0.5, 0.9, 1.1 and 2 / gm2; the same four roots as the second
  review's run of that deck;
- run B: the two formulas of parts 1 and 2 evaluated in Python 3.11 at the figures of case 1
  (gm2 = 1 mS, Cc = 1.5 pF, Cgd = 0.03 pF);
- run C: `riosize hand spec/buffer_2stage.toml` (this step's hand flow).

## 1. The zero without Cgd

The zero of v(out)/v(x) is the s where the output current is nought with v(x) = v nonzero: the
current that the Rz-Cc branch carries into OUT equals the current gm2 v that the second stage
draws from it. With v(out) = 0 the branch carries v / (Rz + 1/(s Cc)) = s Cc v / (1 + s Cc Rz):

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

Rz slightly below 1/gm2 does not move the zero left: it moves it further out to the right (ten
times gm2/Cc at 0.9/gm2). The zero crosses through infinity at Rz = 1/gm2 and comes back from
minus infinity; each step of Rz above 1/gm2 brings it closer in on the left. With C1 counted, the
value that puts it on p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)) is

    Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2,

5.633 / gm2 = 2.413 kOhm for spec/buffer_2stage.toml (run C: gm2 = 2.335 mS, Cc = 1.5 pF,
CL = 5 pF, C1 = 0.45 pF), far above 1/gm2 = 428.3 Ohm.

## 2. With M6's Cgd: a quadratic whose roots straddle the axis

M6's gate-drain capacitance Cgd sits from X to OUT beside the Rz-Cc branch. The zero condition
becomes s Cgd + s Cc / (1 + s Cc Rz) = gm2; multiplied out:

    s^2 Cgd Cc Rz + s (Cc + Cgd - gm2 Cc Rz) - gm2 = 0.

The product of the roots is -gm2 / (Cgd Cc Rz) < 0: at every Rz > 0 one root is right and one
left, so "the zero is left" cannot be read off the set of zeros; one must say which zero. As
Cgd -> 0 the root of least magnitude tends to the zero of part 1 and the other runs off to
infinity; the root of least magnitude is the compensation zero, the other is the Cgd zero. Their
magnitudes are equal where the middle coefficient vanishes, Rz = (1 + Cgd/Cc) / gm2; below it the
right root is the smaller, above it the left. So the compensation zero changes side at
(1 + Cgd/Cc)/gm2, 1.02/gm2 in case 1, and the zero tracked continuously from +gm2/(Cc + Cgd) at
Rz = 0 never changes side at all (the roots never cross the axis): it hands the compensation
role to the other root on the way.

Case 1 (gm2 = 1 mS, Cc = 1.5 pF, Cgd = 0.03 pF), roots in rad/s, least magnitude first:

| Rz | quadratic (run B) | ngspice .pz (run A) | part 1's formula (run B) | part 1 / least root |
|---|---|---|---|---|
| 0.5 / gm2 | +1.238e9, -3.590e10 | +1.238e9, -3.590e10 | +1.333e9 | 1.08 |
| 0.9 / gm2 | +3.221e9, -7.666e9 | +3.221e9, -7.666e9 | +6.667e9 | 2.07 |
| 1.0 / gm2 | +4.392e9, -5.059e9 | (not in the deck) | infinity | |
| 1.02 / gm2 | +4.668e9, -4.668e9 | (not in the deck) | -3.333e10 | |
| 1.1 / gm2 | -3.443e9, +5.867e9 | -3.443e9, +5.867e9 | -6.667e9 | 1.94 |
| 2 / gm2 | -6.541e8, +1.699e10 | -6.541e8, +1.699e10 | -6.667e8 | 1.02 |

The compensation zero is right at 0.9/gm2 (+3.22e9) and left at 1.1/gm2 (-3.44e9), as part 1
says; near 1/gm2 part 1's formula is about twice the least root's magnitude, and well away from
it (0.5 and 2/gm2) it is within 8%.

## 3. The second reference's signal-path argument

"An intuitive way to judge the zero position in a two-stage amplifier", part 1: more than one
path between two nodes gives a zero; when the paths' high-frequency signals add in phase at the
output the zero is in the left half plane (its example: the mirror zero of the five-transistor
pair, whose two paths reach the output with the same sign), when they add in anti-phase it is in
the right half plane. For the Miller stage it replaces Cc by a resistor Rm: Rm = 0 forces input
and output in phase (the feedforward overturns the inverting stage: right half plane), Rm
infinite isolates them and keeps the inverting sign, and between the two there is a boundary
value of Rm where the sign changes (the expression of that boundary is missing from the text of
the reference held here).

The boundary follows from the gain at high frequency, where Cc is a short and only Rz is left
in the feedforward path (load left out): v(out)/v(x) = 1 - gm2 Rz. For Rz < 1/gm2 the
feedforward overturns the main path's inverting sign (anti-phase with it: right half plane); for
Rz > 1/gm2 the sum keeps the main path's sign (in phase with it: left half plane); the boundary
is Rz = 1/gm2. The second reference's argument therefore agrees with part 1: the zero is left
only for Rz larger than 1/gm2, the side of larger Rm in its own thought experiment.

## 4. The reference's wording against the correct sense

| | wording |
|---|---|
| the reference, step 3 | Rz = 1/gm2 moves the zero to infinity, "or take Rz slightly less than 1/gm2 to push the zero into the left half plane and cancel the second pole" |
| correct | Rz = 1/gm2 moves it to infinity; Rz less than 1/gm2 leaves it in the right half plane, further out; Rz greater than 1/gm2 brings it into the left half plane, onto p2 at (1 + CL/Cc + C1/Cc + C1 CL/Cc^2)/gm2 |

`riosize hand` prints both lines in its step 3 and marks the first as the reference's error.

⚠️ Pitfalls. (1) Setting Rz "slightly less than 1/gm2" as the reference says leaves a
right-half-plane zero close to ten times gm2/Cc: phase lag where the reference expected lead.
(2) Reading every zero of a .pz run: with Cgd one zero is always on the right, so "left at
1.1/gm2" fails if every zero is read (design review DR-5); read the zero of least magnitude and
report the other apart. (3) Trusting part 1's formula near 1/gm2: it is about twice off there in
case 1 (part 2's table); the quadratic holds.

## 5. The simulation

The .pz study of the block comes with the sim step (riosize:pz in signoff/pending): the zero of
least magnitude at each Rz, the other reported apart, its sign checked at 0.9 and 1.1/gm2, and the
.pz roots compared with the quadratic within 20% at Rz = 0, 0.5/gm2, 2/gm2 and (1 + CL/Cc)/gm2,
with an ideal Rz in the study circuit (DR-5). Until then the study circuit of case 1,
tests/cases/review/zero_side_case1.sp, and run A above are what stands.

## Key points
- The zero of Rz in series with Cc is at s = 1 / (Cc (1/gm2 - Rz)): left only for Rz > 1/gm2.
- The reference's "slightly less than 1/gm2" is the wrong sense; riosize prints it as the
  reference's error beside the correct one.
- With Cgd two zeros straddle the axis; the compensation zero is the one of least magnitude, and
  it changes side at (1 + Cgd/Cc)/gm2 (1.02/gm2 in case 1).
- Case 1 (run A): +3.22e9 rad/s at 0.9/gm2, -3.44e9 rad/s at 1.1/gm2.
- The zero on p2 needs Rz = (1 + CL/Cc + C1/Cc + C1 CL/Cc^2)/gm2, 5.633/gm2 for the default spec
  (run C).
