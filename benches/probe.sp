posxtal probe
.include pins.spice
xg vdd 0 ibias vctl xi xo nb posxtal_gain
xr vdd 0 nb xi vctl posxtal_reg
rb xi xo 1meg
xpin1 xi 0 vdd vddio pin
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
ib 0 ibias 1u
rib ibias 0 100meg
.control
op
let idd=-i(vdd)
echo "probe_idd_ua = $&idd"
print v(xi)
.endc
.end
