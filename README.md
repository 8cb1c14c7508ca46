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

## The regulator

The regulator compares the detector's rectified shift with a threshold of 85 mV made by a tenth
of IBIAS through a 0.78 Mohm rppd. Every mirror is a count of identical unit devices (an NMOS
unit of 1/20 um, a PMOS unit of 2/10 um), so the threshold current is 0.105 to 0.113 of IBIAS
at every corner. A PMOS pair in weak inversion drives an 18 Mohm rhigh to VR, a diode of the
control device's own unit, and the control device (16 units) sets the core current through a
1:25 PMOS mirror. The DC loop gain G, the relative change of core current per relative change of
amplitude, is 58 at tt and 41 at ff_hot between the set-point levels around 8 uA
(`signoff sim signoff/posxtal.toml regulator`, schematic). At start-up the core draws 50 to
55 uA, limited by 24 NB units.

## Results

The figures below are on the schematic (xschem netlists with estimated wire loads) from one
`signoff run signoff/posxtal.toml` of this commit's circuit in the working tree, except the
regulation and loop rows, which come from `signoff sim signoff/posxtal.toml BENCH --corner
CORNER` runs of the same circuit after a fix to those two benches, and the last row, which is
the extracted core from `signoff run signoff/posxtal_core.toml`. Rows that are missed stay open
in `signoff/pending`, with their reasons. The centre-code rows run at 1.2 V and 27 C at each
corner's process, so the ss_cold and ss_hot columns are the same case there.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -Re(Zc) at start-up, worst code (at least 200 ohm) | 345.3 | 350.8 | 231.0 | 343.5 |
| Trim range at critical Gm (at least 70 ppm) | 86.4 | 82.8 | 82.7 | 90.1 |
| Largest trim step (at most 8 ppm) | 5.44 | 5.30 | 5.30 | 5.57 |
| Trim monotonic (1) | 1 | 1 | 1 | 1 |
| Bias ready after power-up (at most 100 us) | 13.7 | 18.5 | 14.7 | 30.7 |
| Regulated gate amplitude over codes (150 to 350 mV) | 173.2 to 176.0 | 162.7 to 166.3 | 190.7 to 193.8 | 183.8 to 192.3 |
| Crystal drive, worst code (at most 8 uW) | 1.68 | 1.77 | 2.38 | 1.60 |
| Centre-code amplitude at 1.2 V, 27 C (mV) | 176.3 | 184.3 | 184.3 | 168.6 |
| Centre amplitude with mismatch, 12 samples, 3 sigma (150 to 350 mV) | 167.4 to 189.3 over 11 samples (sigma 3.6 mV); the 12th fails in the bench | | | |
| Core current at 1.2 V, 27 C (at most 10 uA) | 6.58 | 6.37 | 6.37 | 6.48 |
| Supply current at 1.2 V, 27 C (at most 40 uA) | 14.2 | 13.1 | 13.1 | 15.3 |
| Loop phase margin, codes 0, 16, 31 (at least 45 deg) | 42.0, missed | 6.5, missed | not measured | 67.7 |
| Clean CLK cycles (at least 200) | 220 | 75, missed | 224 | 228 |
| Duty cycle with mismatch, 20 samples, 3 sigma (45 to 55%) | 45.2 to 54.7 | 37.0 to 74.1, missed | 45.8 to 56.4, missed | 53.6 to 58.7, missed |
| Supply pulling, stretch (at most 1 ppm) | 0.0034 to 0.0144 over the corners | | | |
| Extracted core alone, -Re(Zc) at start-up, code 0 and 31 loads (at least 200 ohm) | 348.4 | 354.8 | 234.7 | 345.6 |

The regulator's own figures come from `signoff sim signoff/posxtal.toml regulator` (schematic):
the threshold current is 0.109 of IBIAS at tt and 0.113 at ff_hot, the set point 179 and
189 mV, and G 58 and 41. The loop bench's figures at ss_cold and ss_hot rest on a
linearisation between forced levels 2% apart, across which the regulated current changes by a
factor near e, so they are not trusted yet. A closed-loop osc run at ss_cold loses XO's DC level
within 30 us of the bench's DC preset, which is why it counts only 75 cycles. The Verilog-A
model and the start-up rows are not built yet.

## Layout

![posxtal_core layout](doc/posxtal_core_layout.png)

`make layout` runs layout/posxtal_core.tcl in Magic and writes build/layout/posxtal_core.gds.
The core is 499 by 219 um. Every transistor sits in its own guard ring, and the NB mirror, the
control and limit devices, the OTA pair and load, the detector and its twin, the PMOS threshold
mirror and the buffer's input inverter and replica are interdigitated or common-centroid arrays
with dummies. `signoff run signoff/posxtal_core.toml` gives SIGNOFF PASS: zero KLayout DRC
errors, an LVS match, a capacitance-only extraction (3.8 pF of wiring in all, 38 fF on XI and
45 fF on XO), and the core's start-up row on the extracted netlist (below). Our own script
(`make rules`, posxtal/rules.py) measures LU.b and the wide-line spacing rules on the same GDS:
the farthest N+ point lies 5.4 um from a tie.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, and the sign-off
command `signoff`. Python 3.11 takes its packages from `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make            # netlists, then every bench at the typical corner and the results table
make test       # pytest and the rule script, signoff run on both configurations, signoff/pending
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
