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

## Results

Every figure below is on the schematic (xschem netlists with estimated wire loads), from
`signoff sim signoff/posxtal.toml BENCH --corner CORNER` runs of the benches on this commit's
circuit; the whole `signoff run` is the CI job's. Rows that are missed or not measured stay open
in `signoff/pending`, with their reasons.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -Re(Zc) at start-up, worst code (at least 200 ohm) | 353.5 | 315.6 | 217.6 | 378.5 |
| Trim range at critical Gm (at least 70 ppm) | 86.2 | 82.4 | 82.4 | 89.8 |
| Largest trim step (at most 8 ppm) | 5.42 | 5.27 | 5.27 | 5.53 |
| Trim monotonic (1) | 1 | 1 | 1 | 1 |
| Bias ready after power-up (at most 100 us) | 9.9 | 18.2 | 17.8 | 29.0 |
| Regulated gate amplitude over codes (150 to 350 mV) | not measured | 95 to 103, missed | not measured | 299 to 333 |
| Crystal drive, worst code (at most 8 uW) | not measured | 0.59 | not measured | 4.21 |
| Centre-code amplitude at 1.2 V, 27 C (mV) | 183.6 | 138.1 | 138.1 | 238.3 |
| Centre amplitude with mismatch, 12 samples, 3 sigma (150 to 350 mV) | 135 to 227, missed | | | |
| Core current at 1.2 V, 27 C (at most 10 uA) | 8.67 | 7.62 | 7.62 | 10.59, missed |
| Supply current at 1.2 V, 27 C (at most 40 uA) | 27.3 | 24.1 | 24.1 | 34.2 |
| Loop phase margin, codes 0, 16, 31 (at least 45 deg) | see below | not measured | not measured | see below |
| Clean CLK cycles (at least 200) | 228 | 228 | 228 | 228 |
| Duty cycle, nominal (45 to 55%) | 51.4 | 52.8 | 52.2 | 48.0 |
| Supply pulling, stretch (at most 1 ppm) | 0.0001 | | | |

An earlier version of the regulation and loop benches, which kept every forced level, gave
166 to 185 mV, 1.54 uW and 102.7 deg at tt. The present version drops levels whose regulated
Gm does not fall, and at tt it keeps too few of them, so those figures are not measured there.

The ss_cold and ss_hot columns of the 1.2 V, 27 C rows are the same circuit at the same
conditions, since only temperature and supply tell those corners apart. The duty cycle with
mismatch reaches 69.7% at 3 sigma at ss_cold, and the supply pulling holds the IBIAS scale
of its network runs, so it leaves out the regulated point's own shift with the supply. The
Verilog-A model, the start-up rows and the core layout are not built yet.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, and the sign-off
command `signoff`. Python 3.11 takes its packages from `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make            # netlists, then every bench at the typical corner and the results table
make test       # pytest, then signoff run on signoff/posxtal.toml, then signoff/pending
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
| doc/ | Datasheet, design review, design notes, CPU cost |
