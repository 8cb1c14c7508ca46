CPU cost of the benches
=======================

The figures below come from one ``signoff run signoff/posxtal.toml`` and one ``signoff run
signoff/posxtal_core.toml`` in the working tree of this commit, on this machine's 8 cores, one
ngspice thread a run. A run's seconds are read from the file times of its folder. The whole
posxtal run took 40 minutes of wall time and 293 minutes of user time, and the core's run
4.4 minutes and 5.2 minutes. A whole ``time bash .ci/run`` on a clean clone with an empty HOME
then took 41.7 minutes of wall time and 278 minutes of user time on the same machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Runs
     - Seconds per run
     - CPU minutes
   * - osc
     - Set-point run of the gain stage and regulator, the centre code's network, then the whole
       circuit with the crystal kicked to the set point, 33 us (15 us and a coarser set point
       in mismatch samples)
     - 4 + 80 samples
     - 87 on average
     - 122
   * - centre
     - Set-point run, then five forced-sine levels around it at the centre code, 1.2 V and
       27 C (three levels in mismatch samples)
     - 4 + 12 samples
     - 325 on average
     - 87
   * - loop
     - Set-point run, five forced-sine levels, networks at codes 0, 16 and 31, and the core
       current's step response
     - 4
     - 591
     - 39
   * - regulation
     - Set-point run, five forced-sine levels, then each code's network
     - 4
     - 590
     - 39
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's two-port network
       at a bias near the regulated one
     - 4, and 4 more for the planted trim fault
     - 50
     - 7
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - 4
     - 8
     - 0.5
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 7
     - 0.5
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - about 60
     - 4

The whole of ``.ci/run`` is therefore near 300 CPU minutes, twice the 150 that a two-core CI
machine allows, and mismatch samples of osc and centre take 70% of it. With the extracted core
in place of the schematic one, the forced-sine runs of centre had not finished after 10 minutes,
twice their schematic time, when the run was stopped, which is why signoff/posxtal.toml still
simulates the schematic core. Both stay open in signoff/pending.
