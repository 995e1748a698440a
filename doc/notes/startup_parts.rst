.. ===========================================================================
.. startup_parts.rst  Start-up judged on the whole output current
.. ===========================================================================

Start-up of both parts of the reference current
================================================

The first start-up bench read only the voltage across the reference
resistor. That is the PTAT core current I, while the reference's output is
0.5 I + 2 V_GS/R, whose second part flows in the 1 Mohm resistor from net
ctat to vss and settles on its own node. The bench now times both voltages
against their own 1 % bands and prints t99_us for each, which bounds the
output current to 1 %. In run s3-ci the V_GS/R part settled within
0.052 us of the supply reaching 1.62 V at every corner and mismatch sample,
and the fault check still caught the planted start-up fault through the
start-up row.
