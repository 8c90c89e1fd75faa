# The first sizing of opamp_2stage, worked by hand

Before `riosize size` existed, the two-stage buffer was sized by hand from the five steps of
"Two-stage op-amp and folded cascode: pole positions before and after compensation", section 4.2,
part 2. It was checked with `signoff sim --schematic` at the five corners, and it signed off after
extraction (the performance notes, runs A and B, commit 9d2e69b). The hand-worked sizes were:

| device | w (um) | l (um) | fingers |
|---|---|---|---|
| M1 | 4 | 2 | 16 |
| M2 | 4 | 2 | 16 |
| M3 | 5 | 1.5 | 6 |
| M4 | 5 | 1.5 | 6 |
| M5 | 4 | 1 | 12 |
| M6 | 5 | 0.5 | 24 |
| M7 | 4 | 1 | 96 |
| M8 | 4 | 1 | 4 |
| RZ | | 2.4 | 1 segment |
| CC | 27.25 | 27.25 | 1 unit |

Widths are per finger. `riosize size` later turned this reasoning into rules: the gm/ID and L of
each role, the currents from the gm needs at every corner, and Rz with the zero below p2. The spec
key zero_over_p2 took the placement chosen here, 0.62, until the re-sizing for the eleven locked
corners set it to 0.5 (the crossing study). The design file now holds the output of the sizer.
We keep the hand-worked notes here as they stood in design/buffer_2stage.sized.toml at commit
1fe49ed, restated step by step with the same figures.

## Targets

The locked limits (signoff/buffer_2stage.limits.toml) apply at tt, ss, ff, sf and fs, at 1.5 V,
27 C and CL = 5 pF:

| row | limit |
|---|---|
| loop gain | >= 60 dB |
| GBW | >= 20 MHz |
| PM | >= 55 deg |
| IDD at 1.95 V | <= 400 uA |
| offset sigma | <= 2 mV |
| offset mean +- 3 sigma | within +-6 mV |
| mismatch yield | 95% of samples meeting gain, GBW and PM |

The spec of that time asked for a GBW of 26 MHz (1.3 times the row) at every corner and for p2 at
2 GBW.

## Headroom

Headroom at 1.5 V sets the frame. An ngspice op point of this design at tt (the kit's tt section)
gives these thresholds:

- nfet_01v8 has a VTH of 0.59 V at L = 1, falling with L (0.55 V at L = 2)
- pfet_01v8 has a |VTH| of 1.01 V at L = 1, falling at short L (0.98 V at 0.5)

VSG3 = 1.14 V therefore puts X1 and N1 at about 0.37 V and the common source of the pair at
0.75 - VGS1 = 0.13 V. The tail M5 has 0.13 V for a VDSsat of 0.08 V. The pair is long (L = 2, for
a lower VTH at the cost of area) and wide, in weak inversion at gm/ID = 20.7. M5, M7 and M8 run at
0.63 uA/um so that their VDSsat is 0.08 V.

## Step 4 first, Cc

Cc = 0.3 CL = 1.5 pF is one cap_mim_m3_2 of 27.25 x 27.25 um. An ngspice AC run at 1 MHz gives
1.502 pF at the nominal corner, 1.686 pF at cap high (ss) and 1.327 pF at cap low (ff).

## Step 1, gm1

GBW = gm1 / (2 pi Cc) must hold at every corner, so the largest Cc (ss) sets the need:

    gm1 >= 2 pi 26e6 1.686e-12 = 275 uS

At gm/ID = 20.7 this is ID1 = 13.4 uA and a tail of 27 uA. M5 has 12 fingers against the 4 of M8,
which draws 3 x 10 uA = 30 uA. The op point gives 26.9 uA, since the VDS of M5 (0.13 V) is below
that of M8 (0.63 V). At the op point gm1 = 278.5 uS, and gm1 / (2 pi Cc) is 29.5 MHz at tt and
26.3 MHz at ss.

## Step 2, p2

The reference asks for gm2 >= 2 pi CL (2.5 GBW) = 2.04 mS at 26 MHz. The compensation puts the
left-half-plane zero near p2 instead (Design review of the plan, DR-1), so p2 may sit lower. With
C1 the X1 node (Cgg6 of 0.31 pF plus the drains of M2 and M4, about 0.45 pF in all),

    p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL))

p2 = 2 GBW at the smallest Cc (ff) needs

    gm2 >= 2 pi 52e6 (C1 + CL + C1 CL / Cc) = 2 pi 52e6 7.15e-12 = 2.34 mS

I6 is 24 x 10 uA (M7 of 96 fingers), and gm6 at the op point is 2.52 mS (gm/ID = 10.4 at
L = 0.5). At tt this gives p2 = 2.52e-3 1.50e-12 / (2 pi 10.43e-24) = 57.7 MHz. A first pass with
I6 = 160 uA (p2 about 1.3 GBW) gave a PM of 59 to 60 deg at ff on the schematic. That was too
little to leave margin for the extraction, so I6 was raised by 1.5.

The mirror is balanced to avoid a systematic offset, with (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5.
Here 240 / 20 = 12 and 2 x 96 / 12 = 16. Note that L6 = 0.5 against L4 = 1.5 lowers VTH6 by
0.05 V, so M6 needs less W/L at the same VSG. The simulated systematic offset is 0.05 to 0.17 mV
over the corners.

## Step 3, the zero

Without Rz the zero sits at +gm2 / (2 pi Cc) = 267 MHz, in the right half plane. The reference
says that Rz = 1/gm2 sends it to infinity (1/gm6 = 397 Ohm) and that "slightly less than 1/gm2"
moves it left. The correct sense is the other. The zero is at s = 1 / (Cc (1/gm2 - Rz)), left of
the axis only for Rz > 1/gm2 ("The side of the compensation zero", part 1).

With C1 counted, the zero lands on p2 at

    Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2 = 5.63 / gm2 = 2.23 kOhm

With 1 + CL/Cc alone it would be 4.33 / gm2 = 1.72 kOhm.

Rz is drawn as res_high_po_0p35 with R(L) = 0.963 kOhm (two heads) + 0.995 kOhm/um at the nominal
res corner. These figures come from ngspice op points with the kit's nominal res parameters at
L = 0.5, 1, 2 and 4 um, which gave 1.461, 1.958, 2.953 and 4.943 kOhm (Design review of the plan,
DR-6). tests/test_rz.py holds the drawn value to them.

Schematic trials with Cc = 1.47 pF gave the PM at ff, the worst corner:

| Rz length | Rz | PM at ff |
|---|---|---|
| 1.3 um | 2.26 kOhm (zero on p2) | 59.0 deg |
| 1.8 um | 2.75 kOhm | 62.6 deg |
| 2.4 um | 3.35 kOhm | 66.1 deg |

L = 2.4 um was chosen to leave margin after extraction. It puts the zero at
1 / (2 pi Cc (Rz - 1/gm6)) = 1 / (2 pi 1.50e-12 2.95e3) = 36 MHz, 1.6 times below p2. The cost is
a pole-zero doublet that slows the last part of settling. The step bench will show it, but it is
not built yet.

## Step 5, simulation

`signoff sim --schematic` ran the loop and dc benches at the five corners with 30 mismatch
samples:

| figure | result |
|---|---|
| gain | 69.0 to 75.1 dB |
| GBW | 27.9 to 32.7 MHz |
| PM, over the samples | 65.6 to 81.1 deg |
| IDD at 1.95 V | 289 uA |
| offset sigma | 1.01 mV |
| offset mean +- 3 sigma | within -2.9 to +3.3 mV |

The extracted figures are those of the sign-off, and the performance notes give them with the run
that made them.

## The phase-margin faults

PM in degrees on the schematic:

| case | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| design | 74 | 80 | 67 | 72 | 75 |
| Rz shorted | 43 | 46 | 39 | 41 | 43 |
| Cc halved | 40 | 47 | 33 | 39 | 41 |
| M7 cut to a third | 54 | 60 | 46 | 52 | 54 |

## Offset by hand

The kit's models give sigma(dVTH) = A / sqrt(W L mult), with A = 3.36 mV um for the nfet and
5.86 mV um for the pfet.

| part | each device | both devices | at the input |
|---|---|---|---|
| input pair | 3.36 / sqrt(128) = 0.30 mV | 0.42 mV | 0.42 mV |
| mirror | 5.86 / sqrt(45) = 0.87 mV | 1.24 mV | 0.72 mV (times gm3/gm1 = 163/278 = 0.59) |
| together | | | 0.83 mV |

The length and width factors of the models add about 8%, which gives 0.9 mV against 1.01 mV
simulated.

## Against the sizer's design

The first design of the sizer (design/buffer_2stage.sized.toml, `make size` at commit 2fed7f1)
kept the same lengths and roles. It differs in these devices:

| device | by hand | sizer at 2fed7f1 | reason |
|---|---|---|---|
| M1, M2 | 16 fingers at gm/ID 20.7 | 20 fingers at gm/ID 21 | the tail-headroom need of 30 mV at the worst corner, fs, where the hand design left 19 mV by the tables |
| M6 | 24 fingers | 21 fingers | the least sink whose gm6 meets the gm2 need at every corner (p2 at 2 GBW at the smallest Cc), where the hand design took 1.5 times a first pass |
| M7 | 96 fingers | 91 fingers | as for M6 |
| Rz | L 2.4 um | L 2.71 um, 3.66 kOhm | the zero at 0.62 x p2 of the sized gm6 |
| Cc | 27.25 um | 27.24 um | |

The performance notes, part 8, give its sign-off (runs E and F). The sizer has since re-sized the
buffer for the eleven locked corners (the crossing study).
