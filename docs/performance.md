# Performance and sign-off figures of riosize

Summary. One whole `signoff run signoff/buffer_2stage.toml` of the first pass through the flow
(issue 2) takes 2.8 minutes on two cores and 0.86 minutes on eight, for 330 simulations of the
specification's rows plus the planted faults' copies; it ends SIGNOFF PASS. The budget of
architecture section 12 (CI within 60 minutes on 2 cores) holds with a wide margin. Every figure
below names the run that made it.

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

## 6. Key points
- CI's sign-off fits 60 minutes on two cores by a factor of about 20 (under 3 minutes).
- Time is the specification's 330 simulations; drc, lvs and extraction take under 10 s.
- Not measured yet: parasitics "rc" (wire resistance), the LUT build (riosize:lut), mc-long.
