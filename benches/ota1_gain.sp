* probe deck
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 1k
.control
op
let x = v(b)*2
echo "probe_x = $&x"
let vv = vector(5)
meas_dummy
.endc
.end
