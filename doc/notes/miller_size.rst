.. ===========================================================================
.. miller_size.rst  Miller capacitor reduced from 4 pF
.. ===========================================================================

Miller capacitor
================

The Miller capacitor is 3.3 pF (40.6 um square) in place of the 4 pF of the
first budget. With 3.3 pF the loop crosses over at 2.17 MHz at ss_hot, with
at least 80 degrees of phase margin at every corner (run s3-ci, extracted
core). Since the crossover scales as gm1 / Cc, 4 pF would give about
1.8 MHz there, below the 2 MHz floor of the speed budget. That figure is an
estimate from the measured crossover. The sizing runs that first showed the
shortfall used decks that were not kept, and their figures are dropped.
