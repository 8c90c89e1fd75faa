* amp_noise: amp_1pole behind a 10 k resistor at INP, a test circuit for the noise bench (not the
* block). Only RN makes noise (every other resistor has noisy=0), so the input-referred density is
* sqrt(4 k T RN) = 12.875 nV/sqrt(Hz) at 27 C, flat, and 40.71 uV over 1 Hz to 10 MHz.
.subckt amp_noise VDD VSS INP INN OUT IBIAS
RN INP inp_int 10k
EMID mid VSS VDD VSS 0.5
GM mid x inp_int INN 1m
R1 x mid 1Meg noisy=0
C1 x mid 15.9155p
EOUT OUT VSS x VSS 1
RB IBIAS VSS 10k noisy=0
.ends amp_noise
