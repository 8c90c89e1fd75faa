# The two-stage buffer at the eleven locked corners

The buffer that signed off at the five process corners at 27 C failed one crossing once the lock
added six more corners. At sf and -40 C with res and cap low (sf_cold), 2 of 30 mismatch samples
fell below 60 dB of gain. We re-sized it with `riosize size`, holding every need at all eleven
corners. The re-sized buffer meets every binding row and every crossing twin after extraction,
with mismatch.

## Why sf_cold failed

At sf_cold the pfet threshold is at its highest (1.17 V at L = 1 um, against 1.02 V at tt, read
from the lookup tables), and the nfet threshold is the lowest of the cold corners. M6 sets the
first-stage output, X1 = VDD - VSG6, so X1 fell to 0.213 V while the fast nfet pair left the tail
at 0.117 V. M2 then had 96 mV of VDS against 54 mV of VDSsat, and its gds was five times the tt
value. The first stage lost 12 dB. The sizer had checked this margin at 27 C only. The tail had
the opposite trouble at ss_cold (20 mV over VDSsat5), where the slow nfet pair takes most of VCM.

The phase margin was worst at sf_cold too (56.9 deg extracted). The pair in weak inversion has
about 1.7 times the gm at -40 C that it has at 125 C, and res and cap low give a smaller Cc and a
smaller Rz. The crossing therefore rises while the lead of the zero falls.

## What changed

| device | before (86ade38) | after (a07543f) | why |
|---|---|---|---|
| M1, M2 | 20 x 4 um, L 2 | 32 x 4 um, L 2 | gm/ID 22 at tt (was 21) for the tail headroom at ss_cold, with the gm1 need taken at every corner at its own temperature |
| M3, M4 | 6 x 5 um, L 1.5 | 8 x 5 um, L 0.75 | the mirror copies VSG6 at tt, at the longest L whose pole stays above 3 GBW at every corner |
| M5 | 12 x 4 um, L 1 | 12 x 4 um, L 1 | |
| M6 | 21 x 5 um, L 0.5 | 42 x 5 um, L 0.35 | the longest L whose gate fits in C1 = 0.45 pF. Shorter and at gm/ID 12.5 it needs less VSG, so X1 rises by 67 mV at sf_cold |
| M7 | 91 x 4 um, L 1 | 129 x 4 um, L 1 | p2 at 2.5 times the GBW of each corner, so the cold corners take more gm6 |
| Rz | 2.71 um (3660 Ohm) | 1.55 um (2505 Ohm) | zero_over_p2 0.5 at the larger gm6 |
| Cc | 27.24 um square | 27.24 um square | 1.5 pF, 0.3 CL |

The targets of the spec (spec/buffer_2stage.toml) moved with the model:

| key | before | after |
|---|---|---|
| gbw_hz | 26 MHz | 22 MHz |
| p2_over_gbw | 2.0 | 2.5 |
| zero_over_p2 | 0.62 | 0.5 |

Several pairs of spec and sizing were first run on the schematic at the eleven corners
(`signoff sim ... --schematic` on variants in build/exp, 2026-12-25). The first attempt of the
sizer with the old targets drew a pair of 144 um whose GBW at tt was 48.8 MHz and whose PM at
ss_cold was 43.5 deg, because a gm1 need of 26 MHz set at 125 C gives about 40 MHz at -40 C.

The transcapacitance of the drains had to enter the loop model of the sizer. The large pair of
that attempt (Cgg 1.36 pF at L 2) has a dQd/dVg of -0.44 pF, which adds a right-half-plane zero
near the fT of the pair. Without it the model read 17 to 22 deg too high on that first attempt.
The tables now hold Cdg/W.

## The crossings before and after, extracted

Run G is `signoff run signoff/buffer_2stage.toml` on the design of 86ade38 with the new lock and
benches fed from iref, on 8 cores. Run H is the same at a07543f on two cores (the performance
notes, part 10). The margins are op points of the same extracted netlists at 1.5 V
(`python3 benchmarks/margins.py build/extracted/opamp_2stage.spice`, one finger of M2 and of M5).
The offset is without mismatch, and the yield is the mean of loop.pass over 30 samples.

Before (run G):

| corner | gain dB | GBW MHz | PM deg | IDD uA (1.95 V) | offset mV | yield | pair margin mV | tail margin mV |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 71.34 | 36.98 | 69.20 | 274.0 | -0.165 | 1.000 | 112.5 | 20.0 |
| ff_hot | 73.13 | 23.97 | 62.50 | 276.6 | +0.239 | 1.000 | 246.6 | 104.2 |
| ss_rclow | 72.90 | 28.10 | 59.70 | 274.5 | -0.038 | 1.000 | 159.0 | 43.2 |
| ff_rchigh | 72.87 | 34.24 | 71.86 | 276.0 | +0.102 | 1.000 | 167.5 | 70.7 |
| sf_cold | 61.00 | 31.71 | 56.93 | 276.0 | -0.492 | 0.933 | 42.8 | 54.0 |
| fs_hot | 74.09 | 23.35 | 76.34 | 274.9 | +0.222 | 1.000 | 315.8 | 67.8 |

After (run H):

| corner | gain dB | GBW MHz | PM deg | IDD uA (1.95 V) | offset mV | yield | pair margin mV | tail margin mV |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 71.92 | 40.19 | 73.07 | 372.6 | -0.184 | 1.000 | 173.7 | 34.1 |
| ff_hot | 70.89 | 25.82 | 62.64 | 375.7 | +0.161 | 1.000 | 346.5 | 126.8 |
| ss_rclow | 72.16 | 31.63 | 60.30 | 373.1 | -0.115 | 1.000 | 233.3 | 60.7 |
| ff_rchigh | 71.66 | 33.82 | 76.26 | 375.2 | +0.035 | 1.000 | 249.9 | 88.4 |
| sf_cold | 68.44 | 39.85 | 58.88 | 375.3 | -0.285 | 1.000 | 101.4 | 69.2 |
| fs_hot | 71.51 | 22.97 | 76.64 | 373.4 | +0.165 | 1.000 | 416.1 | 90.1 |

The five process corners after the re-sizing (run H):

| figure | range over tt, ss, ff, sf and fs |
|---|---|
| gain | 70.44 to 72.55 dB (sf least) |
| GBW | 30.71 to 33.27 MHz |
| PM | 62.18 to 75.28 deg (ff least) |
| IDD (1.95 V) | 372.7 to 375.5 uA |
| offset | -0.161 to +0.047 mV |
| yield | 1 at each |
| pair margin | 161.6 to 320.9 mV |
| tail margin | 52.5 to 96.6 mV |

The price is current. IDD at 1.95 V rose from 276 to 376 uA against the 400 uA limit, almost all
of it in M7, and the cell grew from 5059 to 6642 um2.

## What is left close

- IDD is 24 uA under its limit (375.7 uA at ff_hot, 1.95 V).
- GBW at fs_hot is 22.97 MHz, and 20.03 MHz with the reference at 9 uA (the stretch row gbw_bias,
  run H). The crossing of a weak-inversion pair follows temperature, and a fixed reference cannot
  hold it. A constant-gm bias would.
- PM at sf_cold is 58.88 deg. The mismatch sigma there is 0.78 deg
  (design/buffer_2stage.mismatch.toml), so the 30 samples keep about 5 sigma.
- The tail margin at ss_cold is 34 mV.

## The sizer against the simulation

The op point, gain and IDD of the sizer follow ngspice within 1.5% (0.4 dB) at tt and at its two
worst corners, on the schematic (`python3 benchmarks/size_check.py`, a07543f):

| corner | figure | predicted | ngspice | error |
|---|---|---|---|---|
| tt | gain | 71.89 dB | 71.93 dB | -0.04 dB |
| tt | GBW (0 dB crossing) | 39.31 MHz | 35.38 MHz | +11.1% |
| tt | PM | 72.72 deg | 72.55 deg | +0.2% |
| sf_cold (least PM and gain) | gain | 68.06 dB | 68.44 dB | -0.37 dB |
| sf_cold | GBW | 50.31 MHz | 44.78 MHz | +12.3% |
| sf_cold | PM | 60.23 deg | 60.77 deg | -0.9% |
| sf_cold | offset | -0.327 mV | -0.285 mV | +14.7% |
| fs_hot (least GBW) | GBW | 26.91 MHz | 25.05 MHz | +7.4% |
| fs_hot | PM | 80.59 deg | 80.56 deg | 0.0% |
| sf, 1.95 V (most IDD) | IDD | 375.5 uA | 375.3 uA | +0.06% |

The crossing of the model reads 7 to 12% high on the schematic, and 13 to 33% high against the
extracted netlist of run G. For that reason the sizer holds its crossing 15% above the need. The
PM of each planted fault is predicted within 14% of the loop bench on the schematic at ff
(tests/test_size_sim.py):

| fault | predicted | loop bench |
|---|---|---|
| cc_halved | 22.4 deg | 25.9 deg |
| m7_third | 43.4 deg | 43.9 deg |
| rz_short | 40.5 deg | 41.4 deg |
