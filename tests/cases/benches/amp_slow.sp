* amp_slow: amp_1pole with C1 = 1 uF, a test circuit whose step never settles in the step
* bench's window (not the block). A0 = 1000, p1 = 0.16 Hz, and in the
* unity-gain buffer tau = 1 ms.
.subckt amp_slow VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
GM mid x INP INN 1m
R1 x mid 1Meg
C1 x mid 1u
EOUT OUT VSS x VSS 1
RB IBIAS VSS 10k
.ends amp_slow
