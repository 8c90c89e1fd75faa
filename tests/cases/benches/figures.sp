* figures: a divider that prints one good figure (va_v = 0.5), and one that is not a number
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let va_v = v(b)
print va_v
echo "nan_v = nan"
.endc
.end
