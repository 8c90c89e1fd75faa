* buf_dc: ideal buffer amplifier, a test circuit for the dc bench (not the block).
* VOS in series with INP: the gain stage sees INP + dut_vos. EA: gain 1e6 from (INP + dut_vos - INN).
* RDD = dut_rdd from VDD to VSS draws VDD / dut_rdd; RB takes the 10 uA reference to VSS.
.subckt buf_dc VDD VSS INP INN OUT IBIAS
VOS p INP {dut_vos}
EA OUT VSS p INN 1e6
RDD VDD VSS {dut_rdd}
RB IBIAS VSS 10k
.ends buf_dc
