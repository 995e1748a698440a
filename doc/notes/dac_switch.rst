.. ===========================================================================
.. dac_switch.rst  PMOS steering switches of the trim DAC
.. ===========================================================================

Trim DAC steering switches
==========================

PMOS steering switches were planned. A minimum PMOS switch carrying bit 5's
2.56 uA needs 1.05 V of source-gate voltage at ss_cold (design deck devices,
run s2-design), which leaves about 0.5 V of the 1.62 V supply for the unit
source and the splitter, and the splitter would then need a bias of its own.
The switches are NMOS (0.42/0.15 um) with their gates driven to vdd, so the
folding nodes carry six small n+ drains each. The strike bench strikes them
as n+ junctions, from the drain into the substrate.
