* nocross: an RC low-pass swept 1 Hz to 1 kHz; its pole is at 159 MHz, so vdb(b) never reaches -3 dB
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
ac dec 10 1 1k
meas ac f3db_hz when vdb(b)=-3
print f3db_hz
.endc
.end
