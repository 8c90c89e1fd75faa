* amp_clip: one-pole amplifier whose output clips softly, a test circuit for the swing bench (not
* the block). OUT = MID + 0.45 tanh((X - MID) / 0.45) with X - MID = 1000 (INP - INN), so the gain
* is 1000 (1 - tanh^2) and falls 6 dB where tanh = 1/sqrt(2), at OUT = MID +- 0.3182 V.
.subckt amp_clip VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
GM mid x INP INN 1m
R1 x mid 1Meg
C1 x mid 15.9155p
BOUT OUT VSS V=v(mid) + 0.45 * tanh((v(x) - v(mid)) / 0.45)
RB IBIAS VSS 10k
.ends amp_clip
