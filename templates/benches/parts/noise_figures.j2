* NOISE
* Each noise run leaves current the plot read next, whose name depends on the runs before it.
* density at 1 kHz
noise v(out) vin lin 1 1k 1k
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
* integral from 1 Hz to 10 MHz, in the plot that noise leaves current
noise v(out) vin dec 20 1 10meg
let vn_int_uv = inoise_total * 1e6
print vn_int_uv
