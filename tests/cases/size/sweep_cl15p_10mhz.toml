# test case sweep_cl15p_10mhz.toml: a buffer for 15 pF at 10 MHz, Cc at 0.3 CL, Rz at 2/gm2, C1 counted by the sizer
# IDENTITY
name = "cl15p_10mhz"
topology = "two_stage_miller"
cell = "opamp_2stage"

# LOOP TARGETS (SI units: Hz, F, V, A)
gbw_hz = 10e6
cload_f = 15e-12
cc_over_cl = 0.3
p2_over_gbw = 2.5

# COMPENSATION ZERO
rz_rule = "lhp"
rz_gm2 = 2

# SUPPLY AND BIAS
vdd_v = [1.5, 1.8, 1.95]
ibias_a = 10e-6

# CC AT EACH CORNER OVER ITS NOMINAL VALUE
[cap_scale]
tt = 1.0
ss = 1.123
ff = 0.884
sf = 1.0
fs = 1.0
