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
input and output tied, which sees no signal, through a 1 Mohm rhigh. A MOS pseudo-resistor
there passed only 1 fA at -40 C, so 0.2 pA of gate leakage moved the bias by up to 230 mV.

Clock buffer duty cycle on the drawn core
-----------------------------------------

The extracted core gave 66% at ff_hot and 45.5% at ss_cold. The first stage's pull-down was
0.8 uA from M6, which sat in the NB array with 23 fF of wiring on input_low, and M5 drags
input_low with first. At ff_hot, where the trip sits 0.3 V below VDDB, first then fell only to
0.46 V and lingered at the second stage's threshold. The buffer alone gave 55.5% from its
schematic and 65.8% with the extracted capacitances added. Its output came 11 to 21 ns after
the input's crossings, so any change with corner showed in the duty cycle. L = 20 um limits have a
second fault. In triode, when first is low, their drains hold a large channel charge, and a
1.6 uA limit of such units held first low until sense was 87 mV below the trip point.

M3 and M6 are now eight 1 by 1 um units each, 1.6 uA, beside the inverter. Their diode M14 is
fed from four NB units through a PMOS mirror of 1 by 1 um units. M4 and M1 are 4 by 0.5 um
PMOS, which still sets the trip against M6 alone, and M5 and M2 are small. R1 at 1 Mohm and C2
at 96 fF bring the input capacitance that XO sees from 67 to 40 fF. CLK now follows the input's
crossings by 10 to 11 ns on both edges at every corner, the two edges within about 1 ns of each
other. With M4 and M1 at 2 by 0.5 um their offset dominated the spread, and the whole circuit
gave 44.6 to 51.9% at tt over 20 samples.

XO itself is not symmetric. It spends 52.6% of the period above its mean at ss_cold and 48% at
ff_hot, which the inverting buffer turns into -2.6% and +2% at CLK. When we studied the buffer
alone, we therefore drove IN with XO's first five harmonics from the whole-circuit runs.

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

Threshold mirror of unequal devices
-----------------------------------

The regulator's threshold current came from a 0.4/2 um NMOS beside the 4/2 um NB diode. A DC
run of the two alone gave ratios of 0.059, 0.106 and 0.153 at ss_cold, tt and ff_hot, and the
buffer's 16/2 um sink carried 9 to 11.5 times the diode's current instead of 4. sg13_lv devices
of different width do not mirror by their width. Every mirror is now a count of identical units
(NMOS 1u/20u, PMOS 2u/10u in the regulator), and the ratio holds within 0.105 to 0.113.

Gate leakage of MOS capacitors
------------------------------

With the new mirrors the zero-swing threshold still read 7 mV high at ff_hot. The detector diode
carried 20 nA more than its twin, which came through the gate oxide of the DETP filter, a
10/10 um PMOS with 1.1 V across it. The filter is now a 0.5 pF MIM capacitor, and no MOS
capacitor in the regulator has more than 0.5 V across its oxide.

OTA output in triode at ff_hot
------------------------------

A VR diode of the old 4/2 um geometry sits at 70 mV at ff_hot, so VCTL, which balances near it,
left the OTA's NMOS output device in triode and the OTA's gain fell to 10 to 16. The control
device, its VR diode and the OTA's mirror load are now the long 1u/20u unit, which puts VR near
0.16 V at ff_hot, and the load's diode is sized so that its drain sits near VR when VCTL does.
At ff_hot and low current VCTL still falls to about 80 mV, which remains open.

Power-up one-shot after the bias change
---------------------------------------

Moving the NB diode to long units raised NB by 45 mV, which doubled the current of the bias
resistor's NB stack and shortened its one-shot. The preset switch then opened before XI reached
the level that M1 needs, and at ss_cold the core reached its start-up current after 177 us.
The stack is now four NB units in series, and power-up takes 20 us at ss_cold.

Open bank plates below VSS
--------------------------

An open bottom plate held only by leakage keeps the charge that the kick and the DC preset give
it, and osc saw -0.3 V at ss_cold, where the series NMOS conducts on the troughs. The pull-up
from the switch's middle node is now a diode-connected NMOS, which sets the open plate near
VDD - VT at the operating point and conducts only a little on the troughs. osc now sees the
lowest open plate at 0.56 V at ss_cold.

A dead core counted as clean
----------------------------

A crystal pre-charged to 180 mV rings for milliseconds with a dead core, and the buffer is
AC-coupled, so osc counted about 230 clean cycles whatever M1 did. With the energy balance in
the count, the first osc run at tt showed the core absorbing (-14 ohm) at the start of the count,
because the regulator had wound VCTL up during the kick and then down again. The bench now
starts the crystal at the set point with VCTL held there until the kick is done.

Reference frequency of the forced sine
--------------------------------------

Re(Zc) from a forced-sine window is the small part of a mostly reactive impedance near
1.8 kohm, so the reference phase must follow the source exactly. Taking the fundamental at
9.998 MHz against a source at 9.998085 MHz rotates the phase by 0.05 rad at 90 us and moved
-Re(Zc) from 97 to 11 ohm. The benches use pierce.FS for both.

Forced-sine levels with a high regulator gain
---------------------------------------------

With G near 60, the regulated core current changes by a factor near e over 2% of amplitude, so
between two forced levels 2% apart the core goes from near its start-up current to almost off,
and -Re(Zc) from 97 to -3 ohm. The crossing's amplitude is still well defined, but the current
there, interpolated in its logarithm, is not. The levels also settle slowly, because the
regulator's time constant is 15 to 28 us.

Extracted core and the operating point
--------------------------------------

On the extracted core each operating point took about 10 s, three quarters of it in plain
Newton iterations from zero that never converge before gmin stepping takes over, and zc took
13 minutes a corner. The fixture now sets noopiter, which starts with gmin stepping and gives
the same voltages in 2.4 s. With the pad cells in, gmin and source stepping fail at ss_hot and
the transient fallback stops with XO at the rail, which read -135 ohm in core_zc. A nodeset of
XI and XO near their expected levels lets plain Newton converge there in one step.

Set point read before the regulator settled
-------------------------------------------

The first set-point runs started every level from the operating point with no swing, where VCTL
sits at its start-up level, and read the core current after 26 or 36 us. A 120 us run at tt
(a hand-run deck of the gain stage and regulator schematics) showed the current still falling
at 80 us, from 53 uA to 2.8 uA at 176 mV, so both runs read
the set point high and the regulator's gain low. The set point now holds VCTL with a source. The
held current settles within 5 us and is zero where the free regulator comes to rest, which put
the tt set point at 174 mV on the schematic instead of 179 mV (``signoff sim ... regulator
--corner tt`` before and after).

Extracted core in the long transients
-------------------------------------

Magic's netlist gives every unit device and resistor segment its own instance, 419 in all with
1,511 capacitors, and a 12 us osc deck run by hand on it took three times as long as on the
schematic. posxtal.reduce merges the parallel units and the resistor chains, which brings the
runs back to the schematic's time, and keeps 99.9% of the capacitance. The operating point and
-Re(Zc) at codes 0 and 31 agree with the full extraction within 1 mV and 0.13% (the core_zc
decks of posxtal_core at tt, run by hand on both netlists). ngspice's
default solver then spent 85% of each step factoring the matrix of coupling capacitors, both
on the core alone and in the forced-sine runs, and KLU gives the same solution ten times faster.
Every deck now asks for KLU.

Forced levels with a free regulator
-----------------------------------

With the set point found accurately, the forced levels' VCTL presets came from the held runs,
and the levels closest to the crossing still moved by 10 to 20% in their last 10 us. Between
levels 1% apart the regulated current changes by a factor near 2.5, so the current at the
crossing, interpolated between two such levels, moved from 6.6 uA (the previous CI run on
the schematic) to 9.1 uA (``signoff sim ... centre --corner tt`` on the extracted core) with the
presets alone. The benches that judge the regulated point now hold VCTL at each level on the
regulator's static law from the set-point run, which settles in a few microseconds. The held
source's current at the crossing, 0.001 nA at tt in the whole sign-off run of this change on
the extracted core, shows that the free regulator would rest there.

DC preset ringing at several microamps
--------------------------------------

With VCTL held at the law, XO's DC level swung between 0.25 and 1.0 V with a period near 8 us
in every level, and the core current at the crossing read 10.6 to 13 uA (``signoff sim ...
centre`` at tt and ss_cold, extracted core). XO integrates any
difference between M1's mean current and its source's on about 16 pF, and XI integrates the
preset's pull toward XS, so the two form a loop of two integrators whose crossover rises with
M1's transconductance. The old levels crossed at about 1.3 uA, where it stayed slow enough. The
preset now adds 2 pF times the rate of change of XO's DC level, low-passed twice at 0.3 us, and
stays on through the windows of the held benches, since after a release XO still drifted by
50 to 100 mV a microsecond. At tt XO then sits at 0.55 V and the core current at the crossing
is 8.2 uA, in the whole sign-off run of this change on the extracted core. The preset still
supplies 126 nA into XI there, because it pulls XI toward XS while the resistor's rectified
current at full swing moves its true equilibrium, so the DC levels of the forced runs are not
yet the resistor's own.

Regulated Gm beyond the levels at ff_hot
----------------------------------------

With the held levels 1% apart, the regulation bench raised "the regulated Gm does not cross
44.6 uS" at ff_hot in the whole sign-off run of this change. G is near 25 there, so the codes'
crossings spread over about 4% of amplitude, and the log of Gm was carried on for only one
level spacing beyond the levels. It is now carried on for four, and ``signoff sim ...
regulation --corner ff_hot`` on the extracted core gives 189.7 to 197.5 mV over the codes.

Buffer edges in the forced-sine runs
------------------------------------

The forced-sine windows ran at a mean step near 1.5 ns, and with the osc samples they took nine
tenths of CI's time. A 20 us piece of the centre deck at the ff process, run by hand with the
buffer's supply at 0 V, took 14 s instead of 57 s, so the buffer's clock edges set the step, not
the sine. The gate amplitude moved by 0.3% between the two runs. We first turned VDDB on for the
last 2 us of each level only. That kicked XI's DC level by 20 to 25 mV at ss_cold, which had not
settled by the window, and -Re(Zc) then rose with amplitude at a fixed VCTL in the loop bench's
levels (the whole sign-off run of that trial). The benches that judge only the core's amplitude
and current (regulation, loop and the centre samples) now leave VDDB off, and centre's nominal
runs keep it on for the supply current. At tt the centre amplitude is 182.0 mV with the buffer
running and 181.3 to 184.6 mV in two samples without it, and the centre bench's nominal run
takes 300 s against 372 s before, now that it has three levels (``signoff sim ... centre
--corner tt --samples 2``).

Held set point read at 5 us
---------------------------

The set point's held runs start from the operating point with no swing and read the held
current from 5 to 6 us. A hand-run copy of the tt levels deck read at 20 us gave currents 4 nA
lower. The OTA's output conductance is near 0.14 uS, so the free VCTL of the static law reads
about 30 mV high on the set-point circuit, and in the loop bench's free run at tt VCTL fell
from the law's 194 mV to 154 mV. The set-point amplitude moves by about 0.5% for it, because G
is near 90. Reading at 20 us would triple the set point's cost. Holding the levels one after
another in a single transient left half of each 2% step unsettled after 2 us, because the
detector's small-signal time constant is near 3 us, so the runs still start from no swing. In
the whole circuit the held current at the crossing stays within a few nanoamps, so the centre
and regulation benches, which hold VCTL on the law, sit near the free regulator's rest.

Loop gain between free forced levels
------------------------------------

The loop bench linearised the regulator between free forced levels 1 to 2% apart, across which
the regulated current changes several times. It raised errors at tt and ff_hot and gave 19 to
358 degrees elsewhere in the clean-clone CI run of the previous change. It now measures each
part of the loop at the regulated point. Three held forced levels at the centre code give
-Re(Zc) against amplitude at a fixed VCTL, which sets the envelope's pole, and against VCTL at
a fixed amplitude. The static law gives VCTL against amplitude. The regulator's dynamics come
from a 0.2% amplitude step on the set-point circuit with VCTL free, taken against the same run
without the step, and the gain device's response to VCTL from an .ac of the whole circuit at
XI. The step's final change of VCTL is 6% below the law's at tt, and 44% and 63% below it at
ff_hot and ss_hot, where the free run drifts 50 mV or more from the law's VCTL (see above). The
bench takes the law's, the larger gain, which gives the smaller margin. With the buffer's supply
off it gives 54 to 61 degrees at tt and 65 to 82 degrees at the other corners (``signoff sim
... loop`` at each corner on the extracted core).

Shorter osc samples
-------------------

The 80 osc samples took a third of CI's time, so we tried shorter ones. Counting from 7 us, with
the preset released at 5 us, read the mean duty cycle 2 to 3.5% below the nominal run's at tt,
ss_cold and ss_hot, because the DC levels were still settling (the whole sign-off run of that
trial). reltol at 3e-4 instead of 1e-4 took a third off each run, but one tt sample of 20 then
settled into another state, with 6.7 mV more VCTL drift and a duty cycle of 40.3% instead of
46.8% (its deck rerun by hand at both tolerances). The samples now keep the nominal run's
tolerance and count 30 cycles from 10 to 13 us. That still reads the duty cycle 0.2 to 0.5%
below a count from 10 to 15 us (two ss_cold samples with ``signoff sim ... osc --corner ss_cold
--samples 2``, against the clean-clone CI run of the previous change), since the duty cycle
still creeps up by a few tenths of a percent there.

Core current with the new buffer running
----------------------------------------

With the short matched limits in the buffer, the centre bench's core current rose from 8.06 to
8.81 uA at tt and from 8.82 to 10.05 uA at the ss process, 1.2 V and 27 C, just over the limit
(whole sign-off runs before and after, the clean-clone CI run of this change for the latter).
The regulation bench, which leaves the buffer's supply off, gives the same figures as before,
and an .ac of the buffer alone shows its linear input conductance falling from 2.7 to 1.2 uS.
So the new buffer adds loss at XO while it switches, and the core needs more Gm to make up for
it. This stays open in signoff/pending.

Operating point of the core with both pad cells
-----------------------------------------------

With the new buffer, core_zc gave -135 ohm at ss_hot and code 31. From the fixed start at XI
0.4 V and XO 0.5 V, gmin and source stepping both failed there, and ngspice's transient fallback
stopped with XO at 1.07 V and a fifth of the start-up current. The code 0 run had fallen back
too, to a third of it, and read 327 ohm against 932 ohm at the converged point (the two decks
rerun by hand with other starts). core_zc now tries three starts in turn and takes the first
run whose operating point converged, and fails if none does. At ss_hot all of them converge to
XI 0.33 V, XO 0.76 V and 50 uA.

Planted faults that the checks cannot see
-----------------------------------------

Every transistor of the core is drawn in its own guard ring, so removing the ring of M1 leaves
its N+ area 5.4 um from the nearest tie, and removing every ring in M1's row leaves 15.7 um. No
single tie near M1 can break LU.b. The planted layout fault is instead every transistor drawn
without its ring, which leaves N+ areas far beyond 20 um of a tie. Likewise, a 16-unit branch
drawn with 15 units keeps the trim monotonic at every corner, because the open branches' plate
and switch capacitance still makes code 16 the larger load. The planted circuit fault draws the
branch with 14 units, which reverses the step from code 15 to 16 at tt and ss_hot.

Bias network latched under the full swing
-----------------------------------------

With the DC preset released, the forced sine at tt on the schematic core settled with XO at
1.08 V and XI 500 mV below XS, and the core absorbed energy (a hand-run deck of the regulation
bench's forced sine, VCTL held at the static law). Each gate of the resistor came from a diode
stack standing on XS or XI, and XS carried XO's swing. A stack pulls its gate down fast on each
trough and up at only 62 pA, so the gates sat near the troughs, and after a step of XS the
gate of the device that had to pull XI up stayed hundreds of millivolts low. We now stand the
stacks on XF and on XIF, a 5 Mohm and 0.3 pF low pass of XI, which carry no 10 MHz swing, and
give XS 94% of XI's own swing through CX, so the main devices see almost no difference across
them and no loss. Two 0.49 pF capacitors carry DC steps of XF and XIF onto the gates, which the
stacks alone follow at about 1 mV/us.

DC current from the forced sine source
--------------------------------------

The forced-sine benches drove the motional current with a behavioural source, i = I sin(wt).
The integrator adds its charge to the nodes by the trapezoidal rule over steps that follow the
waveform, which leaves a DC part near 1e-4 of the amplitude. A 100 uA sine into 14 pF with
1 Mohm to ground sat at 11.9 mV (a hand-run deck at 8 ns steps), so the benches pushed about
24 nA into XI and out of XO at 0.2 mA, against a resistor near 100 Mohm. The source now copies
the current of a 1 nF capacitor driven by the sine's integral, whose charge the integrator
keeps exactly, and the same test deck then sat at 0.2 mV.

Bank plates charging after the swing starts
-------------------------------------------

Even with the forced sine free of DC, about 8 nA flowed from XF into XS at tt, and XI stood
40 mV above XS. A run with the banks replaced by ideal capacitors showed none of it. The open
bottom plates rectify the swing through their diode pull-ups and rise by about 0.1 V over
100 us after the swing ramps up in 20 us (the bank alone at ff_hot, a hand-run deck), and the
rising plates push their charge into the pin through the MIM capacitors. In the oscillator the
swing builds over milliseconds and this current is below 1 nA, but the forced-sine benches see
it for their whole run, so their DC levels and M1's headroom are pessimistic by some tens of
millivolts. It is not changed.

Follower starved at ff_hot
--------------------------

With XI near 70 mV at ff_hot and the pad cell's leakage pushing it above XS, the follower's
output XF sat at 15 to 40 mV. Its sink, one NB unit, then runs at a fraction of its current and
the follower's VGS fell to 175 mV, so XO's troughs reached 12 to 20 mV. A first attempt halved
the follower's current and put ROFF, 2.8 Mohm of rppd carrying 50 nA, ahead of it. The
follower's VGS then fell to 84 mV and nothing was gained. Keeping the follower at one NB unit
with ROFF ahead of it raised XO's trough to about 30 mV with the real banks and to 120 to
150 mV with ideal ones (hand-run decks at ff_hot, VCTL held, pad leakage injected). The
remaining loss is XI standing above XS under the injected currents, which the resistor carries
only with tens of millivolts at its conductance under swing, about 0.1 uS at tt.

Pad leakage injected with the wrong sign
----------------------------------------

The first table of the pad cell's leakage took the sweep source's current with the wrong sign,
so the injected current pulled a negative pin further down. The operating point at ff_hot then
put XI at -0.82 V and the network's Z11 at 149 ohm, and at ss_cold it did not converge (the
regulation bench at both corners). The current that ``i(vpad)`` gives is the one that the cell
drives into the pin, positive at ff_hot and negative at ss_hot above 0.1 V, as a DC run of the
cell shows.

The regulator's answer to a step of XI
--------------------------------------

A pull of 2 pC out of XI in 5 us moved the free core current from 8 to 3 uA and then to
13 uA, and XO swung by 450 mV (bias_recovery at tt, extracted core). XI's step reaches the
detector through CC, and with G near 90 a shift of a millivolt at DET moves the current by a
factor near 2. The bench now spreads each 2 pC over 10 us, as a slow leakage or a trim step
would, and judges the levels 20 us after it. It spread them over 20 us and judged 30 us later
until CI's time had to come down.

Floating resistor bodies in the extraction
------------------------------------------

Magic's extraction of the new core has a floating net for the body of every resistor segment,
342 in all, each with about 5 fF to the substrate and femtofarads to its neighbours. They made
the reduced netlist 396 nets, of which 54 are circuit nets. The kit's resistor models carry their
own body capacitance, so posxtal.reduce now folds each floating net's capacitors to kept nets into
capacitance to ground and leaves the rest out, 1.65 pF in all.

Recovery of the bias network, three attempts
--------------------------------------------

The bias_recovery bench compares a run disturbed by a pull and a push of 2 pC on XI and a ramp
of the amplitude to 5% over and back with an undisturbed one, both at tt on the extracted core.

1. The new cell without the gate capacitors, the pulses 2 pC in 5 us, the levels compared 25 us
   later: XI returned within 15 mV, XO stayed 452 mV high after the pull, because the gate of
   the device that had to pull XI up rose at about 1 mV/us.
2. With the gate capacitors: XO stayed 317 mV high after the pull and 302 mV low after the
   push. The regulator's answer to XI's step, a core current from 3 to 14 uA, now set the
   recovery.
3. With each 2 pC spread over 20 us and the levels compared as 5 us means 30 us later: XI within
   6 to 43 mV, XO within 14 to 477 mV, -Re(Zc) at 0.56 to 1.2 of the undisturbed run's, and at
   ss_cold -21 ohm after the push (the bench at all four corners). A longer hand-run pair at
   tt returned within 1 mV on XI and 17 mV on XO 40 us after a pull, but the undisturbed run's
   XO itself wanders by about 20 mV over periods near 45 us.

No state like the old latch is left, but the rows stay open with these figures.

M1's headroom at ff_hot, five attempts
--------------------------------------

1. The follower alone with the new cell: XO's trough 12 to 20 mV (hand-run decks, VCTL held at
   the law, pad leakage injected).
2. ROFF ahead of a follower at half its current: no gain, the follower's VGS fell to 84 mV.
3. ROFF ahead of the follower at one NB unit, and the power-up switch narrowed: the regulation
   bench gives XO's trough at 1.5 to 6.8 UT over the codes at ff_hot (the first clean-clone CI
   run of this change), 12 UT or more at the other corners.
4. No follower, and ROFF lengthened to 7.5 Mohm at 50 nA, so that XO stands one fixed drop above
   XF at every corner, with a second power-up switch across ROFF. With no swing the drop was
   323 mV at ff_hot. Under the swing XF fell to 28 to 60 mV, where ROFF's sink leaves
   saturation, and the drop shrank to 173 mV, so the trough fell to 0.67 UT (the regulation
   bench at ff_hot and ss_cold, extracted core). We put the cell back.
5. The main devices at twice their W/L, one device instead of two in series, to halve the
   resistance that the pad leakage flows through: 15 instead of 31 Mohm at ff_hot and 45 instead
   of 90 Mohm at tt, the trough 1.55 UT, and the loop bench still finds -Re(Zc) rising with
   amplitude at ff_hot (regulation and loop at ff_hot and tt, extracted core). We put the cell
   back.

The cause is common to all five. At ff_hot M1 needs its gate's DC level near 30 to 60 mV at the
regulated current under a 200 mV swing, and every node of the bias network that follows XI
sits there too. A sink or a follower's output so close to ground cannot carry its current, the
pad cell's 4 to 7 nA into XI have to cross the bias resistor, and XI ends above the level that
M1 needs, so XO falls until M1 limits its own current in triode. A gain device whose gate is
coupled to XI through a capacitor and biased from its own node, away from the pad, would remove
the conflict, and it is the change we would make next.

The earlier gate drive passes bias_recovery
-------------------------------------------

To plant the earlier gate drive as a fault, we put it back into the present cell: the replica
stacks on XS and XI, CX from XO to XS, and no gate capacitors. Run through bias_recovery at all
four corners, it gave DC errors of 6 to 432 mV and -Re(Zc) at 0.56 to 1.5 of the undisturbed
run's, no worse than the cell itself, and -Re(Zc) stayed positive wherever it does for the cell.
Two causes were found. The latch seen before came with a follower fed through 1 Mohm of rhigh,
and with the forced sine's own DC current of about 24 nA (above), and neither is in the cell
now. The recovery rows also fail on the cell itself, so they cannot show a fault. The fault is
caught instead by the bias resistor alone at the regulated swing (rbias_swing): the cell's gates
move by 1.2 to 7.3 mV against rest, the earlier drive pumps them down by 121 to 171 mV.

osc with the regulator free
---------------------------

osc released VCTL 2.5 us after the kick. At -40 C the kick left the gate 4% under the set point,
and the free regulator, with G near 150, raised VCTL by 84 mV within the run, so -Re(Zc) reached
220 to 270 ohm and no cycle counted as sustained (make crossings, three cold crossings). The
crystal's envelope cannot follow in 33 us, so this is not the state the oscillator settles in.
osc now holds VCTL at the set point through the run and prints the hold's current, which was
7 to 16 nA at the crossings. At ff_hot and 1.08 V the transient stopped at its first step,
40 ps in, both with the old .ic on VCTL and without it. A 1 ns print step, which makes the
first step smaller, lets it start. To save time we tried counting from 5 us instead of 7 us, and
the mismatch samples' duty cycle at ss_cold read 1.2% higher on average than from 7 us, because
the first cycles have not settled. The kick now builds the motional current in 1 us instead of
2 us, and the count starts 5 us after it, as before. The samples' mean at ss_cold then reads
0.2% above the run with the 2 us kick (52.65 against 52.42%).

Network operating point at -40 C with mismatch
----------------------------------------------

The network decks take the two-port at 0.15 uA of IBIAS with the regulator free. In two of
twenty ss_cold samples of osc and eight of twelve samples of the cold, low-rppd case, their
operating point failed with KLU (gmin and source stepping both failed, with the trouble at the
gain stage's control node). A shunt of 1e12 ohm at every node mended the ss_cold samples but
broke zc at ff, -40 C and 1.32 V. The sparse solver at a reltol of 1e-3 converged in every
failing deck we tried, and at tt it gives the same zc figures to four digits. Used in every
network deck it cost CI about four minutes, so a network deck now runs with KLU first and again
with the sparse solver only where its operating point fails.

Networks at each level's own bias
---------------------------------

regulation took every code's two-port at one bias, IBIAS scaled until the core drew the centre
crossing's current. Taking each level's networks the same way failed at ss_cold, where G near
150 puts the level 1% above the set point at about 2 uA of core current: IBIAS scaled to 42 nA
starves every other block too, and the operating point failed with both solvers, with the
trouble at the gain stage's cascode node. The networks now keep IBIAS at 1 uA and hold VCTL at
the level's own value, which gives the gain device and its load the level's current and leaves
every other bias where it is. The codes' regulated amplitudes moved by 0.3 mV at most at each
corner's ends of the range.

A dip in the model's settled envelope
-------------------------------------

The trim record at tt and the supply record at ss_cold failed their 2% settling band. About
45 ms into a settled segment the model's envelope dipped by 2.9% for about 0.7 ms, while its
control state jumped to the start-up current and back. The dip comes and goes with changes of
2e-5 in the parameters. It appeared in 1 of 12 perturbed runs of the ss_cold set at the usual
10 us step and in 7 of 80 at 5 us, in 11 of 80 of the tt set at 10 us, and with trap and gear
alike, so the step is not its cause. The gain
device's current has a kink where XI's level meets its target, and that is where the settled
state sits. Smoothing the kink over 2 mV removed the dip at ss_cold, but it left the tt set in a
cycle about 2% below its steady amplitude, because the gate then feeds back into the current.
We left the model as it is. The dip stays inside the 5% band by which squegging is judged, and
it is listed in signoff/pending.

The power-up switch closed in the operating point at ss_cold
------------------------------------------------------------

The closed-loop record at ss_cold and code 0 began with XI at 365 mV over XO at 200 mV. Its
operating point, like the one osc starts from at ss_cold, leaves the one-shot's timing node OS
at 0.13 V, so SW sits at VDD and the power-up switch ties XI to XF. In DC nothing but MPOS's
1.1 nA reaches OS, so OS belongs at VDD, and the other three corners put it there. ngspice gets
there only by gmin stepping at -40 C, and neither a nodeset nor an .ic on OS changed the result.
In the transient OS charges at about 18 mV/us and the switch opens about 25 us in, so the
benches at ss_cold see the switch closed through their first levels and osc through most of its
count. It is not mended, and it is listed in signoff/pending.

Power-up with a slow supply ramp
--------------------------------

The one-shot that ties XI to XF is timed from IBIAS and ended about 30 us after the bias
appeared. With the supplies and IBIAS ramping in 100 us or more it ended while XF was still
rising, and XI stayed where the ramp had left it. The bias resistor could not carry XI after XF,
because its gates were still far below their rest levels: their replicas charge them at 62 pA,
which takes about 3 ms at ss_cold, where the rest level lies 0.25 V above XF. At ss_cold the
core drew 3.4 to 16 uA at codes 16 and 31 for milliseconds after ramps of 100 us and 1 ms, and at
code 0 the bank's open plates drifted XI until the core drew 17% above its start-up current, even
after the 10 us ramp (the new power-up bench on the old cell, extracted core). The old power-up deck ramped in 10 us only, inside the one-shot, so it never
showed the case.

The one-shot now waits for the ramp's end. CR's current at the supply's slew flows through the
diode MRD, MRM doubles it against MSM's sink of one PG unit, and while VDD rises faster than
about 0.4 V/ms, RH stands high and MPG stops the current into OS. After the ramp MRD's current
dies away, and OS charges as before, so that the switch opened 7 to 144 us after the ramp's end
(code 16, extracted core of that cell, runs by hand). While the switch is closed, MSA and MSB pass a few nA
from PG units into the resistor's gates, so that the gates start above their rest levels and
fall to them at the replicas' exponential rate. The power-up bench now ramps in
10 us, 100 us and 1 ms at codes 0, 16 and 31 and meets the row at every corner. Runs by hand at
code 31 (extracted core) met it after 2 ms ramps at every corner and missed it after 3 ms at
ss_cold.

The steps that failed on the way:

1. The gates pulled to VDD while OS was low. The pull-ups' gate capacitance on OS coupled it up
   with the supply, and the replicas, with their gates near VDD, pushed XF up, so
   the core drew 17% above its start-up current while the switch was closed (ss_cold).
2. The gates preset to XOF, which lies above their rest levels at every corner. The replicas'
   current through ROFF pulled XOF down, and XF rose at 10 mV/us instead of following the ramp.
3. One switch in front of both gate currents. Its node floated once the switch was open, and the
   operating point failed at ss_hot. Each gate now has its own source and switch.
4. The one-shot's inverter at 0.3/0.5 um. OS crosses its threshold over about 10 us, and the
   shoot-through of the one-shot's inverters reached 7 uA, 14% of the supply current, at tt.
   The inverter is now 0.3/4 um, and the SWN inverter's pull-up 0.3/20 um, whose slow edge also
   keeps the gate current's switches from kicking their sources above VDD, where a transient
   stopped with 'timestep too small'.
5. OS reset by an NMOS pair, armed by SW so that a supply step could not close the switch again.
   Below the NMOS threshold nothing held OS, the inverter flipped at about 0.4 V of supply, and
   the reset stayed disarmed (ss_cold, 1 ms ramp). Cutting MPOS's current with the PMOS MPG works
   from the start of the ramp, and only a fall of the supply can discharge OS after the one-shot
   has ended (Power-up after a short power-down, below).
6. A standing current through MRD, to give RD a DC level. At 0.15 uA of IBIAS, where the network
   decks run, the sink is no larger than leakage, RH came to rest between the rails, and the
   operating point had the switch closed at tt.

The new nodes carry nA, and at -40 C and 0.15 uA of IBIAS the network decks' operating points
failed with both solvers. ngspice then falls back to a 10 us transient from a step of the
supplies, which ends with the one-shot still running and the switch closed, as the old cell's
operating point already did at ss_cold (OS at 0.13 V). The benches that start from an operating
point therefore hold OS and RD at VDD and RH at VSS, where they rest once the supply is up and
the one-shot has ended, through 0 V sources, and so do the bias resistor probe of zc and
regulation and the rbias_swing deck. Only the power-up bench, which starts from zero, leaves them
free. Even so, zc's start-up deck failed its operating point at ff, -40 C and 1.32 V (make
crossings), so it now falls back to the sparse solver at a reltol of 1e-3, as the network decks
do, and so does the power-up bench's operating point.

Power-up after a short power-down
---------------------------------

The powerup bench started every run from zero volts. With a power-down before the ramp (the
supplies, IBIAS and TRIM up for 300 us, down in 10 us, off for 20 us to 10 ms and up again),
the core at ss_cold missed the row after 20 us to 1 ms off and after 1 ms edges. 1 ms after the
second ramp it drew 24 to 43 uA at codes 16 and 31 and up to 52 uA at code 0, against its
start-up current of 45.9 uA, and only a power-down of 10 ms met the row at every code
(powerup bench, extracted core). Nothing
discharged OS or RD when the supply fell. OS kept 0.2 V and RD, on CR, 0.66 V. On the next ramp
MRD could not conduct until VDD passed RD by a PMOS threshold, so the ramp detector never cut
the one-shot's current, and the one-shot, starting from 0.2 V, opened the switch before XF had
risen and before the gate current had lifted the resistor's gates.

Two PMOS devices, MOF and MRF, now let OS and RD follow the supply down. Each has its source on
the node and its gate on VDD, so it conducts only when VDD has fallen a threshold below the
node, which a supply step within the operating range does not reach. At ss_cold they leave
0.23 V on OS and 0.27 V on RD after 20 us off, and 0.14 V and 0.19 V after 1 ms. MPW, in
series with MPG and gated by NB, cuts the one-shot's current while VDD lies less than a
threshold above NB. There PG has fallen to VSS, because MP0 cannot yet carry the NB stack's
current, and MPOS would pass VDD to OS before the ramp detector wakes. COS and MPOS are twice
their former size, so the one-shot keeps its slope and MPI's gate lifts OS half as far while
the supply rises. The powerup bench now runs the power-down cases at every corner and code as
well as the ramps from zero.

The steps that failed on the way, all runs by hand on the extracted core with the devices added
to its netlist:

1. NMOS diodes from OS and RD to VDD. They left less on the nodes (0.08 V and 0.15 V after
   1 ms off at ss_cold), but in operation they leak at zero VGS into the nodes. Into RD the
   leakage stood against the ramp detector's current, and 1 ms ramps from zero failed at tt
   (150 us) and ss_hot (not within 10% after 1 ms).
2. The PMOS followers alone. With 1 ms edges at ss_cold, RD's 0.19 V kept the ramp detector
   asleep until VDD reached 0.6 V, and from 0.38 V on PG lay at VSS and MPOS charged OS to VDD.
3. The followers with MPW. OS started from 0.16 V and MPI's gate lifted it by 0.27 V during the
   1 ms ramp, to 0.43 V, over the inverter's threshold of about 0.41 V at ss_cold.

Core current at the ss process read in settled benches
------------------------------------------------------

The centre bench had read the regulated core current at the ss process as 10.00 uA, its limit.
With the bias resistor's power-up circuit added and the benches holding that circuit at rest, it
read 10.02 to 10.05 uA. The old cell run through the new benches read 10.05 uA too, although its
operating point was the same, so the figure moves by about 0.5% with the netlist alone: the
regulator's gain near 150 turns a change of 0.03% in the crossing amplitude into that much
current. Moving the gate current's switches next to the replica sources (GA and GB back within
4 fF of their old capacitance) and a shorter MNI, which holds SW down against XI's swing through
MSW, left it at 10.02 uA. RX at 2 Mohm, to halve its load on XI, gave 10.09 uA. We then shortened
RTH by 2%, to 0.77 Mohm, which lowers the set amplitude by 1.6% at every corner, and the core
current read 9.93 uA. The cost is in the cold, low-rppd case: the three-sigma low end of the
code 31 amplitude at ff, -40 C fell from 159.9 to 150.8 mV against its 150 mV limit (five
samples, which also draw new devices with every change of the netlist). Both rows now hold with
less than 1% to spare (centre and cold_amplitude, extracted core, runs by hand).

Open after the bias resistor's redesign
---------------------------------------

These failures are known and listed in signoff/pending, with their best figures there.

* G falls to 25 at ff_hot (R2 of the design review).
* At ff_hot, XO's trough falls to 1.5 UT at the worst code, and the loop bench there finds
  -Re(Zc) rising with amplitude at a fixed VCTL, so its phase margin is not measured (M1's
  headroom at ff_hot, above).
* After a disturbance of XI the free regulator moves the core current by a factor of two or
  more, and XO is still far from the undisturbed run 20 us later (bias_recovery).
* The mismatch duty cycle misses its 3 sigma bounds at every corner by up to 1.7%.
* Released after the kick at ss_cold and code 0, the whole circuit ends 150 us later with XO
  under XI and the core absorbing energy (the closed-loop record), from an operating point with
  the power-up switch still closed.
* The model's settled envelope can dip by 2.9% (A dip in the model's settled envelope, above).
* The forced-sine preset still carries 6 to 14 nA into XI at the centre crossing.
* The new cell's loss at 10 MHz (B3) left the worst start-up -Re(Zc) at 207.9 ohm, and the
  core current at the ss process at the 10 uA limit.
