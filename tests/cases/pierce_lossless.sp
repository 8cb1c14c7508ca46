lossless Pierce network with an ideal transconductor, for the Zc extraction test
.param gm=1m
c1 xi 0 10p
c2 xo 0 10p
c3 xi xo 2.05p
ggm xo 0 xi 0 {gm}
iac xo xi dc 0 ac 1
rdc1 xi 0 1e15
rdc2 xo 0 1e15
.control
set num_threads=1
ac lin 1 10meg 10meg
let zr = real(v(xi) - v(xo))
let zi = imag(v(xi) - v(xo))
echo "zc_re = $&zr"
echo "zc_im = $&zi"
.endc
.end
