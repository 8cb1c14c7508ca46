Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working by hand
arithmetic on concrete cases. A second review of the plan added one case (12). After the first
cut, its benches and short probe decks found the cases 13 to 22. The regulator and bias were
then redesigned, and one reviewer who had no part in the redesign ran it at the four corners with
its own decks (settled static curves, small-signal runs, 16 mismatch samples at tt, power-up)
before it was built into the benches. Its findings are R1 to R7. A review of the drawn core ran the
regulation bench's forced sine with the DC preset released and found the cases 24 to 27. The bias
resistor was then redesigned, and one reviewer who had no part in it ran the new cell alone and
with the gain stage and regulator at the four corners, with its own decks and hand arithmetic.
Its findings are B1 to B4. It found that power-up, the direction of the restoring current and a
cut of the core current held, and that the gates take 1 to 2 ms to reach their replica levels
after power-up without a requirement failing. The table keeps each finding,
what we changed, and the test or bench figure that covers it. Where a finding is still open,
the row says so and signoff/pending holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim figures taken at the start-up bias. The gm^2 C3 term of Im(Zc) makes the step
       from code 0 to 1 exceed 8 ppm at ss_cold with cap wcs, and the range reads high.
     - high
     - Trim figures come from a second .ac per code at the critical bias, where IBIAS is
       scaled until -Re(Zc) equals Rs. -Re(Zc) stays at the start-up bias.
     - ``zc.trim_*`` at the critical bias, and ``zc.startup_trim_*`` printed beside them at
       every corner. ``tests/test_pierce.py`` checks the gm^2 C3 term against the closed form.
   * - 2
     - Bias resistor with its gate from NB. The common DC level falls about 180 mV from
       start-up to regulation, so a fixed-gate device moves by a factor of about 1000.
     - high
     - Two weak-inversion devices whose gates follow diode replicas with their sources on
       the opposite terminal. No gate is referenced to a fixed level.
     - ``zc.rbias_startup_mohm`` and ``regulation.rbias_regulated_mohm`` at every corner.
   * - 3
     - Power-up through a saturating resistor takes 0.6 to 1.5 ms against the 100 us row.
     - high
     - A one-shot timed from IBIAS closes a switch between XI and the follower's output XF,
       the DC level at which the resistor holds XI, for about 30 us after power-up.
     - ``powerup.bias_ready_us`` at every corner, and ``startup.t90_ms`` and
       ``startup.squegging`` on the model at every corner.
   * - 4
     - An integrating regulator gives a phase margin of -13 to +25 degrees at the planned
       crossover and winds up at start-up.
     - high
     - A proportional OTA: a 2 Mohm rhigh to the balance level VR and a 3.6 pF MOS capacitor
       at VCTL, one pole near 7 us.
     - ``loop.phase_margin_deg`` at codes 0, 16 and 31 at every corner.
   * - 5
     - M1 leaves saturation at the gate's crest, with 0 to 70 mV of VDS at ss_hot and ff_hot.
     - high
     - The bias resistor holds XO one NMOS VGS above XI, through a follower on a low-passed
       XO whose output carries XO's swing through a coupling capacitor.
     - ``regulation.min_vds_mv`` and ``centre.min_vds_mv`` at every corner.
   * - 6
     - Switch loss budgeted at code 31, while binary switches load code 16 as much, so the
       core draws 10.1 to 11.1 uA at ss with cap wcs.
     - high
     - The 16-unit switch is 11.4 ohm at tt, 2.7 ohm at the crystal for both banks at code 16.
     - ``centre.core_current_ua`` at every corner.
   * - 7
     - Core and buffer on one VDD cannot be told apart in a flat extracted netlist.
     - medium
     - The buffer has its own supply pin VDDB on posxtal_buf, posxtal_core and posxtal.
     - ``centre.core_current_ua`` from VDD and ``centre.supply_current_ua`` from both.
   * - 8
     - Transmission gates in series with the pins switch only part of each cycle at ss_cold,
       1.08 V.
     - high
     - Top plate on the pin, bottom plate switched to VSS by two NMOS in series, with the
       lower one as the bit's inverter.
     - ``zc`` at ss_cold for codes 0 to 31, and ``osc.open_plate_min_mv``.
   * - 9
     - CPU budget. A settled forced-sine search at 32 codes would take 27 to 160 minutes per
       corner.
     - high
     - ``regulation`` combines one forced-sine run at the centre code with each code's
       two-port network. Long transients take the pads as their measured capacitance. The
       extracted core is reduced by posxtal/reduce.py, every deck uses KLU, and the set point
       comes from runs with VCTL held. Only centre's nominal runs power the buffer, whose clock
       edges slow a forced-sine run four times. Clean-clone CI runs take 113 to 148 CPU minutes.
     - The CPU table in ``doc/cpu.rst`` and the CI log's sign-off time.
   * - 10
     - Gear integration damps the crystal faster than it grows at 200 ohm.
     - medium
     - Every transient uses trap.
     - ``tests/test_crystal.py`` rings the bench crystal down and checks its Q.
   * - 11
     - The kit's analog pad leaves sub! local, so the operating point is singular.
     - medium
     - ``benches/pins.spice`` declares sub! global and ties it to VSS.
     - Every operating point of ``zc`` at every corner.
   * - 12
     - Amplitude at -40 C. The plan allowed 155 mV at 27 C and 0.2 mV/K of drift, which
       leaves about 139 mV at code 31 when cold, and no row runs a cold part with low rppd
       and mismatch.
     - high
     - The amplitude is centred near 184 mV at tt by the threshold resistor. The cold case was
       run once outside CI at ff process, res bcs, -40 C, 1.32 V and code 31, and gave 215 mV
       without mismatch, because the low regulator gain raises the amplitude with the current
       that code 31 needs. The case does hold at the ss corners for another reason: the centre
       code regulates at 138 mV at ss, 27 C, so the row regulated_amplitude stays open.
     - The row ``cold_amplitude`` (``cold_amplitude.amplitude_mv`` at ff_hot and -40 C, code 31,
       six mismatch samples at three sigma), and ``regulation.amplitude_mv``
       at every corner.
   * - 13
     - The regulator's set point tracked the process. The threshold current came from a
       0.4/2 um device mirrored off a 4/2 um diode, whose ratio was 0.059 at ss_cold, 0.106 at
       tt and 0.153 at ff_hot, so DETP - TW at zero swing was 46, 85 and 131 mV.
     - high
     - Every mirror is built of unit devices with the ratio set by count: an NMOS unit of
       1u/20u (NB diode 10 units, threshold 1, start-up limit 24, control device 16) and a
       PMOS unit of 2u/10u in the regulator. The threshold current over IBIAS is now 0.105 to
       0.113 over the corners.
     - ``regulator.threshold_ratio`` at every corner.
   * - 14
     - The loop gain G was 13 at tt and 4.6 at ff_hot, with the OTA's output device in triode
       at ff_hot, where VCTL sat far below VR.
     - high
     - A 0.4 uA tail, an 8/4 um PMOS pair in weak inversion, an 18 Mohm rhigh to VR, and a
       mirror load and VR diode built of the control device's unit, so that VCTL balances near
       VR. G is 58 at tt and 41 at ff_hot between the set-point levels around 8 uA. See R2 for
       ff_hot at low current, which is still open.
     - ``regulator.regulator_gain`` and ``loop.regulator_gain`` at every corner.
   * - 15
     - Pad leakage against the 100 Mohm resistor (+2.2 nA at ff_hot, -0.4 nA at ss_hot), and no
       operating point with both pad cells at ss_hot.
     - high
     - Open. The DC benches still take each pad as its capacitance, and the operating point
       with both cells still fails at ss_hot, now at code 16 as well.
     - signoff/pending, row ``zc_pad_cells``.
   * - 16
     - The function rows could not fail. A crystal pre-charged to 180 mV rings for milliseconds
       with a dead core, so osc counted about 230 clean cycles whatever M1 did.
     - high
     - A cycle counts only while the core sustains the crystal: the resistance that the core
       presents to the motional branch over that cycle, from the energy balance, must lie
       between Rs/4 and 4 Rs. A dead core gives a negative value. ``tests/test_measure.py``
       checks the count on synthetic waveforms, where an absorbing core gives no clean cycle.
     - ``osc.clean_cycles`` and ``osc.sustained_neg_re_ohm`` at every corner.
   * - 17
     - osc measured at the wrong state: every corner started at 180 mV, and the regulator was
       still slewing in the mismatch samples' window.
     - high
     - osc runs the extracted core alone first to find this corner's set point and VCTL there,
       with VCTL held, kicks the crystal to that amplitude, and holds VCTL at that value while
       the kick builds the swing. The core is the first instance in both decks, so a mismatch
       sample draws the same devices in the set-point run as in the whole circuit.
     - ``osc.predicted_gate_mv``, ``osc.vctl_drift_mv`` and ``osc.trip_drift_mv`` at every
       corner.
   * - 18
     - The buffer's current limits were inactive, both in triode.
     - medium
     - The input inverter and its replica are limited at the bottom by eight short units
       each, 1.6 uA, fed from four NB units through a PMOS mirror of unit devices, and the top
       limit was removed. The first limits, eight NB units of 20 um length, sat in the NB array
       and left 66% duty at ff_hot on the drawn core.
     - ``osc.duty_pct`` with mismatch at every corner.
   * - 19
     - regulation and loop inverted every level with one network, taken at the centre
       crossing's current.
     - medium
     - regulation takes each level's networks with VCTL held at the level's own value and
       IBIAS at 1 uA, and places each code's crossing between the two levels that enclose it.
       The range of the codes' amplitudes moved by 0.3 mV at most. loop takes its three codes at the
       set point's VCTL.
     - ``regulation.amplitude_mv`` per code, ``tests/test_regulation.py``, and signoff/pending,
       row ``network_bias``, for loop.
   * - 20
     - Trap at 8 ns with linear interpolation read a capacitor's impedance 2.3% low, so
       forced-sine -Re(Zc) read 3 to 5% low.
     - medium
     - The measuring windows are integrated at 2 ns, forced by a source whose PWL corners fall
       every 2 ns inside them, and the fundamental is taken through a cubic spline of the
       simulator's own points.
     - ``tests/test_measure.py`` (ten points a period read within 0.1%).
   * - 21
     - An open bank plate kept its charge history and swung to about -0.93 of the pin's
       amplitude, so the series NMOS conducted on the troughs (-0.34 V at ss_cold in osc).
     - high
     - The pull-up from the switch's middle node is now a diode-connected NMOS, so an open
       plate rests near VDD - VT and its troughs stay above VSS. We kept the NMOS pair rather
       than transmission gates, from the first review's case 8.
     - ``osc.open_plate_min_mv`` at every corner.
   * - 22
     - Start-up -Re(Zc) was 217.6 ohm at ss_hot, 9% over the limit, before the drawn core adds
       its capacitance.
     - medium
     - The start-up limit is 24 units, 2.4 uA, so the core starts at 50 to 55 uA.
     - ``zc.neg_re_ohm`` at every corner (231 ohm at ss_hot).
   * - 23
     - Case 12 of the second review (-40 C, code 31, low rppd, with mismatch) ran outside CI.
     - medium
     - The bench runs in CI as the row ``cold_amplitude`` with six samples and the buffer's
       supply off. Twelve samples gave 154.9 to 172.8 mV at three sigma (signoff sim of the
       bench at ff_hot and -40 C).
     - ``cold_amplitude.amplitude_mv``.
   * - R1
     - The proposal's static curves were averaged at 36 to 40 us, while the regulator settles
       with a time constant of 15 to 28 us. Settled, G at ff_hot is 10 to 35 and at ss_cold 86
       to 224.
     - medium
     - The set-point runs hold VCTL with a source and find where its current is zero, which
       settles in 5 us. G comes from the free VCTL's slope with amplitude and the core
       current's slope with VCTL.
     - ``regulator.regulator_gain``, signoff/pending row ``regulator_gain``.
   * - R2
     - G below 30 at ff_hot at low current: 10 at code 0 (3.3 uA, 197.5 mV) and 19 to 23 at
       8 uA, because VCTL sits at 79 mV, below VR, where the OTA's output device is in triode.
       The amplitude over codes still stays at 183 to 198 mV.
     - medium
     - Open. VCTL's range must move up at ff_hot, for example by a level shift before the
       control device, without losing start-up current at ss_hot.
     - signoff/pending row ``regulator_gain``.
   * - R3
     - Power-up at ss_cold took 176 us with the proposal's bias resistor, because the preset
       switch opened before XI reached the level that M1 needs.
     - medium
     - The resistor's NB stack is four units in series, which times the one-shot as before.
     - ``powerup.bias_ready_us`` at every corner (20 us at ss_cold).
   * - R4
     - The regulator's time constant is 19 to 25 us at ss_cold, above the plan's 20 us, and
       the PMOS capacitors CV and CDP sit in depletion (0.08 and 0.16 pF).
     - low
     - CDP is now a 0.5 pF MIM capacitor. CV is kept, and MC's 0.95 pF gate sets the pole.
     - ``loop.phase_margin_deg`` at every corner.
   * - R5
     - The set amplitude rises with temperature, 0.22 mV/K at ss, and ss_cold code 31 with
       3 sigma of mismatch leaves about 4 mV above 150 mV.
     - low
     - None yet. The row holds.
     - ``regulation.amplitude_mv`` and ``centre.amplitude_mv`` with mismatch.
   * - R6
     - The regulator and bias take about 1.3 uA, against 0.6 uA in the budget.
     - low
     - The budget is updated. The core stays under 10 uA at the centre code.
     - ``centre.core_current_ua`` at every process.
   * - R7
     - Start-up -Re(Zc) at ss_hot, code 31, cap wcs, is 232 ohm after switch loss, 1% over the
       230 ohm target.
     - low
     - Any fix for R2 must keep 49 uA or more at ss_hot.
     - ``zc.neg_re_ohm`` at every corner.
   * - 24
     - The bias network latched under the full swing. At tt, centre crossing, a pull of 2 pC on
       XI or a release of VCTL moved XI to about 45 mV and XO to 1.09 V, where the core absorbed
       energy (-41 ohm), and the levels stayed there. The resistor's gates stood on diode stacks
       on XS and XI, which carried the swing, and were pumped below the terminals.
     - high
     - The stacks stand on XF and on a low-passed XI, XS takes XI's own swing through CX, and
       two capacitors carry DC steps onto the gates. The latch is gone, but XO returns slowly
       after a disturbance (pending, see the bench's figures).
     - ``bias_recovery.dc_error_mv``, ``bias_recovery.neg_re_ratio`` and
       ``bias_recovery.neg_re_ohm`` at every corner, and ``rbias_swing.gate_shift_mv``, which
       catches the planted fault that restores the old gate drive (the recovery rows do not).
   * - 25
     - M1 in triode at every crest at ff_hot: XI's DC level 71 mV with 195 mV of swing, XO's
       trough 23 mV against 4 UT of 124 mV, the follower's sink in triode, and the pad cell
       leaking 4.0 nA into XI at 70 mV and 10.8 nA at -125 mV.
     - high
     - ROFF, 2.8 Mohm of rppd at 50 nA, adds about 140 mV ahead of the follower. The forced
       benches inject the pad cell's DC leakage at each pin's own voltage. The worst codes at
       ff_hot still miss, at 1.47 UT. A fixed rppd drop without the follower and a bias
       resistor of half the resistance did no better, because the bias network cannot follow a
       gate level near 30 to 60 mV (design notes). A gain device coupled to XI through a
       capacitor and biased from its own node is the open fix.
     - ``regulation.min_vds_ut`` per code at every corner.
   * - 26
     - ``regulation.min_vds_mv`` held the last level's drain minimum for every code whose
       crossing lay beyond the levels, 23.3 mV where the same run's levels gave 1 to 11 mV.
     - high
     - Every code's figure comes from an interpolation between the levels that enclose it, and
       a code outside them raises an error. The regulated Gm is no longer carried beyond the
       levels, which now span 0.97 to 1.03 of the set point, and the set point's law of VCTL
       refuses an amplitude more than one level spacing outside its own levels.
     - ``tests/test_regulation.py`` and ``tests/test_measure.py`` (points outside refused).
   * - 27
     - The README called every mirror interdigitated or common-centroid, while the 1:25 PMOS
       mirror (MPD and MPL) is not interdigitated and the threshold mirror is four two-finger
       cells, each in its own ring.
     - low
     - The README says what is drawn.
     - The README's layout section.
   * - B1
     - At ff_hot, 190 mV of swing and 4.7 nA of pad leakage, the resistor holds XI at 68 mV
       for XO at 0.26 V, so XO's trough is about 80 mV against 123 mV. XF bottoms out at 3 to
       35 mV with its sinks in triode, and the power-up switch, whose source is XI, conducts
       6 to 14 nA into XI on the troughs.
     - high
     - The switch is now 0.3 um wide, a third of its leakage. An offset that holds with XF near
       0 V is still open.
     - ``regulation.min_vds_ut`` per code, signoff/pending row ``m1_headroom``.
   * - B2
     - At ss_cold, 1.08 V, no swing, XI is 0.39 V and XO 0.99 V, which leaves the PMOS load
       90 mV. Its output conductance of 184 uS takes about 18% of the start-up -Re(Zc).
     - medium
     - None yet. The offset's spread over the corners is the cause shared with B1.
     - ``zc.neg_re_ohm`` at ss_cold.
   * - B3
     - The cell loads XI with 1.1 to 1.7 uS and XO with 0.4 uS at 10 MHz (RX to the quiet XF,
       ROFF and RB), about 3 to 4 ohm at the crystal with 8.7 pF on each pin, over the 2 ohm
       budget below about 13 to 16 pF.
     - medium
     - None yet. A larger RX, ROFF and RB would lower it.
     - ``zc.neg_re_ohm`` at code 0, ``centre.core_current_ua``.
   * - B4
     - The resistance is 26 to 39 Mohm at ff_hot, because the replica stacks' VGS of 12 to
       23 mV leaves them out of saturation.
     - low
     - None yet.
     - ``regulation.rbias_regulated_mohm`` and ``zc.rbias_startup_mohm`` at ff_hot.
   * - 28
     - Supply ramps of 100 us or more outlast the one-shot and leave the core starved for
       milliseconds at ss_cold.
     - high
     - The one-shot waits for the ramp's end and charges the resistor's gates meanwhile.
     - ``powerup.bias_ready_us`` at 10 us to 1 ms ramps.
   * - 29
     - A power-up soon after a power-down finds OS and RD still charged and starves M1 at
       ss_cold.
     - high
     - OS and RD follow the supply down.
     - ``powerup.bias_ready_us`` after 20 us to 10 ms off.
