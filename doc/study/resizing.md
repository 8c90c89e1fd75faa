# Re-sizing with the mended loop model

With the loop model held to the schematic (the note "The loop model against the schematic"), we
re-sized the default design and the grid. The sizer's needs are those of the README. This note
gives what changed in the sizer's choices and what the re-sizing gave after extraction.

## How the sizer chooses now

- Every move of the first choices' shortfall is sized, then every move of an IDD shortfall, and
  of the designs that meet every need the one that draws the least IDD at 1.95 V is taken. A
  design that meets the stretch row idd_bias (IDD at 1.95 V with the reference at 9 and 11 uA)
  goes before one that does not, and none is refused on it. The design that the mismatch file was
  measured on goes before any other while it meets every need, so that the sigma and size cycle
  settles.
- The design taken is run on the schematic's loop bench, with X1's wiring allowance on the cell,
  at its corners of least PM and least GBW margin. Where the bench and the model part by more than
  1 dB, 10 % or 3 deg, the bench's figure decides, and a design that then misses a need gives way
  to the next. The design file records both figures under "CONFIRMED BY SIMULATION".
- The zero's place is a move for a shortfall in phase margin or GBW, and with p2 lowered for one in
  IDD: zero_over_p2 from 0.3 to 1 under the on_p2 rule, and Rz at 0.8 to 3 times the spec's
  rz_gm2 under the lhp rule. An offset sigma shortfall takes the pair at L 4, the mirror at L 2
  where its pole allows, a wider mirror, or Cc at 1.5 to 3 times the spec's. A larger Cc takes
  more first-stage current for the same GBW, so the pair and the mirror are drawn larger while the
  mirror's pole need stays. More gm1 alone raises the GBW and shortens the mirror, and on a 2 pF,
  8 MHz spec it raised the offset. The systematic offset is a need of its own, held within the
  1 mV limit over 1.4, since tests/test_size_sim.py holds its prediction within 40 % of the dc
  bench.
- A spec with no files of its own is sized with one command, `riosize size spec/NAME.toml --vdd
  1.5`. Its limits are the lock's with the gbw rows at the target over 1.3. Its offset sigma is
  predicted by Pelgrom's rule as for every spec, and the sigmas of gain, GBW and PM are estimated
  from the committed designs whose mismatch file was measured on them. Mismatch moves the loop
  gain near its crossing by some share, and the crossing then moves by that share times 20 over
  the slope of |T| in dB a decade, so a loop that falls slowly through 0 dB spreads its crossing
  widely. For each committed design and corner the sizer takes that share (the crossing's sigma
  as a share of the crossing, times the slope over 20) and the phase margin's sigma beyond what
  the share gives through the phase's slope, and for the new design the greatest of each over the
  committed designs, applied to its own slopes. The design file says the sigmas are an estimate,
  and the command prints every file it read. A first estimate that scaled each sigma with the
  offset sigma by Pelgrom's rule refused ten of the twelve specs of our sweep (run W0), since the
  committed designs' sigmas do not follow their offset: at ss_cold their ratios of crossing sigma
  to offset sigma span a factor of 8, and the share times the slope a factor of 2.
- `riosize cycle` (`make cycle NAME=...`) sizes, measures the sigmas on the design with `signoff
  sim` and sizes again. It stops when a design repeats or after four rounds, and a refusal after a
  design that met every need puts that design and its sigmas back.

Every re-sized design took the pair at L 1 instead of 2, and all but cl1p_40mhz lowered p2 to
1.25 to 1.75 times each corner's GBW. The default design's pair at L 2 hung about 2.5 pF of gate on
OUT and TAIL. On the default spec the pair at L 1 raised the least phase margin by about 19 deg for
the same p2 (by the model), and the second stage can then run on far less current.

## The default design before and after

Run B0 is `signoff run signoff/buffer_2stage.toml` at c4307d9, the design of c396d57 with the
lock's new row idd_bias. Run S2 is the same at c96a82b, the re-sized design. Both are after
extraction at the eleven locked corners, and both ended SIGNOFF PASS.

| figure | run B0 | run S2 |
|---|---|---|
| IDD at 1.95 V, iref 10 uA (worst) | 375.7 uA at ff_hot | 274.0 uA at ff_hot |
| idd_bias, iref 11 uA (worst, stretch) | 412.7 uA at ff_hot, missed | 301.0 uA at ff_hot, met |
| least GBW | 22.97 MHz at fs_hot | 28.79 MHz at ff_hot |
| figure of merit, least GBW x CL / greatest IDD | 306 MHz pF / mA | 525 MHz pF / mA |
| area | 6642 um2 | 4716 um2 |

The least margin of every binding row, over the five process corners and the six crossings:

| row | limit | run B0 | run S2 |
|---|---|---|---|
| dc_gain | at least 60 dB | 68.44 dB at sf_cold | 66.46 dB at sf_cold |
| gbw | at least 20 MHz | 22.97 MHz at fs_hot | 28.79 MHz at ff_hot |
| phase_margin | at least 55 deg | 58.88 deg at sf_cold | 77.10 deg at ss_rclow |
| idd | at most 400 uA | 375.7 uA at ff_hot | 274.0 uA at ff_hot |
| offset_sigma | at most 2 mV | 1.193 mV at fs_hot | 1.285 mV at ss_cold |
| offset_systematic | within 1 mV | -0.285 mV at sf_cold | -0.337 mV at sf_cold |
| offset_3sigma | within 6 mV | 3.919 mV at fs_hot | 4.301 mV at fs_hot |
| mc_yield | at least 0.95 | 1 | 1 |

The stretch rows moved with the current. The slew fell from 11.50 to 9.47 V/us (ss_cold) and now
misses its 10 V/us, and psrr at 1 kHz stays below 60 dB (52.4 and 51.4 dB at sf_cold). Every planted
fault of the default design was caught in run S2. The finger fault's systematic offset rose to
2.50 mV, since the pair has 20 fingers a side instead of 32.

## The grid before and after

Run G4 signed off the grid at 69c938a. Run S2 signed off the re-sized grid at c96a82b, on the same
limits, each grid design's mismatch rows at 10 samples at tt ("The grid's sign-off figures (run
S2)").

| design | IDD, run G4 | IDD, run S2 | FoM, run G4 | FoM, run S2 | verdict, run S2 |
|---|---|---|---|---|---|
| cl1p_40mhz | 199.6 uA | 267.3 uA | 185 | 139 | PASS |
| cl2p_30mhz | 255.0 uA | 140.3 uA | 221 | 480 | PASS |
| cl5p_10mhz | 191.5 uA | 118.6 uA | 326 | 696 | PASS |
| cl10p_13mhz | 371.4 uA | 222.8 uA | 382 | 818 | PASS |
| cl25p_8mhz | 355.9 uA | 290.9 uA | 778 | 995 | PASS |
| cl5p_40mhz | 579.1 uA | 433.1 uA | 300 | 416 | FAIL on idd and idd_crossings |

cl1p_40mhz draws more than before, because the model now carries 100 fF of wiring on X1 where the
counted C1 held 30 fF. At 1 pF and 40 MHz that node's pole is close to the crossing, and the
sizer takes p2 at 1.4 times and 5 % more gm1 to clear it. A scratch sizing at c96a82b with the
wiring set back to 30 fF took p2 at 0.7 times and drew 145.1 uA by the model.
cl5p_40mhz is still out of reach on IDD. Its fourth attempt, on the mended model with sigmas
measured on a schematic that draws its two Rz bodies in parallel, is the nearest miss of 433.1 uA,
above attempt 2's 416.8 uA (run G0) and below attempt 3's 579.1 uA.

## What was not run on the re-sized designs

The studies of the earlier design were not repeated: the crossing study, the phase margin against
overshoot study, the zero-side study (`riosize pz`), `riosize sim` and `riosize mc`, and
`make mc-long`. Their notes name the commits they were made on.
