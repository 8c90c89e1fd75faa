# The first sizing of opamp_2stage, worked by hand

Summary. Before `riosize size` existed, the first pass through the flow (issue 2) sized the
two-stage buffer by hand from the five steps of "Two-stage op-amp and folded cascode: pole
positions before and after compensation", section 4.2, part 2, and checked it with
`signoff sim --schematic` at the five corners; it signed off (doc/performance.md, runs A and B,
commit 9d2e69b). `riosize size` (src/riosize/size.py) turned its reasoning into rules: the roles'
gm/ID and L, the currents from the gm needs at every corner, Rz with the zero below p2
(spec key zero_over_p2 = 0.62, the placement chosen here). The design file now holds the
sizer's output; this page keeps the hand-worked notes as they stood in
design/buffer_2stage.sized.toml at commit 1fe49ed, with their sizes:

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

## The notes

```
buffer_2stage: first sizing of opamp_2stage, worked by hand from the five steps of "Two-stage
op-amp and folded cascode: pole positions before and after compensation", section 4.2, part 2,
for spec/buffer_2stage.toml, and checked by `signoff sim --schematic` at the five corners;
`riosize size` replaces this file in a later step. Units: w and l in um (w is one finger).

Targets (signoff/buffer_2stage.limits.toml): at tt, ss, ff, sf, fs, 1.5 V, 27 C, CL = 5 pF:
loop gain >= 60 dB, GBW >= 20 MHz, PM >= 55 deg; IDD <= 400 uA at 1.95 V; offset sigma <= 2 mV,
mean +- 3 sigma within +-6 mV; 95% of mismatch samples meeting gain, GBW and PM. The spec asks
GBW 26 MHz (1.3 x the row) at every corner and p2 at 2 GBW.

Headroom at 1.5 V sets the frame. Op point at tt (ngspice, kit's tt section, this design):
VTH of nfet_01v8 is 0.59 V at L = 1 and falls with L (0.55 V at L = 2); |VTH| of pfet_01v8 is
1.01 V at L = 1 and falls at short L (0.98 V at 0.5). So VSG3 = 1.14 V puts X1 and N1 at
about 0.37 V, the pair's common source at 0.75 - VGS1 = 0.13 V, and the tail M5 has 0.13 V
for a VDSsat of 0.08 V. The pair is long (L = 2, lower VTH, more area) and wide (weak
inversion, gm/ID = 20.7), and M5, M7, M8 run at 0.63 uA/um so that their VDSsat is 0.08 V.

Step 4 first, Cc = 0.3 CL = 1.5 pF: one cap_mim_m3_2 of 27.25 x 27.25 um, 1.502 pF at the
  nominal corner, 1.686 pF at cap high (ss), 1.327 pF at cap low (ff) (ngspice AC at 1 MHz).
Step 1, GBW = gm1 / (2 pi Cc), at every corner: the need is set by the largest Cc (ss):
  gm1 >= 2 pi 26e6 1.686e-12 = 275 uS. At gm/ID = 20.7, ID1 = 13.4 uA, so the tail is 27 uA:
  M5 = 12 fingers against M8's 4 (3 x 10 uA = 30 uA drawn; 26.9 uA at the op point, since
  M5's VDS of 0.13 V is below M8's 0.63 V). Op point: gm1 = 278.5 uS; gm1 / (2 pi Cc)
  = 29.5 MHz at tt and 26.3 MHz at ss.
Step 2, p2. The reference asks gm2 >= 2 pi CL (2.5 GBW) = 2.04 mS at 26 MHz. Section 2.1 of
  the plan (design review DR-1) puts the left-half-plane zero near p2 instead, so p2 may sit
  lower: p2 = gm2 Cc / (2 pi (C1 Cc + C1 CL + Cc CL)), with C1 the X1 node (Cgg6 0.31 pF
  plus the drains of M2 and M4, about 0.45 pF in all). p2 = 2 GBW at the smallest Cc (ff)
  needs gm2 >= 2 pi 52e6 (C1 + CL + C1 CL / Cc) = 2 pi 52e6 7.15e-12 = 2.34 mS. I6 = 24 x
  10 uA (M7 = 96 fingers): gm6 at the op point 2.52 mS (gm/ID = 10.4 at L = 0.5); at tt
  p2 = 2.52e-3 1.50e-12 / (2 pi 10.43e-24) = 57.7 MHz. A first pass with I6 = 160 uA
  (p2 about 1.3 GBW) gave PM 59 to 60 deg at ff on the schematic, too little for the
  extraction; I6 was raised by 1.5.
  Balanced mirror (no systematic offset): (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5: 240 / 20 = 12
  and 2 x 96 / 12 = 16 (L6 = 0.5 against L4 = 1.5 lowers VTH6 by 0.05 V, so M6 needs less
  W/L at the same VSG). Simulated systematic offset: 0.05 to 0.17 mV over the corners.
Step 3, the zero. Without Rz it sits at +gm2 / (2 pi Cc) = 267 MHz, right half plane. The
  reference says Rz = 1/gm2 sends it to infinity (1/gm6 = 397 Ohm) and "slightly less than
  1/gm2" moves it left; the correct sense is the other (plan, section 3): the zero is at
  s = 1 / (Cc (1/gm2 - Rz)), left of the axis only for Rz > 1/gm2. On p2, with C1 counted:
  Rz = (1 + CL/Cc + C1/Cc + C1 CL / Cc^2) / gm2 = 5.63 / gm2 = 2.23 kOhm (1 + CL/Cc alone:
  4.33 / gm2 = 1.72 kOhm). Rz is drawn as res_high_po_0p35 with R(L) = 0.963 kOhm (two heads)
  + 0.995 kOhm/um at the nominal res corner (ngspice op points with the kit's nominal res
  parameters at L = 0.5, 1, 2, 4: 1.461, 1.958, 2.953, 4.943 kOhm; design review DR-6;
  tests/test_rz.py holds the drawn value to it). Schematic trials with Cc = 1.47 pF, PM at ff
  (the worst corner): L = 1.3 um (2.26 kOhm, zero on p2) 59.0 deg; L = 1.8 um (2.75 kOhm)
  62.6 deg; L = 2.4 um (3.35 kOhm) 66.1 deg. Chosen L = 2.4 um: the zero at
  1 / (2 pi Cc (Rz - 1/gm6)) = 1 / (2 pi 1.50e-12 2.95e3) = 36 MHz, 1.6 x below p2, for
  margin after extraction. Cost: a pole-zero doublet that slows the last part of settling
  (the step bench, not built yet, will show it).
Step 5, simulation (signoff sim --schematic, loop and dc, five corners, 30 mismatch samples):
  gain 69.0 to 75.1 dB, GBW 27.9 to 32.7 MHz, PM 65.6 to 81.1 deg over samples, IDD 289 uA
  at 1.95 V, offset sigma 1.01 mV, mean +- 3 sigma within -2.9..+3.3 mV. The extracted
  figures are the sign-off's (doc/performance.md names the run).
Faults of the request, PM on the schematic at tt/ss/ff/sf/fs (design: 74/80/67/72/75 deg):
  Rz shorted 43/46/39/41/43; Cc halved 40/47/33/39/41; M7 cut to a third 54/60/46/52/54.
Offset by hand: sigma(dVTH) = A / sqrt(W L mult) with A = 3.36 mV um (nfet) and 5.86 mV um
  (pfet) in the kit's models: pair 3.36 / sqrt(128) = 0.30 mV each, 0.42 mV for the pair;
  mirror 5.86 / sqrt(45) = 0.87 mV each, 1.24 mV, times gm3/gm1 = 163/278 = 0.59 -> 0.72 mV;
  together 0.83 mV (the models' length and width factors add about 8%: 0.9 mV), against
  1.01 mV simulated.
```

## Against the sizer's design
The sizer (design/buffer_2stage.sized.toml, `make size` at commit 2fed7f1) chose the same lengths
and roles; it differs in the pair (20 fingers at gm/ID 21, against 16 at 20.7: its tail-headroom
need of 30 mV at the worst corner, fs, where the hand design left 19 mV by the tables), M6 (21
fingers against 24) and M7 (91 against 96): the least sink whose gm6 meets the gm2 need at every
corner (p2 at 2 GBW at the smallest Cc), where the hand design took 1.5 times a first pass; Rz
(L 2.71 um, 3.66 kOhm, against 2.4 um: the zero at 0.62 x p2 of the sized gm6) and Cc (27.24 um
against 27.25). doc/performance.md, part 8, gives its sign-off (runs E and F).
