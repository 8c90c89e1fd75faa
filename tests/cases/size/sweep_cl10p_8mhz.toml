# test case sweep_cl10p_8mhz.toml: a buffer for 10 pF at 8 MHz, Cc at 0.3 CL, the zero at 0.6 p2, C1 counted by the sizer
# IDENTITY
name = "cl10p_8mhz"
topology = "two_stage_miller"
cell = "opamp_2stage"

# LOOP TARGETS (SI units: Hz, F, V, A)
gbw_hz = 8e6
cload_f = 10e-12
cc_over_cl = 0.3
p2_over_gbw = 2.5

# COMPENSATION ZERO
rz_rule = "on_p2"
zero_over_p2 = 0.6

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
