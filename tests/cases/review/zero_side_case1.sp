* zero side of the second stage alone, second review of the plan, case 1 (study circuit)
* A study circuit, not the block: an ideal gm2 = 1 mS, an ideal Rz, Cc = 1.5 pF, M6's Cgd as
* 0.03 pF, driven at the gate node x. The zeros of v(out)/v(in) are the roots of
*   s^2 Cgd Cc Rz + s (Cc + Cgd - gm2 Cc Rz) - gm2 = 0,
* whose product is -gm2 / (Cgd Cc Rz) < 0: one root right and one left at every Rz > 0.
* Run: ngspice -b zero_side_case1.sp (Rz stepped by alterparam over 0.5, 0.9, 1.1, 2 / gm2).
.param k=0.9
VIN in 0 dc 0 ac 1
RS in x 1
G2 out 0 x 0 1m
RL out 0 100k
CL out 0 5p
CGD x out 0.03p
RZ x nz {k/1m}
CC nz out 1.5p
.control
foreach kk 0.5 0.9 1.1 2
  alterparam k=$kk
  reset
  pz in 0 out 0 vol zer
  echo "rz_gm2 = $kk"
  print zero(1) zero(2)
end
.endc
.end
