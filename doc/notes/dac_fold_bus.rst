.. ===========================================================================
.. dac_fold_bus.rst  Fold bus balance of the drawn trim DAC
.. ===========================================================================

Trim DAC fold buses
===================

The twelve steering switches sit in one row, the fold_p switches left of an
axis and the fold_m switches at the mirror places, and their drains share
one metal2 track that is split at the axis. fold_p leaves by the left edge
and fold_m by the right edge.

In the first drawing the axis was the splitter array's centre, 9.5 um left
of the cell's centre, and every bit line ran from its fold_p switch to its
trunk right of the array. The extraction gave fold_p 7.16 fF and fold_m
10.56 fF, because the fold_m bus was longer and the six bit lines ran beside
it over its whole length.

The axis is now the cell's centre (layout/trimdac.tcl, axis), so both halves
of the bus are 58.45 um long, and each bit line runs as far left of the axis
as right of it. The extraction then gives fold_p 9.43 fF and fold_m 9.36 fF,
and drc, lvs and pex still pass.
