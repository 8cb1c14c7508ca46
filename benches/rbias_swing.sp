posxtal bias resistor, gate levels under the full swing
.global sub!
vsubstrate sub! 0 0

xdut vdd 0 nb xi xo posxtal_rbias
vdd vdd 0 {vdd}

* the power-up circuit held where it rests once the supply is up, as in the command benches
vsettledos xdut.os vdd 0
vsettledrd xdut.rd vdd 0
vsettledrh xdut.rh 0 0

* NB from IBIAS into the gain stage's ten-unit diode
ib vdd nb 1u
rib vdd nb 100meg
xnb nb nb 0 0 sg13_lv_nmos w=10u l=20u ng=10 m=1

* XI and XO at the centre code's regulated state at tt, in antiphase, through 100 ohm
* The swing ramps in from 20 us to 25 us, so the first window holds the gates at rest.
bxi sxi 0 v=0.115 + 0.185 * min(1, max(0, (time - 20u) / 5u)) * sin(2 * pi * 10meg * time)
bxo sxo 0 v=0.340 - 0.200 * min(1, max(0, (time - 20u) / 5u)) * sin(2 * pi * 10meg * time)
rxi sxi xi 100
rxo sxo xo 100

.option reltol=1e-4 method=trap klu
.control
set num_threads=1
save v(xdut.ga) v(xdut.gb)
tran 4n 100u 0 4n
meas tran rest_ga avg v(xdut.ga) from=15u to=20u
meas tran rest_gb avg v(xdut.gb) from=15u to=20u
meas tran swing_ga avg v(xdut.ga) from=90u to=100u
meas tran swing_gb avg v(xdut.gb) from=90u to=100u
let shift_a = abs(swing_ga - rest_ga) * 1e3
let shift_b = abs(swing_gb - rest_gb) * 1e3
echo "gate_shift_mv = $&shift_a"
echo "gate_shift_mv = $&shift_b"
.endc
.end
