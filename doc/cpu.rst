CPU cost of the benches
=======================

The figures below come from a clean-clone ``time bash .ci/run`` of this change with an empty
HOME, on this machine's 8 cores, one ngspice thread a run. Three such runs of the same benches
took 113, 137 and 148 minutes of user time, the first with a ``make crossings`` beside it, and
19.6 to 21.5 minutes of wall time. The budget is 150 CPU minutes, for a two-core CI machine,
so the last run left only 2 minutes. A run's seconds in the table are read from the file times
of its folder in the 137-minute run, and only their shares are meant.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Runs
     - Seconds per run
     - Share of the sign-off run
   * - osc
     - Set point on the extracted core with VCTL held, the centre code's network, then the whole
       circuit with the crystal kicked to the set point, 33 us (13 us in mismatch samples)
     - 4 + 80 samples
     - 81, and 54 for samples
     - 57%
   * - centre
     - Set point, then three forced-sine levels at the centre code with VCTL held on the
       regulator's law, the buffer running (its supply off in samples)
     - 4 + 12 samples
     - 225, and 94 for samples
     - 25%
   * - loop
     - Set point, three held forced-sine levels, a free amplitude step against a run without it,
       an .ac from VCTL to XI, networks at codes 0, 16 and 31
     - 4
     - 143
     - 7%
   * - regulation
     - Set point, five held forced-sine levels, then each code's network from code 0 and the one-
       bit codes
     - 4
     - 147
     - 7%
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's network at the
       critical bias
     - 4, and 4 more for the planted trim fault
     - 40
     - 2%
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - 4
     - 8
     - 0.4%
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 4
     - 0.2%
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - about 10
     - in the core's run

Most of the time goes into transients of the whole circuit at 10 MHz. The forced-sine benches
(centre, regulation, loop) hold VCTL on the regulator's static law, so each level settles in a
few microseconds, and the set point comes from short runs of the core alone with VCTL held.
The buffer's clock edges set a step four times finer than the sine alone, so only centre's
nominal runs, which print the supply current, keep the buffer's supply on. Every deck asks for
KLU, which factors the extracted core's coupling capacitors ten times faster than ngspice's
default solver, and posxtal.reduce merges the extraction's parallel units and resistor
segments. regulation takes each code's network from code 0 and the five one-bit codes, since
the banks' branches add as shunt admittances, which agrees with the 32 direct runs within
2e-5 and takes 11 s instead of 63 s at tt.

The osc mismatch samples are the largest share. Each runs the set point on its own devices,
because with G near 90 a kick 1% away from the sample's own set point moves the core current
by a factor near 2.5, and then 13 us of the whole circuit, counting 30 cycles from 10 us. A
shorter count or a looser tolerance read the duty cycle low, as the design notes record under
Shorter osc samples. The set point takes about a third of each sample, so a cheaper start for
the samples' set point is the next lever on the budget.
