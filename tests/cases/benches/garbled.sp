* garbled: a deck with a line that is no element (ngspice must fail it)
V1 a 0 1
R1 a 0 1k
xyzzy plugh
.control
op
let va = v(a)
print va
.endc
.end
