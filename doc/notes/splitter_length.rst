.. ===========================================================================
.. splitter_length.rst  Slow transients from the DAC splitter
.. ===========================================================================

Trim DAC splitter length
========================

The first start-up runs at 125 C took many times longer than at tt, and the
1 ms ramp did not finish. The same deck without the DAC ran at the speed of
the other corners. The splitter units were pfet 1/16 um, a length whose model
bin converges badly at 125 C. Units of 4/8 um, twice the area, run the deck
as fast as the rest and keep the DAC monotonic. The decks of those sizing
runs were not kept, so this note gives no figures from them. The start-up
rows at 125 C in every CI run time the deck as it now stands.
