# Performance and sign-off figures of riosize

The committed design, re-sized on the mended loop model, signs off after extraction at the
eleven locked corners. In CI its spec check took 251 s and its faults 13 s on two cores, and the
whole of .ci/run 20 min 37 s (part 17, run C1). Parts 1 to 16 were run on the earlier designs at
the commits they name. One whole `signoff run` of the design of a07543f took 5.2 minutes on two
cores (part 10, run H), and held 759 simulations of the specification's rows, with the planted
faults' own copies on top.

The earlier designs signed off the same way, and the lookup tables are timed alone:

| design or step | commit | corners | runs | wall time on two cores | part |
|---|---|---|---|---|---|
| hand-worked first sizing | 9d2e69b | 5 | A, B | 168 s | 1 to 5 |
| first design of `riosize size` | 2fed7f1 | 5 | E, F | 164 s (2.7 minutes) | 8 |
| re-sized for the eleven locked corners | a07543f | 11 | G, H | 312 s (5.2 minutes) | 10 |
| the 30 lookup tables | working tree on 1fe49ed | | L1 to L5 | 52 s | 6 |
| the 30 lookup tables with the charge derivatives | d6fc7d0 | | L6 | 57.7 s | 17 |
| re-sized on the mended loop model, spec check and faults in CI | d6fc7d0 | 11 | C1 | 264 s | 17 |

The CI budget of 60 minutes on two cores therefore holds with a wide margin. Every figure below
names the run that made it.

We keep parts 1 to 5 for the first pass, on the hand-worked design that the notes on the first
sizing describe.

## 1. The runs

| run | command | machine | commit |
|---|---|---|---|
| A | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 8 cores, 24 GiB, 2026-12-25 | 9d2e69b |
| B | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v`, after A | the same, two cores | 9d2e69b |

Both runs used the extracted netlist of the layout that `make cells benches layout` built at that
commit. The extraction was parasitics "c", which is Magic's capacitance without wire resistance.
Other ngspice jobs started on the machine during run B (load average 2.4 at its end), so its wall
time may read a little high. An earlier pair of runs at commit 7f6bcac, with Cc drawn at
27 x 27 um, took 51 s and 180 s.

## 2. Time and size (DR-8)

| figure | run A (8 cores) | run B (2 cores) |
|---|---|---|
| wall time of the whole run | 52 s | 168 s |
| CPU time (user + system) | 354 s | 319 s |
| peak resident memory of signoff | 0.42 GB | 0.42 GB |
| spec check (all rows, five corners) | | 151 s |
| faults check (four entries) | 8 s | 16 s |
| drc, lvs, pex | | 5.5 s, 1.3 s, 1.1 s |

The simulations of one run were counted from the run folders of run B under
build/signoff/buffer_2stage:

| bench | simulations | made up of |
|---|---|---|
| loop | 175 | 5 corners, 150 mismatch samples for mc_yield, 10 supply and 10 temperature points |
| dc | 155 | 5 at 1.95 V for idd, 150 mismatch samples shared by offset_sigma and offset_3sigma |
| specification in all | 330 | |

Each phase-margin fault adds 5 loop runs on its own copy, so the three add 15. The Rz-short lvs
fault adds an extraction. The budget in "riosize: architecture" (Budgets) counted about 345
simulations for the specification and 165 for the faults, 150 of them for the finger fault,
which is not built yet.

One simulation on the extracted netlist costs about 1 CPU-second here (319 CPU-seconds over the
whole of run B, drc and extraction included). The trial of the locked tables saw about 0.25
CPU-seconds a simulation on a schematic (Design review of the plan, T-2).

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

The stretch rows are printed and gate nothing. Run B read:

| stretch row | worst figure | where |
|---|---|---|
| dc_gain_supply | 76.19 dB | sf, 1.8 V |
| gbw_supply | 30.34 MHz | fs, 1.8 V |
| phase_margin_supply | 65.67 deg | ff, 1.8 V |
| dc_gain_temp | 63.57 dB | sf, -40 C |
| gbw_temp | 21.19 MHz, the closest to its bound | ss, 125 C |
| phase_margin_temp | 65.11 deg | ff, -40 C |
| area | 4722 um2 (limit 20000) | |

swing, psrr and slew have no bench yet and were not measured.

## 4. The planted faults (run B)

| fault | check | caught | figure |
|---|---|---|---|
| cc_halved | spec:phase_margin | yes | 32.5 deg at ff, all 5 corners below 55 |
| m7_third | spec:phase_margin | yes | 44.1 deg at ff, 4 of 5 corners below 55 (ss 58.0) |
| rz_short_lvs | lvs | yes | res_high_po: 0 in the layout, 1 in the schematic |
| rz_short_pm | spec:phase_margin | yes | 38.4 deg at ff, all 5 corners below 55 |

## 5. Schematic against extraction, phase margin at ff

On the schematic, `signoff sim signoff/buffer_2stage.toml loop --corner ff --schematic` at commit
9d2e69b reads a PM of 66.9 deg at ff (the faults line of the hand-worked design's notes). Run B
reads 65.2 deg there after extraction. The wiring, 488 fF in all by signoff's pex figure, costs
about 2 deg.

## 6. The lookup tables (DR-10)

`riosize lut --devices nfet_01v8,pfet_01v8` builds the 30 tables (2 devices x 5 corners x 3
temperatures) in 17 s on eight cores and in 52 s on two, with 119 and 102 CPU-seconds. They take
240 MB on disk, 8.0 MB a table. One table costs 2.1 times the bare ngspice run of its sweeps.

Every run below was made by `benchmarks/lut.sh` on 2026-12-25 at 10:45 UTC, on the 8-core, 24 GiB
machine with a load average of 0.8 at the start. The working tree sat on top of 1fe49ed, and
ngspice-45 ran one thread a run.

| run | command | cores |
|---|---|---|
| L1 | `riosize lut --devices nfet_01v8,pfet_01v8 --jobs 8 --out build/bench-lut/all8`, from nothing, under `/usr/bin/time -v` | 8 |
| L2 | `taskset -c 0,1 riosize lut --devices nfet_01v8,pfet_01v8 --jobs 2 --out build/bench-lut/two2`, from nothing | 2 |
| L3 | `riosize lut --devices nfet_01v8 --corners tt --temps 27 --jobs 1` (one table) | 1 |
| L4 | `ngspice -b lut.sp` on the deck of L3, whole, and bare (the same analyses without its `save` and `write` lines) | 1 |
| L5 | `python3 benchmarks/lut_check.py`, which builds the tt and ss tables of both devices at 27 C into a temporary folder (4 jobs) and prints the comparison of tests/test_lut_sim.py for every case | 8 |

| figure | L1 (8 cores) | L2 (2 cores) |
|---|---|---|
| wall time, 30 tables | 17.3 s | 51.8 s |
| CPU time (user + system) | 118.8 s | 101.6 s |
| largest single process (time -v) | 463 MB (riosize, holding 8 tables' arrays at once) | 136 MB |
| peak of all processes at once (RSS of the process tree summed, sampled every 0.2 s) | 1.09 GB | 0.34 GB |
| size on disk, tables / run folders (deck and log kept, raw files removed once read) | 240.2 MB / 1.4 MB | the same |

The floor was measured on one table, nfet_01v8 at tt and 27 C (runs L3 and L4):

| run of that table | time | ratio to the bare deck |
|---|---|---|
| bare deck, without `save` and `write` | 1.82 s | 1 |
| whole deck | 3.86 s | 2.12 |
| `riosize lut`, reading and saving included | 3.82 s wall, 4.6 CPU-seconds | 2.09 |

Saving 400 op-point vectors at each of the 6241 points, and writing them, doubles the time of
ngspice.

The size follows from the grid. 10 L x 4 VSB x 79 VGS x 79 VDS gives 249,640 points, and 8
quantities of 4 bytes each (float32) give 7.99 MB. The noise lines add 2 x 10 x 79 x 4 bytes. That
is 8.0 MB a table and 240 MB for 30, against an estimate of about 10 MB a table in
"riosize: architecture" (Lookup tables).

### The deck

One ngspice run holds the whole table. The deck contains 40 instances (10 L x 4 VSB) of one finger
on shared gate and drain sources, with a body source per VSB. One nested `dc VD ... VG ...` then
sweeps every point at once, with no `alterparam` and `reset` per L. After the sweep, at
VDS = 0.75 V and each VGS of the grid, a `.noise` run gives the drain current noise of each L from
the per-device contributions ('id' and '1overf' at 1 Hz).

The deck clears the `save` list with `delete all` after the sweep. Left in place, that list hides
the noise vectors from the later `write`, which then fails with "no writable vector found".

### Against a second simulation

The lookup of the reader is compared with a direct op point and AC run of the same finger on the
same corner header. tests/test_lut_sim.py holds the bounds, and the figures below come from run
L5 (2026-12-25, working tree on top of 1fe49ed), which prints that test's comparison for every
case.

fT is held to gm / (2 pi Cgg), with gm from the op point and Cgg from the AC gate current at
100 kHz. Cgg in the tables is the BSIM4 cgg of ngspice plus the overlap caps cgso + cgdo + cgbo,
because cgg alone is the intrinsic part. It meets the AC figure within 0.03% on the grid. The
frequency where the current gain falls to 1 reads 4 to 6% higher than gm / (2 pi Cgg) even on the
grid, because the drain also takes the current of the transcapacitance Cdg. At tt it is 5.9% for
the nfet at L = 0.5, VGS 0.6 V and VDS 0.4 V, and 3.7% for the pfet at VSG 0.85 V.

The first interpolation of the reader was linear in each voltage and in 1/L. Near threshold
(L = 0.6, VGS 0.6125 V or VSG 0.8625 V for the pfet, VDS 0.4125 V, VSB 0.1 V, tt) it read:

| quantity | nfet error | pfet error |
|---|---|---|
| ID | +13.7% | +24.6% |
| gm | +12.8% | +25.6% |
| gds | +25.5% | +16.2% |

ID is exponential in VGS there, about a factor 2 for a 25 mV step, and VSB steps by 0.2 V. With L
off the grid, the pfet's gds was 2.6 to 4.5% off between L = 1 and 1.5. Cgg/W read 4.2 to 4.6%
high at L = 1.2 and 11% high at L = 3, since Cgg grows as L.

The reader now interpolates every positive quantity as its logarithm, linear in log L. With it,
run L5 reads:

| point (L in um, then VGS, VDS and VSB in V, pfet as magnitudes) | corner | ID | gm | gds | fT (bound 5%) |
|---|---|---|---|---|---|
| nfet strong inversion 1.2, 1.0125, 0.6125, 0.1 | tt | -0.68% | -0.41% | +0.13% | -0.91% |
| nfet | ss | -0.75% | -0.42% | +0.40% | -0.87% |
| pfet strong inversion 1.2, 1.3625, 0.8125, 0.1 | tt | -0.57% | -0.96% | -1.50% | -1.32% |
| pfet | ss | -0.54% | -0.91% | -1.67% | -1.22% |
| nfet near threshold 0.6, 0.6125, 0.4125, 0.1 | tt | -1.41% | -2.20% | +10.43% | -2.17% |
| nfet | ss | -2.10% | -2.70% | +8.32% | -2.51% |
| pfet near threshold 0.6, 0.8625, 0.4125, 0.1 | tt | +4.55% | +5.15% | +7.19% | +4.33% |
| pfet | ss | +4.74% | +5.32% | +5.88% | +4.68% |

The strong-inversion points meet the 2% bound on every axis off the grid. Near threshold the 2%
bound is still missed, by gds most of all. This is a listed miss, riosize:lut-threshold, and its
four test cases stay in, marked as expected to fail (strict).

### Noise lines

tests/test_lut_noise.py compares the noise lines with a second simulation. It was run on
2026-12-25 on the tables of `make lut` at the tree of commit 4a5ae19. One finger alone at tt has
its drain current noise read through 1 V/A. The total at 1 GHz is taken as the thermal part, and
the total at 1 Hz less that as the flicker part at 1 Hz.

| device and bias | part | table (A^2/Hz) | direct (A^2/Hz) | error |
|---|---|---|---|---|
| nfet_01v8, L = 1 um, VGS 0.8 V, VDS 0.75 V | thermal | 7.296e-24 | 7.393e-24 | -1.32% |
| nfet_01v8, the same | flicker at 1 Hz | 3.474e-18 | 3.474e-18 | 0.00% |
| pfet_01v8, VSG 1.2 V | thermal | 1.213e-24 | 1.214e-24 | -0.05% |
| pfet_01v8, the same | flicker at 1 Hz | 1.759e-19 | 1.759e-19 | 0.00% |

We read the thermal part at 1 GHz because the flicker noise of the kit falls as about f^-0.84,
not 1/f, and at 100 MHz it is still 9% of the thermal part.

### gm/ID against VGS

tests/test_lutbuild.py checks gm/ID against VGS on the 30 tables of L1's kind in build/lut, at
VDS = 0.75 V and VSB = 0. For nfet_01v8 it never rises. For pfet_01v8 it rises on every table,
and the finite difference of ln ID shows the same rise, so it is a feature of the model. The
rises are:

- at -40 C, at every L, by 0.5 to 2.1 1/V over about 0.1 V just below |VTH| (at tt and L = 0.5,
  from 20.78 at VSG 0.95 V to 21.65 at 1.05 V)
- at 27 C, at L = 0.15 and 0.18 (at tt, +1.16 over VSG 0.425 to 0.65 V and +0.64 over 0.6 to
  0.75 V), and by up to 0.08 at L = 2 and 4
- at 125 C, at L = 0.15 (+0.08 to +0.42), and at ff also by +0.01 at L = 0.18

This is listed as riosize:lut-pfet-gm-id.

## 8. The re-sized buffer

Runs E and F signed off the design file that `make size` wrote at commit 2fed7f1. It has a pair of
20 fingers at gm/ID 21, M6 of 21 fingers, M7 of 91, Rz of 2.71 um and Cc of 27.24 um. Both ran on
the 8-core machine on 2026-12-25.

| run | command | cores | wall | CPU (user + system) | peak memory |
|---|---|---|---|---|---|
| E | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 8 | 53 s | 349 s | 0.41 GB |
| F | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, after E | 2 | 164 s | 306 s | 0.42 GB |

Run S (`python3 benchmarks/size_check.py`, below) also ran for about half a minute during run F,
so the wall time of F may read a little high. In run F the checks lock, drc (5.0 s), lvs (1.6 s),
pex (1.5 s, 503 fF of wiring), spec (142 s) and faults (21 s) passed. lef, rebuilt and goals were
N/A.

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

| stretch row (run F) | worst figure |
|---|---|
| dc_gain_supply | 75.75 dB |
| gbw_supply | 32.42 MHz |
| phase_margin_supply | 62.10 deg |
| dc_gain_temp | 61.00 dB, the closest to its bound |
| gbw_temp | 22.72 MHz |
| phase_margin_temp | 60.49 deg |
| area | 5059 um2 |

| planted fault (run F) | caught | figure |
|---|---|---|
| cc_halved | yes | PM 28.4 deg at ff, all five corners below 55 |
| m7_third | yes | 41.2 deg at ff, all five corners below 55 |
| rz_short_lvs | yes | res_high_po: 0 in the layout, 1 in the schematic |
| rz_short_pm | yes | 33.8 deg at ff, all five corners below 55 |

### The sizer against ngspice

The predictions of the sizer at tt come from the tables and from the hand flow's model with p3
and the mirror doublet. Run S (`python3 benchmarks/size_check.py`, 2026-12-25, commit 2fed7f1)
compares them with ngspice on the committed design at tt and 1.5 V, and tests/test_size_sim.py
holds the bounds.

| figure | predicted | ngspice | error | bound |
|---|---|---|---|---|
| gm of M2 | 284.61 uS | 288.48 uS | -1.34% | 5% |
| gm of M6 | 2.3169 mS | 2.3191 mS | -0.10% | 5% |
| ID1 (M1) | 13.498 uA | 13.520 uA | -0.16% | 5% |
| I5 (tail) | 26.996 uA | 27.039 uA | -0.16% | 5% |
| I6 (M6) | 230.78 uA | 230.78 uA | -0.00% | 5% |
| the loop's 0 dB crossing (loop bench gbw_hz) | 34.57 MHz | 32.81 MHz | +5.37% | 10% |
| PM (loop bench pm_deg) | 69.57 deg | 70.26 deg | -0.99% | 10% |

Run S compares the schematic at tt only. After extraction the worst PM, at ff, is 61.5 deg in
run F. That is 3.6 deg below the 65.2 deg of the hand-worked design there (run B), because the
sizer's M6 and M7 are the least that meet the gm2 need at every corner, whereas the hand design
took 1.5 times a first pass.

## 10. The eleven locked corners

The lock added six crossings, twin rows and the bias parameter iref, and the buffer was re-sized
for them (the crossing study). The runs were made on the 8-core machine on 2026-12-25.

| run | command | commit | cores | wall | CPU (user + system) | peak memory |
|---|---|---|---|---|---|---|
| G | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 86ade38's design, the new lock, benches fed from iref | 8 | 56 s | 400 s | 0.42 GB |
| H | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v`, in a fresh clone | a07543f | 2 | 312 s | 596 s | 0.42 GB |
| T | `python3 benchmarks/size_check.py` | a07543f | 8 | | | |

Run G ended SIGNOFF FAIL on mc_yield_crossings (0.933 at sf_cold), and every other row passed.
Run H ended SIGNOFF PASS. In run H the checks lock, drc (4 s), lvs (1 s), pex (1 s, 664 fF of
wiring), spec (296 s) and faults (16 s) passed, and lef, rebuilt and goals were N/A.

The simulations of the specification in run H were counted from its run folders:

| bench | simulations | made up of |
|---|---|---|
| loop | 407 | 11 nominal, 330 mismatch samples for mc_yield and its twin, 22 each for supply, temperature and bias |
| dc | 352 | 11 at 1.5 V for offset_systematic, 11 at 1.95 V for idd, 330 mismatch samples shared by the sigma and 3-sigma rows |
| specification in all | 759 | about 0.8 CPU-seconds each |

The three phase-margin faults add 15 loop runs. The budget in "riosize: architecture" (Budgets)
counted about 760.

The rows of run H, at the worst corner of each:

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

| stretch row (run H) | worst figure | where |
|---|---|---|
| dc_gain_supply | 72.29 dB | ff_hot, 1.8 V |
| gbw_supply | 24.42 MHz | fs_hot, 1.8 V |
| phase_margin_supply | 60.67 deg | ss_rclow, 1.8 V |
| dc_gain_temp | 68.44 dB | sf, -40 C |
| gbw_temp | 22.80 MHz | ss, 125 C |
| phase_margin_temp | 58.88 deg | sf_cold |
| dc_gain_bias | 67.96 dB | sf_cold, 11 uA |
| gbw_bias | 20.03 MHz, the closest to its bound | fs_hot, 9 uA |
| phase_margin_bias | 58.45 deg | sf_cold, 11 uA |
| area | 6642 um2 | |

swing, psrr and slew have no bench yet and were not measured.

| planted fault (run H) | caught | figure |
|---|---|---|
| cc_halved | yes | 25.1 deg at ff, all five corners below 55 |
| m7_third | yes | 41.0 deg at ff, all five corners below 55 (ss the highest, 54.76 deg) |
| rz_short_lvs | yes | res_high_po: 0 in the layout, 1 in the schematic |
| rz_short_pm | yes | 40.1 deg at ff, all five corners below 55 |

Run T holds the predictions of the sizer against ngspice on the schematic at tt, sf_cold and
fs_hot. Its table is in the crossing study.

## 11. `make` on a clean clone

Run K is `taskset -c 6,7 make` under `/usr/bin/time -v` on a clean clone of fcb76fc with an empty
HOME, on 2026-12-25. Five other jobs shared the machine's eight cores, so its wall time reads high.
It built everything from source and ended SIGNOFF PASS.

| figure | run K |
|---|---|
| wall time of `make` | 8 min 24 s |
| the 30 lookup tables | 47 s |
| CPU time (user + system) | 964 s |
| peak resident memory | 0.42 GB |

Sign-off prints nothing while the specification's rows are simulated, which took several minutes
in run K. `make` now says before it starts what runs next and about how long it takes, and names
the table and report at its end.

## 12. The stretch benches at the eleven corners (run N)

Run N is `taskset -c 0,1 signoff run signoff/buffer_2stage.toml` under `/usr/bin/time -v` on a
clean clone of 22f3bc8, on 2026-12-25, while helpers' ngspice jobs ran on the other six cores. It
ended SIGNOFF PASS. The step, psrr and swing benches now run at every locked corner, and the psrr
and swing decks also print the noise and open-loop figures.

| figure | run N |
|---|---|
| wall time of the whole run | 11 min 29 s |
| spec check | 667 s |
| faults check | 22 s |
| CPU time (user + system) | 1339 s |
| peak resident memory | 1.04 GB |

The stretch rows, on the extracted netlist:

| row | limit | worst | where | range over the eleven corners |
|---|---|---|---|---|
| swing | at least 1 Vpp | 1.075 Vpp | fs_hot | 1.075 to 1.153 |
| psrr | at least 60 dB | 52.36 dB, missed | sf_cold | 52.36 to 81.68 |
| slew | at least 10 V/us | 11.48 V/us | fs_hot | 11.48 to 16.17 |

The figures printed beside them, from each corner's run log:

| corner | a0 dB | ugf MHz | PM open deg | in low V | in high V | vn 1 kHz nV/rtHz | vn 1 Hz-10 MHz uV | overshoot % | settle ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 71.93 | 32.87 | 72.4 | 0.410 | 1.044 | 108.0 | 52.33 | 0.60 | 18.9 |
| ss | 72.17 | 31.63 | 78.6 | 0.432 | 1.022 | 108.3 | 53.04 | 0.40 | 27.1 |
| ff | 71.66 | 34.45 | 65.4 | 0.388 | 1.092 | 107.7 | 51.72 | 1.99 | 24.5 |
| sf | 70.44 | 33.78 | 71.3 | 0.392 | 0.934 | 107.3 | 51.79 | 0.54 | 18.9 |
| fs | 72.55 | 31.85 | 72.7 | 0.429 | 1.188 | 108.5 | 52.89 | 0.64 | 19.2 |
| ss_cold | 71.93 | 43.55 | 75.6 | 0.489 | 0.948 | 99.4 | 43.01 | 1.97 | 25.1 |
| ff_hot | 70.90 | 26.41 | 65.7 | 0.296 | 1.315 | 123.1 | 67.28 | 1.33 | 30.7 |
| ss_rclow | 72.17 | 32.67 | 63.5 | 0.432 | 1.022 | 108.3 | 52.38 | 3.94 | 26.2 |
| ff_rchigh | 71.66 | 35.26 | 79.5 | 0.388 | 1.092 | 107.7 | 52.35 | 0.34 | 27.4 |
| sf_cold | 68.43 | 43.75 | 59.8 | 0.451 | 0.859 | 98.3 | 41.54 | 8.78 | 22.6 |
| fs_hot | 71.51 | 23.27 | 79.6 | 0.339 | 1.249 | 123.8 | 69.19 | 0.45 | 30.6 |

- The open-loop crossing reads 3 % above the loop bench's at tt (32.87 against 31.83 MHz), and the
  open-loop gain equals its dc_gain.
- The psrr row misses at sf_cold only. It is a stretch row, so it is printed and gates nothing.
- At sf_cold the buffer follows its input within 2 mV from 0.451 to 0.859 V at 1.5 V. The design
  of 86ade38 followed from 0.465 to 0.798 V ("Design review of the plan", R-5).
- An earlier run of this commit's parent, with the swing deck's two cells sharing one reference,
  read the open-loop crossing at 15.2 MHz. A test now holds the swing deck's open-loop figures to
  the openloop deck's.

## 13. The characterisation by `riosize sim`

`riosize sim spec/buffer_2stage.toml` runs the seven benches (loop, dc, openloop, step, psrr, noise
and swing) at tt, ss, ff, sf and fs, each at 1.5, 1.8 and 1.95 V. Each corner is one ngspice
process with signoff's start-up lines, and each bench is a circuit of its own in that process. A
circuit is loaded once and taken through the three supplies by `alterparam vdd` and `reset`, so
the input source follows VDD/2 as the supply does. The models are therefore read seven times for
each corner, once for each bench.

We tried two ways of reading them once. In one circuit that holds every fixture, each analysis
solves every amplifier, and the step bench alone took 0.42 s against 2.65 s beside seven idle
buffers (run C1). A `.if` block around each fixture would leave one in the circuit at a time, but
ngspice-45 then keeps every model card of the files it reads. models_resistors.spice names 53
parameters that the corner's model files do not define (rrdl and crdlm1 among them), and the deck
stops with "Undefined parameter".

| run | command | cores | load average at the start |
|---|---|---|---|
| C1, C2, C3 | `taskset -c 6,7 python3 benchmarks/sim_bench.py`, three times in a row on 2026-12-25 from 16:16 UTC, working tree on top of cd727ee | 2 | 1.7, 2.1, 2.3 |
| C0 | the same on cores 4 and 5 at 15:59, on an earlier working tree that drew every plot after the last corner had ended | 2 | 2.7 |
| X | `taskset -c 4,5 riosize sim spec/buffer_2stage.toml --corners all --extracted` into a scratch folder, from 16:05, working tree on top of 22f3bc8 | 2 | about 6 (15-minute average at its end) |

The benchmark times three things on the same two cores, each waited for in full. They are
`riosize sim` over the fifteen conditions, the same 105 bench runs as one ngspice process each
(with the same added lines and start-up file), and five decks that only load a corner's models
and run `op` on a resistor. The analyses are the separate runs' CPU time less 105 model loads,
and the floor is the analyses plus five loads, shared evenly over the two cores.

| figure | C1 | C2 | C3 |
|---|---|---|---|
| `riosize sim`, wall | 10.80 s | 10.50 s | 11.29 s |
| `riosize sim`, CPU (user + system) | 19.33 s | 18.75 s | 20.59 s |
| 105 separate runs, wall | 11.60 s | 11.07 s | 12.26 s |
| 105 separate runs, CPU | 22.62 s | 21.51 s | 24.00 s |
| one model load, CPU | 0.069 s | 0.068 s | 0.079 s |
| analyses, CPU | 15.35 s | 14.37 s | 15.71 s |
| floor, wall on two cores | 7.85 s | 7.35 s | 8.05 s |
| `riosize sim` over the floor, wall | 1.38 | 1.43 | 1.40 |
| `riosize sim` over the floor, CPU | 1.23 | 1.27 | 1.28 |
| separate runs over the floor, wall | 1.48 | 1.50 | 1.52 |

The goal of 1.5 times the floor is met in C1 to C3, by a small margin. Most of what is left is the
division of five corners over two cores. They run in three rounds, and in the last one a core has
nothing to run for the length of one corner. The six extra model loads of a corner cost about
0.4 s of CPU time. The rest of the CPU time, about 1.6 s in C1, goes to the resets between
supplies and to Python, which also draws ten plots. The plots are drawn while the last corners
run, for the worst conditions found so far, because in run C0, where they were drawn after the
last corner, `riosize sim` took 12.79 s, 1.86 times the floor.

On the extracted netlist the fingers are separate devices, and run X took 10 min 58 s on two
cores (20 min of CPU time) for eleven corners at three supplies. Its worst figures equal those of
run H for every binding row and its twin, and for the three supply rows, to the digits given in
part 10. It also gives run N's stretch figures, with psrr missed at sf_cold (52.36 dB).

## 14. Monte Carlo under mismatch

`riosize mc` runs the loop and dc fixtures under the kit's mismatch, at each corner and each of
the spec's supplies. A deck holds up to 50 copies of the buffer at one corner, one supply and one
fixture, and each copy has its own sources and nodes. ngspice draws every copy's mismatch when it
reads the deck and draws it again at a `reset`, so a deck never steps its supply. The models are
read as signoff reads them for a sample, from the kit's section PROCESS_mm with the passive
corner's files swapped in. Chunk k of a run has a seed made from --seed and k. It is the same at
every condition and in both fixtures, so sample n is one draw of the devices, measured by the loop
and the dc deck alike. Each deck is one ngspice process with one thread and signoff's start-up
lines.

A sample passes when its gain, GBW and PM all meet the corner's yield parameters. We give the
yield with its one-sided 95 % Clopper-Pearson lower bound, found by bisection on the binomial sum,
and the offset sigma with its two-sided 95 % chi-square interval. The worst condition has the least
yield, and among equal yields the least mean margin over the three bounds. The yield is a score
and gates nothing, so the command exits 1 only when a deck fails.

| run | command | start, UTC | cores |
|---|---|---|---|
| M1, M2 | `taskset -c 4,5 python3 benchmarks/mc_bench.py`, twice in a row | 17:17, 17:18 | 2 |
| M3 | `taskset -c 4,5 riosize mc spec/buffer_2stage.toml --runs 40 --seed 1 --corners all --jobs 2`, under `/usr/bin/time -v` | 16:46 | 2 |
| M4 | `taskset -c 4-7 make mc-long`, under `/usr/bin/time -v` | 17:05 | 2 jobs |
| M5 | `taskset -c 4-7 make mc-long MC_LONG_CORNER=ss_cold MC_LONG_VDD=1.95`, under `/usr/bin/time -v` | 16:49 | 2 jobs |
| M6 | `taskset -c 4 riosize mc spec/buffer_2stage.toml --runs 10 --seed 1 --corners sf_cold --vdd 1.5 --extracted --chunk C --jobs 1` for C = 2, 5 and 10, under `/usr/bin/time -v` | 16:30 | 1 |
| R | `ngspice -b` on one core, with `rusage all` added at the end of the loop and dc decks that M2 left at tt and 1.5 V (40 copies) and of its single-DUT decks there | 17:19 | 1 |

Every run was made on 2026-12-25 on the 8-core, 24 GiB machine, shared with other jobs (load
average 2.6 to 2.9 at the start of M1 and M2), with the working tree on top of cd727ee and
ngspice-45. M3, M5 and M6 ran before edits that change no figure: a deck now includes the netlist by a
relative path, the parameters are written to 12 digits, and table.md lists the seeds only for up
to ten chunks. The extracted netlist of M4 to M6 is the one `signoff extract` wrote
from the layout of `make cells benches layout`.

### Against one process a sample (M1, M2)

The benchmark times `riosize mc spec/buffer_2stage.toml --runs 40 --seed 1 --jobs 2` over the
fifteen conditions (600 samples, 30 decks). On the same two cores it then runs the loop and dc
benches of `riosize benches` as one ngspice process a sample, with the same header and start-up
file, for 8 samples each at tt 1.5 V, sf 1.95 V and ff 1.8 V, and scales that time to 600 samples.

| figure | M1 | M2 |
|---|---|---|
| `riosize mc`, 600 samples, wall | 25.8 s | 25.2 s |
| `riosize mc`, CPU (user + system) | 49.5 s | 48.5 s |
| one process a sample, wall a sample (24 samples) | 288 ms | 210 ms |
| one process a sample, scaled to 600 samples, wall | 173.0 s | 125.8 s |
| ratio in wall time | 6.69 | 5.00 |
| ratio in CPU time | 6.74 | 5.03 |

The goal was 20 times, and `riosize mc` is 5 to 6.7 times faster. The single runs are few, so
their time moves with the load. Run R shows where the time goes:

| step, by ngspice's `rusage all` | loop, 1 copy | loop, 40 copies | dc, 1 copy | dc, 40 copies |
|---|---|---|---|---|
| reading the deck and the model files | 0.18 s | 0.16 s | 0.15 s | 0.16 s |
| subcircuit and parameter expansion | 0.018 s | 0.52 s | 0.018 s | 0.52 s |
| parsing | 0.005 s | 0.20 s | 0.005 s | 0.20 s |
| analyses | 0.014 s | 0.92 s | 0.005 s | 0.28 s |
| whole run, wall | 0.22 s | 1.95 s | 0.18 s | 1.05 s |

A copy costs 49 ms in the loop deck against 220 ms alone, and 26 ms in the dc deck against 180 ms,
so a deck of 40 cannot be more than about 5 times faster. Only the reading of the model files is
shared. The kit's subcircuits are expanded for every device (the nfet_01v8 subcircuit holds some
5,300 lines of binned models), and the analyses cost 1.6 times as much a copy in the loop deck of
40 as alone. Every op point needs gmin stepping, about 500 iterations. KLU in place of Sparse 1.3
took the analyses of the 40-copy loop deck from 0.92 s to 0.87 s, so we kept the default solver.

### The worst condition (M3)

All 33 conditions (eleven corners at 1.5, 1.8 and 1.95 V) on the schematic took 55 s on two
cores, with 108 CPU-seconds and 0.32 GB for the largest process. Every condition passed 40 of 40
except ss_cold at 1.95 V, which passed 39 (lower bound 88.68 %). Its failing sample read a PM of
54.85 deg at a GBW of 78.7 MHz. At ss_cold the PM spreads more as the supply rises:

| ss_cold, schematic, 40 samples | 1.5 V | 1.8 V | 1.95 V |
|---|---|---|---|
| PM mean | 74.92 deg | 70.17 deg | 68.53 deg |
| PM sigma | 2.10 deg | 4.63 deg | 5.33 deg |
| least PM | 69.25 deg | 57.96 deg | 54.85 deg |

At 1.5 V, the lock's supply for the crossings, sf_cold has the least mean margin (0.102 of the
bounds, then ss_rclow at 0.151), with a least gain of 68.09 dB and a least PM of 59.49 deg. Its
PM sigma is 0.53 deg.

### mc-long (M4, M5)

`make mc-long` runs 500 samples of the extracted netlist at sf_cold and 1.5 V. We chose sf_cold
from the lock's crossings because it had the least gain and PM in the sign-off runs (68.44 dB and
58.88 deg in run H) and the least mean margin at 1.5 V in M3. We ran ss_cold at 1.95 V as well,
because it was the only condition of M3 to lose a sample. No other corner was run with 500
samples.

| figure | sf_cold, 1.5 V (M4) | ss_cold, 1.95 V (M5) |
|---|---|---|
| samples passed | 500 of 500 | 500 of 500 |
| yield, one-sided 95 % lower bound | 100 %, 99.40 % | 100 %, 99.40 % |
| gain, mean and least | 68.44 dB, 68.04 dB | 74.90 dB, 74.87 dB |
| GBW, mean and least | 39.83 MHz, 36.51 MHz | 50.19 MHz, 40.85 MHz |
| PM, mean, sigma and least | 58.76, 0.65 and 57.19 deg | 69.01, 2.99 and 57.80 deg |
| offset mean and sigma (95 % interval) | -0.330 mV, 1.058 mV (0.996 to 1.128) | -0.142 mV, 1.048 mV (0.987 to 1.118) |
| greatest IDD | 386.5 uA | 395.5 uA |
| wall time of `make mc-long`, of which `riosize mc` | 9 min 29 s, 565 s | 11 min 40 s, 695 s |
| CPU time (user + system) | 1131 s | 1394 s |
| peak memory of one ngspice process (time -v) | 1.22 GB | 1.22 GB |
| peak of all ngspice processes at once (RSS summed, sampled every 0.5 s) | 2.43 GB | 2.43 GB |

Both keep every sample. 500 samples without a failure give a lower bound of 99.40 %, and 598
would be needed for 99.5 %. On the extracted netlist the PM of ss_cold at 1.95 V spreads less than
on the schematic (sigma 2.99 deg against 5.33 deg in M3's 40 samples). M4 repeated, sample for
sample, an earlier run with the same seed at 16:35 UTC.

A copy of the extracted netlist holds 273 devices, and each carries its own copy of the kit's
binned models. M6 measured 10 samples at sf_cold with one deck at a time:

| copies a deck | wall a sample | peak memory |
|---|---|---|
| 2 | 2.76 s | 0.50 GB |
| 5 | 2.70 s | 1.22 GB |
| 10 | 3.64 s | 2.41 GB |

A deck of 50 such copies would need about 12 GB and run no faster a sample. `riosize mc
--extracted` therefore takes decks of 5 by default, and mc-long runs two at once under 2.5 GB.

### Against a second simulation

- Copy 0 of a deck gives the figures of the bench alone. tests/test_mc.py runs the loop and dc
  decks of `riosize benches` with one DUT and a chunk's seed, and holds all six figures equal
  within 1e-7. At tt and 1.5 V, sample 1 of M2 read 71.93428 dB, 33.01129 MHz, 72.7266 deg,
  357.944 uA and 1.38674 mV.
- The copies of a deck draw as single decks do. M1 and M2 read an offset sigma of 1.0479 mV from
  1000 samples in 20 decks of 50 at tt and 1.5 V, and 1.0948 mV from single-DUT decks of seeds 1
  to 200, as signoff draws them. The ratio, 0.957, lies in the 95 % range of 0.901 to 1.118 that
  the F distribution gives. The 20 deck means spread by 0.133 mV, against 0.149 mV for independent
  copies, so the copies of a deck share no draw. tests/test_mc.py holds the same comparison for
  100 samples each way.
- tests/test_mc.py holds the offset sigma of 40 samples at tt and 1.5 V (chunk 1 of seed 1,
  0.879 mV) against signoff's offset_sigma at tt on the schematic (30 samples of seeds 1 to 30,
  1.2296 mV). For two sample sigmas of one population, the 95 % range of their ratio is 0.714 to
  1.426 (the square root of F(39, 29)). The ratio is 0.715, inside by 0.001. Both are draws of
  about 1.05 to 1.10 mV, as M1 shows, with the first 40 samples of seed 1 on the low side and
  signoff's 30 on the high side.

## 15. Pelgrom coefficients of the offset need

The sizer predicts the buffer's offset sigma at tt as the pair's VGS difference and the mirror's
VSG difference times gm3 / gm1, each A / sqrt(W L) of one device. A is measured on the kit as the
difference of two equal diodes at equal current, under the kit's mismatch at tt. Run P1 gave these,
from 60 seeds a geometry, one ngspice process a seed (the deck of tests/test_offset.py):

| device | W x L x fingers | current | sigma of the difference | A, mV um |
|---|---|---|---|---|
| nfet_01v8 | 4 x 2 um x 32 | 13.7 uA | 0.307 mV | 4.92 |
| nfet_01v8 | 4 x 1 um x 20 | 8 uA | 0.567 mV | 5.07 |
| pfet_01v8 | 5 x 0.75 um x 8 | 13.7 uA | 1.489 mV | 8.16 |
| pfet_01v8 | 5 x 0.5 um x 4 | 8 uA | 2.555 mV | 8.08 |
| pfet_01v8 | 5 x 1 um x 8 | 8 uA | 1.293 mV | 8.18 |

The sizer takes 5.0 and 8.1 mV um. A test measures both again at 20 seeds and holds them within
35 %, which catches a factor of 2.

The prediction against the sign-off's own sigma:

| design | predicted | measured | samples | run |
|---|---|---|---|---|
| buffer_2stage, schematic | 1.06 mV | 1.048 mV | 1000 at tt | M1 (part 14) |
| buffer_2stage, extracted, sf_cold | 1.06 mV (tt) | 1.058 mV | 500 | M4 (part 14) |
| cl2p_30mhz before the offset need (pair L 1 x 20, mirror L 0.5 x 4), extracted | 1.77 mV | 2.06 mV | 10 at tt | G0 (part 16) |
| cl1p_40mhz, extracted | 1.38 mV | 1.29 mV | 10 at tt | G4 (part 16) |
| cl2p_30mhz, extracted | 1.04 mV | 0.96 mV | 10 at tt | G4 |
| cl5p_10mhz, extracted | 1.25 mV | 1.78 mV | 10 at tt | G4 |
| cl10p_13mhz, extracted | 0.64 mV | 0.86 mV | 10 at tt | G4 |
| cl25p_8mhz, extracted | 0.67 mV | 0.75 mV | 10 at tt | G4 |
| cl5p_40mhz, extracted | 1.13 mV | 1.17 mV | 10 at tt | G4 |

Ten samples read a sigma within about 24 % at one standard error, and five of the six grid
designs lie within that. cl5p_10mhz reads 42 % above its prediction, and cl10p_13mhz 34 %, both
with the mirror at L 1 and few fingers. We have not found why. The mirror gives most of the sigma
wherever its pole keeps it short. The need holds the prediction
under the 2 mV limit over 1.25, because ten samples read a sigma within about 24 %.

## 16. The grid in CI (runs G, G4)

`make test` signs off the default design and then the six grid designs, each with
`signoff run signoff/grid/NAME.toml` on what it has just built. Both runs are .ci/run on a clean
clone with ../shared beside it and an empty HOME, pinned to two cores (`taskset -c 6,7`) under
`/usr/bin/time -v`, on 2026-12-25.

| run | commit | machine | wall time | CPU |
|---|---|---|---|---|
| G | 2e4f829 | two cores, while our sizing sweeps and tests ran on the other six | 40 min 18 s | 189 % |
| G4 | 69c938a | two cores, the other six idle | 25 min 34 s | 184 % |

Between G and G4 the step bench went from 0.2 to 0.5 ns steps (part 12's figures are of 0.2 ns),
the swing bench from ten halvings to eight, and the buffer's input range left the swing deck for a
bench of its own that signoff does not run, so each swing run solves one cell instead of two.

Time by step (seconds of wall time):

| step | G | G4 |
|---|---|---|
| the tests (pytest) | 189 | 182 |
| buffer_2stage spec check | 553 | 429 |
| buffer_2stage faults | 19 | 22 |
| cl1p_40mhz spec check | 164 | 89 |
| cl2p_30mhz spec check | 205 | 105 |
| cl5p_10mhz spec check | 124 | 73 |
| cl10p_13mhz spec check | 334 | 160 |
| cl25p_8mhz spec check | 312 | 156 |
| cl5p_40mhz spec check | 402 | 200 |
| faults of each grid design | 7 to 12 | 7 to 12 |
| the whole of .ci/run | 2418 | 1534 |

The large-load designs cost the most a run. In run G a step run of cl25p_8mhz took 17.6 s and a
swing run 22.1 s, against 11.0 and 14.6 s for cl2p_30mhz, and its extracted netlist holds 330
devices against 220. We did not measure how much of the difference each cause takes.

The grid of run G0 (sign-offs in the working tree on 2026-12-25, before the offset need) is
named where the grid notes use it: cl2p_30mhz with the pair at L 1 x 20 and the mirror at L 0.5 x 4
read an offset sigma of 2.06 mV on 10 samples at tt, and cl5p_40mhz's attempt 2 drew 416.8 uA at
sf and 417.5 uA at ff_hot, every other row met.

Run G4 is the measurement for the CI budget of 30 minutes on two cores: 25 min 34 s, with the
lookup tables, the install and the builds of every layout in the time that the table leaves out.
The grid's figures are in "The grid's sign-off figures (run G4)", made from run G4's reports.

## 17. The mended loop model and the re-sized designs (runs L6, C1)

The tables now hold the body transconductance and the charge derivatives over gate, drain and
source that the mended loop model takes (the note "The loop model against the schematic"): 16
quantities a point where there were 9. Run L6 is `taskset -c 6,7 riosize lut --devices
nfet_01v8,pfet_01v8` into an empty folder at d6fc7d0 on 2026-12-26, on the idle 8-core machine:
the 30 tables took 57.7 s on two cores, against 52 s in run L2, and they take 460 MB on disk,
16 MB a table.

One `riosize size` of the default spec searches about 120 sizings and runs the schematic's loop
bench twice on the one it takes. With the tables' lookups kept in memory it took 10 s on the
8-core machine (a timing of d6fc7d0's parent, not repeated on two cores).

Run C1 is the whole of .ci/run on a clean clone of d6fc7d0 with ../shared beside it and an empty
HOME, `CI=true`, pinned to two cores (`taskset -c 6,7`) under `/usr/bin/time -v`, on 2026-12-26
with the other six cores idle. It was green in 20 min 37 s, at 173 % CPU, with a peak resident
memory of 0.82 GB.

| step | C1 (s) | G4 (s) |
|---|---|---|
| the tests (pytest, 1054 passed, 20 expected failures) | 362 | 182 |
| buffer_2stage spec check | 251 | 429 |
| buffer_2stage faults | 13 | 22 |
| cl1p_40mhz spec check | 85 | 89 |
| cl2p_30mhz spec check | 62 | 105 |
| cl5p_10mhz spec check | 42 | 73 |
| cl10p_13mhz spec check | 92 | 160 |
| cl25p_8mhz spec check | 100 | 156 |
| cl5p_40mhz spec check | 134 | 200 |
| faults of each grid design | 5 to 9 | 7 to 12 |
| the whole of .ci/run | 1237 | 1534 |

The tests doubled, most of it the sizer's own runs: tests/test_sweep.py sizes the twelve specs
of the sweep (about 100 s) and tests/test_size.py sizes the default spec on many cases. The
re-sized designs simulate faster, since the pair at L 1 has a quarter of the gate of the pair at
L 2 and the second stage draws less.

## 18. Key points

- The sign-off in CI fits 60 minutes on two cores by a factor of about 11 (5.2 minutes at eleven
  corners, run H). The 30 tables add under a minute on two cores (run L2).
- The time goes into the specification's 759 simulations. drc, lvs and extraction take under
  10 s.
- At tt the sizer's op-point predictions meet ngspice within 1.4%, and its PM within 1% (run S).
- Near threshold the interpolation of the tables misses 2% (riosize:lut-threshold). The kit's
  pfet gm/ID rises a little just below threshold (riosize:lut-pfet-gm-id).
- `riosize sim` runs the fifteen conditions in about 11 s on two cores, 1.4 times the floor
  of five model loads and the analyses (runs C1 to C3).
- `riosize mc` runs 600 samples of the loop and dc decks in about 25 s on two cores, 5 to 6.7
  times faster than one ngspice process a sample, short of the goal of 20 (runs M1 and M2).
- 500 mismatch samples of the extracted netlist pass at sf_cold and 1.5 V and at ss_cold and
  1.95 V, a lower bound of 99.40 % each (runs M4 and M5). On the schematic, ss_cold at 1.95 V lost
  one sample of 40 to a PM of 54.85 deg (run M3).
- CI with the six grid designs took 25 min 34 s on two cores (run G4), inside its 30 minutes. The
  offset need's Pelgrom coefficients are 5.0 and 8.1 mV um (run P1).
- With the mended model and the re-sized designs, CI took 20 min 37 s on two cores (run C1), inside
  45 minutes. The 30 tables take 57.7 s on two cores (run L6).
- Not measured yet: parasitics "rc" (wire resistance).
