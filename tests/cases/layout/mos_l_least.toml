# test case mos_l_least.toml: the committed design of a07543f with M6.l = 0.26 um, the least length the layout draws: draws.
cell = "opamp_2stage"

[M1]
role = "NMOS input pair, gate INN, diode side of the mirror"
w = 4
l = 2
fingers = 32

[M2]
role = "NMOS input pair, gate INP, drives the first-stage output X1"
w = 4
l = 2
fingers = 32

[M3]
role = "PMOS mirror load, diode"
w = 5
l = 0.75
fingers = 8

[M4]
role = "PMOS mirror load, output side"
w = 5
l = 0.75
fingers = 8

[M5]
role = "NMOS tail"
w = 4
l = 1
fingers = 12

[M6]
role = "PMOS common-source second stage"
w = 5
l = 0.26
fingers = 42

[M7]
role = "NMOS sink of the second stage (the second-stage mirror)"
w = 4
l = 1
fingers = 129

[M8]
role = "NMOS bias diode, takes IBIAS"
w = 4
l = 1
fingers = 4

[RZ]
role = "nulling resistor, res_high_po_0p35, X1 to NZ"
l = 1.55
segments = 1
connect = "parallel"

[CC]
role = "Miller capacitor, cap_mim_m3_2, top plate on NZ, bottom on OUT"
w = 27.24
l = 27.24
units = 1
