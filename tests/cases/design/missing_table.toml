# test case missing_table.toml: the committed design of 0199e12 with the [CC] table left out.
cell = "opamp_2stage"

[M1]
role = "NMOS input pair, gate INN, diode side of the mirror"
w = 4.0
l = 1.0
fingers = 8

[M2]
role = "NMOS input pair, gate INP, drives the first-stage output X1"
w = 4.0
l = 1.0
fingers = 8

[M3]
role = "PMOS mirror load, diode"
w = 5.0
l = 1.0
fingers = 4

[M4]
role = "PMOS mirror load, output side"
w = 5.0
l = 1.0
fingers = 4

[M5]
role = "NMOS tail"
w = 2.0
l = 1.0
fingers = 8

[M6]
role = "PMOS common-source second stage"
w = 5.0
l = 0.5
fingers = 16

[M7]
role = "NMOS sink of the second stage (the second-stage mirror)"
w = 2.0
l = 1.0
fingers = 32

[M8]
role = "NMOS bias diode, takes IBIAS"
w = 2.0
l = 1.0
fingers = 2

[RZ]
role = "nulling resistor, res_high_po_0p35, X1 to NZ"
l = 1.7
segments = 1
connect = "parallel"
