# Performance and sign-off figures of riosize

Summary. The committed design, re-sized by `riosize size` for the eleven locked corners (issue
9), signs off: one whole `signoff run signoff/buffer_2stage.toml` takes 5.2 minutes on two cores,
for 759 simulations of the specification's rows plus the planted faults' copies, and ends SIGNOFF
PASS with every binding row and its crossing twin met after extraction (part 10, run H). The
first sizing of issue 5 took 2.7 minutes on two cores at five corners (part 8, runs E and F).
The first, hand-worked design of issue 2 signed off the same way (parts 1 to 5, runs A and B).
The budget of architecture section 12 (CI within 60 minutes on 2 cores) holds with a wide
margin. The 30 lookup tables take under a minute on two cores (part 6). Every figure below
names the run that made it.

Parts 1 to 5 are the first pass (issue 2), on the hand-worked design that doc/study/first-sizing.md
keeps.

## 1. The runs

| run | command | machine | commit |
|---|---|---|---|
| A | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 8 cores, 24 GiB, 2026-12-25 | 9d2e69b |
| B | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v`, after A | the same, two cores | 9d2e69b |

Both ran on the extracted netlist of the layout built by `make cells benches layout` at that
commit (parasitics "c": Magic's capacitance, no wire resistance). During run B other engineers'
ngspice runs started on the machine (load average 2.4 at its end), so its wall time may read a
little high; an earlier pair of runs at commit 7f6bcac (Cc of 27 x 27 um) took 51 s and 180 s.

## 2. Time and size (DR-8)

| figure | run A (8 cores) | run B (2 cores) |
|---|---|---|
| wall time of the whole run | 52 s | 168 s |
| CPU time (user + system) | 354 s | 319 s |
| peak resident memory of signoff | 0.42 GB | 0.42 GB |
| spec check (all rows, five corners) | | 151 s |
| faults check (four entries) | 8 s | 16 s |
| drc, lvs, pex | | 5.5 s, 1.3 s, 1.1 s |

Simulations in one run (run B, counted from its run folders under build/signoff/buffer_2stage):
loop 175 (5 corners, 150 mismatch samples for mc_yield, 10 supply and 10 temperature points),
dc 155 (5 at 1.95 V for idd, 150 mismatch samples shared by offset_sigma and offset_3sigma):
330 for the specification. Each phase-margin fault adds 5 loop runs on its own copy (15 for
three), and the Rz-short lvs fault an extraction. Architecture section 12 counted about 345 spec
simulations and 165 for faults with the finger fault's 150, which is not built yet.

One simulation on the extracted netlist costs about 1 CPU-second here (319 CPU-seconds over the
whole run B, drc and extraction included), against the 0.25 s that the design review's trial
saw on a schematic (T-2).

## 3. The specification's rows on the extracted netlist (run B)

| row | limit | worst corner | figure there | range over the five corners |
|---|---|---|---|---|
| dc_gain | >= 60 dB | sf | 69.51 dB | 69.51 to 75.05 |
| gbw | >= 20 MHz | fs | 27.23 MHz | 27.23 to 28.91 |
| phase_margin | >= 55 deg | ff | 65.16 deg | 65.16 to 77.90 |
| idd (1.95 V) | <= 400 uA | sf | 289.3 uA | 287.1 to 289.3 |
| offset_sigma (30 samples) | <= 2 mV | fs | 0.821 mV | 0.815 to 0.821 |
| offset_3sigma (30 samples) | within +-6 mV | ff | +2.75 mV | -2.29 to +2.75 |
| mc_yield (30 samples) | >= 0.95 | all | 1 | 1 at every corner |

Stretch rows (printed, gating nothing), run B: dc_gain_supply 76.19 dB worst (sf, 1.8 V);
gbw_supply 30.34 MHz (fs, 1.8 V); phase_margin_supply 65.67 deg (ff, 1.8 V); dc_gain_temp
63.57 dB (sf, -40 C); gbw_temp 21.19 MHz (ss, 125 C), the closest to its bound; phase_margin_temp
65.11 deg (ff, -40 C); area 4722 um2 (limit 20000). swing, psrr and slew have no bench yet.

## 4. The planted faults (run B)

| fault | check | caught | figure |
|---|---|---|---|
| cc_halved | spec:phase_margin | yes | 32.5 deg at ff; all 5 corners below 55 |
| m7_third | spec:phase_margin | yes | 44.1 deg at ff; 4 of 5 corners below 55 (ss 58.0) |
| rz_short_lvs | lvs | yes | res_high_po: 0 in the layout, 1 in the schematic |
| rz_short_pm | spec:phase_margin | yes | 38.4 deg at ff; all 5 corners below 55 |

## 5. Schematic against extraction, phase margin at ff

`signoff sim signoff/buffer_2stage.toml loop --corner ff --schematic` at commit 9d2e69b reads
PM 66.9 deg at ff on the schematic (the sized design's notes, faults line); run B reads 65.2 deg
after extraction: the wiring (488 fF in all, signoff's pex figure) costs about 2 deg.

## 6. The lookup tables (DR-10)

Summary. `riosize lut --devices nfet_01v8,pfet_01v8` builds the 30 tables (2 devices x 5
corners x 3 temperatures) in 17 s on eight cores and 52 s on two, 119 and 102 CPU-seconds; they
take 240 MB on disk, 8.0 MB a table. One table costs 2.1 times the bare ngspice run of its sweeps.

Runs (all by `benchmarks/lut.sh`, 2026-12-25 10:45 UTC, on the 8-core, 24 GiB machine, load
average 0.8 at the start; working tree on top of 1fe49ed; ngspice-45, one thread a run):

| run | command | cores |
|---|---|---|
| L1 | `riosize lut --devices nfet_01v8,pfet_01v8 --jobs 8 --out build/bench-lut/all8`, from nothing, under `/usr/bin/time -v` | 8 |
| L2 | `taskset -c 0,1 riosize lut --devices nfet_01v8,pfet_01v8 --jobs 2 --out build/bench-lut/two2`, from nothing | 2 |
| L3 | `riosize lut --devices nfet_01v8 --corners tt --temps 27 --jobs 1` (one table) | 1 |
| L4 | `ngspice -b lut.sp` on L3's deck whole, and bare: the same analyses without its `save` and `write` lines | 1 |
| L5 | `python3 benchmarks/lut_check.py`: builds the tt and ss tables of both devices at 27 C into a temporary folder (4 jobs) and prints tests/test_lut_sim.py's comparison for every case | 8 |

| figure | L1 (8 cores) | L2 (2 cores) |
|---|---|---|
| wall time, 30 tables | 17.3 s | 51.8 s |
| CPU time (user + system) | 118.8 s | 101.6 s |
| largest single process (time -v) | 463 MB (riosize, holding 8 tables' arrays at once) | 136 MB |
| peak of all processes at once (the process tree's RSS summed, sampled every 0.2 s) | 1.09 GB | 0.34 GB |
| size on disk: tables / run folders (deck and log kept, raw files removed once read) | 240.2 MB / 1.4 MB | the same |

The floor (L3, L4, nfet_01v8 at tt, 27 C): the bare deck runs in 1.82 s; the whole deck in
3.86 s (ratio 2.12: saving 400 op-point vectors at each of the 6241 points, and writing them,
doubles ngspice's time); `riosize lut` for that table, reading and saving included, 3.82 s wall
(ratio 2.09; 4.6 CPU-seconds in all, the table's reading and writing included).

Size, by the formula: 10 L x 4 VSB x 79 VGS x 79 VDS = 249,640 points; x 8 quantities x 4 bytes
(float32) = 7.99 MB; the noise lines add 2 x 10 x 79 x 4 bytes. 8.0 MB a table, 240 MB for 30
(the architecture's estimate was about 10 MB a table).

The deck. One ngspice run holds the whole table: 40 instances (10 L x 4 VSB) of one finger on
shared gate and drain sources and a body source per VSB, so one nested `dc VD ... VG ...` sweeps
every point at once (no `alterparam` and `reset` per L); then, at VDS = 0.75 V and each VGS of
the grid, a `.noise` whose per-device contributions ('id' and '1overf' at 1 Hz) give each L's
drain current noise. Pitfall: a `save` list, left in place, hides the noise vectors from the
later `write` ("no writable vector found"); the deck clears it with `delete all` after the sweep.

Against a second simulation (tests/test_lut_sim.py holds the bounds; the figures below are run
L5, `python3 benchmarks/lut_check.py`, which prints that test's comparison for every case,
2026-12-25, working tree on top of 1fe49ed): the reader's lookup against a direct op point and AC run of the same finger,
same corner header. fT is held to gm / (2 pi Cgg), gm from the op point and Cgg from the AC gate
current at 100 kHz; Cgg in the tables is ngspice's BSIM4 cgg plus the overlap caps cgso + cgdo +
cgbo (cgg alone is the intrinsic part), and it meets the AC figure within 0.03% on the grid. The
frequency where the current gain falls to 1 reads 4 to 6% higher than gm / (2 pi Cgg) even on the
grid (tt, nfet L = 0.5 at VGS 0.6, VDS 0.4 V: 5.9%; pfet at VSG 0.85 V: 3.7%), since the drain
also takes the transcapacitance Cdg's current.

The reader's first interpolation (linear in each voltage and in 1/L) read, at issue 4's example
point near threshold (L = 0.6, VGS 0.6125 (pfet 0.8625), VDS 0.4125, VSB 0.1, tt), ID +13.7%
(nfet) and +24.6% (pfet) off, gm +12.8% and +25.6%, gds +25.5% and +16.2% (ID is exponential in
VGS there, about a factor 2 a 25 mV step, and VSB steps by 0.2 V); with L off the grid the
pfet's gds 2.6 to 4.5% off between L = 1 and 1.5, and Cgg/W 4.2 to 4.6% high at L = 1.2 and 11%
at L = 3 (Cgg grows as L). The reader now interpolates every positive quantity as its logarithm,
linear in log L. With it:

| point (L um, VGS, VDS, VSB, V; pfet magnitudes) | corner | ID | gm | gds | fT (bound 5%) |
|---|---|---|---|---|---|
| nfet strong inversion 1.2, 1.0125, 0.6125, 0.1 | tt | -0.68% | -0.41% | +0.13% | -0.91% |
| nfet | ss | -0.75% | -0.42% | +0.40% | -0.87% |
| pfet strong inversion 1.2, 1.3625, 0.8125, 0.1 | tt | -0.57% | -0.96% | -1.50% | -1.32% |
| pfet | ss | -0.54% | -0.91% | -1.67% | -1.22% |
| nfet near threshold 0.6, 0.6125, 0.4125, 0.1 | tt | -1.41% | -2.20% | +10.43% | -2.17% |
| nfet | ss | -2.10% | -2.70% | +8.32% | -2.51% |
| pfet near threshold 0.6, 0.8625, 0.4125, 0.1 | tt | +4.55% | +5.15% | +7.19% | +4.33% |
| pfet | ss | +4.74% | +5.32% | +5.88% | +4.68% |

The strong-inversion points meet the 2% bound on every axis off the grid. Near threshold the
2% bound is still missed (gds most): a listed miss, riosize:lut-threshold; its four test cases
stay in, marked as expected to fail (strict).

The noise lines against a second simulation (tests/test_lut_noise.py, run of 2026-12-25 on the
tables of `make lut` at commit 4a5ae19's tree): one finger alone at tt, its drain current noise
through 1 V/A, the total read at 1 GHz (thermal) and at 1 Hz less that (flicker at 1 Hz):
nfet_01v8 at L = 1 um, VGS 0.8 V, VDS 0.75 V: thermal 7.296e-24 A^2/Hz in the table against
7.393e-24 direct (-1.32%), flicker 3.474e-18 against 3.474e-18 (0.00%); pfet_01v8 at VSG 1.2 V:
thermal 1.213e-24 against 1.214e-24 (-0.05%), flicker 1.759e-19 against 1.759e-19 (0.00%). The
kit's flicker noise falls as about f^-0.84, not 1/f: at 100 MHz it is still 9% of the thermal
part, so the thermal part is read at 1 GHz.

gm/ID against VGS (`tests/test_lutbuild.py`, the 30 tables of L1's kind in build/lut): at VDS =
0.75 V, VSB = 0, it never rises for nfet_01v8; for pfet_01v8 it rises on every table, a model
feature (the finite difference of ln ID shows the same rise): at -40 C at every L, by 0.5 to 2.1
1/V over about 0.1 V just below |VTH| (tt, L = 0.5: 20.78 at VSG 0.95 V to 21.65 at 1.05 V); at
27 C at L = 0.15 and 0.18 (tt: +1.16 over VSG 0.425 to 0.65 V, +0.64 over 0.6 to 0.75 V) and by
up to 0.08 at L = 2 and 4; at 125 C at L = 0.15 (+0.08 to +0.42; at ff also +0.01 at 0.18).

## 8. The re-sized buffer (issue 5)

Runs E and F, at commit 2fed7f1 (the design file written by `make size`: pair 20 fingers at
gm/ID 21, M6 21, M7 91, Rz 2.71 um, Cc 27.24 um), on the 8-core machine, 2026-12-25:

| run | command | cores | wall | CPU (user + system) | peak memory |
|---|---|---|---|---|---|
| E | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 8 | 53 s | 349 s | 0.41 GB |
| F | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, after E | 2 | 164 s | 306 s | 0.42 GB |

During run F, `python3 benchmarks/size_check.py` (run S below) also ran for about half a minute,
so F's wall time may read a little high. Run F's checks: lock, drc (5.0 s), lvs (1.6 s), pex
(1.5 s, 503 fF of wiring), spec (142 s) and faults (21 s) passed; lef, rebuilt and goals N/A.

The specification's rows on the extracted netlist (run F):

| row | limit | worst corner | figure there | range over the five corners |
|---|---|---|---|---|
| dc_gain | >= 60 dB | sf | 68.14 dB | 68.14 to 74.57 |
| gbw | >= 20 MHz | sf | 29.11 MHz | 29.11 to 30.12 |
| phase_margin | >= 55 deg | ff | 61.54 deg | 61.54 to 72.87 |
| idd (1.95 V) | <= 400 uA | sf | 276.3 uA | 274.2 to 276.3 |
| offset_sigma (30 samples) | <= 2 mV | fs | 0.993 mV | 0.984 to 0.993 |
| offset_3sigma (30 samples) | within +-6 mV | sf | -3.10 mV | -3.10 to +3.02 |
| mc_yield (30 samples) | >= 0.95 | all | 1 | 1 at every corner |

Stretch rows, run F: dc_gain_supply 75.75 dB worst; gbw_supply 32.42 MHz; phase_margin_supply
62.10 deg; dc_gain_temp 61.00 dB (the closest to its bound); gbw_temp 22.72 MHz;
phase_margin_temp 60.49 deg; area 5059 um2.

The planted faults (run F): cc_halved caught, PM 28.4 deg at ff, all five corners below 55;
m7_third caught, 41.2 deg at ff, all five below; rz_short_lvs caught (res_high_po: 0 in the
layout, 1 in the schematic); rz_short_pm caught, 33.8 deg at ff, all five below.

Against the sizer's own figures. The sizer's predictions at tt (tables and the hand flow's
model with p3 and the mirror doublet) against ngspice on the committed design at tt, 1.5 V
(run S: `python3 benchmarks/size_check.py`, 2026-12-25, commit 2fed7f1; tests/test_size_sim.py
holds the bounds):

| figure | predicted | ngspice | error | bound |
|---|---|---|---|---|
| gm of M2 | 284.61 uS | 288.48 uS | -1.34% | 5% |
| gm of M6 | 2.3169 mS | 2.3191 mS | -0.10% | 5% |
| ID1 (M1) | 13.498 uA | 13.520 uA | -0.16% | 5% |
| I5 (tail) | 26.996 uA | 27.039 uA | -0.16% | 5% |
| I6 (M6) | 230.78 uA | 230.78 uA | -0.00% | 5% |
| the loop's 0 dB crossing (loop bench gbw_hz) | 34.57 MHz | 32.81 MHz | +5.37% | 10% |
| PM (loop bench pm_deg) | 69.57 deg | 70.26 deg | -0.99% | 10% |

Run S compares the schematic at tt only. The extracted PM at its worst corner, ff, is 61.5 deg
in run F, 3.6 deg below the hand-worked design's 65.2 deg there (run B): the sizer's M6 and M7
are the least that meet the gm2 need at every corner, where the hand design took 1.5 times a
first pass.

## 10. The eleven locked corners (issue 9)

The lock added six crossings, twin rows and the bias parameter iref, and the buffer was re-sized
for them (the crossing study beside these notes). Runs on the 8-core machine, 2026-12-25:

| run | command | commit | cores | wall | CPU (user + system) | peak memory |
|---|---|---|---|---|---|---|
| G | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 86ade38's design, the new lock, benches fed from iref | 8 | 56 s | 400 s | 0.42 GB |
| H | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v`, in a fresh clone | a07543f | 2 | 312 s | 596 s | 0.42 GB |
| T | `python3 benchmarks/size_check.py` | a07543f | 8 | | | |

Run G ended SIGNOFF FAIL on mc_yield_crossings (0.933 at sf_cold); every other row passed. Run H
ended SIGNOFF PASS: lock, drc (4 s), lvs (1 s), pex (1 s, 664 fF of wiring), spec (296 s) and
faults (16 s) passed; lef, rebuilt and goals N/A.

Simulations of the specification in run H, counted from its run folders: loop 407 (11 nominal,
330 mismatch samples for mc_yield and its twin, 22 each for supply, temperature and bias), dc
352 (11 at 1.5 V for offset_systematic, 11 at 1.95 V for idd, 330 mismatch samples shared by the
sigma and 3-sigma rows): 759 in all, about 0.8 CPU-seconds each. The three phase-margin faults add
15 loop runs. Architecture section 12 counted about 760.

The rows of run H, worst corner of each:

| row | limit | worst corner | figure | twin at the crossings: worst corner, figure |
|---|---|---|---|---|
| dc_gain | >= 60 dB | sf | 70.44 dB | sf_cold, 68.44 dB |
| gbw | >= 20 MHz | ss | 30.71 MHz | fs_hot, 22.97 MHz |
| phase_margin | >= 55 deg | ff | 62.18 deg | sf_cold, 58.88 deg |
| idd (1.95 V) | <= 400 uA | sf | 375.5 uA | ff_hot, 375.7 uA |
| offset_sigma (30 samples) | <= 2 mV | fs | 1.144 mV | fs_hot, 1.193 mV |
| offset_systematic | within +-1 mV | sf | -0.161 mV | sf_cold, -0.285 mV |
| offset_3sigma (30 samples) | within +-6 mV | fs | +3.64 mV | fs_hot, +3.92 mV |
| mc_yield (30 samples) | >= 0.95 | all | 1 | all, 1 |

Stretch rows, run H: dc_gain_supply 72.29 dB worst (ff_hot, 1.8 V); gbw_supply 24.42 MHz (fs_hot,
1.8 V); phase_margin_supply 60.67 deg (ss_rclow, 1.8 V); dc_gain_temp 68.44 dB (sf, -40 C);
gbw_temp 22.80 MHz (ss, 125 C); phase_margin_temp 58.88 deg (sf_cold); dc_gain_bias 67.96 dB
(sf_cold, 11 uA); gbw_bias 20.03 MHz (fs_hot, 9 uA), the closest to its bound; phase_margin_bias
58.45 deg (sf_cold, 11 uA); area 6642 um2. swing, psrr and slew have no bench yet.

The planted faults (run H): cc_halved caught, 25.1 deg at ff, all five corners below 55;
m7_third caught, 41.0 deg at ff, all five below (ss the highest, 54.76 deg); rz_short_lvs caught
(res_high_po: 0 in the layout, 1 in the schematic); rz_short_pm caught, 40.1 deg at ff, all five
below.

Run T holds the sizer's predictions against ngspice on the schematic at tt, sf_cold and fs_hot;
its table is in the crossing study.

## 11. Key points
- CI's sign-off fits 60 minutes on two cores by a factor of about 11 (5.2 minutes with eleven
  corners, run H); the 30 tables add under a minute on two cores (run L2).
- Time is the specification's 759 simulations; drc, lvs and extraction take under 10 s.
- The sizer's op-point predictions meet ngspice within 1.4% and its PM within 1% at tt (run S).
- Near threshold the tables' interpolation misses 2% (riosize:lut-threshold); the kit's pfet
  gm/ID rises a little just below threshold (riosize:lut-pfet-gm-id).
- Not measured yet: parasitics "rc" (wire resistance), mc-long.
