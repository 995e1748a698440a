.. ===========================================================================
.. bias_strike.rst  Strikes on the reference and the core's bias
.. ===========================================================================

===========================
Strikes on the bias network
===========================

1 Bench
=======

The bias strike bench (benches/biasstrike.sp) puts 201.8 fC on one junction
of the reference or of the bias lines into the core at a time, with the
output held at 0.9 V, and the strike bench's script reads the recovery of
out to 2 mV. Every net that carries a drain or a source is struck once for
each type of diffusion on it, which gives 34 runs. A p+ diffusion collects
from vdd into the net and an n+ diffusion from the net into vss. Nets that
only res_high_po touches have no junction and are not struck. The row
bias_strike_recovery holds every run to 3000 ns at each corner with the
200 ps and the 9 ns pulse.

The inner nets of the core (sink_gate, ncas_gate, ncas_foot, pcas_gate,
pcas_head) are reached by their flat names on the extraction, where the
layout labels them. A name that the netlist lacks becomes a new floating
node in ngspice, so the bench stops unless each of these nets sits above
50 mV at the operating point.

2 Delivered charge
==================

ngspice sets no breakpoint on an exp source, so the time steps decide how
much of a short pulse is integrated. A copy of the deck with the strike
bench's settings then (2 ns maximum step) delivered 1.42 pC in place of
0.2018 pC with the 200 ps pulse on ncascode at tt, and read a recovery of
2475 ns in place of 1494 ns. Without breakpoints and with a 10 ns step, the
first run delivered no charge at all. The pulse include of the benches
(benches/lib/pulse.spice) therefore places breakpoints through the pulse
with a PWL source and charges 1 pF beside the amplifier with a copy of the
pulse on the same time steps, and each deck stops when a run delivers more
than 2 % away from its charge. With the breakpoints, the 10 ns maximum step
of this bench reads 1498.7 ns against 1493.7 ns with a 2 ns step on the
same junction, in half the time. These figures are from run s4-pulse.

The strike, dcc, strike-sweep and bit-strike decks had the same fault. A
copy of the strike bench with the 1 pF charge copy added delivered 1.42 pC
to 1.55 pC in each of its runs with the 200 ps pulse at tt, about seven
times 201.8 fC, while the 9 ns pulse delivered 0.199 pC (run
s4-strike-charge). Every strike deck now takes the same include.

3 Results before hardening
==========================

No junction missed the row on the reference as first designed. The table
below gives the slowest junctions of the reference and of the core's bias
over the five corners and both pulses, each with the peak output error of
the same run (run s4-biasstrike).

.. list-table::
   :header-rows: 1

   * - Junction
     - Recovery (ns)
     - Peak at out (mV)
     - Where
   * - ncascode, n+ (reference cascode bias)
     - 2361.9
     - 278.9
     - ss_cold, 9 ns
   * - ngate, n+ (reference)
     - 1352.5
     - 29.6
     - ss_cold, 200 ps
   * - pgate, p+ (reference)
     - 1248.0
     - 78.5
     - ss_hot, 9 ns
   * - sense, p+ (start-up)
     - 1195.2
     - 349.5
     - ss_hot, 9 ns
   * - sink_gate, n+ (core)
     - 518.3
     - 33.1
     - ss_hot, 9 ns
   * - ibias_p, n+ (line into the core)
     - 484.6
     - 62.0
     - ss_hot, 9 ns
   * - ibias_n, n+ (line into the core)
     - 298.5
     - 79.4
     - ss_hot, 9 ns
   * - pbias, n+ (core)
     - 276.0
     - 23.5
     - ss_hot, 9 ns
   * - ncas_gate, n+ (core)
     - 266.5
     - 204.5
     - tt, 200 ps

The reference's nodes are the slow ones, because only about 1 uA flows in
its core. The bias nets of the core and the lines into it recover within
520 ns, since a diode of the core carries about 10 uA on each.

4 Hardening of ncascode
=======================

The ncascode strike was run again at ss_cold with the inner nodes saved
(run s4-mech). The 201.8 fC pulls ncascode from 0.865 V to 0.249 V, which
cuts off every cascode of the reference. The voltage across the reference
resistor falls from 62.3 mV to zero 0.47 us after the strike, so the
reference is off and comes back only through its start-up, which is why
out took 2.36 us to recover.

Four nfet_01v8 gates of 10/10 um were therefore added on ncascode
(xncascode_cap1 to xncascode_cap4, drain, source and body on vss), about
3.3 pF in inversion. The strike then moves ncascode to 0.804 V, the
resistor's voltage dips to 60.9 mV, and out recovers in 106 ns with a peak
of 8.9 mV. Two gates were also tried (run s5-two-gates). They held ncascode at
0.752 V with a dip to 58.6 mV, a recovery of 624 ns and a start-up of 5.9 us
at ss_cold, so four were kept for margin on larger charges. The capacitors touch ncascode only by their gates, so the
node gains no junction, and nothing changed in the core.

The table below gives the bias strike row after the change (run
s5-biasstrike).

.. list-table::
   :header-rows: 1

   * - Junction
     - Recovery (ns)
     - Peak at out (mV)
     - Where
   * - ngate, n+ (reference)
     - 1325.9
     - 25.4
     - ss_cold, 200 ps
   * - pgate, p+ (reference)
     - 1260.8
     - 75.9
     - ss_hot, 9 ns
   * - sense, p+ (start-up)
     - 1158.9
     - 266.9
     - ss_hot, 9 ns
   * - ncascode, n+ (reference cascode bias)
     - 106.1
     - 8.9
     - ss_cold, 9 ns

5 Start-up
==========

The same I/2 that charges ncascode after a strike charges its new
capacitance at power-up, so the reference now starts in about 10 us in
place of 0.2 us. The start-up bench also prints bias_t99_us for pbias (read
below vdd, since it follows the supply up the 1 ms ramp) and sink_gate, each
against its value at the target operating point with a 1 % band, because a
slow bias of the core would not show on the reference's own resistor. The
row core_bias_startup holds it to 50 us. No low-pass was placed between the
reference and the core. The start-up rows read as given in the table below
(run s5-startup).

.. list-table::
   :header-rows: 1

   * - Row
     - Before (run s4-startup)
     - After (run s5-startup)
     - Where, after
   * - startup
     - 0.194 us
     - 10.49 us
     - ss_cold, 10 us ramp
   * - startup_mismatch
     - 0.226 us
     - 12.95 us
     - ss_cold, 10 us ramp, sample 2
   * - core_bias_startup
     - 0.135 us
     - 10.90 us
     - ss_cold, 10 us ramp

At the crossing corners of the records the slowest start-up is 11.57 us for
the reference and 11.88 us for the core's bias (ss_cold_rclow, 10 us ramp,
run s5-startup-crossings).
