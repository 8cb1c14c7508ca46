CPU cost of the benches
=======================

The figures below come from the clean-clone ``time bash .ci/run`` of this commit with an empty
HOME, on this machine's 8 cores, one ngspice thread a run. It took CI_WALL minutes of wall time and
CI_USER minutes of user time, against the 150 CPU minutes that a two-core CI machine allows. A
run's seconds in the table are read from the file times of its folder in that run, so they
include waiting on a shared machine, and only their shares are meant.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Runs
     - Seconds per run
     - Share of the sign-off run
BENCH_ROWS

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
shorter count or a looser tolerance read the duty cycle low (doc/design_notes.rst).
