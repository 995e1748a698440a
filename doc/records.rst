.. ===========================================================================
.. records.rst  Settling, start-up and strike records outside CI
.. ===========================================================================

========================
navarch-buffer records
========================

1 Runs
======

The buffer drives a SAR ADC's sampling gate and 2 pF in a gain of 10. Sign-off
judges settling on the 0.5 V to 1.3 V step, start-up on ramps of 10 us and 1
ms, and strikes of 201.8 fC. The records below extend each of these over a
wider range, and a fourth gives the trim transfer of the fitted model. They
are run outside CI by four make targets, each of which calls ``signoff sim``
on records/navarch_records.toml, at the five locked corners (the strike record
at one, the transfer at three temperatures). Their rows are stretch rows, so
nothing here is judged or locked.

The runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Make target
     - Folders
   * - s3-rec-settling
     - ``make records-settling``
     - build/records/settling/mid, small and full
   * - s3-rec-startup
     - ``make records-startup``
     - build/records/startup
   * - s3-rec-strike
     - ``make records-strike``
     - build/records/strike
   * - s3-rec-transfer
     - ``make records-transfer``
     - build/records/transfer

Run s3-rec-settling is ``make records-settling`` on commit 539edb2 plus the
uncommitted record files, on 2026-12-24. Runs s3-rec-startup and
s3-rec-strike are ``make records-startup`` and ``make records-strike`` on
the same commit and files, on the same day. Every figure comes from the
extracted core (capacitance only) inside the whole amplifier, with ref,
outstage and trimdac as transistor-level schematics with their estimated
wire loads. The netlists folder of each run holds core.spice, the
extraction, beside the schematic netlists of the other three blocks.
signoff's tables label these figures "on the schematic" because three of
the four blocks are still schematics. Mismatch was not simulated.

2 Settling across the output range
==================================

The settling bench of sign-off is repeated between other levels. The input
is driven through 1 kOhm with 5 ns edges and the trim code is 32. Each run
holds vfrom, steps to vto at 0.5 us, holds it for 6 us and steps back, so it
times both edges between the two levels. The phases are twice as long as in
the settle bench so that the hold capacitor at ss_cold has settled before
its level is averaged. A settling time runs from the start of the input edge
to the last exit from a band of 0.1 % of the step around the node's level
averaged over the last 100 ns of the phase. The band is 10 uV for the 10 mV
step.

Settling times on out, in ns, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Edge (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 to 0.9
     - 316.6
     - 343.5
     - 467.4
     - 211.8
     - 287.5
   * - 1.3 to 0.9
     - 313.9
     - 339.2
     - 464.8
     - 210.1
     - 285.6
   * - 0.9 to 0.5
     - 314.5
     - 340.0
     - 465.4
     - 210.1
     - 285.8
   * - 0.9 to 1.3
     - 317.0
     - 343.1
     - 470.2
     - 211.8
     - 288.1
   * - 0.895 to 0.905
     - 314.7
     - 336.4
     - 465.4
     - 210.6
     - 286.2
   * - 0.905 to 0.895
     - 314.7
     - 336.6
     - 465.3
     - 210.6
     - 286.1
   * - 0.5 to 1.3
     - 319.8
     - 346.1
     - 472.9
     - 214.1
     - 289.9
   * - 1.3 to 0.5
     - 314.8
     - 340.6
     - 465.4
     - 210.6
     - 285.7

Settling times on the hold capacitor, in ns, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Edge (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 to 0.9
     - 319.4
     - 2021.7
     - 471.6
     - 212.4
     - 288.1
   * - 1.3 to 0.9
     - 316.8
     - 1799.8
     - 469.0
     - 210.8
     - 286.3
   * - 0.9 to 0.5
     - 315.0
     - 340.9
     - 466.5
     - 210.4
     - 286.4
   * - 0.9 to 1.3
     - 317.9
     - 344.5
     - 471.2
     - 212.6
     - 288.7
   * - 0.895 to 0.905
     - 317.7
     - 2248.6
     - 469.4
     - 211.3
     - 286.9
   * - 0.905 to 0.895
     - 317.4
     - 2477.8
     - 469.6
     - 211.2
     - 286.8
   * - 0.5 to 1.3
     - 320.8
     - 347.5
     - 473.8
     - 214.9
     - 290.5
   * - 1.3 to 0.5
     - 315.3
     - 341.5
     - 466.6
     - 210.9
     - 286.2

The lag of the hold capacitor behind out (hold less out), in ns, is given in
the table below.

.. list-table::
   :header-rows: 1

   * - Edge (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 to 0.9
     - 2.9
     - 1678.2
     - 4.2
     - 0.6
     - 0.7
   * - 1.3 to 0.9
     - 2.9
     - 1460.6
     - 4.2
     - 0.6
     - 0.7
   * - 0.9 to 0.5
     - 0.5
     - 0.9
     - 1.1
     - 0.3
     - 0.5
   * - 0.9 to 1.3
     - 0.9
     - 1.4
     - 1.0
     - 0.8
     - 0.6
   * - 0.895 to 0.905
     - 3.0
     - 1912.2
     - 4.1
     - 0.6
     - 0.7
   * - 0.905 to 0.895
     - 2.8
     - 2141.2
     - 4.3
     - 0.6
     - 0.7
   * - 0.5 to 1.3
     - 0.9
     - 1.4
     - 1.0
     - 0.8
     - 0.6
   * - 1.3 to 0.5
     - 0.5
     - 0.9
     - 1.1
     - 0.2
     - 0.5

The amplifier settles within 473 ns on out for every edge at every corner.
At ss_cold the hold capacitor misses 1 us on every edge that ends at mid-
scale. It takes 2022 ns from 0.5 V and 1800 ns from 1.3 V, against 343 ns
and 339 ns on out, and 2249 ns and 2478 ns for the 10 mV step, against 336
ns on out. This lag comes from the sampling gate and not from the amplifier.
At 0.9 V, 1.62 V and -40 C both devices of the gate are close to cut-off
(nfet V_GS of 0.72 V, pfet V_SG of 0.9 V), and the capacitor follows out
with a time constant of about 0.3 us. Edges that leave mid-scale for 0.5 V
or 1.3 V, where one device of the gate is fully on, settle on the capacitor
within 1.4 ns of out. At the other four corners every edge settles on the
capacitor within 4.3 ns of out. The full step settles on the capacitor in
474 ns or less, as in sign-off. The settling row of the specification judges
that step alone and is met, so the misses at mid-scale are recorded here and
gate nothing.

3 Start-up against supply ramp time
===================================

The start-up bench of sign-off is run unchanged at five ramp times. The
supply rises linearly from 0 V to the corner's supply in tramp, and every
node starts at 0 V. The run ends 100 us after the ramp, so at least 100 us
follow the supply's crossing of 1.62 V even on the 10 ms ramp, and its time
step is at most a 2000th of the run. t99 is the time from that crossing to
the last exit of each part of the reference current from 1 % of its value
at the final supply. The row of sign-off allows 50 us.

t99, in us, the larger of the reference's two parts, is given in the table
below.

.. list-table::
   :header-rows: 1

   * - Ramp (s)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1e-06
     - 1.45
     - 1.81
     - 1.96
     - 1.20
     - 1.24
   * - 1e-05
     - 0.00
     - 0.19
     - 0.00
     - 0.17
     - 0.00
   * - 0.0001
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 0.001
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

The reference is settled within 1.96 us of the supply reaching 1.62 V on
every ramp at every corner. Only the 1 us ramp gives more than 0.2 us,
because the supply reaches 1.62 V within 1 us and the reference follows 1.0
to 2.0 us later. A t99 of 0 means that the current was already within 1 %
when the supply crossed 1.62 V and stayed there.

4 Strike charge
===============

The three drains with the longest recovery after 201.8 fC in run s2-ci were
all struck at ss_hot, which was also the corner with the longest recovery
for every junction. They are listed in the table below, with their worst
recovery in that run.

.. list-table::
   :header-rows: 1

   * - Junction
     - Node
     - Recovery in s2-ci (ns)
   * - mir_p
     - mir, the mirror's gate node (p+ drain of its cascode, from vdd)
     - 387.6
   * - mirror_1
     - pmir1, below the mirror's diode-side cascode (p+ drain, from vdd)
     - 369.6
   * - o1_n
     - o1, the first stage's output (n+ drain of its cascode, to vss)
     - 367.8

Each of these drains takes 14.1, 50, 100, 201.8, 403.6 and 538.2 fC in turn,
as a double exponential at 1 us with a rise of 10 ps for the 200 ps fall and
1.9 ns for the 9 ns fall. The output is held at vhold, and the run lasts 6
us after the strike. Recovery is the time until out is back within 2 mV of
its level over the 200 ns before the strike, and the peak error is the
largest distance from that level. Both held levels and both pulses were run,
at ss_hot alone.

Recovery and peak error for the 200 ps fall are given in the table below.

.. list-table::
   :header-rows: 1

   * - Charge (fC)
     - Junction
     - Recovery, 0.5 V (ns)
     - Peak, 0.5 V (mV)
     - Recovery, 1.3 V (ns)
     - Peak, 1.3 V (mV)
   * - 14.1
     - mir_p
     - 194.8
     - 24.47
     - 194.6
     - 24.41
   * - 14.1
     - mirror_1
     - 194.7
     - 24.32
     - 194.7
     - 24.38
   * - 14.1
     - o1_n
     - 179.3
     - 55.31
     - 179.8
     - 47.14
   * - 50
     - mir_p
     - 278.7
     - 86.30
     - 279.5
     - 86.66
   * - 50
     - mirror_1
     - 268.4
     - 74.46
     - 269.1
     - 74.70
   * - 50
     - o1_n
     - 259.3
     - 99.13
     - 260.8
     - 98.13
   * - 100
     - mir_p
     - 326.9
     - 171.44
     - 329.5
     - 172.04
   * - 100
     - mirror_1
     - 313.4
     - 142.69
     - 315.1
     - 143.32
   * - 100
     - o1_n
     - 307.3
     - 181.57
     - 310.0
     - 177.46
   * - 201.8
     - mir_p
     - 372.7
     - 309.18
     - 387.6
     - 277.00
   * - 201.8
     - mirror_1
     - 360.4
     - 268.19
     - 369.6
     - 254.39
   * - 201.8
     - o1_n
     - 353.1
     - 328.02
     - 367.8
     - 280.08
   * - 403.6
     - mir_p
     - 435.8
     - 628.96
     - 501.9
     - 319.00
   * - 403.6
     - mirror_1
     - 416.0
     - 531.14
     - 464.6
     - 315.34
   * - 403.6
     - o1_n
     - 381.5
     - 505.73
     - 423.7
     - 314.01
   * - 538.2
     - mir_p
     - 462.6
     - 774.25
     - 549.5
     - 320.50
   * - 538.2
     - mirror_1
     - 442.7
     - 677.49
     - 516.9
     - 319.75
   * - 538.2
     - o1_n
     - 387.4
     - 562.32
     - 438.8
     - 316.91

Recovery and peak error for the 9 ns fall are given in the table below.

.. list-table::
   :header-rows: 1

   * - Charge (fC)
     - Junction
     - Recovery, 0.5 V (ns)
     - Peak, 0.5 V (mV)
     - Recovery, 1.3 V (ns)
     - Peak, 1.3 V (mV)
   * - 14.1
     - mir_p
     - 69.0
     - 2.71
     - 69.6
     - 2.71
   * - 14.1
     - mirror_1
     - 69.1
     - 2.69
     - 69.7
     - 2.70
   * - 14.1
     - o1_n
     - 54.7
     - 3.16
     - 55.3
     - 3.15
   * - 50
     - mir_p
     - 151.3
     - 9.59
     - 151.4
     - 9.61
   * - 50
     - mirror_1
     - 151.5
     - 9.54
     - 151.5
     - 9.57
   * - 50
     - o1_n
     - 135.6
     - 11.19
     - 135.7
     - 11.18
   * - 100
     - mir_p
     - 195.9
     - 19.18
     - 195.9
     - 19.23
   * - 100
     - mirror_1
     - 196.0
     - 19.08
     - 196.1
     - 19.14
   * - 100
     - o1_n
     - 180.2
     - 22.37
     - 180.2
     - 22.37
   * - 201.8
     - mir_p
     - 241.5
     - 38.69
     - 241.7
     - 38.87
   * - 201.8
     - mirror_1
     - 241.7
     - 38.53
     - 241.9
     - 38.66
   * - 201.8
     - o1_n
     - 225.8
     - 45.17
     - 226.0
     - 45.18
   * - 403.6
     - mir_p
     - 287.3
     - 77.51
     - 287.9
     - 77.82
   * - 403.6
     - mirror_1
     - 287.4
     - 77.07
     - 288.0
     - 77.33
   * - 403.6
     - o1_n
     - 271.3
     - 90.26
     - 272.1
     - 90.36
   * - 538.2
     - mir_p
     - 306.5
     - 103.38
     - 307.4
     - 103.78
   * - 538.2
     - mirror_1
     - 306.7
     - 102.91
     - 307.6
     - 103.38
   * - 538.2
     - o1_n
     - 290.4
     - 120.22
     - 291.7
     - 120.51

No charge fails the recovery limit of 3 us. The longest recovery is 549.5
ns, for 538.2 fC on mir_p with the 200 ps fall at 1.3 V. Every charge, down
to 14.1 fC, moves out by more than 2 mV (2.69 mV at the least, for 14.1 fC
with the 9 ns fall), so a sample taken within the recovery time can be wrong
by more than 2 mV at any charge of the sweep. With the 200 ps fall at 1.3 V
the output is driven to the 1.62 V supply from 403.6 fC on, so the peak
error stops near 320 mV and the recovery is 42 to 87 ns longer than for the
same charge at 0.5 V. The 9 ns fall gives peaks that grow in proportion to
the charge, to 120.5 mV at 538.2 fC, and recoveries of 307.6 ns or less. The
other four corners were not run.

5 Trim transfer
===============

The model is fitted at tt and 1.8 V at -40 C, 27 C and 125 C (corners
tt_cold, tt and tt_hot of records/navarch_records.toml) by the model bench,
which then reads the fitted model's offset at all 64 codes with en high, and
the transistors' offset at codes 11, 42 and 53, which the fit never used.
Run s3-rec-transfer is the ``signoff sim`` command of ``make
records-transfer``, run without its ``-j`` option, on commit 539edb2 plus
the uncommitted model files, on 2026-12-24, in build/records/transfer. The
devices are nominal (no mismatch), and the core is extracted.

The offset v(fb) - v(inp) at the ends and the middle of the code range, the
mean step and the largest difference between the model and the transistors
at the three spot codes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - en low (mV)
     - Code 0 (mV)
     - Code 32 (mV)
     - Code 63 (mV)
     - Step (uV)
     - Spot check, largest error (mV)
   * - -40
     - 0.073
     - 4.785
     - -0.007
     - -4.651
     - 149.8
     - 0.0046
   * - 27
     - 0.021
     - 5.910
     - -0.077
     - -5.880
     - 187.1
     - 0.0054
   * - 125
     - -0.064
     - 7.305
     - -0.184
     - -7.443
     - 234.1
     - 0.0069

The transfer is a straight line to within the fit's sum check (at most
4.3 uV between the sum of the weights and the offset at codes 32 and 63), and
its slope grows by 56 % from -40 C to 125 C with the pair's falling
transconductance, as the correction ratio of the trim bench shows on the
mismatch samples.
