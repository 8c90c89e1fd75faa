* amp_2pole: amp_1pole with a second pole, a test circuit for the loop bench (not the block).
* gm = 1 mS into R1 = 1 Meg || C1 = 15.9155 pF about MID = VDD/2: A0 = 1000, p1 = 10.000 kHz;
* then R2 = 1 k, C2 = 15.9155 pF between two unity buffers: p2 = 1 / (2 pi R2 C2) = 10.000 MHz.
.subckt amp_2pole VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
GM mid x INP INN 1m
R1 x mid 1Meg
C1 x mid 15.9155p
EB y0 VSS x VSS 1
R2 y0 y 1k
C2 y mid 15.9155p
EOUT OUT VSS y VSS 1
RB IBIAS VSS 10k
.ends amp_2pole
