posxtal power-up at the centre code
.include ../spice/posxtal.spice
.include pins.spice

* supplies, bias and trim ramp up together in 10 us
xdut vdd vddb 0 ibias xi xo t4 t3 t2 t1 t0 clk posxtal
vdd vdd 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})
vddio vddio 0 pwl(0 0 10u {vddio})
ib 0 ibias pwl(0 0 10u 1u)
rib ibias 0 100meg
vt4 ts4 0 pwl(0 0 10u {vdd})
rt4 ts4 t4 1k
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
cclk clk 0 100f

* crystal pins and the crystal's shunt capacitance
* The motional branch is left out: it is open at DC, and the ramp would ring it up into a
* 10 MHz transient that costs 20,000 cycles without moving the bias.
xpinxi xi 0 vdd vddio pin
xpinxo xo 0 vdd vddio pin
ccp xi xo 2p

* gear is safe here, since the motional branch is left out
.option reltol=1e-4 method=gear gmin=1e-15 klu
.control
set num_threads=1
save i(vdd) v(xi) v(xo)
tran 0.2u 2m 0 1u uic
meas tran idd_final avg i(vdd) from=1.9m to=2m
let deviation = abs(i(vdd) / idd_final - 1)
meas tran ready when deviation=0.1 cross=last
let ready_us = ready * 1e6
let final_ua = -idd_final * 1e6
echo "bias_ready_us = $&ready_us"
echo "startup_core_current_ua = $&final_ua"
.endc
.end
