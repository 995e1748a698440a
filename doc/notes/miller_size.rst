.. ===========================================================================
.. miller_size.rst  Miller capacitor sized for settling at ss_hot
.. ===========================================================================

Miller capacitor
================

The Miller capacitor is 2.6 pF at tt (36 um square of cap_mim_m3_1, 2.3 pF
to 2.9 pF over the corners, design deck devices, run s4-devices). It was 3.3 pF, and 4 pF
in the first budget.

With 3.3 pF and the first mirror (thirty 10/3 um fingers a side) the loop
crossed over at 2.17 MHz at ss_hot with about 80 degrees of phase margin,
slightly underdamped, and the output settled to 0.1 % in 474 ns there (run
s2-ci). The faster mirror of ten 10/1 um fingers a side moved its pole and
zero out of the crossover region, the phase margin rose to 89 degrees, and
the loop became a plain first-order one. At 2.17 MHz that takes about seven
time constants of 73 ns, and settling at ss_hot grew to 504 ns (run
s4-layout). The crossover is set by gm1 / Cc, so Cc was cut to 2.6 pF: at
ss_hot the loop now crosses over at 2.75 MHz and settles in 386 ns, with at
least 86 degrees of phase margin and 21.5 dB of gain margin at every corner
(run s4-miller).
