CPU cost of the benches
=======================

The figures below come from the clean-clone ``time bash .ci/run`` of commit 4ef9296 with an
empty HOME, on this machine's 8 cores, one ngspice thread a run. It took 102.3 minutes of user
time and 16.8 minutes of wall time, against a budget of 150 CPU minutes for a two-core CI
machine. An earlier run of commit 107f5cd, with the same benches but for the networks of
regulation and loop, took 107.1 minutes while other simulations shared the machine. A run's
seconds in the table are read from the file times of its folder, and only their shares are
meant. The shares are of the sign-off run of signoff/posxtal.toml without its planted faults.
The faults, posxtal_core's own sign-off, pytest and the build take the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Runs
     - Seconds per run
     - Share of the sign-off run
   * - osc
     - Set point on the extracted core with VCTL held, the centre code's network, then the whole
       circuit with the crystal kicked to the set point in 1 us and VCTL held there, 29 us
       (8 us and 20 counted cycles in mismatch samples)
     - 4 + 80 samples
     - 52 to 62, and 18 to 39 for samples
     - 36%
   * - centre
     - Set point, then three forced-sine levels at the centre code with VCTL held on the
       regulator's law, the buffer running (its supply off in samples)
     - 4 + 12 samples
     - 134 to 139, and 53 to 69 for samples
     - 23%
   * - bias_recovery
     - Set point, then two forced-sine runs at the set point with the preset released and VCTL
       free, one undisturbed and one with a pull, a push and an amplitude ramp, each 10 us long
       and judged 20 us later, with a 10 ns step outside the judged windows
     - 4
     - 180 to 190
     - 13%
   * - loop
     - Set point, three held forced-sine levels, a free amplitude step against a run without it,
       an .ac from VCTL to XI, networks at codes 0, 16 and 31 with VCTL held at the set point
     - 4
     - 88 to 92
     - 6%
   * - cold_amplitude
     - centre at code 31, ff with res and cap bcs, 1.32 V and -40 C, buffer off, amplitude only
     - 5 samples
     - 53 to 59
     - 5%
   * - regulation
     - Set point, seven held forced-sine levels, the later ones held 9 us, then code 0's and the
       one-bit codes' networks with VCTL held at each level up to the last code's crossing
     - 4
     - 97 to 106
     - 7%
   * - startup
     - Set point, the centre code's and code 31's networks at two biases, two held forced-sine
       levels, VCTL released on the set-point circuit, the bias resistor's DC curve, then the model
     - 4
     - 59 to 63
     - 4.3%
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's network at the
       critical bias
     - 4
     - 25 to 41
     - 2.4%
   * - model_match
     - As startup at tt, with three forced levels around the set point
     - 1
     - 85
     - 1.5%
   * - rbias_swing
     - The bias resistor alone with the regulated swing on both terminals, 100 us
     - 4
     - 13
     - 0.9%
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - 4
     - 5 to 6
     - 0.4%
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 2 to 4
     - 0.2%
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - 3 to 4
     - in the core's run

The three planted faults of signoff/posxtal.toml rerun one bench each at the corner that shows
them: trim_branch_14_units reruns zc (176 s), startup_mirror_halved reruns startup with a new
extraction (132 s), and bias_gate_drive_on_swing reruns rbias_swing (26 s).

Most of the time goes into transients of the whole circuit at 10 MHz. The forced-sine benches
(centre, regulation, loop) hold VCTL on the regulator's static law, so each level settles in a
few microseconds, and the set point comes from short runs of the core alone with VCTL held,
searched to its crossing without the last refinement, which moves it by less than 0.4%. The
buffer's clock edges set a step four times finer than the sine alone, so only centre's nominal
runs, which print the supply current, keep the buffer's supply on. Every deck asks for KLU, and
a network deck falls back to the sparse solver only where its operating point fails.
posxtal.reduce merges the extraction's parallel units and resistor segments and folds the
resistor bodies' floating nets. regulation builds each code's network from code 0's and the five
one-bit codes'.

The osc mismatch samples are the largest share. Each runs the set point on its own devices,
because with G near 90 a kick 1% away from the sample's own set point moves the core current
by a factor near 2.5.
