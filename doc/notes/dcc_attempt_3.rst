.. ===========================================================================
.. dcc_attempt_3.rst  Split strike, attempt 3: mirror of ten 5/2 fingers
.. ===========================================================================

DCC split strike, attempt 3
===========================

1 Change
--------

At L = 2 um the mirror's input-referred offset hardly depends on its width
(0.489 mV sigma for 5/2 fingers, 0.514 mV for 10/2, note DCC split strike,
attempt 2, section 1), while its time constant falls with the gate area.
Attempt 3 halves the width to ten 5/2 um fingers a side (W/L 25 a side,
100 um^2 of gate a side), with the cascodes unchanged (commit 0313683). The
time constant of mir falls from 3.3 ns to 2.6 ns at tt, and the mirror's
V_SG grows.

2 Runs
------

The runs below are on the schematics of all four blocks, commit 0313683.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - d3-dcc
     - ``signoff sim signoff/navarch_buffer.toml dcc --schematic -j 2``
   * - d3-nodes, d3-fine
     - the dcc node deck (note Inner nodes under the DCC strikes, section 5)
   * - d3-benches
     - settle, loop and supply at the five corners, strike at ss_hot, headroom at the five corners with vhold 0.5 V and 1.3 V, each ``signoff sim ... --schematic -j 2``
   * - d3-mirror
     - ``signoff sim records/navarch_records.toml mirmatch --corner tt,ss_cold,ff_hot --samples 100 -j 1``, through a copy of the deck of this commit

3 Results
---------

The figures of attempt 3 are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Attempt 3
     - Run
   * - dcc_split, 200 ps fall, worst (ss_hot)
     - at most 35 % (stretch)
     - 53.5 %
     - d3-dcc
   * - dcc_split, 200 ps fall, tt / ss_cold / ff_cold / ff_hot
     -
     - 49.6 / 48.9 / 43.2 / 42.2 %
     - d3-dcc
   * - dcc_split, 200 ps fall, ss_hot, 50 ps step
     -
     - 52.5 % (fold_p side), 41.3 % (fold_m side)
     - d3-fine
   * - dcc_split, 9 ns fall, worst (ss_cold)
     - at most 35 % (stretch)
     - 27.2 %
     - d3-dcc
   * - Closed-loop gain
     - 9.95 to 10.05
     - 9.9989 to 9.9999
     - d3-benches
   * - Settling, worst (ss_hot)
     - at most 1000 ns
     - 503.9 ns
     - d3-benches
   * - Phase margin, worst (ff_hot, 1.3 V)
     - at least 50 deg
     - 87.8 deg
     - d3-benches
   * - Supply current, tt
     - at most 0.8 mA
     - 0.494 mA
     - d3-benches
   * - Strike recovery, ss_hot, worst
     - at most 3000 ns
     - 389.6 ns
     - d3-benches
   * - mir at ss_cold, 0.5 V out (fold_m at 0.148 V)
     -
     - 0.254 V
     - d3-benches
   * - Loop gain, least (ss_hot, 1.3 V)
     -
     - 77.3 dB (80.3 dB in attempt 2)
     - d3-benches
   * - Mirror offset at the input, sigma of 100 samples, tt / ss_cold / ff_hot
     - at most 0.6 mV
     - 0.489 / 0.453 / 0.523 mV
     - d3-mirror

4 Nodes under the split strike
------------------------------

The peak excursion of each node and its time after the strike are given
below (run d3-nodes, 2 ns maximum step, and d3-fine at ss_hot, 50 ps).

.. list-table::
   :header-rows: 1

   * - Corner, run
     - out
     - tail
     - fold_p
     - fold_m
     - mir
     - o1
     - fb
   * - ss_hot, split_p
     - -78 mV, 1.5 ns
     - -1248 mV, 1.5 ns
     - +187 mV, 0.1 ns
     - +153 mV, 0.1 ns
     - +86 mV, 2.6 ns
     - +44 mV, 1.5 ns
     - -393 mV, 0.1 ns
   * - ss_hot, split_m
     - -64 mV, 1.5 ns
     - -1248 mV, 1.5 ns
     - +156 mV, 0.1 ns
     - +182 mV, 0.1 ns
     - +94 mV, 2.6 ns
     - -39 mV, 5.0 ns
     - -381 mV, 0.1 ns
   * - tt, split_p
     - -82 mV, 1.5 ns
     - -1575 mV, 1.5 ns
     - +251 mV, 0.1 ns
     - +215 mV, 0.1 ns
     - +113 mV, 2.5 ns
     - +46 mV, 1.5 ns
     - -469 mV, 0.1 ns
   * - tt, split_m
     - -78 mV, 1.5 ns
     - -1576 mV, 1.5 ns
     - +223 mV, 0.1 ns
     - +244 mV, 0.1 ns
     - +114 mV, 2.5 ns
     - +44 mV, 1.5 ns
     - -456 mV, 0.1 ns
   * - ss_hot, split_p, 50 ps step
     - -88 mV, 1.9 ns
     - -862 mV, 0.6 ns
     - +203 mV, 0.5 ns
     - +101 mV, 0.4 ns
     - -50 mV, 8.5 ns
     - +53 mV, 1.2 ns
     - -476 mV, 0.3 ns
   * - ss_hot, split_m, 50 ps step
     - +45 mV, 5.5 ns
     - -855 mV, 0.6 ns
     - +116 mV, 0.4 ns
     - +174 mV, 0.5 ns
     - +71 mV, 2.5 ns
     - -38 mV, 4.6 ns
     - -450 mV, 0.2 ns

5 Verdict
---------

Not kept. The dcc bench reads 53.5 % at the worst corner against 63.6 % for
attempt 2, but with the 50 ps step both mirrors read 52.5 % at ss_hot, so
the bench's gain is one of its 2 ns time step (note Inner nodes under the
DCC strikes, section 3). The narrower mirror costs 64 mV of mir at ss_cold.
mir sits only 106 mV above fold_m there, which leaves the NMOS cascode
little more than its saturation voltage against the 0.1 V margin that the
headroom budget asks for (Architecture, section 3.3), and the least loop
gain falls by 3 dB. Every binding row that was run is met, and the 30-sample
trim was not run because the attempt is not kept. The core returns to the
mirror of attempt 2 (commit c0a3f7b).

6 Rerun with the corrected pulse
--------------------------------

The 200 ps figures above were read with a pulse that the solver integrated
as several times its charge. ngspice places no breakpoint inside an exp
source, so with a 2 ns maximum step the first step after the strike took
about 1.4 ns, and a copy of the pulse into 1 pF read 1.41 pC to 1.45 pC for
201.8 fC (run s4-pulse-check). Every strike deck now places breakpoints
through the pulse and fails a run whose delivered charge is more than 2 %
off (benches/lib/pulse.spice). The 9 ns pulse was integrated correctly
before and after.

The dcc bench was run again with the corrected pulse at the five corners on
the schematic of commit 5c55193, which also holds the 2.6 pF Miller
capacitor and the capacitors on the reference's ncascode node, with this
attempt's mirror put in a copy of it (run s4-dcc-rerun). The ratios are
given below.

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 200 ps fall
     - 38.5 to 45.6 %
     - 49.4 to 67.9 %
     - 35.1 to 50.6 %
     - 33.6 to 49.4 %
     - 29.8 to 45.9 %
   * - 9 ns fall
     - 20.2 to 21.6 %
     - 20.3 to 23.9 %
     - 20.4 to 21.7 %
     - 20.2 to 21.7 %
     - 20.2 to 21.0 %

With the corrected pulse this mirror reads 67.9 % at worst (ss_cold), no
better than attempt 2, and stays not kept.
