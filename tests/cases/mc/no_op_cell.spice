* A stand-in for opamp_2stage with two unequal voltage sources in parallel, so that no operating point exists
.subckt opamp_2stage VDD VSS INP INN OUT IBIAS
RIB IBIAS VSS 10k
ROUT OUT VSS 1k
V1 NX VSS 1
V2 NX VSS 2
.ends opamp_2stage
