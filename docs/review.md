# Review table of riosize

Summary. One row for each finding DR-1 to DR-12 of the plan's design review (the "Design review
of the plan" beside the architecture), naming the test or run that shows it handled, or 'open'
with the step that will handle it; then the cases of the second review of the plan (issue 7).
"Run B" below is the whole `taskset -c 0,1 signoff run signoff/buffer_2stage.toml` at commit
9d2e69b, on the extracted netlist (parasitics "c"), that docs/performance.md names and quotes;
it ended SIGNOFF PASS.

## 1. The first review, DR-1 to DR-12

| finding | status | shown by |
|---|---|---|
| DR-1 phase-margin faults may not fail | handled in the design; the prediction part open | the compensation of section 2.1 in design/buffer_2stage.sized.toml (step 3 there: Rz from the zero-on-p2 value upward, p2 at 1.9 GBW); the [[fault]] entries cc_halved, m7_third and rz_short_pm of `signoff run` (run B: all caught, PM at ff 32.5, 44.1 and 38.4 deg; docs/performance.md, part 4). The hand part: `riosize hand` prints the predicted PM of the design and of each fault (Cc halved, M7 cut to a third, Rz shorted) at every corner and the worst one, shown by tests/test_hand.py::test_faults_of_the_request and ::test_pm_against_hand_calculation (a hand calculation in the test's comment, 0.5 deg). Open: the prediction held against a simulation of the same faults (riosize:fault-pm-prediction): the two-pole-and-zero model with p3 reads 5 to 18 deg above the schematic, and predicts M7 cut to a third at 58.9 deg at ff where the schematic gives 46 deg |
| DR-2 the finger fault may not move the offset rows | open | riosize:finger-fault (the layout fault and its lvs and offset_3sigma entries); `size` predicts the shift |
| DR-3 characterisation corners differed from sign-off's | handled for the tables; open for riosize sim | src/riosize/corners.py builds each deck's header from the locked [[corner]] table (the fet, res and cap parameter files and the continuous models, never the plain `.lib ss`), used by the tables (tests/test_lut_sim.py compares them with a direct run on the same header); tests/test_rz.py reads the kit's res parameter files the same way. The test of one riosize sim figure within 1% of `signoff sim --corner ss` comes with riosize:sim |
| DR-4 stepping the supply inside one deck | open | riosize:sim and riosize:mc (the v(inp) = vdd/2 test and the same-seed test) |
| DR-5 the .pz study near Rz = 1/gm2 | open | riosize:pz; its rule is changed by the second review's case 1 (part 2 below). docs/study/zero-side.md starts the erratum with the algebra; tests/test_hand.py holds the sense of Rz at 0.9, 1 and 1.1 / gm2 |
| DR-6 Rz cannot be drawn near 1/gm2; value 2.6 x off | handled for the hand sizing | tests/test_rz.py: the drawn Rz (L = 2.4 um) against an ngspice op point within 3% of R(L) = 0.963 kOhm + 0.995 kOhm/um, high above nominal above low, and the sheet-resistance-only value caught. The sizer's use of R(L) comes with riosize:size |
| DR-7 the wrong MIM stack | handled | Cc is cap_mim_m3_2 (met4, capm2, met5), top plate first on NZ; lvs passes in run B. The test that the extracted device name equals the schematic's is tests/test_extracted.py (after `signoff extract` of the built layout) |
| DR-8 CI did not fit 60 minutes on 2 cores | handled | docs/performance.md: one whole `signoff run` timed on two cores (taskset -c 0,1) and on all eight, with its count of simulations |
| DR-9 mc-long ran out of memory | open | riosize:mc-long |
| DR-10 the LUT with noise at every point | handled | docs/performance.md part 6: 30 tables in 52 s on two cores (run L2) and 17 s on eight (L1), 8.0 MB a table (float32, noise on one line per L), 2.1 times the bare ngspice run of the same sweeps; CI builds them (`make lut` in `make test`). Open beside it: riosize:lut-threshold and riosize:lut-pfet-gm-id |
| DR-11 design-file faults never reached the extracted netlist | handled | the fault builds are `make cells layout` (never the sizing, which is not built); tests/test_layout.py patches Cc and M7 in a copy of the design file and finds the change in both the cell netlist and the GDS; cc_halved and m7_third are caught in run B; the Makefile runs the copy's own source (PYTHONPATH=src), so a fault that patches the generator reaches the copy's GDS (rz_short_lvs caught in run B) |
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

## 3. Key points
- Every binding row is met on the extracted netlist at the five corners in run B.
- The open findings are those of steps not built yet; each has its riosize row.
