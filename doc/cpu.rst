CPU cost of the benches
=======================

The figures below come from one ``signoff run signoff/posxtal_core.toml`` and one ``signoff run
signoff/posxtal.toml`` in the working tree of this commit, on this machine's 8 cores, one
ngspice thread a run. The core's run took 43 s of wall time and 1.5 minutes of user time. The
posxtal run took 43 minutes of wall time and 253 minutes of user time, the planted fault
included. A run's seconds in the table are read from the file times of its folder. Up to four
other single-threaded runs shared the machine during that run, so these seconds over-state the
CPU time by up to a third, and only their shares are meant.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Runs
     - Seconds per run
     - Share of the run
   * - osc
     - Set-point search on the extracted core with VCTL held, the centre code's network, then
       the whole circuit with the crystal kicked to the set point, 33 us (15 us in mismatch
       samples)
     - 4 + 80 samples
     - 114, and 91 for samples
     - 39%
   * - centre
     - Set-point search with the free VCTL at three levels, then five forced-sine levels 1%
       apart at the centre code with VCTL held on the regulator's law (three in samples)
     - 4 + 12 samples
     - 515, and 318 for samples
     - 30%
   * - loop
     - Set-point search, five forced-sine levels 2% apart with the regulator free, networks at
       codes 0, 16 and 31, and the core current's step response
     - 4
     - 946
     - 19%
   * - regulation
     - Set-point search, five held forced-sine levels, then each code's network
     - 4
     - 492
     - 10%
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's two-port
       network at a bias near the regulated one
     - 4, and 4 more for the planted trim fault
     - 68
     - 1.4%
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - 4
     - 14
     - 0.3%
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 5
     - 0.1%
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - about 10
     - in the core's run

Three changes brought the forced-sine runs on the extracted core back below their schematic
time. posxtal.reduce merges the extraction's parallel units and resistor segments, KLU factors
the matrix of coupling capacitors ten times faster than ngspice's default solver, and the set
point comes from runs with VCTL held, which settle in 5 us instead of 36. Even so, a whole
``time bash .ci/run`` on a clean clone with an empty HOME took 230 minutes of user time and
32 minutes of wall time on this machine, against the 150 CPU minutes that a two-core CI
machine allows. The
osc mismatch samples and the centre and loop runs take nine tenths of it, and their forced-sine
windows run at a mean step near 1.5 ns, set by the buffer's clock edges. This stays open in
signoff/pending.
