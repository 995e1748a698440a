.. ===========================================================================
.. crossings.rst  Shortest benches at the crossing corners
.. ===========================================================================

==========================
navarch-buffer crossings
==========================

1 Corners
=========

The locked corners pair slow transistors with low supply and high
resistance and capacitance, and fast ones with high supply and low
passives. The ranges of the specification also allow the crossings below,
which live in crossings/navarch_crossings.toml, outside signoff/, and are
run by ``make crossings`` with ``signoff sim``. Nothing in CI runs them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_cold_low
     - ff
     - 1.62
     - -40
     - low
   * - ss_hot_high
     - ss
     - 1.98
     - 125
     - high
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rclow
     - ss
     - 1.62
     - 125
     - low
   * - ff_cold_rchigh
     - ff
     - 1.98
     - -40
     - high
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 125
     - high

2 Results
=========

Run s2-crossings is ``make crossings`` at commit ed0411e with two repairs of
the design review applied (rows 10 and 12: trim session in the kit's
compatibility mode, supply step bench), on the transistor-level schematics
of all four blocks with estimated wire loads, before the core was drawn.
Each corner ran the settle bench, the loop bench at both held levels, the
start-up bench with both ramps, the supply bench and one trim run on the
nominal devices (no mismatch). Every row held at every crossing, so no block
needed mending. The table gives the worst figure of each row and where it
fell.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the crossings
   * - Closed-loop gain
     - 9.95 to 10.05
     - 9.9992
     - ff_hot_low
     - 9.9992 to 9.9997
   * - Settling to 0.1 % (ns)
     - at most 1000
     - 491.6
     - ff_hot_rchigh
     - 212.2 to 491.6
   * - Phase margin (deg)
     - at least 50
     - 82.5
     - ff_cold_low, out at 1.3 V
     - 82.5 to 85.3
   * - Start-up after 1.62 V (us)
     - at most 50
     - 0.67
     - ss_cold_high, 10 us ramp
     - 0 to 0.67
   * - Supply current (mA)
     - at most 0.8 (typical only)
     - 0.630
     - ss_hot_rclow
     - 0.397 to 0.630
   * - Trimmed offset, nominal devices (mV)
     - at most 1.5
     - 0.304
     - ff_cold_rchigh and ff_hot_rchigh, 125 C
     - 0.005 to 0.304

The loop crossed over at 2.13 MHz (ff_hot_rchigh) to 4.78 MHz
(ss_cold_rclow), with at least 29.7 dB of gain margin and 80.1 dB of loop
gain at 1 Hz. The trim bench trims at 27 C and 1.8 V and sweeps supply and
temperature itself, so at the crossings only the process and the passives
change its result, and pairs of corners that differ only in supply and
temperature read the same. Settling is slowest with fast transistors and
high passives at 125 C, where the larger Miller capacitor and nulling
resistor meet the lower gm of the hot devices.
