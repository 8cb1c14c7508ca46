posxtal datasheet
=================

posxtal is a 10 MHz Pierce crystal oscillator with amplitude regulation, made for the reference
of a low-power radio transceiver on IHP SG13G2 with sg13_lv devices. One NMOS gain device (M1)
sees the crystal between its gate XI and its drain XO. It starts with a large bias current, so
that the circuit's negative resistance is at least four times the crystal's motional resistance,
and a regulator then pulls the bias back until the core runs just above the critical
transconductance. The regulated core draws under 10 uA. Two binary banks of cap_cmim trim the
load on each pin from 8 to 20 pF, and a squaring buffer on its own supply gives a CMOS clock.

The drawn part is the core (posxtal_core), which holds the gain stage, the bias resistor, the
regulator and the buffer. The top level (posxtal) adds the two trim banks, which stay schematic
cells placed next to the core. The pad cells on XI and XO belong to the chip, and the crystal
sits off the chip.

Block diagram
-------------

::

               VDD                                          VDD
                |                                            |
     IBIAS ---> [posxtal_gain: M1, mirror] <--VCTL-- [posxtal_reg] <--- XI, AC-coupled
                |  M1 gate XI, drain XO                      (rppd threshold from IBIAS)
     XI o-------+-----[posxtal_rbias, about 100 Mohm]--------+-------o XO
        |                                                    |
     [posxtal_bank] TRIM[4:0]                    [posxtal_bank] TRIM[4:0]
        |                                                    +--> [posxtal_buf, VDDB] --> CLK
     pad + crystal                                      pad + crystal

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Ports
     - Function
   * - Gain stage
     - posxtal_gain
     - VDD VSS IBIAS VCTL XI XO NB
     - M1 with a PMOS current source at XO. IBIAS sets NB, and VCTL sets the core current through
       a 1:25 PMOS mirror.
   * - Bias resistor
     - posxtal_rbias
     - VDD VSS NB XI XO
     - About 90 Mohm between XI and a copy of XO's DC level shifted down by about 140 mV, so that
       M1's drain stays above its gate's crest. It conducts both ways and sees almost no 10 MHz
       swing. At power-up a one-shot ties XI to its level until 50 to 135 us after the supply
       ramp.
   * - Regulator
     - posxtal_reg
     - VDD VSS NB XI VCTL
     - A diode detector on XI against a twin without swing, compared with a threshold of 84 mV
       made from a tenth of IBIAS through an rppd resistor. Proportional, with one pole at VCTL.
   * - Trim bank
     - posxtal_bank
     - VDD VSS X T[4:0]
     - A fixed cap_cmim and five binary branches of 1, 2, 4, 8 and 16 units, each switched to
       VSS by its bit. One bank sits on XI and one on XO.
   * - Buffer
     - posxtal_buf
     - VDDB VSS NB IN OUT
     - XO coupled into a self-biased inverter with its trip point from a matched copy, then
       inverters that drive 100 fF.
   * - Core
     - posxtal_core
     - VDD VDDB VSS IBIAS XI XO CLK
     - Gain stage, bias resistor, regulator and buffer, drawn.
   * - Top
     - posxtal
     - VDD VDDB VSS IBIAS XI XO TRIM[4:0] CLK
     - Core and both banks.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD
     - Supply
     - Core and the banks' bit inverters, 1.08 to 1.32 V.
   * - VDDB
     - Supply
     - Clock buffer, 1.08 to 1.32 V. It is kept apart from VDD so that the buffer's edges stay
       off the core's supply.
   * - VSS
     - Ground
     - Common ground of the core, the banks and the buffer.
   * - IBIAS
     - Analog input
     - Bias current of 1 uA, sunk by the IP from a current source on the chip. The benches feed
       it with 100 Mohm in parallel, and it is counted in no supply figure below. The start-up
       current and the regulated amplitude scale with it, and every figure below was run at
       1 uA only, so no tolerance on it is covered yet.
   * - XI
     - Analog
     - M1's gate and the crystal's first terminal, with the first trim bank. Connect it to the
       pad node of the kit's sg13g2_IOPadAnalog, not to padres, whose 520 ohm would sit in series
       with the load.
   * - XO
     - Analog
     - M1's drain and the crystal's second terminal, with the second trim bank. Connect through
       sg13g2_IOPadAnalog as for XI.
   * - TRIM[4:0]
     - Digital input
     - Trim code, static CMOS at VDD level, TRIM4 the most significant bit. A higher code adds
       load and lowers the frequency. The register that drives TRIM should reset to 10000, the
       centre code 16, which is the untrimmed state.
   * - CLK
     - Digital output
     - Clock at the crystal's frequency, rail to rail on VDDB, for a load of 100 fF.

The core's ports are Metal4 trunks labelled at the edges of the cell: XI, XO and CLK at the left,
the supplies and IBIAS at the right.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - VDD and VDDB
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - IBIAS
     - 1
     - 1
     - 1
     - uA
   * - Power-up ramp of VDD, VDDB, IBIAS and TRIM together
     - 10
     -
     - 1000
     - us
   * - Time at 0 V between a power-down and the next power-up
     - 20
     -
     -
     - us
   * - CLK load
     -
     - 100
     -
     - fF
   * - Load on XI and XO, each, including pad and switch parasitics
     - 8
     -
     - 20
     - pF

IBIAS has a single value because the benches run no other current. The ramp range and the
shortest time off are those that the power-up bench runs.

The results below hold for the crystal of the benches, a series RLC with Rs = 50 ohm,
Cs = 2 fF and L = 126.7 mH, and Cp = 2 pF across it (fs = 9.998 MHz, Q = 1.6e5). Each pin
also carries the pad cell, fed from a pad supply of 3.0 to 3.6 V, and 0.2 pF of bond-pad metal.
A crystal with a larger Rs or Cp leaves less margin in the start-up row.

We sign off at four corners, each a process corner with the supply and temperature that make it
hardest.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD and VDDB
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ss_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - ff_hot
     - ff
     - bcs
     - 1.32 V
     - 85 C

Normal operation
----------------

Power-up
~~~~~~~~

The supplies, IBIAS and TRIM may ramp together in 10 us to 1 ms, from zero or after a
power-down. While VDD rises, a switch ties XI to the bias resistor's level, and a few nA charge
the resistor's gates, so that the resistor is ready to hold XI when the switch opens. The
one-shot that opens the switch is timed from IBIAS and starts once VDD has stopped rising faster
than about 0.4 V/ms. When the supplies fall, its timing node and the ramp detector follow them
down, so that a power-up after a short power-down again holds the switch until the ramp has
ended.

The power-up bench ramps in 10 us, 100 us and 1 ms from zero. It also runs a power-down before
the ramp: the supplies, IBIAS and TRIM up for 300 us, down in 10 us, off for 20 us, 100 us,
1 ms or 10 ms and up again in 10 us, and once down and up in 1 ms with 1 ms off. Each case runs
at codes 0, 16 and 31. M1's bias current, read as the VDD current, is within 10% of its value
at the start-up operating point at most 9.5, 27.1, 18.4 and 4.4 us after the end of the last
ramp at tt, ss_cold, ss_hot and ff_hot (results). In runs by hand at code 16 on the extracted
core the switch opened 50 to 135 us after the end of the ramp, from zero and after a power-down
alike. After 1 ms ramps at ff_hot it did not close at all, and the bias current was ready when
the ramp ended.

Runs by hand at code 31 met the row after ramps of 2 ms at every corner and missed it after 3 ms
at ss_cold (593 us), so slower ramps are not covered. Power-downs shorter than 20 us and dips
that stop above 0 V were not run. IBIAS must rise with the supplies, as it does in the bench,
because a bias that arrives later was not run.

Start-up
~~~~~~~~

With no swing the regulator leaves VCTL at its start-up level, and the core draws 45.9 to 54.6
uA from VDD (the power-up bench's start-up operating point). The circuit's impedance at 10 MHz
then has a negative real part of at least 208.0 ohm at every code and corner, against the
crystal's 50 ohm, so the oscillation grows from noise. The growth slows as M1 compresses and the
regulator takes the current back. The start-up time and the absence of squegging are judged on
the model, as described under Start-up time and squegging below.

Regulation
~~~~~~~~~~

The detector rectifies XI's swing, and once its shift passes the threshold, the regulator lowers
VCTL and with it the core current. The loop settles where the core's fundamental negative
resistance equals Rs. The threshold is a fixed fraction of IBIAS (0.105 to 0.113 at every
corner) through an rppd resistor rather than a multiple of the thermal voltage, so the regulated
gate amplitude stays between 169.2 and 202.5 mV peak over every code and corner. The DC loop
gain G, the relative change of core current per relative change of amplitude, is 91 at tt, 149
at ss_cold, 74 at ss_hot and 25 at ff_hot (regulator bench on the gain stage and regulator
schematics). At the regulated point the core draws 7.9 to 9.9 uA at the centre code, 1.2 V
and 27 C, and the crystal dissipates at most 2.62 uW.

Trim
~~~~

Each TRIM bit switches its binary branch of both banks, so the load on XI and on XO rises
together from about 8 pF at code 0 to 20 pF at code 31. Every code step lowers the frequency.
Over the 32 codes the pulling above the crystal's fs falls from 157 to 178 ppm at code 0 to 77 to
91 ppm at code 31, which is a trim range of 80.3 to 87.1 ppm in steps of at most 5.33 ppm. At
the centre code the pulling is 102.3 to 118.6 ppm, so the untrimmed clock runs near
9.9992 MHz at tt. The trim figures are taken at the critical bias, where the regulated core
runs. At the start-up bias the pulling is a few ppm higher (2.9 to 7.3 ppm at the centre code),
which matters only until the amplitude has settled.

Clock output
~~~~~~~~~~~~

The buffer takes XO through a small coupling capacitor, so it needs no DC level from the core.
CLK follows XO's crossings by 10 to 11 ns on both edges, and its duty cycle is within 50.6 to
52.4% at the centre code without mismatch. With mismatch the three-sigma spread reaches 46.3 to
56.7%, which misses the 45 to 55% row at ss_cold (see the results). The whole IP draws 17.6
to 18.5 uA from VDD and VDDB at 1.2 V and 27 C with CLK driving 100 fF.

Results
-------

Every row of the specification is listed at every corner, with the view it was judged on. The
figures come from the clean-clone CI run of this release (``bash .ci/run``, which runs
``signoff run`` on signoff/posxtal.toml and signoff/posxtal_core.toml).

"Extracted core" means the drawn core as extracted by signoff, reduced by posxtal/reduce.py,
with the banks and pad cells as schematic. "Full extraction" is the core's own sign-off, on the
unreduced extraction. The centre-code rows run at 1.2 V and 27 C with each corner's process, so
ss_cold and ss_hot are the same case there. A row that is open stands in signoff/pending with
its reason, and the verdict of the sign-off is ``SIGNOFF OPEN`` until it is closed.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - View
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - -Re(Zc) at start-up bias, worst code (at least 200 ohm)
     - extracted core
     - 338.6
     - 236.7
     - 208.0
     - 337.9
     - met
   * - Core alone, -Re(Zc) at start-up bias with code 0 and 31 loads (at least 200 ohm)
     - full extraction
     - 344.6
     - 239.2
     - 213.1
     - 343.8
     - met
   * - Start-up time from 1 mV to 90%, codes 16 and 31 (at most 15 ms)
     - model
     - 2.60, 4.84
     - 4.14, 8.00
     - 4.37, 8.80
     - 2.64, 4.82
     - met
   * - Squegging (0)
     - model
     - 0
     - 0
     - 0
     - 0
     - met
   * - Bias ready after the end of the last supply ramp, ramps of 10 us to 1 ms from zero and after power-downs of 20 us to 10 ms, codes 0, 16 and 31 (at most 100 us)
     - extracted core
     - 9.5
     - 27.1
     - 18.4
     - 4.4
     - met
   * - Regulated gate amplitude over codes (150 to 350 mV)
     - extracted core
     - 179.5 to 182.2
     - 169.2 to 171.3
     - 198.0 to 202.5
     - 190.1 to 198.8
     - met
   * - Centre amplitude with mismatch at tt, 12 samples, 3 sigma (150 to 350 mV)
     - extracted core
     - 172.6 to 190.5
     -
     -
     -
     - met
   * - Loop phase margin at codes 0, 16 and 31 (at least 45 deg)
     - extracted core
     - 73.8 to 76.3
     - 62.2 to 66.3
     - 84.6
     - error
     - open, missed at ff_hot
   * - Crystal drive, worst code (at most 8 uW)
     - extracted core
     - 1.84
     - 1.91
     - 2.62
     - 1.75
     - met
   * - Supply current at 1.2 V, 27 C, centre code (at most 40 uA)
     - extracted core
     - 17.9
     - 17.6
     - 17.6
     - 18.5
     - met
   * - Core current at 1.2 V, 27 C, centre code (at most 10 uA)
     - extracted core
     - 8.86
     - 9.92
     - 9.92
     - 7.91
     - met
   * - Trim range at the critical bias (at least 70 ppm)
     - extracted core
     - 83.7
     - 80.4
     - 80.3
     - 87.1
     - met
   * - Trim monotonic (1)
     - extracted core
     - 1
     - 1
     - 1
     - 1
     - met
   * - Largest trim step (at most 8 ppm)
     - extracted core
     - 5.22
     - 5.10
     - 5.10
     - 5.33
     - met
   * - Duty cycle with mismatch, 20 samples, 3 sigma (45 to 55%)
     - extracted core
     - 46.3 to 54.5
     - 48.0 to 56.7
     - 48.2 to 54.9
     - 46.4 to 55.0
     - open, missed at ss_cold
   * - Clean CLK cycles at tt (at least 200)
     - extracted core
     - 228
     -
     -
     -
     - met
   * - Clean CLK cycles, every corner (at least 200)
     - extracted core
     - 228
     - 228
     - 228
     - 228
     - met
   * - Model's regulated amplitude against the transistors at tt (at most 10%)
     - model and extracted core
     - 0.017
     -
     -
     -
     - met
   * - Supply pulling over 1.08 to 1.32 V, stretch (at most 1 ppm)
     - extracted core
     - 0.0047
     - 0.0004
     - 0.0020
     - 0.0097
     - met

The core current at the ss process meets its row by 0.8%, after the regulator's threshold was
lowered by 2%, and the cold code 31 amplitude meets its own by 5.9 mV. The
loop bench refuses the envelope's pole at ff_hot, where -Re(Zc) rises with amplitude at a fixed
VCTL while M1 runs in triode on XO's troughs.

The sign-off configuration adds rows of its own for M1's headroom, the cold, low-rppd case and
the bias resistor.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - View
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - M1's least VDS over codes (at least 4 UT)
     - extracted core
     - 13.7
     - 28.4
     - 11.6
     - 1.59
     - open, missed at ff_hot
   * - Code 31 amplitude at -40 C, ff with res and cap bcs, 1.32 V, 5 samples, 3 sigma (150 to 350 mV)
     - extracted core
     -
     -
     -
     - 155.9 to 165.8
     - met
   * - Bias resistor's gate shift under the full swing (at most 20 mV)
     - schematic
     - 6.30
     - 7.31
     - 5.33
     - 4.62
     - met
   * - Worst DC error of XI and XO after a disturbance (at most 10 mV)
     - extracted core
     - 307
     - 255
     - 490
     - 154
     - open, missed
   * - -Re(Zc) after a disturbance over the undisturbed run's (0.8 to 1.2)
     - extracted core
     - 0.63 to 1.80
     - 0.46 to 0.73
     - 0.62 to 2.40
     - 0.66 to 1.17
     - open, missed
   * - -Re(Zc) of the undisturbed run and after each disturbance (at least 0 ohm)
     - extracted core
     - 21.6 to 65.9
     - 16.2 to 39.7
     - 5.4 to 21.1
     - 25.4 to 45.2
     - met

At ff_hot 12 of the 32 codes leave M1's drain trough under 4 UT (49 mV at the worst code). There
M1 needs its gate's DC level within 30 to 60 mV of ground at the regulated current, and the bias
network cannot follow so low against the pad cell's leakage into XI. After a disturbance no
latched state is left, but 20 us later XO is still far from the undisturbed run, because the
regulator answers XI's step through its detector's coupling capacitor.

Frequency error budget
----------------------

The clock's frequency is the crystal's fs raised by the pulling of the load that the IP puts
across it, so every change of that load is a frequency error. The table below adds up these
contributions. It is written by posxtal/budget.py from the benches' figures.

.. include:: budget.rst

Start-up time and squegging
---------------------------

A free-running transient of the transistors cannot show the start-up, because the envelope's
time constant is near 5 ms at a Q of 1.6e5. We judge the start-up on a Verilog-A model of the
oscillator instead, described under Model. At each corner the startup bench fits the model's
parameters from its own block simulations on the extracted core, runs the model from a crystal
state equal to 1 mV of gate swing, and prints two figures for the centre code and for code 31,
which has the least negative resistance. It writes the gate envelopes into envelope.txt and
envelope_code31.txt in its run folder, as two columns of seconds and gate volts.

* t90_ms is the first time at which the gate envelope reaches 90% of the model's steady
  amplitude. The row asks for at most 15 ms at every corner, so also at the corner and code of
  least negative resistance.
* squegging is 1 when the envelope squegs and 0 otherwise. The envelope squegs when, after first
  reaching 90% of the steady amplitude, it falls below half of it, or when over the last 5 ms of
  a 100 ms run it leaves a band of 5% around it. An envelope that never reaches 90% counts as
  squegging too. The row asks for 0.

Squegging in a self-biased Pierce oscillator comes from the bias's own time constant working
against the envelope's. The model therefore carries XI's DC level as a state of its own. Its
target moves with the core current and with the class-C shift of M1, and it moves toward that
target through the bias resistor's two-way exponential current, fitted from a DC sweep of the
resistor, into the capacitance at XI. That time constant is 0.4 to 1.7 ms over the corners,
against an envelope near 5 ms, and a model test shows that a regulator pole of 3 ms, slower
than XI, does make the model squeg.

Runs too long for the sign-off are kept in the records of long runs (records.rst, written by
``make records``). On the model they start codes 0, 16 and 31 at every corner and step the trim
code, the supply and the temperature of a running oscillator. On transistors they release VCTL
after the kick at codes 0 and 31 and run the whole circuit for 150 us. Two of the model's steps
miss their 2% settling band through a short dip of the settled envelope, and at ss_cold and
code 0 the transistor run ends with the core absorbing energy. Both are open.

Layout
------

.. figure:: posxtal_core_layout.png
   :width: 100%

   The drawn core, 704 by 243 um, from build/layout/posxtal_core.gds by ``make layout-image``.

The core is 704 by 243 um. It is drawn by layout/posxtal_core.tcl in Magic, which ``make layout``
runs into build/layout/posxtal_core.gds. Every transistor sits in its own guard ring. The NB
mirror, the control and limit devices, the regulator's pair and load, the detector and its twin,
and the buffer's current limits are interdigitated or common-centroid arrays with dummies.
Under signoff/posxtal_core.toml the core has zero DRC errors in KLayout and an LVS match against
build/layout/posxtal_core.spice, and its start-up row holds on the full extraction (CI run). Our own script (``make rules``) measures the latch-up tie distance and the
wide-line spacing rules on the same GDS, and the farthest N+ point lies 2.1 um from a tie.

The banks are not part of the drawn core and are simulated as schematic with their switch
parasitics. Their wiring to the core and the pads is in no bench, so it should be short and wide,
because its resistance adds to the loss that the start-up margin must cover.

Model
-----

model/posxtal.va is a behavioural model of the oscillator's envelope, for runs of milliseconds
that the transistors cannot afford, such as the start-up. It carries the core's
fundamental transconductance against amplitude and bias, the regulator's static law and its
pole, and the bias resistor's real current against voltage, with XI's DC level as a state of its
own. Its parameters come from block simulations at the same corner, so a model run belongs to
one corner.

``make model`` compiles it with OpenVAF into build/model/posxtal.osdi, and a deck loads it with
``pre_osdi build/model/posxtal.osdi`` in its control block. The model integrates the envelope
rather than the 10 MHz carrier, so a run of 20 ms takes a few thousand steps. Its nodes are the
gate amplitude, the log of the core's bias current and XI's DC level. posxtal/model.py holds
the same equations in Python, the fits of every parameter from block results, and the deck that
runs the model. The model_match bench checks the model's regulated amplitude against the
transistors' crossing at tt, and the row asks for agreement within 10%.

Plots
-----

The plots are drawn by posxtal/plots.py from the logs of a sign-off run. ``make plots`` runs it
on build/signoff/posxtal/spec and also draws the layout plot, and ``make plots PLOT_RUNS="..."``
takes other spec folders. Each plot shows every corner of the sign-off, and a missing corner,
figure or line stops it. The plots below come from the clean-clone CI run of this release, on
the extracted core with the banks as schematic.

.. figure:: posxtal_neg_re.png

   -Re(Zc) at 10 MHz at the start-up bias against the trim code, with the 200 ohm limit.
   Extracted core, banks as schematic, CI run of zc.

.. figure:: posxtal_pulling.png

   Pulling above the crystal's fs at the critical bias against the trim code. Extracted core,
   banks as schematic, CI run of zc. The ss_cold and ss_hot curves lie on top of each other,
   because both use the wcs capacitors.

.. figure:: posxtal_amplitude.png

   Regulated gate amplitude against the trim code, with the 150 and 350 mV limits. Extracted
   core, banks as schematic, CI run of regulation.

.. figure:: posxtal_startup.png

   Gate envelope of the model at the centre code from 1 mV of gate swing, each corner's
   parameters fitted by the startup bench on the extracted core, with the 15 ms limit. CI run
   of startup. ``make plots-startup`` draws it from the envelopes that the bench writes.
