.. ===========================================================================
.. miller_size.rst  Miller capacitor reduced from 4 pF
.. ===========================================================================

Miller capacitor
================

The budgeted 4 pF put the loop's crossover below the 2 MHz floor of the speed
budget at ss_hot in the first sizing runs, whose decks were not kept. The
capacitor is 3.3 pF (40.6 um square). With it the loop crosses over at
2.17 MHz at ss_hot with at least 82 degrees of phase margin at every corner
(run s1-ci, schematic). Since the crossover scales as gm1 / Cc, 4 pF would
have given about 1.8 MHz there, an estimate from that figure.
