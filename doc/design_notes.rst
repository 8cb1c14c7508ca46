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
We moved XO above XI by one NMOS VGS. A follower inside posxtal_rbias makes XF one VGS below
XO, and the two-way resistor holds XI at that level. The offset is about 0.3 V at ff_hot and
0.45 V at ss_cold, which keeps M1's VDS above 4 UT and leaves the PMOS load 0.15 V of headroom.

Follower clipping at XO's troughs
---------------------------------

The first follower took XO with its swing. XI's DC level sits below the swing's amplitude at
most corners, so XO's troughs fell below one VGS, the follower cut off and XS rested near 0 V.
The resistor then pulled XI down with a rectified error, and a forced-sine run drifted with XO
near ground. A follower on a low-passed XO cannot clip, but an XS without swing breaks the
balance of the resistor's rectified currents and puts XI about UT ln I0(A/UT), 130 mV, above
it. The follower now sees XO through a 1 Mohm and 1 pF low pass, and XS takes XF's DC level
through 1 Mohm and XO's swing through 0.49 pF, so both resistor terminals swing in antiphase
again.

Power-up with the follower
--------------------------

With XS one VGS below XO, the resistor's PMOS helpers across XI and XS saw only 0.45 V of VSG
and XI reached its level after 170 us at tt and 395 us at ss_cold. A one-shot now closes a
switch from XI to the follower's output for about 30 us after power-up. It is timed by 1.1 nA
from the resistor's own PMOS mirror into 60 fF and an inverter. Switching to XS instead of XF
was not enough at ss_cold, because 1 Mohm of RX then charges XI's 16 pF. The power-up now takes
10 us at tt and 18 us at ss_cold.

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

Clock buffer trip point
-----------------------

A self-biased inverter starved by PMOS and NMOS mirrors in series left a dead band of up to
0.3 V, which a 100 to 150 mV input could not cross (28 to 38% duty at tt and ff_hot). With the
signal running through the self-biased stage, its clipped output moved its own bias and the
duty ranged from 44 to 56%. The input inverter now takes its trip point from a matched copy with
input and output tied, which sees no signal, through a 2 Mohm rhigh. A MOS pseudo-resistor
there passed only 1 fA at -40 C, so 0.2 pA of gate leakage moved the bias by up to 230 mV.

Operating point time
--------------------

Each operating point of the whole circuit took about 1.2 s and needed gmin and source stepping,
since the banks' open plates and the bias resistor's nodes carry femtoamps to picoamps. With
gmin at 1e-15 S the same points take half the time and give the same voltages to 1e-6.

DC preset in the forced-sine benches
------------------------------------

Applying a 10 MHz motional current at once drives M1's mean current up by the class-C factor,
and XO collapsed to near ground while the 100 Mohm resistor moved XI over milliseconds. Even a
100 us ramp of the current left XI 190 mV above XS. The benches now preset the DC level with a
current into XI toward XS, through a 0.2 us low pass and 2 uS. The preset is released 6 us
before each measurement window, and afterwards XO drifts by about 1 mV/us.

Pad cells in the zc operating point
-----------------------------------

With both sg13g2_IOPadAnalog cells on the pins, the operating point at code 0 failed at ss_hot.
Gmin stepping, source stepping and the transient fallback all stopped on a timestep too small,
with or without nodesets and a lower gmin, and each failed point cost minutes. At code 16 the
same circuit converges. The zc bench now takes each pad as its capacitance, measured by .ac of
the pad cell at the same corner, for all 32 codes, and runs the pad cells themselves at the
centre code. It prints -Re(Zc) there both ways so that the difference stays visible.

Critical bias by scaling IBIAS
------------------------------

Scaling IBIAS down until -Re(Zc) fell to Rs did not work at ff_hot. Leakage keeps the core's
current above the critical one at code 0, where -Re(Zc) stayed near 74 ohm even at 1 nA of
IBIAS. The zc and supply_pull benches now take each code's two-port network at a bias near the
regulated one and replace M1's small-signal gm by the Gm that gives -Re(Zc) = Rs.

Open after the first cut
------------------------

These failures are known and listed in signoff/pending, with their best figures there.

* The centre code regulates at 138 mV at the ss process (27 C, 1.2 V) against 184 mV at tt.
  The regulator's gain G, the relative current change per relative amplitude change, came out
  near 6 to 14 instead of the 30 that the budget asks for, so the amplitude follows the current
  that each corner needs. The OTA needs more gain between the detector and VCTL.
* The core draws 10.6 uA at the ff process (27 C, 1.2 V) for the same reason.
* The duty cycle spreads to 3 sigma of about 70% at ss_cold. The mismatch samples count from
  10 us, before the buffer's trip node has settled from the start of the run, and the
  nominal runs give 48.0 to 52.8% over the corners.
* The open bottom plates of the trim banks swing down to -0.34 V at ss_cold in the osc bench.
  They are held only by leakage, so they keep the charge that the kick and the DC preset give
  them, and the level that the leakage sets is reached only over seconds.
* The centre amplitude spreads with mismatch to a sigma of about 15 mV over 12 samples at tt
  (150 to 209 mV), so its 3 sigma low end is about 135 mV. The detector, its twin and the OTA
  pair are small devices, and the low regulator gain passes their offsets on to the amplitude.
