* {{ first_line }}
* opamp_2stage: two-stage Miller op-amp, NMOS input pair, PMOS mirror load, PMOS common-source
* second stage, nulling resistor Rz in series with the Miller capacitor Cc (architecture, section 2.1).
* Rendered from {{ design_path }} by templates/cells/opamp_2stage.spice.j2 (`make cells`).
* Each MOS line is one finger width W (um) with m fingers in parallel; mult carries the same count
* so that the kit's mismatch term 1/sqrt(l*w*mult) sees the whole area.
* Ports: VDD VSS INP INN OUT IBIAS. IBIAS takes a 10 uA reference into the diode M8.
.subckt opamp_2stage VDD VSS INP INN OUT IBIAS
* first stage: input pair (M2 on INP drives the first-stage output X1), mirror load, tail
XM1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8 {{ mos(d.M1) }}
XM2 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 {{ mos(d.M2) }}
XM3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 {{ mos(d.M3) }}
XM4 X1 N1 VDD VDD sky130_fd_pr__pfet_01v8 {{ mos(d.M4) }}
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 {{ mos(d.M5) }}
* second stage: common-source M6 with sink M7
XM6 OUT X1 VDD VDD sky130_fd_pr__pfet_01v8 {{ mos(d.M6) }}
XM7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 {{ mos(d.M7) }}
* bias: diode M8 takes IBIAS and mirrors it to M5 and M7
XM8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 {{ mos(d.M8) }}
* compensation: Rz from X1 to NZ, Cc top plate (first terminal) on NZ, bottom plate on OUT
XRZ X1 NZ VSS sky130_fd_pr__res_high_po_0p35 L={{ fmt(d.RZ.l) }} mult={{ d.RZ.segments }} m={{ d.RZ.segments }}
XCC NZ OUT sky130_fd_pr__cap_mim_m3_2 W={{ fmt(d.CC.w) }} L={{ fmt(d.CC.l) }} mult={{ d.CC.units }} m={{ d.CC.units }}
.ends opamp_2stage
