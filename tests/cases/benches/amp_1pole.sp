* amp_1pole: ideal single-pole amplifier, a test circuit for the loop bench (not the block).
* gm = 1 mS from (INP - INN) into R1 = 1 Meg || C1 = 15.9155 pF about MID = VDD/2, buffered to OUT.
* A0 = gm R1 = 1000; p1 = 1 / (2 pi R1 C1) = 10.000 kHz. IBIAS sinks the reference through RB.
.subckt amp_1pole VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
GM mid x INP INN 1m
R1 x mid 1Meg
C1 x mid 15.9155p
EOUT OUT VSS x VSS 1
RB IBIAS VSS 10k
.ends amp_1pole
