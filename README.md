# posxtal

posxtal is a 10 MHz Pierce crystal oscillator IP with amplitude regulation for the reference of a
low-power radio, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to
85 C. A single NMOS gain device sees the crystal between its gate XI and its drain XO. A
rectifying detector on XI and a proportional regulator pull the gain device's bias back once the
swing builds, so the core settles just above the critical transconductance. Two binary banks of
cap_cmim trim the load from 8 to 20 pF on each pin, and a squaring buffer on its own supply
gives the clock. The [datasheet](doc/datasheet.rst) gives the pins, operating conditions and
results for putting posxtal on a chip.

```
            VDD                                          VDD
             |                                            |
  IBIAS ---> [posxtal_gain: M1, mirror] <--VCTL-- [posxtal_reg] <--- XI, AC-coupled
             |  M1 gate XI, drain XO                      (rppd threshold from IBIAS)
  XI o-------+-----[posxtal_rbias, about 100 Mohm]--------+-------o XO
     |                                                    |
  [posxtal_bank] TRIM[4:0]                    [posxtal_bank] TRIM[4:0]
     |                                                    +--> [posxtal_buf, VDDB] --> CLK
  pad + crystal                                      pad + crystal
```

## The bias resistor

The bias resistor holds XI at XF, a copy of XO's DC level shifted down by about 140 mV across
ROFF (2.8 Mohm of rppd at 50 nA) and one VGS of a follower, so that M1's drain stays above its
gate's crest. Two weak-inversion devices join XI to XS, which takes XF's level through 1 Mohm
and 94% of XI's own swing through 0.49 pF, so the devices see almost no 10 MHz difference and
add almost no loss. Each device's gate stands one replica VGS above a node with no swing: XF
for one, a 5 Mohm and 0.3 pF low pass of XI for the other. The current therefore grows with the
DC difference either way, about 90 Mohm at small signal at tt. Two 0.49 pF capacitors carry
DC steps of XF and of the low-passed XI onto the gates, which the replicas alone would follow
at about 1 mV/us.

At power-up a one-shot timed from IBIAS ties XI to XF until 50 to 135 us after the supply ramp, and
while it does, a few nA from PG units charge the resistor's gates, so that they come down to their
rest levels from above once it ends. The one-shot starts only when the supply has stopped rising:
CR (1.35 pF) feeds the diode MRD at the supply's slew, MRM doubles that current against a sink of
one PG unit, and while VDD rises faster than about 0.4 V/ms the one-shot's charging current is cut.
MPW, gated by NB, also cuts it early in the ramp, where PG still lies at VSS. When the supply
falls, two PMOS devices with their gates on VDD let the one-shot's node and the ramp diode's node
follow it down, so a power-up after a short power-down starts the one-shot afresh. The powerup
bench ramps the supplies, IBIAS and TRIM together in 10 us, 100 us and 1 ms from zero, and after
power-downs of 20 us to 10 ms, at codes 0, 16 and 31. The benches that start from an operating
point hold the one-shot's nodes where they rest once it has ended, through 0 V sources
(posxtal/benches/common.py), because the operating point solver cannot find those nanoamp nodes at
-40 C.

The rbias_swing bench runs the cell alone with the regulated swing of tt on XI and XO and
checks that its gates keep their rest levels (row bias_gate_hold, at most 20 mV). The earlier
cell, whose replicas stood on XS and XI and followed the swing, is planted as a fault
(tests/faults/bias_gate_drive_on_swing.patch), and there the gates fall by 121 to 171 mV.

## The regulator

The regulator compares the detector's rectified shift with a threshold of 84 mV made by a tenth
of IBIAS through a 0.77 Mohm rppd. Every mirror is a count of identical unit devices (an NMOS
unit of 1/20 um, a PMOS unit of 2/10 um), so the threshold current is 0.105 to 0.113 of IBIAS
at every corner. A PMOS pair in weak inversion drives an 18 Mohm rhigh to VR, a diode of the
control device's own unit, and the control device (16 units) sets the core current through a
1:25 PMOS mirror. The DC loop gain G, the relative change of core current per relative change of amplitude, comes
from the set-point runs, which hold VCTL with a source and find where its current is zero
(`signoff sim signoff/posxtal.toml regulator`, schematic). At start-up the core draws 50 to
55 uA, limited by 24 NB units.

## The start-up model

Start-up is judged on a Verilog-A model (model/posxtal.va, compiled by OpenVAF with `make model`),
because the crystal's envelope time constant is near 5 ms and a carrier-level run of 20 ms would
be 200,000 cycles of 10 MHz. The model integrates three slow states instead, each a node in
ngspice, so a 20 ms transient takes about two thousand steps. The carrier enters only through the gain
device's fundamental Gm and the network's -Re(Zc) at 10 MHz. Its equations, which
posxtal/model.py repeats in Python for the steady state, are:

- the envelope, dA/dt = A (-Re(Zc) - Rs) / (2 Lm), with the bench crystal's Rs and Lm;
- the lossy Pierce form, -Re(Zc) = Gm C1 C2 / ((Gm C3)^2 + w^2 (C1 C2 + C3 (C1 + C2))^2) - Rloss;
- M1 as an exponential device, Gm = (I_M1 / nUT) 2 I1(x) / (x I0(x)) with x = A / nUT, the Bessel
  functions as their power series;
- the regulator's static law, ln I = ln I_set - G (A / A_set - 1), held below ln I_start by a soft
  minimum, behind one pole;
- XI's DC level, which moves toward its target m ln(I / I_start) - k nUT ln I0(x) at the rate
  (s / tau) sinh(e / s), where e is the distance to the target, tau the bias resistor's
  small-signal time constant, and s its own scale on each side, so the resistor's current grows
  exponentially with e both ways. Below its target M1 carries I exp((V_XI - target) / nUT), so a
  bias that lags a rising target starves the gain device.

nUT and the loss go linearly with ln I between their start-up and regulated values. The
`startup` bench fits every parameter from its own block simulations at the corner, on the
extracted core with the banks as schematic, and runs the model from 1 mV of gate swing.

| Parameter | Fitted from |
|---|---|
| C1, C2, C3 | The two-port at the budget current (.ac), of the centre code and of code 31 |
| Rloss at start-up and regulation | The Pierce form against each two-port's -Re(Zc) with Gm replaced, over the Gm range used there |
| nUT and I_M1 at start-up and regulation | M1's small-signal gm from each two-port, and its Gm at a forced-sine level (0.6 of the set amplitude at the start-up VCTL, the set amplitude on the law) |
| A_set and G | The set-point runs (VCTL held), with G moved from the core's current to M1's |
| Regulator pole | VCTL released 10 mV above the law on the set-point circuit, an exponential fit over 60 us |
| m and k | XI's DC level at both forced levels against the operating point with no swing |
| XI's time constant and scales | The bias resistor's DC curve, XI swept 0.3 V either side of its regulated level with XO held, and the capacitance at XI |

Code 31, the largest load and the least -Re(Zc) at every corner, runs with its own two-ports and the
centre code's other parameters. The squegging figure is 1 when the envelope, after first reaching
90% of the model's steady amplitude, falls below half of it, or when over the last 5 ms of a
100 ms run it leaves a band of 5% around it. t90 is the first time the envelope reaches 90% of the
steady amplitude.

| Corner | t90, code 16 (ms) | t90, code 31 (ms) | Squegging | A_set (mV) | G | Regulator pole (us) | XI's time constant (ms) | XI's scales, below and above (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.60 | 4.84 | 0 | 181.1 | 95.9 | 17.8 | 1.42 | 41, 43 |
| ss_cold | 4.14 | 8.00 | 0 | 170.6 | 169.3 | 21.3 | 1.28 | 38, 42 |
| ss_hot | 4.37 | 8.80 | 0 | 201.5 | 79.8 | 10.7 | 1.65 | 46, 47 |
| ff_hot | 2.64 | 4.82 | 0 | 194.9 | 27.0 | 4.8 | 0.39 | 49, 67 |

The figures come from `signoff sim signoff/posxtal.toml startup` at each corner. With MPL drawn
at 12 fingers instead of 25 (tests/faults/startup_mirror_halved.patch), the start-up current
halves and code 31 at ss_hot needs 19.3 ms, which fails the start-up row there.

The `model_match` bench fits the same parameters at tt with forced levels at 0.99, 1.00 and 1.01 of
the set amplitude on the law, and compares the model's settled amplitude with the transistors'
crossing of Rs there. The model settles at 180.73 mV against 180.76 mV on the transistors, an
error of 0.02%. Both share the set point, so this mainly checks the Gm and network forms near the
crossing.

A few limits of the model should be known. nUT and the start-up current are those of an
exponential device that matches M1's small-signal gm and its compression at the start-up level.
M1 is in moderate inversion there, so at ss_hot that current reads 65 uA while the core draws
48 uA. The regulator's law is the held law of the set-point runs, and VCTL released on the
set-point circuit settles 5 to 55 mV below it (the held_law row of signoff/pending). XI's time
constant is the slow one, with XO taken as fast. The bias_recovery bench finds XI returning
within 5 to 25 us after a pull, with XO moving too. The model keeps the slow constant, because
it is the one that lies near the envelope's own. With a regulator pole of 3 ms against XI's 1 ms the model does squeg, which a
test in tests/test_model.py keeps.

Runs too long for CI are recorded in doc/records.rst, written by posxtal/records.py from
`signoff sim` runs of benches that no row uses. On the model, `make startup-record` starts codes
0, 16 and 31 at every corner. `make trim-record` switches the network of a settled oscillator
from code 16 to 31, to 0 and back, `make supply-record` steps the supply to the other end of its
range and back, and `make temperature-record` does the same with the temperature, each as
segments of the model deck with their own parameters. At a switch the crystal's motional current
is kept, so the gate amplitude steps with the network's transfer. On transistors,
`make closed-loop-record` releases VCTL after the kick at codes 0 and 31 and runs the whole
circuit free for 150 us. `make records` runs all five.

## Results

The figures below come from the clean-clone CI run of this change (`make test`, which runs
`signoff run signoff/posxtal.toml`), on the extracted core, reduced by posxtal/reduce.py, with
the banks and pad cells as schematic. The benches that settle DC levels take each pad as its
capacitance and inject the pad cell's DC leakage at the pin's own voltage. The last row comes
from `signoff run signoff/posxtal_core.toml` on the full extraction in the same run. Rows that
are missed stay open in `signoff/pending`, with their reasons. The centre-code rows run at
1.2 V and 27 C at each corner's process, so the ss_cold and ss_hot columns are the same case
there.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -Re(Zc) at start-up, worst code (at least 200 ohm) | 338.6 | 236.7 | 208.0 | 337.9 |
| Trim range at critical Gm (at least 70 ppm) | 83.7 | 80.4 | 80.3 | 87.1 |
| Largest trim step (at most 8 ppm) | 5.22 | 5.10 | 5.10 | 5.33 |
| Trim monotonic (1) | 1 | 1 | 1 | 1 |
| Bias ready after the end of the last supply ramp, 10 us to 1 ms from zero and after power-downs of 20 us to 10 ms, codes 0, 16 and 31 (at most 100 us) | 9.5 | 27.1 | 18.4 | 4.4 |
| Regulated gate amplitude over codes (150 to 350 mV) | 179.5 to 182.2 | 169.2 to 171.3 | 198.0 to 202.5 | 190.1 to 198.8 |
| M1's least VDS over codes (at least 4 UT) | 13.7 UT | 28.4 UT | 11.6 UT | 1.59 UT, missed |
| Crystal drive, worst code (at most 8 uW) | 1.84 | 1.91 | 2.62 | 1.75 |
| Centre-code amplitude at 1.2 V, 27 C (mV) | 180.8 | 188.3 | 188.3 | 173.7 |
| Centre amplitude with mismatch, 12 samples, 3 sigma (150 to 350 mV) | 172.6 to 190.5 | | | |
| Code 31 amplitude at -40 C, ff with res and cap bcs, 1.32 V, 5 samples, 3 sigma (150 to 350 mV) | | | | 155.9 to 165.8 |
| Core current at 1.2 V, 27 C (at most 10 uA) | 8.86 | 9.92 | 9.92 | 7.91 |
| Supply current at 1.2 V, 27 C (at most 40 uA) | 17.9 | 17.6 | 17.6 | 18.5 |
| Loop phase margin, codes 0, 16 and 31 (at least 45 deg) | 73.8 to 76.3 | 62.2 to 66.3 | 84.6 | error, missed |
| Clean CLK cycles (at least 200) | 228 | 228 | 228 | 228 |
| Duty cycle, nominal (%) | 50.56 | 52.35 | 51.57 | 51.15 |
| Duty cycle with mismatch, 20 samples, 3 sigma (45 to 55%) | 46.3 to 54.5 | 48.0 to 56.7, missed | 48.2 to 54.9 | 46.4 to 55.0 |
| Start-up to 90%, codes 16 and 31, model (at most 15 ms) | 2.60, 4.84 | 4.14, 8.00 | 4.37, 8.80 | 2.64, 4.82 |
| Squegging, model (0) | 0 | 0 | 0 | 0 |
| Model against transistors, regulated amplitude (at most 10%) | 0.017 | | | |
| Bias resistor's gates under the full swing (at most 20 mV) | 6.3 | 7.3 | 5.3 | 4.6 |
| Bias recovery, worst DC error after a disturbance (at most 10 mV) | 307, missed | 255, missed | 490, missed | 154, missed |
| Bias recovery, -Re(Zc) after a disturbance over undisturbed (0.8 to 1.2) | 0.63 to 1.80, missed | 0.46 to 0.73, missed | 0.62 to 2.40, missed | 0.66 to 1.17, missed |
| Bias recovery, least -Re(Zc) (at least 0 ohm) | 21.6 | 16.2 | 5.4 | 25.4 |
| Supply pulling, stretch (at most 1 ppm) | 0.0047 | 0.0004 | 0.0020 | 0.0097 |
| Extracted core alone, -Re(Zc) at start-up, code 0 and 31 loads (at least 200 ohm) | 344.6 | 239.2 | 213.1 | 343.8 |

The core current at the ss process meets its row by 0.8%, and the cold code 31 amplitude by
5.9 mV, both after the regulator's threshold was lowered by 2% (design notes, core current at the
ss process read in settled benches). The mismatch samples are drawn anew with every change of
the netlist, so the cold code 31 amplitude moves between runs by more than the design does. The
bias-ready figure is the time from the end of the last supply ramp, and it is 0 where the
current is already within 10% when the ramp ends. The worst
start-up -Re(Zc) fell from 231.6 to 208.0 ohm at ss_hot with the new bias resistor,
which loads XI with about 1.5 uS and XO with 0.4 uS at 10 MHz (B3 in doc/design_review.rst).
At ff_hot M1's gate sits 30 to 60 mV above ground at the regulated current, and the bias network
cannot follow it so low, so XO falls until M1 limits its current in triode. The design notes
give the five attempts at it.

The bias_recovery bench runs the forced sine at the centre code's set point with the preset
released and VCTL free, and compares a run disturbed by a pull and a push of 2 pC on XI, each
spread over 10 us, and a 5% ramp of the amplitude with an undisturbed one. XI returns, and no
latched state is left, but 20 us after each disturbance XO is still far from the undisturbed
run, because the regulator answers XI's step through its detector's coupling capacitor. The
same bench prints, for the start-up model, XI's DC shift under the swing at the regulated
current (-76 to -101 mV) and the time constant of XI's return after the pull (8.0 us at tt,
13.5 us at ss_cold and 9.5 us at ss_hot, not resolved within the recovery at ff_hot).

The regulator's own figures come from `signoff sim signoff/posxtal.toml regulator` on the gain
stage and regulator schematics: the threshold current is 0.105 to 0.113 of IBIAS, and G is 91
at tt, 149 at ss_cold, 74 at ss_hot and 25 at ff_hot (runs before the bias resistor's redesign,
which does not touch the regulator). The centre and regulation benches hold VCTL at each forced
level on that static law, and the held source's current at the crossing is below 5 nA. Only
centre's nominal runs power the buffer, since its clock edges make a forced-sine run four times
slower. The regulation bench takes code 0's and the one-bit codes' two-port networks
with VCTL held at each level's own value, so that each code's crossing between two levels uses
networks at the current where it regulates.

## Frequency error budget

posxtal/budget.py turns the zc and supply_pull figures of every corner into the frequency error
at the centre code, as a table of contributions that each name their bench and corner, and
writes it to doc/budget.rst (`make budget`, after `signoff run signoff/posxtal.toml`). In the zc
and supply_pull runs named there, the untrimmed error is 16.1 ppm as a worst-case sum and
11.4 ppm as a root-sum-square, mostly the corner spread of the centre pulling (8.7 ppm) and its
move between the critical and the start-up bias (7.3 ppm). After trim, 10.1 and 7.8 ppm are
left. The bank's cap_cmim mismatch adds 0.02 ppm at 3 sigma. The crystal's own tolerance lies
outside the IP and comes on top.

## Layout

![posxtal_core layout](doc/posxtal_core_layout.png)

`make layout` runs layout/posxtal_core.tcl in Magic and writes build/layout/posxtal_core.gds.
The core is 704 by 243 um. Every transistor sits in its own guard ring. The NB mirror, the
control and limit devices, the OTA pair and load, the detector and its twin, and the buffer's
current limits are interdigitated or common-centroid arrays with dummies. The PMOS threshold
mirror is four two-finger cells in a row between dummies, each in its own ring, and the 1:25
PMOS mirror MPD and MPL is drawn as two separate devices, so neither is interdigitated.
`signoff run signoff/posxtal_core.toml` gives SIGNOFF PASS: zero KLayout DRC errors, an LVS
match, a capacitance-only extraction, and the core's start-up row on the extracted netlist
(above). `make extract` takes signoff's extraction of the core and reduces it with
posxtal/reduce.py, which merges parallel unit devices and resistor segments and folds the
floating bodies of the resistor segments, whose capacitance the kit's resistor models already
carry, into their neighbours' capacitance to ground. It keeps 99.9% of the capacitance on the
circuit's nets, so that the benches of signoff/posxtal.toml run on the drawn core in the
schematic's time. Our own script (`make rules`, posxtal/rules.py) measures LU.b and the
wide-line spacing rules on the same GDS: the farthest N+ point lies 2.1 um from a tie.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, OpenVAF, and the
sign-off command `signoff`. Python 3.11 takes its packages from `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make            # netlists, then every bench at the typical corner and the results table
make model      # the start-up model, build/model/posxtal.osdi
make test       # pytest and the rule script, signoff run on both configurations, signoff/pending
make crossings  # each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
make budget     # the frequency error budget from the last sign-off run, into doc/budget.rst
make records    # start-up, trim, supply and temperature steps, closed loop at codes 0 and 31, into doc/records.rst
make plots      # the datasheet's plots from the last signoff run, and the layout plot
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While rows stay open in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, and the scripts that type out the two regular ones |
| spice/ | posxtal_core and posxtal, hand-written SPICE |
| benches/ | ngspice decks and the bench crystal pins |
| model/ | The start-up envelope model in Verilog-A |
| posxtal/ | Python: Pierce equations, describing function, start-up model, waveform measurements, command benches, frequency error budget |
| signoff/ | The locked limits, the sign-off configuration and the pending list |
| tests/ | pytest cases and their decks |
| layout/ | The Magic Tcl script of the core and its make rules |
| doc/ | Datasheet and its plots, design review, design notes, CPU cost, layout plot, frequency error budget |
