# posxtal

posxtal is a 10 MHz Pierce crystal oscillator IP with amplitude regulation for the reference of a
low-power radio, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to
85 C. A single NMOS gain device sees the crystal between its gate XI and its drain XO. A
rectifying detector on XI and a proportional regulator pull the gain device's bias back once the
swing builds, so the core settles just above the critical transconductance. Two binary banks of
cap_cmim trim the load from 8 to 20 pF on each pin, and a squaring buffer on its own supply
gives the clock.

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
at about 1 mV/us. A one-shot from IBIAS ties XI to XF for about 30 us after power-up.

## The regulator

The regulator compares the detector's rectified shift with a threshold of 85 mV made by a tenth
of IBIAS through a 0.78 Mohm rppd. Every mirror is a count of identical unit devices (an NMOS
unit of 1/20 um, a PMOS unit of 2/10 um), so the threshold current is 0.105 to 0.113 of IBIAS
at every corner. A PMOS pair in weak inversion drives an 18 Mohm rhigh to VR, a diode of the
control device's own unit, and the control device (16 units) sets the core current through a
1:25 PMOS mirror. The DC loop gain G, the relative change of core current per relative change of amplitude, comes
from the set-point runs, which hold VCTL with a source and find where its current is zero
(`signoff sim signoff/posxtal.toml regulator`, schematic). At start-up the core draws 50 to
55 uA, limited by 24 NB units.

## Results

The figures below come from the clean-clone CI runs of this change (`make test`, which runs
`signoff run signoff/posxtal.toml`), on the extracted core, reduced by posxtal/reduce.py, with
the banks and pad cells as schematic. The last row comes from `signoff run
signoff/posxtal_core.toml` on the full extraction in the same run. Rows that are missed stay
open in `signoff/pending`, with their reasons. The centre-code rows run at 1.2 V and 27 C at
each corner's process, so the ss_cold and ss_hot columns are the same case there.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -Re(Zc) at start-up, worst code (at least 200 ohm) | 345.6 | 351.3 | 231.6 | 343.6 |
| Trim range at critical Gm (at least 70 ppm) | 85.9 | 82.4 | 82.3 | 89.6 |
| Largest trim step (at most 8 ppm) | 5.40 | 5.27 | 5.26 | 5.52 |
| Trim monotonic (1) | 1 | 1 | 1 | 1 |
| Bias ready after power-up (at most 100 us) | 14.2 | 19.2 | 15.4 | 41.9 |
| Regulated gate amplitude over codes (150 to 350 mV) | 180.2 to 183.2 | 170.3 to 172.5 | 199.1 to 203.6 | 190.3 to 197.9 |
| Crystal drive, worst code (at most 8 uW) | 1.83 | 1.91 | 2.61 | 1.72 |
| Centre-code amplitude at 1.2 V, 27 C (mV) | 181.6 | 189.3 | 189.3 | 174.2 |
| Centre amplitude with mismatch, 12 samples, 3 sigma (150 to 350 mV) | 174.1 to 187.8 (sigma 2.3 mV) | | | |
| Core current at 1.2 V, 27 C (at most 10 uA) | 8.81 | 10.05, missed | 10.05, missed | 7.83 |
| Supply current at 1.2 V, 27 C (at most 40 uA) | 17.0 | 17.7 | 17.7 | 18.0 |
| Loop phase margin, codes 0 to 31 (at least 45 deg) | 52.9 to 59.8 | 64.9 to 69.4 | 81.7 to 82.7 | 80.9 to 81.7 |
| Clean CLK cycles (at least 200) | 228 | 228 | 228 | 228 |
| Duty cycle, nominal (%) | 50.02 | 51.39 | 51.72 | 50.80 |
| Duty cycle with mismatch, 20 samples, 3 sigma (45 to 55%) | 43.6 to 56.3, missed | 47.7 to 54.4 | 48.6 to 53.7 | 47.2 to 53.8 |
| Supply pulling, stretch (at most 1 ppm) | 0.0095 | 0.0014 | 0.0012 | 0.0044 |
| Extracted core alone, -Re(Zc) at start-up, code 0 and 31 loads (at least 200 ohm) | 348.9 | 355.3 | 235.1 | 346.1 |

The regulator's own figures come from `signoff sim signoff/posxtal.toml regulator` on the gain
stage and regulator schematics: the threshold current is 0.105 to 0.113 of IBIAS, and G is 91
at tt, 149 at ss_cold, 74 at ss_hot and 25 at ff_hot. The centre and regulation benches hold
VCTL at each forced level on that static law, measured again on the extracted core, and the
held source's current at the crossing is below 5 nA. Only centre's nominal runs power the
buffer, since its clock edges make a forced-sine run four times slower. The buffer then costs
0.75 uA of core current at tt and 1.2 uA at ss through the loss it adds at XO while switching,
which puts the ss process 0.5% over the core-current limit. The loop bench linearises the
envelope at each code's regulated point from held forced levels, with the regulator's dynamics
from a free amplitude step and an .ac. osc counts 228 cycles at every corner. The tt duty cycle
misses at three sigma through one sample of 20, whose kick landed 6% above its set point, so
that the regulator cut the core (signoff/pending, osc_state). The crossings of the ranges are
in doc/crossings.rst. The Verilog-A model and the start-up rows are not built yet.

## Layout

![posxtal_core layout](doc/posxtal_core_layout.png)

`make layout` runs layout/posxtal_core.tcl in Magic and writes build/layout/posxtal_core.gds.
The core is 475 by 220 um. Every transistor sits in its own guard ring, and the NB mirror, the
control and limit devices, the OTA pair and load, the detector and its twin, the PMOS threshold
mirror and the buffer's current limits are interdigitated or common-centroid arrays
with dummies. `signoff run signoff/posxtal_core.toml` gives SIGNOFF PASS: zero KLayout DRC
errors, an LVS match, a capacitance-only extraction (3.6 pF of wiring in all, 38 fF on XI and
45 fF on XO), and the core's start-up row on the extracted netlist (below). `make extract`
takes signoff's extraction of the core and reduces it with posxtal/reduce.py, which merges
parallel unit devices and resistor segments and keeps 99.9% of the capacitance, so that the
benches of signoff/posxtal.toml run on the drawn core in the schematic's time. Our own script
(`make rules`, posxtal/rules.py) measures LU.b and the wide-line spacing rules on the same GDS:
the farthest N+ point lies 5.4 um from a tie.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, and the sign-off
command `signoff`. Python 3.11 takes its packages from `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make            # netlists, then every bench at the typical corner and the results table
make test       # pytest and the rule script, signoff run on both configurations, signoff/pending
make crossings  # each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While rows stay open in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, and the scripts that type out the two regular ones |
| spice/ | posxtal_core and posxtal, hand-written SPICE |
| benches/ | ngspice decks and the bench crystal pins |
| posxtal/ | Python: Pierce equations, describing function, waveform measurements, command benches |
| signoff/ | The locked limits, the sign-off configuration and the pending list |
| tests/ | pytest cases and their decks |
| layout/ | The Magic Tcl script of the core and its make rules |
| doc/ | Design review, design notes, CPU cost, layout plot |
