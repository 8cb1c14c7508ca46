* crystal pin: the kit's analog pad and the bond pad's metal
.global sub!
vsubstrate sub! 0 0

.subckt pin PAD VSS VDD VDDIO
xpad VSS VDD VSS VDDIO PAD PADRES sg13g2_IOPadAnalog
xbond PAD VSS cparasitic C=0.2p
.ends pin
