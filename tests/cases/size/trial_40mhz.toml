# test case trial_40mhz.toml: spec/buffer_2stage.toml with gbw_hz = 40e6, the trial sizing of the first sign-off's review that exited 0 and then simulated 50.5 deg at ff
# Read by `riosize hand` and `riosize size`. SI units: Hz, F, V, A. Documented in the README.
name = "buffer_2stage"
topology = "two_stage_miller"
cell = "opamp_2stage"

# Design targets. The locked rows ask GBW >= 20 MHz and PM >= 55 deg at every corner. gm1 is
# sized for gm1 / (2 pi Cc) = gbw_hz at every corner; the zero below p2 lifts the loop's crossing
# above that, and the sizer holds the crossing itself above the locked 20 MHz with its margins.
# The crossing of a pair in weak inversion is about twice as high at -40 C as at 125 C, so a
# higher target costs phase margin at the cold corners (22 MHz: fs_hot 25.1 MHz, sf_cold 60.8
# deg on the schematic; build/exp runs of the re-sizing, 2026-12-25).
gbw_hz = 40e6
cload_f = 5e-12
# The Miller capacitor: given (cc_f), or as a share of the load (cc_over_cl), not both. The
# reference's step 4 takes about 0.3 CL.
cc_over_cl = 0.3
# Where the second pole goes, as a multiple of GBW: the reference's step 2 asks 2.5. The sizer
# holds it at each corner's own GBW.
p2_over_gbw = 2.5
# The first-stage output node (gate of M6, drains of M2 and M4): p2 and the on-p2 Rz count it.
c1_f = 0.45e-12
# The Rz rule: "infinite" (Rz = 1/gm2, the zero at infinity), "lhp" (Rz = rz_gm2 / gm2 with
# rz_gm2 > 1, a left-half-plane zero), or "on_p2" (the left-half-plane zero on p2; default).
rz_rule = "on_p2"
# With "on_p2": where the zero goes, as a share of p2 (1: on p2; below 1: that far below it, for
# phase margin left after the extraction; Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2). At
# 0.5 the zero's lead is largest where the crossing is highest, at the cold corners.
zero_over_p2 = 0.5

# Supplies: the first is the sizing supply (the sagging one); the rest are checked later.
vdd_v = [1.5, 1.8, 1.95]
ibias_a = 10e-6

# Cc at each corner over its nominal value: the MIM's area capacitance follows the corner's cap
# parameter file (ngspice AC at 1 MHz of one 27 x 27 um cap_mim_m3_2 with the kit's nominal,
# high and low cap parameters, 2026-12-25: 1.474, 1.655, 1.303 pF). ss has cap high, ff low.
[cap_scale]
tt = 1.0
ss = 1.123
ff = 0.884
sf = 1.0
fs = 1.0
