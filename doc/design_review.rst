Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working by hand
arithmetic on concrete cases. A second review of the plan added one case. The table keeps each
finding, what we changed, and the test or bench figure that covers it.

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
     - ``powerup.bias_ready_us`` at every corner. The start-up on the model is not built yet
       and is listed in signoff/pending.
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
       two-port network. Long transients take the pads as their measured capacitance.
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
     - The bench ``cold_amplitude`` (``signoff sim signoff/posxtal.toml cold_amplitude --corner
       ff_hot --at temp=-40``), run without mismatch samples, and ``regulation.amplitude_mv``
       at every corner.
