# Performance and sign-off figures of riosize

Summary. One whole `signoff run signoff/buffer_2stage.toml` of the first pass through the flow
(issue 2) takes 3.0 minutes on two cores and 0.85 minutes on eight, for 330 simulations of the
specification's rows plus the planted faults' copies; it ends SIGNOFF PASS. The budget of
architecture section 12 (CI within 60 minutes on 2 cores) holds with a wide margin. Every figure
below names the run that made it.

## 1. The runs

| run | command | machine | commit |
|---|---|---|---|
| A | `signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v` | 8 cores, 24 GiB, 2026-12-25 | 7f6bcac |
| B | `taskset -c 0,1 signoff run signoff/buffer_2stage.toml`, under `/usr/bin/time -v`, after A | the same, two cores | 7f6bcac |

Both ran on the extracted netlist of the layout built by `make cells benches layout` at that
commit (parasitics "c": Magic's capacitance, no wire resistance).

## 2. Time and size (DR-8)

| figure | run A (8 cores) | run B (2 cores) |
|---|---|---|
| wall time of the whole run | 51 s | 180 s |
| CPU time (user + system) | 346 s | 341 s |
| peak resident memory of signoff | 0.41 GB | 0.41 GB |
| spec check (all rows, five corners) | | 161 s |
| faults check (four entries) | 8 s | 18 s |
| drc, lvs, pex | 6.5 s, 1.3 s, 1.2 s (run B) | |

Simulations in one run (run B, counted from its run folders under build/signoff/buffer_2stage):
loop 175 (5 corners, 150 mismatch samples for mc_yield, 10 supply and 10 temperature points),
dc 155 (5 at 1.95 V for idd, 150 mismatch samples shared by offset_sigma and offset_3sigma):
330 for the specification. Each phase-margin fault adds 5 loop runs on its own copy (15 for
three), and the Rz-short lvs fault an extraction. Architecture section 12 counted about 345 spec
simulations and 165 for faults with the finger fault's 150, which is not built yet.

One simulation on the extracted netlist costs about 1 CPU-second here (341 CPU-seconds over the
whole run B, drc and extraction included), against the 0.25 s that the design review's trial
saw on a schematic (T-2).

## 3. The specification's rows on the extracted netlist (run B)

| row | limit | worst corner | figure there | range over the five corners |
|---|---|---|---|---|
| dc_gain | >= 60 dB | sf | 69.51 dB | 69.51 to 75.05 |
| gbw | >= 20 MHz | fs | 27.53 MHz | 27.53 to 29.22 |
| phase_margin | >= 55 deg | ff | 64.31 deg | 64.31 to 77.06 |
| idd (1.95 V) | <= 400 uA | sf | 289.3 uA | 287.1 to 289.3 |
| offset_sigma (30 samples) | <= 2 mV | fs | 0.838 mV | 0.832 to 0.838 |
| offset_3sigma (30 samples) | within +-6 mV | ff | +2.65 mV | -2.49 to +2.65 |
| mc_yield (30 samples) | >= 0.95 | all | 1 | 1 at every corner |

Stretch rows (printed, gating nothing), run B: dc_gain_supply 76.19 dB worst (sf, 1.8 V);
gbw_supply 30.65 MHz (fs, 1.8 V); phase_margin_supply 64.81 deg (ff, 1.8 V); dc_gain_temp
63.57 dB (sf, -40 C); gbw_temp 21.46 MHz (ss, 125 C), the closest to its bound; phase_margin_temp
64.22 deg (ff, -40 C); area 4712 um2 (limit 20000). swing, psrr and slew have no bench yet.

## 4. The planted faults (run B)

| fault | check | caught | figure |
|---|---|---|---|
| cc_halved | spec:phase_margin | yes | 31.6 deg at ff; all 5 corners below 55 |
| m7_third | spec:phase_margin | yes | 43.3 deg at ff; 4 of 5 corners below 55 (ss 57.1) |
| rz_short_lvs | lvs | yes | res_high_po: 0 in the layout, 1 in the schematic |
| rz_short_pm | spec:phase_margin | yes | 37.9 deg at ff; all 5 corners below 55 |

## 5. Schematic against extraction, phase margin at ff

The sized design's notes (design/buffer_2stage.sized.toml, step 5) quote PM 66.1 deg at ff on
the schematic (`signoff sim signoff/buffer_2stage.toml loop --corner ff --schematic`); run B reads
64.3 deg after extraction: the wiring (487 fF in all, signoff's pex figure) costs about 2 deg.

## 6. Key points
- CI's sign-off fits 60 minutes on two cores by a factor of about 20 (3 minutes).
- Time is the specification's 330 simulations; drc, lvs and extraction take under 10 s.
- Not measured yet: parasitics "rc" (wire resistance), the LUT build (riosize:lut), mc-long.
