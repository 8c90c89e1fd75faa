# test case sweep_cl2p_20mhz.toml: a buffer for 2 pF at 20 MHz, Cc fixed at 1.2 pF, Rz at 2/gm2, C1 counted by the sizer
# IDENTITY
name = "cl2p_20mhz"
topology = "two_stage_miller"
cell = "opamp_2stage"

# LOOP TARGETS (SI units: Hz, F, V, A)
gbw_hz = 20e6
cload_f = 2e-12
cc_f = 1.2e-12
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
