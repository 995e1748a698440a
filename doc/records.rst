.. ===========================================================================
.. records.rst  Settling, start-up, strike and trim records outside CI
.. ===========================================================================

========================
navarch-buffer records
========================

1 Runs
======

The buffer drives a SAR ADC's sampling gate and 2 pF in a gain of 10. Sign-off
judges settling on the 0.5 V to 1.3 V step, start-up on ramps of 10 us and
1 ms, and strikes of 201.8 fC. The records below extend each of these over a
wider range, a fourth gives the trim transfer of the fitted model, and a
fifth the settling against the hold capacitance. They are run outside CI by
five make targets, each of which calls ``signoff sim`` on
records/navarch_records.toml, at the five locked corners (the strike record
at one, the transfer at three temperatures). Their rows are stretch rows,
so nothing here is judged or locked. The tables of every record are
generated into the datasheet from the run folders, so this document gives
the method and what the figures show.

The runs are listed in the table below. The strike record was made on
commit 3341e07, the settling and start-up records on 957713e, both with the
circuits and benches of commit f65efc1, and the transfer record on 4f284e8,
whose model bench reads the Miller capacitor at the corner. Each has the core
extracted (capacitance only) and ref, outstage and trimdac as
transistor-level schematics with their estimated wire loads. signoff's
tables label these figures "on the schematic" because three of the four
blocks are still schematics. Mismatch was not simulated.

Once all four blocks were drawn, the strike and transfer records were run
again on commit 402b9dc with every block extracted (runs s6-rec-strike and
s6-rec-transfer, the commands of their make targets with ``--out
build/records-s6/strike`` and ``build/records-s6/transfer``), and the
datasheet's tables come from those runs. The settling and start-up records
were not run again then.

All five records were run again on commit 365a5d0, the commit of run s8-ci,
with the four blocks extracted, the macro's route capacitances, and the
fold capacitors and ncas_gate bypass in the core (runs s8-rec-settling,
s8-rec-startup, s8-rec-strike, s8-rec-transfer and s8-rec-load, the five
make targets at once with ``make -j 4 ... RECORD_JOBS=2``, 8 min 4 s in
all). The datasheet's tables come from those runs, and the figures below
give the earlier runs beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Make target
     - Folders
   * - s4-rec-settling
     - ``make records-settling RECORD_JOBS=3``
     - build/records/settling/mid, small and full
   * - s4-rec-startup
     - ``make records-startup RECORD_JOBS=2``
     - build/records/startup
   * - s4-rec-strike
     - ``make records-strike RECORD_JOBS=2``
     - build/records/strike
   * - s4-rec-transfer
     - ``make records-transfer RECORD_JOBS=2``
     - build/records/transfer
   * - s6-rec-strike
     - ``make records-strike`` with ``-j 4``, all four blocks extracted
     - build/records-s6/strike
   * - s6-rec-transfer
     - ``make records-transfer`` with ``-j 3``, all four blocks extracted
     - build/records-s6/transfer
   * - s8-rec-settling, s8-rec-startup, s8-rec-strike, s8-rec-transfer,
       s8-rec-load
     - ``make -j 4 records-settling records-startup records-strike
       records-transfer records-load RECORD_JOBS=2``
     - build/records/settling, startup, strike, transfer and load

2 Settling across the output range
==================================

The settling bench of sign-off is repeated between other levels: from 0.5 V
and from 1.3 V to 0.9 V and back, a 10 mV step at mid-scale, and the full
step. The input is driven through 1 kOhm with 5 ns edges and the trim code
is 32. Each run holds vfrom, steps to vto at 0.5 us, holds it for 6 us and
steps back, so it times both edges between the two levels. The phases are
twice as long as in the settle bench so that the hold capacitor at ss_cold
has settled before its level is averaged. A settling time runs from the
start of the input edge to the last exit from a band of 0.1 % of the step
around the node's level averaged over the last 100 ns of the phase. The
band is 10 uV for the 10 mV step.

On out every edge settles within 389.4 ns at every corner, the slowest at
ss_hot (run s8-rec-settling; 381.5 ns in run s4-rec-settling). On the hold
capacitor the full step follows out within 1.4 ns. At ss_cold the edges
that end near 0.9 V settle on the capacitor only after 1767.1 ns to
2452.3 ns, against 1000 ns (1765.7 ns to 2450.3 ns in run
s4-rec-settling). The lag comes
from the sampling gate and not from the amplifier: at 0.9 V, 1.62 V and
-40 C both devices of the gate are close to cut-off, and the capacitor
follows out with the gate's own time constant. The settling row of the
specification judges the full step alone and is met, so the misses at
mid-scale are recorded here and in signoff/pending and gate nothing.

3 Start-up against supply ramp time
===================================

The start-up bench of sign-off is run unchanged at ramps of 1 us, 10 us,
100 us, 1 ms and 10 ms. The supply rises linearly from 0 V to the corner's
supply, and every node starts at 0 V. The run ends 100 us after the ramp,
and its time step is at most a 2000th of the run. t99 is the time from the
supply's crossing of 1.62 V to the last exit of each part of the reference
current, and of pbias and sink_gate, from 1 % of its value at the final
supply. The rows of sign-off allow 50 us.

With the capacitors on the reference's ncascode node the reference starts
in 12.52 us at worst and the core's bias in 12.90 us (ss_cold, 10 us ramp,
run s4-rec-startup). With the compacted reference the slowest ramp is now
the fastest one: the reference starts in 15.35 us at worst and the core's
bias in 15.75 us (ss_cold, 1 us ramp, run s8-rec-startup), and 12.34 us
and 12.73 us on the 10 us ramp. On ramps of 1 ms and 10 ms every part is
within 1 % when the supply crosses 1.62 V.

4 Strike charge
===============

Three drains of the strike row take 14.1, 50, 100, 201.8, 403.6 and
538.2 fC in turn at ss_hot: mir_p (the mirror's gate node, p+ drain of its
cascode), mirror_1 (pmir1, below the diode-side cascode) and o1_n (o1, n+
drain of its cascode). The pulses are those of the strike bench, with its
breakpoints and charge check, and the output is held at vhold. Recovery is
the time until out is back within 2 mV of its level over the 200 ns before
the strike.

Every charge up to 538.2 fC recovers within 259.8 ns (run s4-rec-strike).
Even 14.1 fC moves out by 3.6 mV to 11.1 mV, so no charge in the range
leaves out within 2 mV. The other four corners were not run. With all
four blocks extracted every charge recovers within 269.2 ns, and 14.1 fC
moves out by 3.5 mV to 10.7 mV (run s6-rec-strike). With the fold
capacitors every charge recovers within 261.2 ns, and 14.1 fC moves out by
3.5 mV to 11.0 mV (run s8-rec-strike).

5 Trim transfer
===============

The model is fitted at tt and 1.8 V at -40 C, 27 C and 125 C (corners
tt_cold, tt and tt_hot of records/navarch_records.toml) by the model bench,
which then reads the fitted model's offset at all 64 codes with en high, and
the transistors' offset at codes 11, 42 and 53, which the fit never used.
The devices are nominal.

The least significant bit weighs 0.183 mV at -40 C, 0.222 mV at 27 C and
0.270 mV at 125 C, and the model meets the transistors within 8.1 uV at the
spot codes (run s4-rec-transfer). At 27 C the step was 0.187 mV before every
copy of pbias became the same 10/1 finger (run s3-rec-transfer). With all four blocks extracted the three weights are unchanged and the
model meets the transistors within 10.5 uV (run s6-rec-transfer). With the
fold capacitors the weights read 0.183 mV, 0.222 mV and 0.270 mV, and the
model meets the transistors within 12.7 uV (run s8-rec-transfer).

6 Settling against load
=======================

The settling bench of sign-off is run with the hold capacitor behind the
sampling gate at 1 pF, 2 pF, 3 pF and 4 pF, on the full step of 0.5 V to
1.3 V and back. The hold capacitance that the record prints is read from
the charge that the capacitor takes on the rising edge, so it includes the
corner's spread of the kit's MIM.

Every load settles within 394.9 ns on out and on the capacitor, the slowest
at ss_hot with 1 pF, and the fastest at ff_cold with 4 pF (174.5 ns, run
s8-rec-load; 181.1 ns to 407.9 ns in run s7-rec-load, before the fold
capacitors). Settling shortens by 3.7 % to 6.0 % from 1 pF to 4 pF at every
corner. The cause was not looked into; the waveforms of the record were not
read beyond their settling times.
