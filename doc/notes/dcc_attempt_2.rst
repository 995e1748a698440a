.. ===========================================================================
.. dcc_attempt_2.rst  Split strike, attempt 2: mirror of ten 10/2 fingers
.. ===========================================================================

DCC split strike, attempt 2
===========================

1 Change
--------

Attempt 1 showed that the mirror's input-referred offset follows its length
and hardly its width. The mirror deck read the sigma of 100 samples at tt
for a few fingers, each ten a side, as given below (the deck's mirror
replaced in a copy of it).

.. list-table::
   :header-rows: 1

   * - Finger (um)
     - Offset sigma at tt
     - Time constant of mir at tt
   * - 10/1
     - 0.944 mV
     - 1.2 ns
   * - 6/1.5
     - 0.685 mV
     - 1.7 ns
   * - 7/1.75
     - 0.590 mV
     - 2.3 ns
   * - 5/2
     - 0.489 mV
     - 2.6 ns
   * - 6/2
     - 0.506 mV
     - 2.7 ns
   * - 10/2
     - 0.514 mV
     - 3.3 ns
   * - thirty 10/3, the present mirror
     - 0.307 mV
     - 10.6 ns

Attempt 2 draws the mirror as ten 10/2 um fingers a side (W/L 50 a side,
200 um^2 of gate a side against 900 um^2 before), with the cascodes
unchanged (commit 4d927e0). L = 2 um keeps the offset under 0.6 mV with
room for the estimate's spread. The finger width of 10 um is that of the
pbias family and of the mirror that the layout draws by default, so only
the length changes there.

2 Runs
------

The runs below are on the schematics of all four blocks, commit 4d927e0
(the trim at c0a3f7b, whose core is the same).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - d2-dcc
     - ``signoff sim signoff/navarch_buffer.toml dcc --schematic -j 2``
   * - d2-nodes, d2-fine, d2-fine-tt
     - the dcc node deck (note Inner nodes under the DCC strikes, section 5)
   * - d2-benches
     - settle, loop and supply at the five corners, strike at ss_hot, headroom at the five corners with vhold 0.5 V and 1.3 V, each ``signoff sim ... --schematic -j 2``
   * - d2-mirror
     - ``signoff sim records/navarch_records.toml mirmatch --corner tt,ss_cold,ff_hot --samples 100 -j 1``, through a copy of the deck of this commit
   * - t2-trim
     - ``signoff sim signoff/navarch_buffer.toml trim --schematic -j 3`` (tt, ss_cold, ff_hot, 30 samples)
   * - t0-trim
     - the same, at commit 0b9930e with the core of commit 352bfd9 (mirror of thirty 10/3 fingers)

3 Results
---------

The figures of attempt 2 are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Attempt 2
     - Run
   * - dcc_split, 200 ps fall, worst (ss_hot)
     - at most 35 % (stretch)
     - 63.6 %
     - d2-dcc
   * - dcc_split, 200 ps fall, tt / ss_cold / ff_cold / ff_hot
     -
     - 58.1 / 58.4 / 50.1 / 45.2 %
     - d2-dcc
   * - dcc_split, 200 ps fall, ss_hot, 50 ps step
     -
     - 52.5 % (fold_p side), 41.9 % (fold_m side)
     - d2-fine
   * - dcc_split, 200 ps fall, tt, 50 ps step
     -
     - 47.1 % (fold_p side), 44.7 % (fold_m side)
     - d2-fine-tt
   * - dcc_split, 9 ns fall, worst (ss_cold)
     - at most 35 % (stretch)
     - 26.4 %
     - d2-dcc
   * - Closed-loop gain
     - 9.95 to 10.05
     - 9.9992 to 9.9997
     - d2-benches
   * - Settling, worst (ss_hot)
     - at most 1000 ns
     - 502.2 ns
     - d2-benches
   * - Phase margin, worst (ff_hot, 1.3 V)
     - at least 50 deg
     - 87.4 deg
     - d2-benches
   * - Supply current, tt
     - at most 0.8 mA
     - 0.494 mA
     - d2-benches
   * - Strike recovery, ss_hot, worst
     - at most 3000 ns
     - 391.5 ns
     - d2-benches
   * - mir at ss_cold, 0.5 V out (fold_m at 0.150 V)
     -
     - 0.318 V
     - d2-benches
   * - Mirror offset at the input, sigma of 100 samples, tt / ss_cold / ff_hot
     - at most 0.6 mV
     - 0.514 / 0.489 / 0.535 mV
     - d2-mirror
   * - Trimmed offset, worst of 30 samples (ss_cold sample 3)
     - at most 1.5 mV
     - 1.091 mV
     - t2-trim
   * - Untrimmed offset, 30 samples (printed)
     -
     - -1.89 to 3.18 mV, sigma 1.30 to 1.32 mV
     - t2-trim
   * - Correction ratio r(T)
     -
     - 0.80 to 1.24
     - t2-trim

The gain margin reads 24.9 dB to 28.0 dB and the loop gain 80.3 dB to
86.6 dB.

The trim figures of the same schematic with the present mirror (run
t0-trim, same seeds) are given below. The new mirror adds 0.25 mV to the
worst residual and widens the untrimmed spread by about 0.5 mV sigma in
quadrature, close to the mirror deck's 0.51 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Thirty 10/3 fingers, t0-trim
     - Ten 10/2 fingers, t2-trim
   * - Trimmed offset, worst (ss_cold sample 3 in both)
     - 0.846 mV
     - 1.091 mV
   * - Untrimmed offset
     - -2.10 to 2.42 mV, sigma 1.20 to 1.21 mV
     - -1.89 to 3.18 mV, sigma 1.30 to 1.32 mV
   * - Correction ratio r(T)
     - 0.77 to 1.28
     - 0.80 to 1.24

The extracted core read 1.153 mV with the present mirror (run s3-ci). If
the new mirror adds the same 0.25 mV there, the extraction would read about
1.40 mV, inside 1.5 mV but with a tenth of the limit to spare. That figure
is an estimate, and the trim must be run on the redrawn core.

4 Nodes under the split strike
------------------------------

The peak excursion of each node and its time after the strike are given
below (run d2-nodes, 2 ns maximum step, and d2-fine at ss_hot, 50 ps).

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
     - -85 mV, 1.5 ns
     - -1247 mV, 1.5 ns
     - +189 mV, 0.1 ns
     - +153 mV, 0.1 ns
     - +54 mV, 2.6 ns
     - +47 mV, 1.5 ns
     - -392 mV, 0.1 ns
   * - ss_hot, split_m
     - -71 mV, 1.5 ns
     - -1247 mV, 1.5 ns
     - +158 mV, 0.1 ns
     - +182 mV, 0.1 ns
     - +59 mV, 2.6 ns
     - +41 mV, 1.5 ns
     - -380 mV, 0.1 ns
   * - tt, split_p
     - -89 mV, 1.5 ns
     - -1575 mV, 1.5 ns
     - +251 mV, 0.1 ns
     - +215 mV, 0.1 ns
     - +70 mV, 2.5 ns
     - -51 mV, 6.0 ns
     - -469 mV, 0.1 ns
   * - tt, split_m
     - -86 mV, 1.5 ns
     - -1575 mV, 1.5 ns
     - +223 mV, 0.1 ns
     - +244 mV, 0.1 ns
     - +71 mV, 2.5 ns
     - +48 mV, 1.5 ns
     - -455 mV, 0.1 ns
   * - ss_hot, split_p, 50 ps step
     - -90 mV, 1.9 ns
     - -861 mV, 0.6 ns
     - +204 mV, 0.5 ns
     - +102 mV, 0.5 ns
     - -32 mV, 8.7 ns
     - +54 mV, 1.2 ns
     - -475 mV, 0.3 ns
   * - ss_hot, split_m, 50 ps step
     - +42 mV, 5.7 ns
     - -855 mV, 0.6 ns
     - +117 mV, 0.4 ns
     - +176 mV, 0.5 ns
     - +44 mV, 2.7 ns
     - -36 mV, 4.8 ns
     - -448 mV, 0.2 ns

mir now rises by 54 mV to 71 mV within 2.6 ns, against 17 mV to 24 mV
with the present mirror, so the mirror follows the common mode that the
cascodes' cut-off puts on o1. What is left at out no longer follows the
mirror: attempt 3, whose mirror is about 20 % faster, reads the same ratio
with the 50 ps step. The inputs show the likely path. fb, behind the divider's 9 kohm, is pulled down by 380 mV to
475 mV, while inp, behind 1 kohm, falls by 100 mV to 290 mV, and the pair
amplifies that difference when it turns on again.

5 Verdict
---------

Kept. Every binding row that was run is met on the schematic: gain,
settling, phase margin and supply current at the five corners, strike
recovery at ss_hot, and the trimmed offset at its three corners with
0.41 mV to spare (section 3 gives the estimate for the extraction). The
start-up and model rows were not run, and the strike row only at ss_hot.
The mirror's input-referred offset stays at 0.49 mV to 0.54 mV sigma. The
stretch row improves from 90.3 % to 63.6 % at the worst corner on the dcc
bench (74.3 % to 52.5 % at ss_hot with the 50 ps step) and stays missed.
The split strike's error no longer follows the mirror, so a faster mirror
will not bring it to 35 %. The mirror to be drawn is ten 10/2 um fingers a
side (pmir1 and pmir2), with nothing else in the core changed.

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
attempt's mirror, which is the one kept (run s4-dcc-rerun). The ratios are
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
     - 35.8 to 46.0 %
     - 46.3 to 64.8 %
     - 35.9 to 51.2 %
     - 35.4 to 49.1 %
     - 31.2 to 45.4 %
   * - 9 ns fall
     - 20.2 to 21.4 %
     - 20.4 to 23.9 %
     - 20.5 to 21.5 %
     - 20.2 to 21.5 %
     - 20.2 to 21.0 %

With the corrected pulse this mirror reads 64.8 % at worst (ss_cold),
against 88.3 % for the mirror of thirty 10/3 fingers on the same
schematic. The row stays missed.
