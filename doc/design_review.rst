Design review of riosize
========================

The two-stage Miller buffer (cell opamp_2stage, spec buffer_2stage) is signed off at the eleven
locked corners after extraction. Run S2 is the whole ``signoff run signoff/buffer_2stage.toml`` of
the re-sized design at commit c96a82b, which ended SIGNOFF PASS. The rows below that name run H
were run on the earlier design at commit a07543f (SIGNOFF PASS in 5.2 minutes on two cores, the
performance notes, part 10).

Each finding of the "Design review of the plan" is a row below, with the second review's case 1,
the findings R-1 to R-12 of its "Review of the first sign-off", the findings R-15 and R-20 of the
review of the sign-off at the eleven corners, and the cases of the random fault draw made at the
first review. R-14 is the stretch row idd_bias, met in run S2. R-13, R-16, R-18 and R-19 belong to the
layout step, R-17 to the views and R-21 and R-22 to the folded cascode, all of them parts not built
yet that stand in the pending list (riosize:layout-rules, riosize:shared-wiring,
riosize:folded-cascode). Severity is high where a bad design could be signed off or a good one
lost, medium where a run gives a wrong or misleading result that a later check catches, and low
for a nuisance. An open row names its row in the pending list (signoff/pending).

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - With p2 at 2.5 GBW and Rz a little above 1/gm2, two of the three phase-margin faults
       keep PM above 55 deg and are not caught.
     - high
     - The left-half-plane zero is placed below p2 (zero_over_p2 = 0.5). ``riosize hand`` and
       ``riosize size`` predict each fault's PM at every corner.
     - The [[fault]] entries cc_halved, m7_third and rz_short_pm, caught in run H (25.1, 41.0
       and 40.1 deg at ff). tests/test_size_sim.py holds each predicted fault PM to the loop
       bench on the faulted netlist.
   * - DR-2
     - One input-pair finger removed shifts the offset, but offset_sigma never sees it.
     - high
     - The fault targets offset_systematic (R-3). ``riosize size`` predicts the shift, 1.41 mV
       for 32 fingers a side.
     - The [[fault]] entries finger_removed_lvs (XM2 W=124 against 128 um) and
       finger_removed_offset (-1.38 to -1.58 mV at the five corners), both caught in a faults
       run on a copy. tests/test_finger_fault.py holds the simulated shift at tt (-1.42 mV) within
       10 % of the prediction.
   * - DR-3
     - The kit's plain ``.lib ss`` keeps res and cap nominal, so tables disagreed with
       sign-off's corners (22 MHz read as 19.6 MHz).
     - high
     - Each deck's header is built from the locked [[corner]] table (fet, res and cap
       parameter files and the continuous models).
     - tests/test_lut_sim.py (tables against a direct run on the same header) and
       tests/test_rz.py. tests/test_sim.py holds one figure of each bench of ``riosize sim`` at
       ss and 1.5 V within 1 % of ``signoff sim --corner ss --schematic``.
   * - DR-4
     - ``alter`` of VDD leaves VCM and the step levels at their 1.5 V values, and
       ``set rndseed`` does not repeat mismatch draws.
     - high
     - Nominal decks step the supply by alterparam and reset. Monte Carlo decks hold one
       corner and one supply with ``.option seed``.
     - ``riosize sim`` steps the supply by alterparam and reset, and checks v(inp) = vdd/2 at
       each supply in every run (tests/test_sim.py). ``riosize mc`` holds one corner, one supply
       and one fixture in each deck with ``.option seed`` per chunk, and tests/test_mc.py shows
       that the same seed gives the same numbers.
   * - DR-5
     - Near Rz = 1/gm2 the .pz study reads M6's Cgd zero and calls the side wrongly.
     - medium
     - ``riosize pz`` takes the zero of least magnitude of the quadratic's two roots as the
       compensation zero and reports the other apart. It drops the holding inductor's zero at
       the origin and the devices' own zeros explicitly.
     - tests/test_pz.py. ``riosize pz`` at the five process corners: right up to 0.9/gm2, left
       from 1.1 (1 + Cff/Cc)/gm2, the exchange at 1.079 to 1.100/gm2, .pz within 0.81 % of the
       quadratic (the zero-side note, part 6).
   * - DR-6
     - Rz sized from the sheet resistance alone is 2.6 times off (0.70 um drawn for 640 Ohm
       simulates at 1.66 kOhm).
     - high
     - ``riosize size`` reads R(L) of res_high_po_0p35 from ngspice op points at each res
       level.
     - tests/test_rz.py (sized Rz against an op point within 3 %, the sheet-resistance value
       caught).
   * - DR-7
     - Cc drawn on met3/met4 extracts as cap_mim_m3_1, so LVS fails on the device kind.
     - high
     - Cc is cap_mim_m3_2 (met4, capm2, met5), top plate on NZ.
     - LVS in run H. tests/test_extracted.py checks the extracted device name and plate
       order.
   * - DR-8
     - CI did not fit 60 minutes on two cores.
     - high
     - 30 mismatch samples, and the folded cascode's mismatch rows at tt only.
     - Run H: 5.2 minutes on two cores (the performance notes, part 10).
   * - DR-9
     - ``mc-long`` as one deck per corner needs about 24 GB a deck.
     - medium
     - Chunks of at most 50 copies under a memory bound.
     - ``make mc-long`` (run M4): 500 samples at sf_cold (1.5 V) on the extracted netlist in decks
       of 5, 9 min 29 s, 1.22 GB a process and 2.43 GB summed (the performance notes, part 14).
   * - DR-10
     - A noise analysis at every table point costs 4.4 CPU-hours and 4.4 GB.
     - medium
     - 25 mV steps, float32, noise on one line per L.
     - The performance notes, part 6: 30 tables in 52 s on two cores (run L2), 8.0 MB a
       table. The tables miss their bound near threshold: riosize:lut-threshold and
       riosize:lut-pfet-gm-id (listed misses).
   * - DR-11
     - A design-file fault never reached the extracted netlist, and plain ``make``
       re-sized over the patch.
     - high
     - The sized design is a committed source. Fault builds are ``make cells layout``.
     - tests/test_layout.py (a patched value reaches the cell netlist and the GDS),
       tests/test_size.py (a fresh sizing equals the committed file), tests/test_faults.py.
       Every fault is caught in run H.
   * - DR-12
     - A wildcard pending row hides a row that was met and then lost.
     - high
     - The pending list names explicit rows only.
     - The pending list, read at each review. No buffer_2stage row stands in it.
   * - Second review, case 1
     - The zero tracked from +gm2/Cc never reaches the left half plane (gm2 = 1 mS, Cc =
       1.5 pF, Cgd = 0.03 pF). The two zeros exchange roles between 0.9 and 1.1 / gm2.
     - medium
     - The study takes the zero of least magnitude at each Rz: right at 0.9/gm2 (+3.22
       Grad/s) and left at 1.1/gm2 (-3.44 Grad/s).
     - tests/test_pz.py runs tests/cases/review/zero_side_case1.sp through the same reader and
       classifier: right +3.221e9 rad/s at 0.9/gm2, left -3.443e9 rad/s at 1.1/gm2.

Findings of the first sign-off's review
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R-1
     - At sf, -40 C, res and cap low and 1.5 V, 2 of 30 mismatch samples miss 60 dB (yield
       0.933), because X1 sits at 0.213 V and M2 leaves saturation.
     - high
     - ``riosize size`` sizes at every locked corner, temperature and passives included. M6
       at L 0.35 um lifts X1 at sf_cold to 0.280 V.
     - Run H: mc_yield_crossings is 1 at every crossing (0.933 at sf_cold in run G, the
       design of 86ade38). The crossing study.
   * - R-2
     - ss with res and cap low gives PM 59.7 deg against 72.9 deg with them high.
     - high
     - ss_rclow, ff_rchigh and sf_cold are locked corners. Rz and Cc are read at each res
       and cap level.
     - Run H: least PM at a crossing 58.88 deg (sf_cold).
   * - R-3
     - The finger fault's shift of 2.37 mV with a sigma of 0.99 mV stays inside
       offset_3sigma.
     - high
     - offset_systematic (within 1 mV) is a locked binding row, and the finger fault targets
       it.
     - finger_removed_offset is caught at every process corner (worst -1.580 mV at sf). The row
       itself is met in run H (-0.285 mV at sf_cold).
   * - R-4
     - The ideal 10 uA reference hides the bias spread (fs, 125 C: 17.7 MHz at 8 uA).
     - medium
     - Every corner carries iref, and the benches feed IBIAS from it.
     - tests/test_size_sim.py (the benches take the bias from iref). The stretch rows at 9
       and 11 uA in run H (20.03 MHz at fs_hot, 9 uA).
   * - R-5
     - The buffer follows its input only from 0.465 to 0.798 V at sf and -40 C.
     - medium
     - The swing bench reads the buffer's own range at every corner.
     - Run N: 0.451 to 0.859 V at sf_cold after extraction (the performance notes, part 12).
       The datasheet that must state it is open: riosize:datasheet.
   * - R-5.1
     - At 1.5 V the binding rows are missed a little way from VDD/2, and no document said so.
     - medium
     - The README states that every row is specified at VDD/2 only.
     - None, a change to documents.
   * - R-6
     - The tail M5 has 75 mV of VDS against 63 mV of VDSsat at fs and -40 C.
     - high
     - The sizer holds a 30 mV margin on M5 at every locked corner.
     - 34.1 mV at ss_cold after extraction in run H (20.0 mV before), read by
       benchmarks/margins.py.
   * - R-7
     - Bad input and interrupted runs: the cases R-7.1 to R-7.11 below.
     - medium
     - Each case is a test and is mended at its cause.
     - See below.
   * - R-8
     - A pending row carries no corner, so one listed corner hides the same row at the
       others.
     - high
     - Each binding row has a twin at the six crossings. The faults target the base rows.
     - The locked table. No buffer_2stage row stands in the pending list.
   * - R-9
     - The .pz verdict at 1.1/gm2 depends on M6's drain transcapacitance (96 to 190 fF),
       not its 0.5 fF Cgd.
     - medium
     - The tables hold Cdg/W and the sizer's loop model stamps it for every device.
     - tests/test_smallsignal.py. ``riosize pz`` reads Cff from M6's drain current per gate
       volt at 1 MHz (132.5 fF at tt against 1.6 fF from @m[cgd]), tests/test_pz.py.
   * - R-10
     - 500 failure-free samples give a 95 % lower bound of 99.40 %, not 99.5 %.
     - low
     - mc-long states the bound it reached.
     - ``make mc-long`` at sf_cold (1.5 V) and ss_cold (1.95 V): 500 of 500 samples pass, a
       one-sided 95 % lower bound of 99.40 % at each.
   * - R-11
     - Nominal checks pass a design whose mismatch yield fails.
     - high
     - The sizer holds gain, GBW and PM above their limits by 2.7 sigmas read from 30
       mismatch samples at each corner.
     - tests/test_size.py (61.9 dB for sf_cold's 0.71 dB sigma).
   * - R-12
     - The p+ ring around M7 omitted in the layout passes LVS, DRC and every row.
     - medium
     - The own layout rule check must cover every device block's tap ring.
     - Open: riosize:draw:m7-ring and riosize:layout-rules.

Findings of the review of the sign-off at the eleven corners
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R-15
     - Of five specs the sizer had never seen, two were refused wrongly: a small load at 25 MHz
       on a PM of 26.6 deg predicted at ss_cold (72.8 deg after extraction), and an lhp spec
       that flipped between a passing design and a refusal. A new spec could not start without
       a mismatch file, a plain ``riosize size`` took the default design's limits, an offset
       sigma miss tried no moves, and Rz shorted could not fail on an lhp design.
     - high
     - The loop model mended (R-20). ``riosize size spec/NAME.toml --vdd 1.5`` takes the spec's
       own limits or the lock's with the gbw rows at the target over 1.3, estimates the sigmas
       from the spread of the committed designs' loop gain at its crossing, and prints every
       file it read. An offset sigma miss takes the pair at L 4, the mirror at L 2 or wider, or
       a larger Cc, and the lhp rule's Rz is a move as zero_over_p2 is. ``riosize cycle`` stops when a design
       repeats or after four rounds, keeps a design that met every need over a later refusal,
       and the sizer keeps the design its sigmas were measured on while it meets every need.
       The grid plants Rz shorted against the phase margin only where the design file predicts
       that fault's PM at least 3 deg below the limit.
     - tests/test_size.py (a new spec with one command, with and without its own limits),
       tests/test_estimate.py, tests/test_cycle.py, tests/test_grid.py (the fault rule just
       past its margin). Twelve specs of the project's own sweep (doc/study/sweep.md,
       tests/test_sweep.py). The grid re-sized and signed off in run S2.
   * - R-20
     - The loop model read 64.7 MHz and 64.7 deg at ss_cold against 40.2 MHz and 73.1 deg
       extracted, and 4 deg high at ss_rclow and fs_hot, so the PM need at ss_cold bound M7 and
       IDD at 11 uA had no solution.
     - high
     - The model stamps each device's body transconductance and charge derivatives from the
       tables, holds the bias line as a node of its own, and reads Rz and Cc at each corner's
       own process and temperature (doc/study/loop-model.md). The design taken is confirmed on
       the schematic's loop bench at its least-PM and least-GBW corners, the zero's place is a
       move, and idd_bias is preferred, never refused on.
     - tests/test_model_sim.py: within 10 % and 3 deg of the loop bench at tt, ss_cold,
       sf_cold, ss_rclow and fs_hot on three designs (2.1 % and 1.2 deg at most in run M2).
       Run S2: the re-sized default draws 274.0 uA at 10 uA and 301.0 uA at 11 uA (375.7 and
       412.7 uA in run B0), SIGNOFF PASS.

Bad input and interrupted runs (R-7)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R-7.1
     - ``riosize hand`` on a valid on_p2 spec (GBW 1 MHz, Cc 10 pF, CL 30 pF, c1 1 fF) ends
       in ZeroDivisionError, because PM reads 89.99999999999999 deg.
     - medium
     - The damping search treats a PM at 90 deg as an overdamped loop without overshoot.
     - tests/test_hand.py, with a seeded draw of valid specs.
   * - R-7.2
     - ``riosize size`` with another spec's hand.json writes the old design and exits 0.
     - high
     - hand.json carries the spec's hash (spec_sha256), and ``size`` refuses a mismatch
       (exit 2).
     - tests/test_size.py.
   * - R-7.3
     - ``riosize layout`` deletes every .mag in its folder before Magic runs.
     - medium
     - The layout is built in a fresh folder and moved into place only when Magic succeeded.
     - tests/test_layout.py.
   * - R-7.4
     - ``--out`` equal to the input overwrites it.
     - medium
     - Refused before anything is written (exit 2).
     - tests/test_cli.py, tests/test_size.py, tests/test_layout.py.
   * - R-7.5
     - SIGINT does not stop ``riosize lut``, and two runs into one folder both write.
     - medium
     - The ngspice runs are stopped, no partial table is kept, exit 130. A lock on the folder
       refuses a second run.
     - tests/test_lutbuild.py.
   * - R-7.6
     - An unwritable, wrong-kind or missing output path gives a traceback and exit 1.
     - low
     - One line naming the path, exit 2, no temporary file left.
     - tests/test_cli.py and each command's own tests.
   * - R-7.7
     - ``benches loop --cell 'x y'`` writes a broken deck.
     - low
     - A cell name must be a SPICE name.
     - tests/test_benches.py.
   * - R-7.8
     - A failed ``layout`` leaves an empty output folder.
     - low
     - Nothing is left.
     - tests/test_layout.py.
   * - R-7.9
     - A duplicate TOML key is named by its line only.
     - low
     - The key is named.
     - tests/test_spec.py, tests/test_design.py.
   * - R-7.10
     - ``cells`` given a spec file says "key c1_f: unknown key".
     - low
     - The error says which kind of file was expected.
     - tests/test_design.py.
   * - R-7.11
     - tests/test_faults.py rejects a fault patch that applies with an offset, so an
       unrelated edit of the layout generator fails CI.
     - medium
     - An offset is accepted. A patch must still apply without fuzz and say it is a
       deliberate test bug.
     - tests/test_faults.py.

The random fault draw
---------------------

At the review twenty defects were planted (seed 20261225) in copies of commit 86ade38, five each
in the design file, the cell template, the layout generator and the benches. Each copy was run
through ``make cells benches layout`` and ``signoff run``. The review recorded the defects by kind
and by the check that caught them, not one by one, so the rows below are its kinds. They were not
rerun here.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Draw, LVS
     - Bulk swaps, dropped devices, swapped pair gates, a dropped via and a removed pair
       finger.
     - high
     - None needed.
     - Caught by LVS in the review's runs.
   * - Draw, rows
     - Size changes in the design file and misreadings in the benches.
     - high
     - None needed.
     - Caught by the specification's rows in the review's runs.
   * - Draw, faults
     - A loop bench without its load.
     - high
     - None needed.
     - Caught by the faults check in the review's runs.
   * - Draw, pytest
     - IREF fed from ground.
     - high
     - None needed.
     - Caught by pytest in the review's runs.
   * - Draw, M7 ring
     - The p+ ring around M7 omitted in the layout generator (the one survivor).
     - medium
     - The own layout rule check will cover every device block's ring.
     - Open: riosize:draw:m7-ring.
   * - Shared defects pass LVS
     - The cell template and the layout generator's net list are two sources of the same
       wiring, so a defect made the same way in both passes LVS. Benches catch it only where
       it changes a figure.
     - medium
     - No fix yet. A third source of the wiring (the xschem symbol and schematic) would let
       LVS compare two independent views.
     - Open: riosize:shared-wiring.
