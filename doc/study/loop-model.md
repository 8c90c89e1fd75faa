# The loop model against the schematic

The sizer judges gain, crossing and phase margin on a nodal model of the unity-gain loop, built
from the lookup tables at every locked corner. Up to c396d57 that model read the default design's
crossing 10 to 17 % above the schematic's loop bench, and at ss_cold 39 % above it with the phase
margin 10.8 deg below. A spec with a small load at 25 MHz was refused on a phase margin of 26.6 deg
predicted at ss_cold, where its nearest miss measured 72.8 deg after extraction.

## The cause

We linearized the schematic ourselves in a scratch script (not kept), from ngspice's op point of
each device (gm, gds, gmbs and BSIM4's charge derivatives with overlaps and junctions), and solved
the same loop. That reproduced
the loop bench within 0.4 % and 0.1 deg at all eleven corners of the default design, so the
topology of the model was right and its parameters were not. Taking its terms out one at a time
showed three faults:

- **The bias line was held at AC ground.** M8's diode holds the gates of M5 and M7 only through
  1/gm8, about 5 kOhm, against about 2.9 pF of gate, so the line has a pole near 10 MHz. Above it
  M7's gate follows OUT through its Cgd and M7 no longer acts as a plain current source. In that
  linearization, holding IBIAS at ground alone read the crossing 8 to 23 % high.
- **Rz was read at tt and 27 C.** The poly body's width takes the process's poly CD from the fet
  parameter file, and its sheet a temperature coefficient. At ss_cold Rz is 2702 Ohm, not the
  2843 Ohm of res high at tt and 27 C, and at fs_hot it is 2968 Ohm. A lower Rz moves the zero up.
- **The pair's body and the tail node.** The pair's sources ride on TAIL with the bodies on VSS,
  so gmbs (80 uS against a gm of 348 uS at ss_cold) and the source charge set the tail node, and a
  gate-to-source capacitance lumped from Cgg put the gate-to-body part on the wrong node.

The cold corners read worst because there the loop gain is nearly flat at its crossing. The zero
placed at half of p2 cancels the dominant pole's fall, so at ss_cold |T| fell only 0.9 dB from 40
to 50 MHz, and an error of 0.4 to 0.9 dB in |T| moved the crossing by 40 %.

The mend follows the causes. The tables now hold gmb/gm and the charge derivatives over gate,
drain and source (overlaps and junctions included), and the model stamps each device's full
matrix with its body transconductance. IBIAS is a node of its own with M8's diode on it. Rz and Cc
are measured at each corner's own process, res and cap levels and temperature. tests/test_lut_sim.py
holds the new table entries to a direct AC run of one finger (gmbs within 2 %, each charge entry
within 5 %), and tests/test_smallsignal.py holds the stamping to an ngspice deck of the same
matrices within 0.5 % and 0.3 deg.

## The model before and after

Each figure is the model's crossing and phase margin against the schematic's loop bench at 1.5 V,
the model taken without X1's wiring allowance, since the schematic has none. Run M0 is the model of
c396d57 and run M1 the mended model (b0dcce4), both on the designs committed at c396d57.

| design | corner | crossing, M0 | PM, M0 | crossing, M1 | PM, M1 |
|---|---|---|---|---|---|
| buffer_2stage | tt | +11.0 % | +0.46 deg | -1.1 % | +0.17 deg |
| buffer_2stage | ss_cold | +39.2 % | -10.76 deg | -3.2 % | +0.84 deg |
| buffer_2stage | sf_cold | +12.3 % | -0.54 deg | -1.6 % | +0.27 deg |
| buffer_2stage | ss_rclow | +10.1 % | +1.19 deg | -1.3 % | +0.19 deg |
| buffer_2stage | fs_hot | +7.3 % | +0.64 deg | -0.6 % | +0.03 deg |
| cl1p_40mhz | tt | +7.0 % | +2.49 deg | -0.8 % | +0.21 deg |
| cl1p_40mhz | ss_cold | +11.8 % | +3.22 deg | -1.4 % | +0.24 deg |
| cl1p_40mhz | sf_cold | +7.9 % | +2.25 deg | -0.8 % | +0.12 deg |
| cl1p_40mhz | ss_rclow | +7.4 % | +2.88 deg | -1.0 % | +0.23 deg |
| cl1p_40mhz | fs_hot | +5.3 % | +1.70 deg | -0.7 % | +0.11 deg |
| cl10p_13mhz | tt | +7.1 % | +0.79 deg | -1.0 % | +0.16 deg |
| cl10p_13mhz | ss_cold | +19.3 % | -3.79 deg | -3.6 % | +0.94 deg |
| cl10p_13mhz | sf_cold | +7.4 % | +0.60 deg | -1.6 % | +0.20 deg |
| cl10p_13mhz | ss_rclow | +6.6 % | +1.57 deg | -1.4 % | +0.15 deg |
| cl10p_13mhz | fs_hot | +4.2 % | +0.49 deg | -0.8 % | +0.05 deg |
| cl25p_8mhz | tt | +5.7 % | -0.69 deg | -1.0 % | +0.33 deg |
| cl25p_8mhz | ss_cold | +11.2 % | -5.44 deg | -2.3 % | +1.13 deg |
| cl25p_8mhz | sf_cold | +6.9 % | -0.93 deg | -1.7 % | +0.41 deg |
| cl25p_8mhz | ss_rclow | +6.9 % | +0.58 deg | -1.5 % | +0.21 deg |
| cl25p_8mhz | fs_hot | 0.0 % | +0.06 deg | -0.9 % | +0.21 deg |
| cl2p_30mhz | tt | +7.1 % | +1.75 deg | -0.6 % | +0.13 deg |
| cl2p_30mhz | ss_cold | +10.8 % | +2.64 deg | -0.9 % | +0.11 deg |
| cl2p_30mhz | sf_cold | +7.7 % | +1.52 deg | -0.7 % | +0.08 deg |
| cl2p_30mhz | ss_rclow | +7.2 % | +2.06 deg | -0.9 % | +0.15 deg |
| cl2p_30mhz | fs_hot | +5.7 % | +1.21 deg | 0.0 % | +0.05 deg |

On the re-sized designs (run M2, `python3 benchmarks/model_check.py buffer_2stage grid/cl1p_40mhz
grid/cl25p_8mhz` at c96a82b) the model stays within 2.1 % and 1.2 deg at the same five corners.
tests/test_model_sim.py holds it there within 10 % and 3 deg on the default design, cl1p_40mhz and
cl25p_8mhz, with a case just past each bound.

## Parallel Rz bodies in the schematic

The first check of a re-sized cl1p_40mhz read the model 22 to 67 % away from the loop bench. The
cause was the schematic, not the model: the cell netlist wrote parallel Rz bodies as one instance
with m=2, and ngspice drops m on the kit's resistor subcircuit, so the schematic drew twice the Rz
that the layout draws. Sign-off simulates the extraction and was not misled, but every schematic
run on a design with parallel bodies was: the sigma files measured on it, and cl5p_40mhz (2 bodies
at c396d57), whose sigma and size cycle never settled. Each body is now an instance of its own,
and tests/test_rz.py reads Rz from the cell netlist for one, two and three parallel bodies and for
three in series.

## The extraction beyond the model

The sizer's model carries 100 fF on X1 for its wiring (98.6 fF extracted on c396d57). Beyond it,
the extraction cost the default design of c396d57 up to 12.1 % of crossing (at ss_cold) and 1.7 deg
of phase margin (at fs_hot), most of it the wiring on OUT and the MIM's fringe beside Cc. The sizer
holds 15 % and 2 deg for this, above the 2.7 sigmas of mismatch. On the re-sized default the model
read the extracted crossing 6.4 to 12.4 % high and the extracted phase margin up to 0.3 deg low
(run S2).
