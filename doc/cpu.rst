CPU cost of the benches
=======================

The figures below come from a clean-clone ``time bash .ci/run`` of this change with an empty
HOME, on this machine's 8 cores, one ngspice thread a run. It took 124.6 minutes of user time
and 20.7 minutes of wall time, against a budget of 150 CPU minutes for a two-core CI machine.
An earlier clean-clone run of the same benches, before the pad leakage table's range and the
operating point's gmin were changed, took 113.3 minutes. A run's seconds in the table are read
from the file times of its folder, and only their shares are meant. The runs of the planted
faults and of posxtal_core's own sign-off take the rest.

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
     - 81, and 41 for samples
     - 50%
   * - centre
     - Set point, then three forced-sine levels at the centre code with VCTL held on the
       regulator's law, the buffer running (its supply off in samples)
     - 4 + 12 samples
     - 150, and 66 for samples
     - 19%
   * - bias_recovery
     - Set point, then two forced-sine runs of 150 us at the set point with the preset released
       and VCTL free, one undisturbed and one with a pull, a push and an amplitude ramp
     - 4
     - 290
     - 16%
   * - regulation
     - Set point, seven held forced-sine levels, then each code's network from code 0 and the
       one-bit codes
     - 4
     - 122
     - 7%
   * - loop
     - Set point, three held forced-sine levels, a free amplitude step against a run without it,
       an .ac from VCTL to XI, networks at codes 0, 16 and 31
     - 4
     - 101
     - 6%
   * - zc
     - Start-up .ac for 32 codes with the pads as capacitance, and each code's network at the
       critical bias
     - 4, and 4 more for the planted trim fault
     - 35
     - 2%
   * - powerup
     - 10 us ramp of supplies, bias and trim, 2 ms, motional branch left out
     - 4
     - 6
     - 0.3%
   * - supply_pull
     - Centre-code network at 1.08 and 1.32 V
     - 4
     - 4
     - 0.2%
   * - startup
     - Set point, the centre code's and code 31's networks at two biases, two held forced-sine
       levels, VCTL released on the set-point circuit, the bias resistor's DC curve, then the model
     - 4, and 4 more for the planted start-up fault
     - 76 to 91
     - not in that run
   * - model_match
     - As startup at tt, with three forced levels around the set point
     - 1
     - 112
     - not in that run
   * - core_zc (posxtal_core)
     - Extracted core with the pad cells and two cap_cmim loads, one .ac each
     - 4
     - about 10
     - in the core's run

The startup and model_match benches came after that run. Their seconds are the wall times of
`signoff sim` runs on this machine with two benches at a time, one ngspice thread each, and
the model itself takes well under a second of them.

Most of the time goes into transients of the whole circuit at 10 MHz. The forced-sine benches
(centre, regulation, loop) hold VCTL on the regulator's static law, so each level settles in a
few microseconds, and the set point comes from short runs of the core alone with VCTL held.
The buffer's clock edges set a step four times finer than the sine alone, so only centre's
nominal runs, which print the supply current, keep the buffer's supply on. Every deck asks for
KLU, and posxtal.reduce merges the extraction's parallel units and resistor segments and folds
the resistor bodies' floating nets, which cut the reduced core from 396 nets to 53. regulation
takes each code's network from code 0 and the five one-bit codes.

The osc mismatch samples are the largest share. Each runs the set point on its own devices,
because with G near 90 a kick 1% away from the sample's own set point moves the core current
by a factor near 2.5. The bias_recovery bench is the next, and its planted fault, when it is
built, will rerun it at every corner, so about 20 more minutes must be found before then.
