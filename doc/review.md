# Review table of riosize

Summary. One row for each finding DR-1 to DR-12 of the plan's design review (the "Design review
of the plan" beside the architecture), naming the test or run that shows it handled, or 'open'
with the step that will handle it; then the cases of the second review of the plan (issue 7).
"Run B" below is the whole `taskset -c 0,1 signoff run signoff/buffer_2stage.toml` at commit
9d2e69b (the hand-worked design), and "run F" the same at commit 2fed7f1 (the design `riosize
size` wrote), both on the extracted netlist (parasitics "c"); doc/performance.md names and
quotes them; both ended SIGNOFF PASS.

## 1. The first review, DR-1 to DR-12

| finding | status | shown by |
|---|---|---|
| DR-1 phase-margin faults may not fail | handled in the design and the flow; the test against simulated faults open | the compensation of section 2.1 (spec: zero on p2 or, with zero_over_p2 = 0.62, below it); the [[fault]] entries cc_halved, m7_third and rz_short_pm are caught in run F at all five corners (28.4, 41.2 and 33.8 deg at ff). `riosize hand` prints each fault's predicted PM at every corner (tests/test_hand.py::test_faults_of_the_request, ::test_pm_against_hand_calculation); `riosize size` predicts them at tt with the mirror doublet (36.4, 57.6 and 44.9 deg in the design file). Open: a test holding the predictions to a simulation of the same faults (riosize:fault-pm-prediction) |
| DR-2 the finger fault may not move the offset rows | open for the fault; the prediction built | `riosize size` predicts the finger fault's systematic offset, about 2.37 mV for the 20-finger pair (design file). The layout fault and its lvs and offset_3sigma entries: riosize:finger-fault |
| DR-3 characterisation corners differed from sign-off's | handled for the tables; open for riosize sim | src/riosize/corners.py builds each deck's header from the locked [[corner]] table (the fet, res and cap parameter files and the continuous models, never the plain `.lib ss`), used by the tables (tests/test_lut_sim.py compares them with a direct run on the same header); tests/test_rz.py reads the kit's res parameter files the same way. The test of one riosize sim figure within 1% of `signoff sim --corner ss` comes with riosize:sim |
| DR-4 stepping the supply inside one deck | open | riosize:sim and riosize:mc (the v(inp) = vdd/2 test and the same-seed test) |
| DR-5 the .pz study near Rz = 1/gm2 | open | riosize:pz; its rule is changed by the second review's case 1 (part 2 below). doc/study/zero-side.md starts the erratum with the algebra; tests/test_hand.py holds the sense of Rz at 0.9, 1 and 1.1 / gm2 |
| DR-6 Rz cannot be drawn near 1/gm2; value 2.6 x off | handled | `riosize size` reads R(L) = R0 + R1 L of res_high_po_0p35 from two ngspice op points at the nominal res corner (963 Ohm + 994.9 Ohm/um) and draws Rz from it (src/riosize/size.py, measure_rc); tests/test_rz.py holds the drawn Rz (L = 2.71 um) to an ngspice op point within 3%, high above nominal above low, and catches the sheet-resistance-only value |
| DR-7 the wrong MIM stack | handled | Cc is cap_mim_m3_2 (met4, capm2, met5), top plate first on NZ; lvs passes in run B. The test that the extracted device name equals the schematic's is tests/test_extracted.py (after `signoff extract` of the built layout) |
| DR-8 CI did not fit 60 minutes on 2 cores | handled | doc/performance.md: one whole `signoff run` timed on two cores (taskset -c 0,1) and on all eight, with its count of simulations |
| DR-9 mc-long ran out of memory | open | riosize:mc-long |
| DR-10 the LUT with noise at every point | handled | doc/performance.md part 6: 30 tables in 52 s on two cores (run L2) and 17 s on eight (L1), 8.0 MB a table (float32, noise on one line per L), 2.1 times the bare ngspice run of the same sweeps; CI builds them (`make lut` in `make test`). Open beside it: riosize:lut-threshold and riosize:lut-pfet-gm-id |
| DR-11 design-file faults never reached the extracted netlist | handled | the sized design is a committed source that only `make size` rewrites; tests/test_size.py::test_fresh_run_equals_committed_design holds a fresh `riosize size` byte-for-byte equal to it, and tests/test_faults.py the two design-file patches equal to their generator's output; the fault builds are `make cells layout` (never the sizing); tests/test_layout.py patches Cc and M7 in a copy of the design file and finds the change in both the cell netlist and the GDS; the Makefile runs the copy's own source (PYTHONPATH=src), so a fault that patches the generator reaches the copy's GDS; all four faults are caught in run F |
| DR-12 a wildcard pending row hides regressions | handled | signoff/pending names explicit rows only (buffer_2stage has none open after run B); read at each review |

## 2. The second review of the plan (issue 7)

Case 1, the zero tracked from +gm2/Cc never reaches the left half plane: the case holds. The
numerator of the second stage's transfer, s^2 Cgd Cc Rz + s (Cc + Cgd - gm2 Cc Rz) - gm2, has
roots whose product is -gm2 / (Cgd Cc Rz), negative for every Rz > 0: one zero is always right
and one left, and neither crosses the axis as Rz grows. What crosses is which of the two is the
nearer. A .pz of the study circuit (tests/cases/review/zero_side_case1.sp: ideal gm2 = 1 mS,
Cc = 1.5 pF, Cgd = 0.03 pF; run with ngspice 45 on 2026-12-25) gives:

| Rz gm2 | zeros (rad/s) | least magnitude |
|---|---|---|
| 0.5 | +1.24e9, -3.59e10 | +1.24e9, right |
| 0.9 | +3.22e9, -7.67e9 | +3.22e9, right |
| 1.1 | +5.87e9, -3.44e9 | -3.44e9, left |
| 2 | +1.70e10, -6.54e8 | -6.54e8, left |

The zero that starts at +gm2/Cc goes +1.24e9, +3.22e9, +5.87e9, +1.70e10: right at every Rz,
as the case says. The least-magnitude zero is the compensation zero and changes side between
0.9 and 1.1 / gm2, in the sense of the plan's section 3 (left only for Rz > 1/gm2). The study is
not built yet: its rule (take the zero of least magnitude at each Rz and report the other apart;
the two exchange roles near Rz = 1/gm2) stands in the riosize:pz row, and the case in
riosize:pz:review-case-1.

## 3. The review of the first sign-off, R-1 to R-12

Run H is the whole `taskset -c 0,1 signoff run` at commit a07543f on the extracted netlist at the
eleven locked corners (the performance notes, part 10); it ended SIGNOFF PASS.

| finding | status | shown by |
|---|---|---|
| R-1 the mismatch yield fails at sf and -40 C | handled | `riosize size` holds the pair's and the tail's margins, gain, GBW and PM at every locked corner from the tables at -40, 27 and 125 C; M6 at L 0.35 lifts X1 at sf_cold from 0.213 to 0.280 V; mc_yield_crossings is 1 at every crossing in run H (0.933 at sf_cold in run G, 86ade38's design); the crossing study |
| R-2 passives paired the kind way | handled | Rz and Cc are read at res and cap nom, low and high (R(L) and C(s) from ngspice at each level) and the loop is predicted at each corner's own pair; run H's least PM at a crossing is 58.88 deg at sf_cold and 60.30 deg at ss_rclow |
| R-3 the finger fault cannot fail offset_3sigma | open | offset_systematic is bound in the lock; the finger fault and its entry are riosize:finger-fault. `riosize size` predicts its offset, 1.41 mV for 32 fingers a side (design file) |
| R-4 the ideal 10 uA reference hides the bias spread | handled | the benches feed IBIAS from {iref}; tests/test_size_sim.py::test_benches_take_the_bias_from_iref; the stretch rows at 9 and 11 uA in run H (gbw_bias 20.03 MHz at fs_hot, 9 uA) |
| R-5 the input range is narrow when cold | open | the swing bench, riosize:swing |
| R-6 the tail nearly leaves saturation | handled | the tail margin is a need of the sizer at every corner (30 mV); 34.1 mV at ss_cold after extraction (run H, benchmarks/margins.py), 20.0 mV before |
| R-7 bad input and interrupted runs | open | the next issue's cases |
| R-8 a pending row covers every corner of its row | handled | the twin rows are in the lock; signoff/pending lists no buffer_2stage row |
| R-9 the .pz verdict depends on M6's feed-forward capacitance | open for the study; used in the sizer | riosize:pz. The tables now hold Cdg/W, the drain's dQd/dVg, and the sizer's loop model stamps it for every device (at tt in the committed design: -384 fF of dQd/dVg + Cgd for M1, -118 fF for M6) |
| R-10 500 samples cannot show 99.5 % | open | riosize:mc-long |
| R-11 nominal checks accept a failing yield | handled | the sizer holds gain, GBW and PM above their limits by 2.7 sigmas of design/buffer_2stage.mismatch.toml (30 samples at each corner, `make sigma`); tests/test_size.py::test_need_of_the_review_case gives 61.9 dB for sf_cold's 0.71 dB |
| R-12 a random fault draw left one survivor | open | riosize:draw:m7-ring and riosize:layout-rules |

## 4. Key points
- Every binding row is met on the extracted netlist at the five corners in run B (the hand-worked
  design) and in run F (the sized design), and with its crossing twin at all eleven locked
  corners in run H (the re-sized design).
- The open findings are those of steps not built yet; each has its riosize row.
