.. ===========================================================================
.. finger_width.rst  One finger size for every copy of pbias
.. ===========================================================================

Finger width of the pbias family
================================

The kit's models are binned by finger width, so a pfet of 40/1 um and one
of eight 5/1 um fingers carry different currents at the same V_SG. The
first drawn core made its pbias diode of eight 5/1 fingers, while the
output stage's load (twenty 40/1 devices) and the DAC's source (10/1
fingers) copied it from schematics. With 10 uA in that diode and each copy
held at 0.9 V, a 40/1 copy carried 7.87 uA at tt and a copy of four 10/1
fingers 8.40 uA (7.47 to 8.26 uA and 8.14 to 8.68 uA over the five
corners, run s4-fingers). Twenty load devices losing about 2.1 uA each
account for the fall of the idle supply current from 0.494 mA on the
schematic to 0.453 mA on the first extraction (runs s2-schematic and s2-ci),
and the DAC's unit current, and with it the trim step, fell by about 16 %.

Every copy of pbias is now a 10/1 finger: the diode is four of them, the
tail forty, the output load eighty and the DAC's source two. With the four
finger diode a copy of four 10/1 fingers carries 9.84 to 10.06 uA over the
five corners at 0.9 V (run s4-fingers). The schematic gives every finger
that the layout draws as an instance of its own, so the schematic and the
extraction simulate the same devices and differ by wiring capacitance
alone. The idle supply current at tt now reads 0.494 mA on the extraction
(run s4-ci), as on the schematic, and the trim step at tt grew from
0.187 mV to 0.222 mV (runs s3-ci and s4-ci).
