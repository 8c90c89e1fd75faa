kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {cload = 5e-12, iref = 10e-6, yield_gain_min_db = 60, yield_gbw_min_hz = 20e6, yield_pm_min_deg = 55}

[[spec]]
name = "dc_gain_high"
figure = "loop.dc_gain_db"
min = 100
unit = "dB"

[[spec]]
name = "slew_high"
figure = "step.slew_vus"
min = 1000
unit = "V/us"
stretch = true
