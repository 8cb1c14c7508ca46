bench crystal alone, ringing down from a motional current of 100 uA, trap at 50 steps a cycle
lm 0 b 126.7m ic=100u
cs b c 2f
rs c 0 50
.option method=trap reltol=1e-4
.control
set num_threads=1
tran 2n 200u 0 2n uic
meas tran early max i(lm) from=0 to=1u
meas tran late max i(lm) from=199u to=200u
.endc
.end
