# The tt corner of the locked limits file without its yield_pm_min_deg
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {cload = 5e-12, iref = 10e-6, yield_gain_min_db = 60, yield_gbw_min_hz = 20e6}
