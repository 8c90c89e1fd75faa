* amp_slew: one-pole amplifier whose output current is limited, a test circuit for the step bench
* (not the block). The current into C1 = 10 pF about MID is I tanh(gm (INP - INN) / I) with
* gm = 1 mS, I = dut_irise for a positive input and dut_ifall for a negative one, so a 100 uA
* limit slews at 10 V/us. A small step settles with tau = C1 / (gm + 1/R1) = 9.99 ns in the
* unity-gain buffer (R1 = 1 Meg gives A0 = 1000).
.subckt amp_slew VDD VSS INP INN OUT IBIAS
EMID mid VSS VDD VSS 0.5
BI mid x I=v(INP) > v(INN) ? {dut_irise} * tanh(1m * (v(INP) - v(INN)) / {dut_irise})
+ : {dut_ifall} * tanh(1m * (v(INP) - v(INN)) / {dut_ifall})
R1 x mid 1Meg
C1 x mid 10p
EOUT OUT VSS x VSS 1
RB IBIAS VSS 10k
.ends amp_slew
