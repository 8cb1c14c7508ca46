CPU cost of the benches
=======================

The figures below come from the clean-clone ``time bash .ci/run`` of commit 129a27e with an
empty HOME, on this machine's 8 cores, one ngspice thread a run. It took 205.0 minutes of user
time and 31.6 minutes of wall time, against a budget of 150 CPU minutes for a two-core CI
machine, so the run is over its budget. The power-up bench's power-down cases added about 13 of
those minutes. The benches also run slower on this machine than when the earlier figures were
taken. Run side by side on the same day through signoff sim, the centre bench at tt, one nominal
run and 12 samples, took 30.2 CPU minutes on commit 4ef9296 and 33.8 on this commit, while the
table of the clean-clone run of 4ef9296 gave 134 to 139 s for a nominal run and 53 to 69 s for a
sample, about 15 minutes for the same runs. We have not measured how this run would fare on a
two-core machine. A run's seconds in the table are read from the file times of its folder, and
only their shares are meant. The shares are of the sign-off run of signoff/posxtal.toml without
its planted faults, 190 minutes of run time. The faults, posxtal_core's own sign-off, pytest and
the build take the rest.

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
     - 109 to 124, and 28 to 51 for samples
     - 30%
   * - centre
     - Set point, then three forced-sine levels at the centre code with VCTL held on the
       regulator's law, the buffer running (its supply off in samples)
     - 4 + 12 samples
     - 227 to 239, and 87 to 113 for samples
     - 19%
   * - bias_recovery
     - Set point, then two forced-sine runs at the set point with the preset released and VCTL
       free, one undisturbed and one with a pull, a push and an amplitude ramp, each 10 us long
       and judged 20 us later, with a 10 ns step outside the judged windows
     - 4
     - 385 to 398
     - 14%
   * - powerup
     - Ramps of 10 us, 100 us and 1 ms from zero, and power-downs of 20 us, 100 us, 1 ms and
       10 ms with 10 us edges and of 1 ms with 1 ms edges, at codes 0, 16 and 31, each run 1 ms
       past its last ramp, the motional branch left out
     - 4
     - 222 to 255
     - 8.5%
   * - regulation
     - Set point, seven held forced-sine levels, the later ones held 9 us, then code 0's and the
       one-bit codes' networks with VCTL held at each level up to the last code's crossing
     - 4
     - 216 to 230
     - 7.8%
   * - cold_amplitude
     - centre at code 31, ff with res and cap bcs, 1.32 V and -40 C, buffer off, amplitude only
     - 5 samples
     - 101 to 143
     - 5.5%
   * - loop
     - Set point, three held forced-sine levels, a free amplitude step against a run without it,
       an .ac from VCTL to XI, networks at codes 0, 16 and 31 with VCTL held at the set point
     - 4
     - 142 to 153
     - 5.2%
   * - startup
     - Set point, the centre code's and code 31's networks at two biases, two held forced-sine
       levels, VCTL released on the set-point circuit, the bias resistor's DC curve, then the model
     - 4
     - 116 to 128
     - 4.3%
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's network at the
       critical bias
     - 4
     - 44 to 200
     - 3.2%
   * - model_match
     - As startup at tt, with three forced levels around the set point
     - 1
     - 183
     - 1.6%
   * - rbias_swing
     - The bias resistor alone with the regulated swing on both terminals, 100 us
     - 4
     - 32 to 35
     - 1.2%
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 4 to 9
     - 0.2%
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - 7 to 42
     - in the core's run

The three planted faults of signoff/posxtal.toml rerun one bench each at the corner that shows
them: trim_branch_14_units reruns zc (185 s), startup_mirror_halved reruns startup with a new
extraction (232 s), and bias_gate_drive_on_swing reruns rbias_swing (53 s).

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
