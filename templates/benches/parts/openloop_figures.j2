* OPEN-LOOP GAIN
ac dec 40 1 10g
* gain and phase of v(out) / v(inp)
let gdb = db(v(out))
let gph = 180 / pi * cph(v(out))
meas ac a0_db find gdb at=1
let a3db = a0_db - 3
meas ac f3db_hz when gdb=$&a3db fall=1
meas ac ugf_hz when gdb=0 fall=1
meas ac ph_ugf_deg find gph at=ugf_hz
let pm_ol_deg = 180 + ph_ugf_deg
print pm_ol_deg
