* posxtal_core, the drawn part: gain stage, bias resistor, regulator and buffer
.subckt posxtal_core VDD VDDB VSS IBIAS XI XO CLK
xgain VDD VSS IBIAS VCTL XI XO NB posxtal_gain
xrbias VDD VSS NB XI XO posxtal_rbias
xreg VDD VSS NB XI VCTL posxtal_reg
xbuf VDDB VSS NB XO CLK posxtal_buf
.ends posxtal_core
