# A sweep of twelve new specs

We wrote twelve specs of our own, beside the grid's six, to see how riosize sizes loads and
targets it was not tuned on. Each is the default spec with its own CL, GBW target, Cc and zero,
and without `c1_f`, so the sizer counts C1 from M6's gate. The specs are the test cases
tests/cases/size/sweep_NAME.toml. Six specs take Cc at 0.3 CL and six a fixed `cc_f`. Seven
place the zero by `rz_rule = "on_p2"` and five by `rz_rule = "lhp"`.

Ten of the twelve were sized and signed off. The other two were refused on IDD, and the nearest
miss of each failed exactly the two IDD rows in its sign-off, so the refusals stand.

## Results (run W3)

The gbw row is the spec's target over 1.3. Every figure is the worst over the eleven locked
corners after extraction. IDD is taken at 1.95 V, and idd_bias is the stretch row of IDD at
1.95 V with the bias reference 10 % low or high. The figure of merit is the least GBW times CL
over the greatest IDD, as signoff/grid/table.py takes it. For a refused spec the figures are
those of its nearest miss (`riosize size --write-unmet`).

| spec | CL pF | GBW target MHz | Cc | zero | sizing | sign-off | gbw row MHz | GBW MHz | PM deg | gain dB | IDD uA | idd_bias uA | FoM MHz pF / mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cl2p_8mhz | 2 | 8 | 0.3 CL | on p2, 0.5 | sized | PASS | 6.15 | 9.00 | 76.3 | 71.1 | 64.0 | 70.3 | 281 |
| cl2p_20mhz | 2 | 20 | 1.2 pF | lhp, rz_gm2 2 | sized | PASS | 15.38 | 19.67 | 62.1 | 68.2 | 123.3 | 135.5 | 319 |
| cl3p_30mhz | 3 | 30 | 2.0 pF | on p2, 0.7 | sized | PASS | 23.08 | 31.63 | 62.8 | 68.2 | 223.1 | 245.1 | 425 |
| cl4p_12mhz | 4 | 12 | 0.3 CL | lhp, rz_gm2 3 | sized | PASS | 9.23 | 11.97 | 68.8 | 68.0 | 123.9 | 136.2 | 386 |
| cl5p_20mhz | 5 | 20 | 2.5 pF | on p2, 1.0 | sized | PASS | 15.38 | 20.17 | 69.8 | 68.0 | 260.0 | 285.7 | 388 |
| cl6p_25mhz | 6 | 25 | 0.3 CL | on p2, 0.5 | sized | PASS | 19.23 | 28.45 | 76.4 | 65.3 | 354.2 | 389.1 | 482 |
| cl8p_10mhz | 8 | 10 | 3.0 pF | lhp, rz_gm2 1.5 | sized | PASS | 7.69 | 10.24 | 72.3 | 68.1 | 185.5 | 203.8 | 441 |
| cl10p_8mhz | 10 | 8 | 0.3 CL | on p2, 0.6 | sized | PASS | 6.15 | 11.34 | 82.3 | 68.6 | 133.7 | 146.9 | 848 |
| cl12p_16mhz | 12 | 16 | 4.0 pF | on p2, 0.5 | refused on IDD | nearest miss FAIL on idd, idd_crossings | 12.31 | 20.22 | 77.1 | 68.1 | 431.5 | 474.0 | 562 |
| cl15p_10mhz | 15 | 10 | 0.3 CL | lhp, rz_gm2 2 | sized | PASS | 7.69 | 10.10 | 75.6 | 68.3 | 317.7 | 349.0 | 477 |
| cl20p_8mhz | 20 | 8 | 6.0 pF | on p2, 0.7 | sized | PASS | 6.15 | 9.50 | 71.7 | 73.7 | 229.0 | 251.5 | 830 |
| cl20p_12mhz | 20 | 12 | 0.3 CL | lhp, rz_gm2 2.5 | refused on IDD | nearest miss FAIL on idd, idd_crossings | 9.23 | 13.13 | 79.7 | 68.2 | 501.4 | 550.8 | 524 |

Run W1 is `benchmarks/sweep_signoff.sh --nearest /work/main /tmp/sweep/W1b`, made from commit
0d1e285 and started on Sat Dec 26 02:19:42 UTC 2026. It took 13 min 32 s on 8 shared cores,
with two runs at once and `signoff run -j 2`. The script clones the project with the lock
beside it, copies each case to spec/grid/NAME.toml and runs `riosize size spec/grid/NAME.toml
--vdd 1.5`. No spec has a mismatch file or limits file of its own at that point, so the sizer
estimates the sigmas from the committed designs and takes the lock's rows with the gbw rows at
the target over 1.3. `python3 signoff/grid/generate.py`, `make cells benches layout
NAME=grid/NAME` and `signoff run signoff/grid/NAME.toml` follow, as for the grid. Every
configuration planted the three layout faults, and every sign-off caught them. Run W2, the
script as committed in 1a35cae run from commit 9d2969a on Sat Dec 26 02:42:24 UTC 2026, gave
the same verdicts and figures in 11 min 34 s. Run W3 is the same script from commit 1cc6a41,
started at 03:28 UTC on 2026-12-26, after the sizer's GBW allowance went back from 14 to 15 %.
It gave the same verdicts, and the figures above are its own. Only cl5p_20mhz was sized
differently, to 260.0 uA where runs W1 and W2 had 192.3 uA.

## Reading the results

- The two refusals are the two specs that ask the most GBW times CL (192 and 240 MHz pF). Their
  nearest misses meet every other binding row and miss 400 uA by 31.5 and 101.4 uA. The nearest
  miss of cl12p_16mhz crosses at 20.22 MHz where its row asks 12.31 MHz, because the sizer sets
  gm1 / (2 pi Cc) to the 16 MHz target at every corner. Note that cl25p_8mhz asks 200 MHz pF and
  signed off at 290.9 uA (run S2). We did not look for a design of cl12p_16mhz with less GBW.
- The sizer moves the spec's own compensation where a need asks for it, and the design file's
  header names the move. cl2p_8mhz took Cc at 3 times the spec's (1.8 pF for 0.6 pF) for its
  offset, and the four lhp designs took Rz at 1.5 to 3 times the spec's rz_gm2 (cl2p_20mhz 1.5,
  cl4p_12mhz 2, cl8p_10mhz and cl15p_10mhz 3). A signed-off design therefore need not have the Cc
  or Rz that its spec states.
- The stretch rows move with the spec as on the grid. psrr misses 60 dB on every design (45.5 to
  58.1 dB). The slew of the slower designs is 4.4 to 9.3 V/us, below 10 V/us on nine of the
  twelve, and cl20p_8mhz draws 27,914 um2 against 20,000. idd_bias exceeds 400 uA on the two
  nearest misses only.

## An earlier run

Run W0 was the script as committed in 26753ee, run from that commit on Sat Dec 26 02:00:45 UTC
2026, before the sigma estimate changed in 58c3c93. It sized two specs (cl10p_8mhz and
cl20p_8mhz, both PASS) and refused ten. The old estimate took, at each corner, the greatest
ratio over the committed designs of the GBW sigma (as a share of the target) to the offset sigma
by Pelgrom's rule, and scaled it by the new design's offset sigma. That put cl5p_20mhz's GBW need
at fs_hot at 27.72 MHz for a 15.38 MHz row, a sigma near 17 % of its target, where the committed
designs measured 2 to 12 % at fs_hot. The nearest misses of cl2p_20mhz, cl3p_30mhz, cl5p_20mhz and cl8p_10mhz signed
off PASS in run W0. cl4p_12mhz was refused on GBW and PM, and its nearest miss met both and
failed only offset_3sigma (-6.18 mV over 10 samples, with the offset sigma predicted at 1.59 mV).
Runs W1 to W3 sized all five.

## What was not run

- No mismatch sigmas were measured on the sweep designs (`make sigma`), so every sizing used the
  estimate, and no design was sized again on measured sigmas.
- The mismatch rows of these configurations hold 10 samples at tt, as the grid's do. No Monte
  Carlo on the extracted netlist beyond those, and no `make mc-long`.
- The extraction is capacitance only (riosize:rc).
- A refusal is judged on its nearest miss alone. No other design of a refused spec was tried.
- The design files and configurations of the sweep stay in the copy and are not committed. CI
  does not sign off the sweep. tests/test_sweep.py checks each sizing outcome on the schematic
  and against the outcomes of runs W1 to W3.
