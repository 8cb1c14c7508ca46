CPU cost of the benches
=======================

The figures below are single-thread seconds for one run of each bench, read from the file times
of the run folders of one whole ``signoff run`` on this machine's 8 cores. They are the real
cost per corner that the CI budget rests on.

CPU_TABLE
