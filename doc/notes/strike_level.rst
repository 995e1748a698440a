.. ===========================================================================
.. strike_level.rst  Strike recovery read against a biased level
.. ===========================================================================

Pre-strike level of the strike bench
====================================

The first strike runs printed the whole run length for junctions whose
output had visibly recovered. ngspice placed no sample on the strike
instant, so the window that averaged the pre-strike level ended inside the
first picoseconds of the pulse and pulled the level by more than the 2 mV
band. The window now ends 1 ns before the strike, and the unit test
recovery-no-sample reproduces the case with a strike between two samples.
