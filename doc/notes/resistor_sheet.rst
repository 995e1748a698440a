.. ===========================================================================
.. resistor_sheet.rst  res_high_po sheet resistance taken wrongly
.. ===========================================================================

res_high_po sheet resistance
============================

The first block interfaces took res_high_po at about 2 kohm per square. The
kit's models give 325 ohm per square at tt (2 kohm is res_xhigh_po), rising
from 356 to 389 ohm per square between -40 C and 125 C at ss, about
+0.56e-3 per kelvin. Every resistor was sized again from single-resistor
runs: the divider units are 1.41/42.5 um (10.07 kohm at tt), the nulling
resistor 1.41/7.5 um and the reference resistor four 1/55 um segments. The
figures are from the design deck devices (run s2-design).
