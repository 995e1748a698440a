.. ===========================================================================
.. mirror_tap.rst  Latch-up spacing in the PMOS mirror part
.. ===========================================================================

Mirror n-well taps
==================

The first drawing of the mirror part had only its n+ ring on vdd around the
n-well. Magic's full rules failed it on LU.3, because the lower row of mirror
fingers lay more than 15 um from any n-well tap. An n+ tap strip on vdd now
runs across the part below the mirror rows (layout/core_mirror.tcl,
tap_y), tied to the ring at its end, and the part and the whole core pass
drc. The NMOS part keeps two inner substrate tap strips for the same reason,
so that every sink row has a tap on both long sides.
