CPU cost of the benches
=======================

The figures below are seconds for one run of each bench, one ngspice thread each, read from the
file times of the run folders of ``signoff sim`` runs with five to six runs sharing this
machine's 8 cores. They are the cost per corner that the CI budget rests on.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
     - Seconds per corner
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, the pad cells at the centre code,
       and each code's two-port network at a bias near the regulated one
     - neg_re_ohm (32), trim_range_ppm, trim_max_step_ppm, trim_monotonic
     - 66 to 145
   * - regulation
     - One forced-sine run of seven levels at the centre code, then each code's network
     - amplitude_mv, drive_uw (32 each), min_vds_mv
     - 950 to 1020
   * - centre
     - Forced-sine run of five levels at the centre code, at 1.2 V and 27 C
     - amplitude_mv, core_current_ua, supply_current_ua, min_vds_mv
     - 770 to 1230, and 12 mismatch samples at tt
   * - osc
     - Whole circuit with the bench crystal kicked to 180 mV, 33 us (15 us in mismatch samples)
     - clean_cycles, duty_pct
     - 190 to 210, and 150 for each of 20 mismatch samples
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - bias_ready_us
     - 23
   * - loop
     - The forced-sine levels, networks at codes 0, 16 and 31, and the core current's step
       response
     - phase_margin_deg (3)
     - about 1070
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - supply_pulling_ppm
     - 13

The forced-sine benches dominate. A whole run holds 16 centre runs, 84 osc runs and 4 each of
regulation and loop, about 570 CPU minutes at these figures, so it needs about 70 minutes on
8 cores, more than the 30 minutes we aim at and inside CI's 120.
