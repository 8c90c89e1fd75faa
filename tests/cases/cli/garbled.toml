# test case garbled.toml: the committed design of a07543f cut off inside the value of M3.w, for `riosize cells`.
# Read: spec/buffer_2stage.toml, build/buffer_2stage/hand.json, design/buffer_2stage.mismatch.toml and the tables in build/lut. Every later
# step (cells, layout, faults) starts from this committed file and never re-sizes.
#
# Pair at gm/ID 22 (tt), L 2; M6 at gm/ID 12.5 (tt), L 0.35, gate 407 fF; mirror at VSG6, L 0.75; bias at gm/ID 18, L 1.
# Expected at 1.5 V (tables; op point of the unity-gain buffer at VCM = 0.75 V; loop by the nodal model; IDD at 1.95 V):
#   corner     ID1 uA  gm1 uS  I6 uA  gm6 mS  tail mV  pair mV  gain dB  GBW MHz  PM deg  IDD uA  offset mV  Rz Ohm  Cc pF
#   tt          13.66   303.2  327.2   4.090     74.0    241.0     71.9    39.31    72.7   374.3     -0.042    2505  1.500
#   ss          13.50   298.4  326.5   4.043     60.2    232.6     72.0    39.81    78.9   373.5     -0.119    2843  1.685
#   ff          13.78   306.6  327.8   4.139     87.7    249.7     71.7    40.10    64.7   375.1     +0.034    2152  1.326
#   sf          13.87   309.1  328.3   4.098     96.8    161.1     70.4    40.14    71.7   375.7     -0.165    2505  1.500
#   fs          13.39   296.5  326.0   4.076     51.5    320.4     72.5    38.00    73.2   372.9     +0.045    2505  1.500
#   ss_cold     12.84   342.1  325.2   4.742     34.0    172.5     71.8    64.67    64.7   373.0     -0.193    2843  1.685
#   ff_hot      14.22   249.3  329.1   3.468    125.4    346.9     71.0    30.33    64.4   375.7     +0.161    2152  1.326
#   ss_rclow    13.50   298.4  326.5   4.043     60.2    232.6     72.0    38.66    64.4   373.5     -0.119    2152  1.326
#   ff_rchigh   13.78   306.6  327.8   4.139     87.7    249.7     71.7    42.41    78.4   375.1     +0.034    2843  1.685
#   sf_cold     13.41   357.0  327.3   4.815     69.6    100.0     68.1    50.31    60.2   375.5     -0.327    2152  1.326
#   fs_hot      13.96   243.6  327.3   3.425     88.4    416.7     71.5    26.91    80.6   373.6     +0.162    2843  1.685
# Needs at each corner: tail and pair margins 30 and 30 mV; gain, GBW and PM above their limits
# (60 dB, 20 MHz, 55 deg) by 2.7 mismatch sigmas (30 samples, design/buffer_2stage.mismatch.toml),
# then 1 dB, 15% and 2 deg more for the model and extraction; IDD under 400 uA;
# the mirror's pole over 3 GBW; p2 at p2_over_gbw times each corner's GBW.
#   corner     sigma gain dB  need dB  sigma GBW MHz  need MHz  sigma PM deg  need deg
#   tt                 0.025    61.07          1.380     27.28         0.723     58.95
#   ss                 0.028    61.07          1.780     28.53         0.692     58.87
#   ff                 0.022    61.06          1.110     26.45         0.773     59.09
#   sf                 0.055    61.15          1.420     27.41         0.707     58.91
#   fs                 0.017    61.05          1.290     27.01         0.743     59.01
#   ss_cold            0.047    61.13          4.190     36.01         2.460     63.64
#   ff_hot             0.013    61.04          0.622     24.93         0.789     59.13
#   ss_rclow           0.028    61.07          0.931     25.89         0.808     59.18
#   ff_rchigh          0.022    61.06          2.700     31.38         1.160     60.13
#   sf_cold            0.133    61.36          1.650     28.12         0.781     59.11
#   fs_hot             0.012    61.03          0.836     25.60         0.845     59.28
#   least gain 68.1 dB at sf_cold; least PM 60.2 deg at sf_cold
#   faults, least predicted PM over the five process corners: cc_halved 22.4 deg at ff, m7_third 43.4 deg at ff, rz_short 40.5 deg at ff
#   finger fault (one pair finger removed): systematic offset about 1.41 mV
#   Rz 2505 Ohm at nominal res (target 2510; R(L) = 963 + 994.9 L Ohm); Cc 1.5004 pF (C = 2.0000 fF/um2 (s + 0.1500)^2)
cell = "opamp_2stage"

[M1]
role = "NMOS input pair, gate INN, diode side of the mirror"
w = 4
l = 2
fingers = 32

[M2]
role = "NMOS input pair, gate INP, drives the first-stage output X1"
w = 4
l = 2
fingers = 32

[M3]
role = "PMOS mirror load, diode"
w = 
