# test case duplicate_multiline.toml: spec/buffer_2stage.toml with vdd_v given a second time, as an array over three lines (lines 34 to 36).
# IDENTITY
name = "buffer_2stage"            # the default spec of riosize hand and riosize size (README)
topology = "two_stage_miller"
cell = "opamp_2stage"

# LOOP TARGETS (SI units: Hz, F, V, A)
# The locked rows ask GBW >= 20 MHz and PM >= 55 deg at every corner. gm1 is sized for
# gm1 / (2 pi Cc) = gbw_hz at every corner, and the zero below p2 lifts the loop's crossing above
# that. The sizer holds the crossing itself above the locked 20 MHz with its margins.
# A pair in weak inversion crosses about twice as high at -40 C as at 125 C, so a higher target
# costs phase margin at the cold corners. At 22 MHz the schematic gave fs_hot 25.1 MHz and
# sf_cold 60.8 deg (build/exp runs of the re-sizing, 2026-12-25).
gbw_hz = 22e6
cload_f = 5e-12
# Miller capacitor as cc_f or as a share of the load (cc_over_cl), not both. The reference's
# step 4 takes about 0.3 CL.
cc_over_cl = 0.3
p2_over_gbw = 2.5                 # the reference's step 2; the sizer holds it at each corner's own GBW
c1_f = 0.45e-12                   # first-stage output (gate of M6, drains of M2 and M4), in p2 and the on-p2 Rz

# COMPENSATION ZERO
# rz_rule is "infinite" (Rz = 1/gm2, the zero at infinity), "lhp" (Rz = rz_gm2 / gm2 with
# rz_gm2 > 1, a left-half-plane zero) or "on_p2" (the left-half-plane zero on p2, the default).
rz_rule = "on_p2"
# With on_p2, zero_over_p2 places the zero at that share of p2 (1 puts it on p2), with
# Rz = 1/gm2 + (Rz on p2 - 1/gm2) / zero_over_p2. A zero below p2 leaves phase margin after the
# extraction. At 0.5 its lead is largest where the crossing is highest, at the cold corners.
zero_over_p2 = 0.5

# SUPPLY AND BIAS
vdd_v = [1.5, 1.8, 1.95]          # the sizing supply first (the sagging one), the rest checked later
ibias_a = 10e-6
vdd_v = [
  1.8,
]

# CC AT EACH CORNER OVER ITS NOMINAL VALUE
# The MIM's area capacitance follows the corner's cap parameter file. ngspice AC at 1 MHz of one
# 27 x 27 um cap_mim_m3_2 with the kit's nominal, high and low cap parameters gave 1.474, 1.655
# and 1.303 pF (2026-12-25). ss has cap high, ff low.
[cap_scale]
tt = 1.0
ss = 1.123
ff = 0.884
sf = 1.0
fs = 1.0
