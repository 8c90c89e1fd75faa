* amp_weak: amp_1pole with gm = 0.5 uS, so A0 = 0.5 and the open-loop gain never reaches 0 dB, a
* test circuit for a missing figure (not the block).
.subckt amp_weak VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
GM mid x INP INN 0.5u
R1 x mid 1Meg
C1 x mid 15.9155p
EOUT OUT VSS x VSS 1
RB IBIAS VSS 10k
.ends amp_weak
