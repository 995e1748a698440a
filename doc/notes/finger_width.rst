.. ===========================================================================
.. finger_width.rst  Drawn fingers against the schematic's devices
.. ===========================================================================

Finger width after extraction
=============================

The core's schematic gives each tail, bias, sink, cascode and mirror device
as one wide instance (40/1, 40/4, 14/0.5, 20/3 um), while layout/core.tcl
draws each as two to eight parallel fingers (5/1, 20/4, 7/0.5, 10/3 um).
signoff's lvs merges parallel devices, so the two match, but the kit's
models are binned by finger width, and a 5 um finger has another threshold
and mobility than a 40 um device. On the extraction at tt and 1.8 V, pbias
sits 15 mV higher and o1 17 mV lower than on the schematic, and the supply
current falls from 0.494 mA to 0.453 mA (operating points of the supply
bench's deck on the two netlists, runs s2-schematic and s2-ci). Every row
still holds on the extraction, which is the netlist that the rows judge.

Fix, not yet made: give the schematic the drawn fingers, so that the two
netlists differ only by wiring capacitance.
