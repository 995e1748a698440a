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

Run s4-crossings is the command of ``make crossings`` with ``-j 4``, on
commit 957713e (circuits and benches of commit f65efc1), with the core
extracted from its layout (capacitance only) and ref, outstage and trimdac
as transistor-level schematics with estimated wire loads. It took 4 min
38 s. Each corner ran the settle bench, the loop bench at both held levels,
the start-up bench with both ramps, the supply bench and one trim run on
the nominal devices (no mismatch). Every row held at every crossing, so no
block needed mending. The table gives the worst figure of each row and
where it fell.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the crossings
   * - Closed-loop gain
     - 9.95 to 10.05
     - 9.9990
     - ff_hot_low
     - 9.9990 to 9.9998
   * - Settling to 0.1 % (ns)
     - at most 1000
     - 389.1
     - ff_hot_rchigh
     - 165.4 to 389.1
   * - Phase margin (deg)
     - at least 50
     - 84.0
     - ff_cold_low, out at 1.3 V
     - 84.0 to 86.4
   * - Start-up after 1.62 V (us)
     - at most 50
     - 11.59
     - ss_cold_rclow, 10 us ramp
     - 0 to 11.59
   * - Core bias start-up after 1.62 V (us)
     - at most 50
     - 11.89
     - ss_cold_rclow, 10 us ramp
     - 0 to 11.89
   * - Supply current (mA)
     - at most 0.8 (typical only)
     - 0.630
     - ss_hot_rclow
     - 0.398 to 0.630
   * - Trimmed offset, nominal devices (mV)
     - at most 1.5
     - 0.278
     - ff_cold_rchigh and ff_hot_rchigh
     - 0.004 to 0.278

The loop crossed over at 2.71 MHz (ff_hot_rchigh) to 6.08 MHz
(ss_cold_rclow), with at least 22.5 dB of gain margin and 79.2 dB of loop
gain at 1 Hz. The trim bench trims at 27 C and 1.8 V and sweeps supply and
temperature itself, so at the crossings only the process and the passives
change its result, and pairs of corners that differ only in supply and
temperature read the same. Settling is slowest with fast transistors and
high passives at 125 C, where the larger Miller capacitor and nulling
resistor meet the lower gm of the hot devices.

An earlier run of the same benches on the schematics of all four blocks,
before the core was drawn, was made on a commit that had no crossings
target, and its figures are no longer given.
