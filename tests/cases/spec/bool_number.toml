# test case bool_number.toml: spec/buffer_2stage.toml of this step with p2_over_gbw = true, a boolean instead of a number.
# Read by `riosize hand` (and later `size`). SI units: Hz, F, V, A. Documented in the README.
name = "buffer_2stage"
topology = "two_stage_miller"
cell = "opamp_2stage"

# Design targets. The locked rows ask GBW >= 20 MHz and PM >= 55 deg at every corner; the
# target asks 1.3 times that GBW at every corner, so the gm1 need is taken at the corner with
# the largest Cc.
gbw_hz = 26e6
cload_f = 5e-12
# The Miller capacitor: given (cc_f), or as a share of the load (cc_over_cl), not both. The
# reference's step 4 takes about 0.3 CL.
cc_over_cl = 0.3
# Where the second pole goes, as a multiple of GBW: the reference's step 2 asks 2.5; with the
# zero on p2 (rz_rule = "on_p2") it may sit lower.
p2_over_gbw = true
# The first-stage output node (gate of M6, drains of M2 and M4): p2 and the on-p2 Rz count it.
c1_f = 0.45e-12
# The Rz rule: "infinite" (Rz = 1/gm2, the zero at infinity), "lhp" (Rz = rz_gm2 / gm2 with
# rz_gm2 > 1, a left-half-plane zero), or "on_p2" (the left-half-plane zero on p2; default).
rz_rule = "on_p2"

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
