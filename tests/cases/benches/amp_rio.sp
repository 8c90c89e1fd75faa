* amp_rio: ideal voltage amplifier with a finite output and input resistance, a test circuit for
* the loop bench (not the block): A = 1000 from (INP - INN) about MID = VDD/2, Ro = 1 Meg in
* series with OUT, Ri = 1 Meg from INN to MID. Current flows both ways through the break, so the
* bench's current injection (iL) counts here, where the other amplifiers draw none at INN.
.subckt amp_rio VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
EA e mid INP INN 1000
RO e OUT 1Meg
RI INN mid 1Meg
RB IBIAS VSS 10k
.ends amp_rio
