Design notes
============

Each entry is a failure met while designing posxtal, with its cause and the fix.

Gain device out of saturation at the gate's crest
-------------------------------------------------

With the bias resistor holding XO at XI's DC level, forced-sine runs at the typical corner put
XO's trough below 0 V once the gate swing reached 200 mV, so M1 ran in triode at the crest and
its fundamental Gm fell. The sg13_lv_nmos VGS at the regulated 7 uA is only 0.14 V at ff_hot
(W = 20 um, L = 0.5 um), and the class-C shift takes another 110 mV off the gate's DC level.
A longer M1 does not help in this kit, because its threshold barely rises with length.
We moved XO above XI by one NMOS VGS. A follower inside posxtal_rbias makes XS one VGS below
XO, and the two-way resistor holds XI at XS. The offset is 0.30 V at ff_hot and 0.45 V at
ss_cold, which keeps M1's VDS above 4 UT and the PMOS load above 0.15 V of headroom.

Trim bank holder on the open bottom plate
-----------------------------------------

A weak PMOS to VDD, gated by the bit, held the open plate at VDD. At 350 mV of swing the plate
peaked 0.34 V above VDD, and the PMOS in its linear region (0.7 Mohm even at 0.15/10 um) put
1.5 uS on X per branch, about 36 ohm of series loss at code 0. We now hold the plate with two
devices that are always off, a pull-up from the switch's middle node and a minimum pull-down,
which set it between 0.41 and 1.0 V by their leakage ratio.

Trim switch leakage
-------------------

A single NMOS switch leaked 3.7 nA/um at ff_hot, about 0.4 uA for the 16-unit branch, and any
holder strong enough to supply that loaded X. The switch is now two NMOS in series. The lower
one doubles as the bit's inverter, so the middle node sits at VDD when the bit is low and the
upper device sees a negative VGS. Longer channels leak more in this kit (7 times at 0.5 um than
at 0.13 um, ff_hot), so the switches use minimum length.

Bias resistor replica out of saturation at ff_hot
-------------------------------------------------

At 2 nA per square the diode-connected replica had a VGS of 17 mV at ff_hot, left saturation,
and the resistor fell to 37 Mohm. A four-device stack at 8 nA per square keeps VGS between
23 and 270 mV over the corners.

Bias resistor too slow at power-up
----------------------------------

The resistor's gates charge at I0/C, about 2 mV/us, so power-up through the main devices alone
took hundreds of microseconds. Two PMOS across the resistor, each gated by the opposite gate
node, short XI to XS until the gates have charged. A MOS capacitor on the gate nodes was
dropped, because at ff_hot it leaks 0.8 nA per square micron, more than the replica current.
