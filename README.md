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

RESULTS_TABLE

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
