.. ===========================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ===========================================================================

=============================
navarch-buffer design review
=============================

1 Findings
==========

The plan was reviewed before any circuit existed, by reading and hand
calculation only. Each finding below was then carried into the circuit or the
benches. The table gives the failing case, its severity, the fix, the test or
run that covers it in this project and its status. Rows 1 to 9 are the
review of the plan, with their status after the first transistor-level runs
(run s1-ci, section 2). Rows 10 to 19 are the review of the first circuit and
of the plan for the drawn core, with their status after the core was drawn
(run s2-ci, section 3). Rows 20 to 31 are the review of the drawn core and
of the plan for hardening, with their status after the core was redrawn
(run s4-ci, section 4). Rows 32 and 33 come from the plan for the three
other blocks and are covered by their drawing (run s6-ci, section 5). Row 34
comes from the review of the plan beyond the specification (row 25 of that
section of the design review of the architecture) and is covered by the
assembled macro (run s7-macro). Rows 35 to 48 come from the review of the
four drawn blocks and of the plan for noise, fast DCC and power-down, with
their status after the repairs (run s8-ci, section 7). Row 49 comes from
a reading of the published model card (runs s9-ci and s9-chk-card).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Trimmed offset at 125 C for the worst of 30 samples. With a PTAT tail the
       correction per code grows by a third from 27 C to 125 C and the
       residual reaches 1.4 to 2.0 mV.
     - blocks offset_trimmed
     - Reference with a flat output (PTAT core plus a V_GS/R part). Sinks and
       mirror sized by calculation for about 0.5 mV sigma at the input. Range of 63
       steps of about 0.22 mV.
     - trim bench (residual_mv and step_ratio at nine supply and temperature
       points, 30 samples at tt, ss_cold and ff_hot)
     - met, 1.07 mV; r(T) outside the plan (section 2)
   * - 2
     - A one-point trim nulls out - 10 vin, so the divider's mismatch leaves
       0.6 to 1.1 mV of offset at the input.
     - blocks offset_trimmed
     - The tester reads two inputs (60 mV and 120 mV) and nulls the
       input-referred intercept. Divider units are 1.41 um wide.
     - tests/trim.test (gain-error, gain-error-single-point); trim bench
     - fixed
   * - 3
     - A PMOS common-source output puts o1 near 0.3 V at ss_cold, below the
       cascode's headroom, and the gain drops to about 9.90.
     - blocks function
     - NMOS common-source output with a PMOS load on pbias. o1 sits at 0.648
       to 0.731 V on the extracted core (run s2-design, deck headroom).
     - settle bench gain at every corner
     - fixed, gain 9.9993 or more
   * - 4
     - With the pair's n-well on vdd the tail has 0.24 V at ss_cold, 1.62 V
       and 130 mV input.
     - degrades margin
     - Pair n-well on the common source. The tail has 0.32 V across it at
       ss_cold with out at 1.3 V on the extracted core (run s2-design, deck
       headroom).
     - settle and trim benches at ss_cold
     - fixed
   * - 5
     - Start-up time measured from 1.62 V goes negative on the 1 ms ramp, a
       reference stuck at leakage passes, and the current has no probe after
       extraction.
     - blocks startup
     - Current read across the reference resistor (net rtop) and, for the
       V_GS/R part of the output, across the 1 Mohm resistor (net ctat), each
       against its own 1 % band. Target from an operating point that starts
       with the reference on. t99 as in finding
       9. Each ramp is its own run.
     - startup bench; fault startup_disabled
     - fixed
   * - 6
     - fb and inm are one net in the macro, so the loop cannot be broken
       without an ideal element in the IP. At mid-scale at ss_cold the
       sampling gate is nearly off and the margin reads high.
     - blocks phase_margin
     - navarch_amp keeps inm and fb as ports and navarch_buffer joins them.
       The loop is measured with out held at 0.5 V and 1.3 V. Settling is
       judged on the hold capacitor as well.
     - loop bench; settle bench
     - fixed
   * - 7
     - About 60 strike transients a corner in one deck take 5 to 19 minutes
       on one core.
     - degrades margin
     - Strike, dcc, loop and start-up rows split by their conditions.
     - CI duration of run s1-ci
     - fixed, 15.5 min on 8 cores
   * - 8
     - A 70 dB open-loop floor moves the residual by 0.3 to 0.4 mV over
       temperature.
     - degrades margin
     - Open-loop gain of at least 90 dB (loop gain of 70 dB).
     - loop bench prints loop_gain_db
     - fixed, 81.4 dB or more
   * - 9
     - A reference that enters the 1 % band slowly, 200 us after 1.62 V,
       never leaves it again, so "0 where it never leaves the band" prints 0.
       An overshoot is timed where it leaves the band, not where it returns.
     - blocks startup
     - t99 is the last instant outside the band less the time the supply
       reaches 1.62 V, 0 only if the current is inside from then on, and the
       run length if it is still outside at the end.
     - tests/measure.test (startup-slow, startup-overshoot, startup-dead,
       startup-early)
     - fixed
   * - 10
     - The trim bench opened ngspice with -n, so its session ran without the
       kit's compatibility mode that every other bench reads from signoff's
       start-up file. At tt sample 1, code 32, out read 0.8975 V without the
       mode and 0.9224 V with it.
     - binding offset row judged on a different model evaluation
     - The session starts with ``ngspice -p`` and reads signoff's start-up
       file; the bench fails unless the session's log shows "hs a". Both
       offset rows measured again.
     - trim bench (mode check); run s2-schematic on the schematic;
       run s2-ci on the extracted core
     - fixed; worst residual 1.259 mV on the schematic and 1.153 mV on the
       extraction (against 1.07 mV in run s1-ci without the mode)
   * - 11
     - The pair's n-well sits on tail, so its junction to the substrate
       collects onto a signal-path node that the strike bench never struck;
       nor did it strike the DAC's steered nodes.
     - a signal-path junction unjudged
     - The strike bench strikes the tail well (into vss) and both junctions of
       bit 5's steered node, 16 junctions in all; the smaller bit nodes are
       struck once in the design deck bitstrike.
     - strike bench; run s2-design (deck bitstrike)
     - fixed
   * - 12
     - Start-up had never been run with mismatch, and the reference's own
       loop had no stability check.
     - self-biased block not fully shown
     - Project row startup_mismatch (fixed-seed samples at ss_cold, both
       ramps); bench refstep steps the supply by 0.1 V in 1 ns at each corner
       and prints the recovery to 1 % and the ringing.
     - rows startup_mismatch, reference_step_recovery and
       reference_step_ringing
     - fixed
   * - 13
     - Design notes quoted runs whose decks were not in the repository.
     - figures not reproducible
     - The decks that still back a figure live under benches/design and run
       with ``make design``; the other figures were dropped.
     - run s2-design (decks headroom, refflat, devices, bitstrike)
     - fixed
   * - 14
     - A stray ngspice output (bsim4v5.out) was committed at the root.
     - untidy tree
     - Removed and ignored.
     - .gitignore
     - fixed
   * - 15
     - A split strike of 403.6 fC with the 200 ps fall leaves a common-mode
       error at out: both NMOS cascodes are cut off, o1 moves while the
       mirror node, on the gates of thirty 10/3 um fingers a side, hardly
       does, and out moves the same way whichever side is struck.
     - stretch row missed
     - Mirror of ten 10/2 um fingers a side, 3.3 ns on the mirror node
       against 10.6 ns, within the 0.6 mV offset cap. With the corrected
       pulse (row 26) the two split strikes now move out in opposite
       directions, and the schematic reads 64.8 % at worst against 88.3 %
       with the old mirror (run s4-dcc-rerun). What is left comes from the
       tail's fall, which does two things: it turns the pair off, which
       takes part of the charge back, and it kicks both inputs through the
       pair's gates, fb behind the divider's 9 kohm far more than inp
       behind 1 kohm. Four attempts recorded, the fourth with capacitance
       on the folds (row 37).
     - stretch row dcc_split in every run; dcc node deck (runs s4-nodes,
       s4-nodes-old, s7-dcc4-nodes-after); notes on the four split-strike
       attempts; signoff/pending
     - open (stretch), 45.2 % on the extraction (run s8-ci)
   * - 16
     - An analog configuration listing all four blocks, three without
       layout, fails every row whose bench holds an undrawn block.
     - blocks the drawn-core row
     - The analog configuration lists the core alone; its settle deck
       includes the SPICE of ref, outstage and trimdac itself.
     - signoff/navarch_core.toml, row core_settling
     - fixed
   * - 17
     - Trim weights fitted against "trim off" have mixed signs with the
       offset-binary DAC, so a monotonicity row on them fails a correct
       circuit and catches no fault.
     - the model fault would be void
     - Weights from en high at code 0 and each bit alone; the enable shift a
       term of its own; codes 63 and 32 check the sum.
     - model bench; row trim_monotonic; fault trim_bits_swapped
     - fixed, ratios 1.9992 to 2.0001 at every corner (run s3-ci)
   * - 18
     - Every junction added to the strike bench lengthens each of the row's
       runs, and extraction slows each transient.
     - degrades margin (CI time)
     - One extracted strike run at ss_hot is timed (2 min 46 s for its 16
       junctions with the machine partly loaded, run s4-strike-time); the
       bench's ``minutes`` set to 20.
     - run s4-strike-time; CI duration of run s4-ci
     - fixed, 20 min 5 s on 8 cores with the bias strikes added
   * - 19
     - A facing-drain test checked only with a passing case, a
       common-centroid case and a missing file would also pass same-half
       drains facing, drains at twice the spacing, or a flipped finger.
     - the test of the technique could pass a non-DCC layout
     - Failing cases for each of those, drawn the same way as the core,
       and an unreadable layout.
     - tests/dcc.test (9 tests)
     - fixed
   * - 20
     - The pbias diode was drawn as eight 5/1 um fingers while the output
       load (40/1) and the DAC's source (10/1) copied it from schematics. The
       kit bins the widths differently: with 10 uA in the diode a 40/1 copy
       at 0.9 V carried 7.87 uA and four 10/1 fingers 8.40 uA at tt, which
       accounts for the supply current falling from 0.494 mA to 0.453 mA on
       the extraction and cut the trim step by about 16 %.
     - layout moves currents across block boundaries
     - Every copy of pbias is a 10/1 finger (diode 4, tail 40, load 80, DAC
       2). The schematic gives every drawn finger as an instance of its own,
       so schematic and extraction simulate the same devices.
     - design deck fingers (run s4-fingers); supply row on the extraction
       (run s4-ci)
     - fixed, 9.84 to 10.06 uA a copy; 0.494 mA at tt extracted
   * - 21
     - The cause given for the stretch-row miss (both folds in their
       junction clamps, the mirror late) had never been shown by a deck.
     - claims without a run
     - Design deck dccnodes saves tail, both folds, mir, o1, out, inp and fb
       for the single and the split strike; the documents say only what it
       shows.
     - deck dccnodes (runs d0-nodes, d2-nodes, s4-nodes)
     - fixed
   * - 22
     - Figures without a reproducible run: crossings named a commit with no
       crossings target, the slew deck and the Miller sizing decks were not
       kept, and the strike timing named no commit.
     - figures not reproducible
     - Crossings run again from ``make crossings``; the slew and sizing
       figures dropped from their notes; the strike run timed again on a
       named commit.
     - runs s4-crossings and s4-strike-time
     - fixed
   * - 23
     - The datasheet claimed recovery on any signal-path drain while bits 0
       to 4 of the DAC were struck only at tt by a design deck, listed the
       undrawn blocks as pending when the pending list held only the
       stretch row, and typed figures (area, phase margin) beside whatever
       run it was given. Two missed record rows were absent from the
       pending list.
     - claims wider than the runs
     - The datasheet's text figures are read from the run (``@value`` and
       ``@figure``); the feature list names what the strike bench strikes;
       pending lists the undrawn blocks, the macro and the record rows
       range_hold_rise and range_hold_fall.
     - tests/datasheet.test (fill-value-order, fill-value-missing,
       fill-figure); signoff/pending; bits 0 to 4 and the common node on
       the extracted DAC at the five corners (run s7-bits-dac, 219.2 ns
       at worst)
     - fixed
   * - 24
     - ``make`` in a fresh clone ended in an error (the reference's step
       recovery of 0.0068 us at tt read as a missing prefix), and
       ``make unit`` failed because the start-up file needs the compiled
       model.
     - the README's commands fail
     - refstep lists recovery_us as printed; every target that runs
       signoff depends on the layout and the model.
     - ``make`` and ``make unit`` in a fresh clone (run s4-make)
     - fixed
   * - 25
     - The strike bench struck fold_p and fold_m twice each with the same
       polarity (sink and DAC switch), which gave identical figures.
     - wastes CI time
     - Each node and polarity struck once, 16 runs, each naming the
       junctions it stands for.
     - strike bench; worst figure unchanged at 388.03 ns on the old core
       (run s4-strike-time)
     - fixed
   * - 26
     - ngspice places no breakpoint inside an exp source, so with a 2 ns
       maximum step the 200 ps strike was integrated as about seven times
       its charge (1.41 pC to 1.55 pC for 201.8 fC). The strike row, the
       stretch row and the strike records were judged with it.
     - benches measure another charge than their rows
     - A shared include places breakpoints through the pulse and charges
       1 pF with a copy of it; every strike deck fails a run whose charge is
       more than 2 % off.
     - every strike deck (runs s4-pulse-check, s4-strike-charge); a broken
       pulse fails the run
     - fixed
   * - 27
     - The plan read the split strike with the wrong sign: the tail's
       collapse turns the pair off and takes part of the charge back, so a
       tail capacitor removes that term, and a mirror shortened in L alone
       raises its input-referred mismatch to the pair's own. The offset
       budget still assumed r(T) of 0.88 to 1.12.
     - a binding row at risk; design effort aimed wrong
     - Mirror of ten 10/2 um fingers a side (200 um^2 of gate a side against
       900), 0.49 mV to 0.54 mV sigma at the input against a cap of 0.6 mV;
       10/1 fingers read 0.94 mV and were rejected. The 30-sample trim was
       run on the new mirror before the redraw. Tail capacitor tried at 0,
       2 and 10 pF on the design deck only.
     - deck mirmatch (run d2-mirror); trim on the schematic (run t2-trim)
       and on the extraction (run s4-ci); deck dccnodes
     - trimmed offset 0.840 mV on the extraction; stretch row open
       (row 15)
   * - 28
     - A low-pass between reference and core slow enough to hold off a
       strike would delay the core's bias, and the start-up row reads only
       the reference's own resistor.
     - a start-up failure CI would not show
     - The start-up bench prints t99 of pbias and sink_gate; project row
       core_bias_startup holds it to 50 us. No low-pass was needed.
     - row core_bias_startup (run s4-ci)
     - fixed, 12.90 us at worst
   * - 29
     - The strike row left out the bias network. One strike on the
       reference's ncascode node cut off its cascodes and switched the
       reference off until its start-up brought it back (2.36 us at
       ss_cold, runs s4-biasstrike and s4-mech).
     - hardening incomplete
     - Project row bias_strike_recovery strikes every node and polarity of
       the reference and the core's bias (34 runs); four 10/10 um MOS gates
       on ncascode. The reference now starts in 12.52 us at worst (run
       s4-ci).
     - row bias_strike_recovery (run s4-ci); note on the bias strikes
     - fixed, 1192.3 ns at worst
   * - 30
     - With the faster mirror the loop became first order at 89 degrees of
       phase margin, and settling at ss_hot grew from 474 ns (run s3-ci) to
       504 ns (run s4-layout).
     - margin lost against the 400 ns design target
     - Miller capacitor cut from 3.3 pF to 2.6 pF; crossover 2.75 MHz at
       ss_hot.
     - settle and loop rows (runs s4-miller, s4-ci)
     - fixed, 382.5 ns at ss_hot
   * - 31
     - The first drawn core, read from its extraction (commit 539edb2), had
       its inputs and folds routed unequally (25.6 fF against 20.8 fF on the
       inputs), no guard rings on the PMOS part,
       ports inside the channel, 37 % of its box empty, and the mirror off
       centroid without dummies.
     - not ready for tape-out
     - Core redrawn: inputs and folds as mirror images, vss p+ rings round
       every n-well and a vdd n+ ring round the NMOS group, ports on the
       edge in port order, mirror in two rows at exact centroid with
       dummies, 19445 um^2.
     - signoff/navarch_core.toml (run s4-ci); tests/dcc.test
     - fixed

   * - 32
     - Once ref, outstage and trimdac got their layout keys, the models
       configuration simulated their extractions, so the faults
       startup_disabled, miller_to_vss and trim_bits_swapped, which patched
       only the schematics, would have changed nothing simulated and gone
       uncaught.
     - the faults check fails
     - Each fault is planted again as the same slip in the block's layout
       script and its schematic, with ``build = "make layout"``, so that
       the block's own LVS still matches and the row catches it.
     - faults of signoff/navarch_buffer.toml (run s6-ci)
     - fixed, 3 of 3 caught
   * - 33
     - The first row planned for the trim DAC ran the trim bench with 10
       samples at tt only. That bench reads operating points, on which the
       DAC's extracted capacitance has no effect, and its command bench cannot
       drop duplicate cells, so the row would have gated nothing new.
     - wastes CI time
     - The locked row is trimdac_settling: the settle bench at four
       corners, where the DAC's switches and buses load the folding nodes.
     - signoff/navarch_trimdac.toml (run s6-ci)
     - fixed
   * - 34
     - The macro's schematic held ten plain capacitors (the route loads in
       navarch_amp). LVS fails on ideal elements, so the macro could never
       pass LVS nor catch a planted fault, and its schematic file defined
       none of the leaf blocks.
     - blocks the macro's sign-off
     - The route loads moved to benches/lib/routes.spice, which the benches
       attach by hierarchical net name and which the macro's configuration
       replaces by an empty one. Their values are now the route
       capacitances of the macro's extraction (run s7-routes). The macro's
       schematic key lists its own file and the four leaf files.
     - signoff/navarch_macro.toml: lvs passes and the planted fault
       fold_crossed is caught by lvs (run s7-macro)
     - fixed
   * - 35
     - Output noise at the hold capacitor was never measured. A review run
       read 617 uV rms (tt) to 696 uV rms (ss_hot, out at 0.5 V and
       1.3 V), 0.8 to 0.9 LSB of a 10-bit conversion of 0.8 V, with the
       folding sinks giving 476 uV and the divider 315 uV at ss_hot.
     - the figure that a user of an ADC driver reads first was missing
     - Noise bench: .noise of the closed loop from the input source to
       the hold capacitor, input through 1 kohm, code 32, at every corner
       with out held at 0.5 V, 0.9 V and 1.3 V. It prints the output
       noise from 1 Hz to 1 GHz, the input-referred density at 1 kHz and
       100 kHz, and each block's share from the per-device spectra, each
       labelled an estimate from .noise. Project row output_noise at most
       781 uV rms, one LSB; a noise section in the datasheet.
     - row output_noise (run s8-ci); tests/spectrum.test
     - fixed, 769.7 uV rms at worst (ff_hot, out at 0.5 V)
   * - 36
     - Supply rejection was never measured. A review run read -37 dB to
       -45 dB at 1 kHz, -34 dB to -40 dB at 1 MHz, and -15 dB to -20 dB at
       worst near 80 MHz.
     - a datasheet figure missing
     - Supply-rejection bench from vdd to the hold capacitor, referred to
       the input, printed at every corner at DC, 1 kHz, 100 kHz, 1 MHz and
       its worst frequency within the closed loop's bandwidth; the
       datasheet's noise and supply rejection section. The specification
       sets no limit, so the row gates nothing.
     - row supply_rejection, printed (run s8-ci); tests/spectrum.test
     - fixed, -57.5 dB to -68.1 dB at 1 kHz referred to the input,
       -52.5 dB at worst within the closed loop's bandwidth (ff_cold,
       6.3 MHz)
   * - 37
     - The pending list and the note on the inner nodes gave the tail's
       kick into fb as the split strike's remaining error. The tail's fall
       also turns the pair off, which takes charge back: with the pair's
       well on vdd the tail does not fall, and the schematic's ratio rose
       from 51.7 % to 58.1 % at ss_hot.
     - the stated cause of a stretch row was half of it
     - signoff/pending, row 15 and the note on the inner nodes state both
       effects. Fourth attempt: 1.94 pF of cap_mim_m3_1 from each fold to
       vss in the core's top corners, matched and mirrored, with five
       12/4 um nfet fingers bypassing ncas_gate to vss, which keeps the
       bias noise off the held folds. Two levers on the kick, a capacitor
       from fb to out and one between the pair's gates, did not lower the
       ratio and were not kept.
     - note DCC split strike, attempt 4 (runs s7-dcc4-before and
       s7-dcc4-after); stretch row dcc_split (run s8-ci)
     - both effects stated; stretch row open, 45.2 % with the 200 ps
       pulse (ss_cold) and 22.7 % with the 9 ns pulse
   * - 38
     - The strike, dcc and bias strike posts never checked out's level
       before the strike, so an amplifier whose reference stayed off
       passed every strike row. The pulse's charge check integrated a copy
       of the nominal pulse, so a selection that switched no source on
       passed it too.
     - a sign-off row that could not fail on a dead circuit
     - Each post fails a run whose out level before the strike is more
       than 50 mV from the deck's level. The charge check integrates a
       copy whose amplitude is the sum of the selection's weights: one
       source on in the strike decks, weights that sum to one in the dcc
       deck.
     - tests/strike.test (strike-dead, strike-low, dcc-dead, dcc-away and
       their passing cases); run s7-nosel, a copy of the dcc deck with no
       source on, fails
     - fixed
   * - 39
     - The core's vdd pin came out 0.03 um wide (the strap under the pin
       box stopped short), and the core's whole supply ran through the
       NMOS group's 0.41 um ring, about 28 ohm (estimate).
     - the macro could not connect the pin
     - A full-width vdd pin, with the core's vdd on its own 3 um metal3
       track straight from it. Every port's pin shape of every block and
       of the macro is checked for width (at least 0.5 um), metal and
       edge.
     - layout/pin_check.py with tests/pins.test on the built cells and on
       failing Magic cases; signoff/navarch_core.toml (run s8-ci)
     - fixed
   * - 40
     - Empty area: the reference 20 % (the resistor bank set the NMOS
       ring's height), the output stage 18 % above the MIM, the core's top
       corners 2626 um^2.
     - macro area
     - The reference's bank has a ring of its own and the PMOS rings sit
       on the NMOS rows (16241 um^2 to 14076 um^2). The output stage's
       drive and nulling resistor moved under the Miller capacitor (7688
       um^2 to 6351 um^2). The fold capacitors fill the core's top
       corners. The macro, re-assembled with the reference turned a
       quarter turn, is 288.57 x 256.73 um (74085 um^2, was 79617 um^2).
     - signoff/navarch_ref.toml, signoff/navarch_outstage.toml and
       signoff/navarch_macro.toml (run s8-ci)
     - fixed
   * - 41
     - The gain over 30 mismatch samples at tt read 9.9505 to 10.032
       (sigma 0.18 %), just inside the window of the function rows, which
       are judged without mismatch.
     - a function figure at its edge under mismatch
     - The trim bench prints the gain of each sample from its two
       readings, and project row trim_gain holds it within 9.95 to 10.05
       over its 90 samples.
     - row trim_gain (run s8-ci)
     - fixed, 9.970 to 10.020
   * - 42
     - Documents: DRC ran without antenna and density rules and no
       document said so; stale figures; a claim that a capacitance-only
       extraction cannot move an operating point while the trimmed offset
       moved with the same seeds; the DAC bit strikes quoted as current
       though run on the schematic DAC; a first feature wider than its
       run; runs on branches that no longer exist; wording that a person
       did the work; documents cited by file name; a README that was
       mostly a run log.
     - honesty of the records, and the README as a product page
     - The README is the IP's front page and the run log a document of
       its own (navarch-buffer run log), with runs on uncommitted trees
       or lost branches marked not reproducible. Each claim follows its
       run. signoff/pending holds a 'tool:' row for the antenna rules,
       with Magic's antenna check on each block and on the macro
       standing in (make antenna, printed by CI).
     - README; navarch-buffer run log; tests/antenna.test; the antenna
       count in run s8-ci
     - fixed; antenna rules open as a 'tool:' row
   * - 43
     - The output stage's middle load rows lay 14.74 um from an n-tap,
       against the 15 um figure that the notes cite.
     - latch-up margin
     - An n+ tap bar between each two load rows, on li into the ring's
       sides, so that every load finger lies within 6.03 um of an n-tap
       (datasheet, layout section).
     - signoff/navarch_outstage.toml, drc and lvs (run s8-ci)
     - fixed
   * - 44
     - The first plan for noise aimed at 350 uV rms at every corner.
       Recomputed at ss_hot the levers give about 510 uV (557 uV with the
       specified divider); 350 uV would need a crossover near 1 MHz and
       settling near 1 us.
     - a planned row that fails at its own corner, or pushes the binding
       settling row to its limit
     - Noise published with a project row at one LSB (781 uV rms); no
       redesign for noise.
     - row output_noise (run s8-ci)
     - fixed as planned, 769.7 uV rms at worst
   * - 45
     - The first plan halved the divider to 45k over 5k, while the
       specification fixes a res_high_po network of 90k and 10k.
     - the macro would no longer be the specified circuit
     - Divider kept at 90k over 10k.
     - cells/outstage.spice; lvs of the output stage and of the macro (run
       s8-ci)
     - kept
   * - 46
     - Folds raised to about 0.3 V would leave about 18 mV across the
       mirror-side NMOS cascode at ss_cold, in triode; fold_m would leave
       ncas_gate's control and a fold capacitor would load mir.
     - a headroom failure at the worst corner
     - Folds kept at their level; the fold capacitors go on the folds as
       they are.
     - headroom record: mir 0.318 V with fold_m at 0.150 V at ss_cold, out
       at 0.5 V (run s7-dcc4-headroom)
     - kept
   * - 47
     - A crossover held near 3 MHz over temperature needs a tail that
       follows gm1, which widens r(T) to about 0.71 to 1.39 and moves the
       worst trimmed residual from 1.009 mV to about 1.4 mV to 1.5 mV.
     - the binding offset row at risk
     - No bandwidth lever; the tail stays flat.
     - trimmed offset row (run s8-ci)
     - kept, trimmed offset 0.805 mV at worst
   * - 48
     - In power-down with a code or enable pin between the rails, each of
       the DAC's decoders (minimum devices) would conduct about a
       microampere or more, against 1 uA for the whole macro, and a bench
       that held every input at a rail would not show it.
     - the power-down limit would fail on the present DAC
     - Decoders on a supply that pd cuts, steering gates pulled to a
       rail, a bench that steps every input with pd high, the limit stated
       with the inputs at the rails.
     - not yet built: the power-down pin is the next piece of work
     - open
   * - 49
     - The datasheet's model table lacked c1, cc, c2 and w1 to w4; a card
       from it settled 34.4 % off (ff_cold).
     - model_settling missed by the shipped card
     - Table gives the whole card.
     - tests/datasheet.test; runs s9-ci, s9-chk-card
     - fixed, 6.72 % at worst

2 Status after the first runs
=============================

Run s1-ci is ``.ci/run`` in a fresh clone of commit 6773def, which ran
``signoff run`` on every row at every corner of the locked limits with the
four blocks as transistor-level schematics and estimated wire loads. It took
15 min 32 s on 8 cores and ended in SIGNOFF OPEN. Every binding row was met
except model_settling, whose model is not built yet. Both planted faults
were caught (startup_disabled by the start-up row, miller_to_vss by the
phase-margin row).

The trimmed offset meets its limit with less margin than planned. The tail
current is flat (within 4.6 % of its 27 C value from -40 C to 125 C at every
process, run s2-design, deck refflat), but the correction ratio r(T) still
reads 0.79 to 0.88 at -40 C and 1.16 to 1.25 at 125 C, outside the planned
0.88 to 1.12. The pair's transconductance at a fixed current falls with
temperature in these models more than the plan assumed. The worst of the 90
samples is 1.07 mV (tt, 125 C), read without the compatibility mode (row 10).
A reference with a slight negative temperature coefficient would track the
pair's transconductance and is the obvious next step if the margin must grow.

The DCC stretch row is missed for the 200 ps pulse (51 % to 99.8 %) and met
for the 9 ns pulse (20.0 % to 21.4 %, close to the linear 20 %). With the fast
pulse, 403.6 fC drives both folding nodes into their junction clamps, and
the two sides of the folded cascode recover differently because one side is
the mirror's diode and the other is o1.

The crossings that the ranges allow were not run on the assembled macro in
run s1-ci. They were run later, and run s4-crossings repeats them on the
redrawn core (navarch-buffer crossings), where every row held.

3 Status on the extracted core
==============================

Run s2-ci is ``.ci/run`` in a fresh clone of commit 539edb2, with the core
drawn and extracted (capacitance only) and ref, outstage and trimdac as
schematics. It took 14 min 41 s on 8 cores. The models configuration ended
in SIGNOFF OPEN with model_settling as its only open row, and the analog
configuration of the core alone in SIGNOFF PASS (drc, lvs, pex,
core_settling and its layout fault). Every binding row that the models
configuration judges was met on the extracted core, and the three planted
faults were caught.

The trimmed offset reads 1.153 mV at worst on the extraction (ff_hot
sample 19), against 1.259 mV on the schematics of the same commit (run
s2-schematic, ff_hot sample 10) and 1.07 mV in run s1-ci, which was read
without the compatibility mode (row 10). The margin to 1.5 mV is about a
quarter of the limit. The correction ratio r(T) reads 0.78 to 1.28.

The stretch row dcc_split reads 112.4 % with the 200 ps pulse on the
extraction (ss_hot), against 99.8 % on the schematic, and 19.9 % to 21.4 %
with the 9 ns pulse. Row 15 stays open.

The layout draws every wide device of the core as fingers of 5 to 20 um,
which the kit's models bin differently from the schematic's single
devices, so the extraction moves the operating point as well as the
poles (note Finger width of the pbias family). The supply current at tt reads
0.453 mA on the extraction and 0.494 mA on the schematic.

4 Status on the redrawn core
============================

Run s4-ci is ``.ci/run`` in a fresh clone of commit 4f284e8, with the core
redrawn and extracted (capacitance only) and ref, outstage and trimdac as
schematics. It took 20 min 5 s on 8 cores, and both configurations ended in
SIGNOFF PASS with 227 unit tests passed. Every binding row and every row of
the project was met, and the four planted faults were caught
(startup_disabled by the start-up row, miller_to_vss by the phase margin,
trim_bits_swapped by trim_monotonic, and the layout fault by lvs).

Settling at the worst corner is 382.5 ns (ss_hot), under the 400 ns design
target, after the Miller capacitor was cut to 2.6 pF (row 30). The trimmed
offset reads 0.840 mV at worst with r(T) of 0.80 to 1.24, so the faster
mirror left the offset budget intact on the extraction. The bias strike row
reads 1192.3 ns at worst (ngate n+, ss_cold), and the reference and the
core's bias start within 13.4 us with mismatch.

The stretch row dcc_split reads 62.7 % with the 200 ps pulse (ss_cold) and
at most 24.3 % with the 9 ns pulse, after three recorded attempts on the
mirror. With the corrected pulse the split strikes now move out in opposite
directions on the two sides, and what is left enters through the inputs
(row 15). Row 15 stays open. The 200 ps strike and split-strike figures of
sections 2 and 3 and of rows 1 to 19 were read with the pulse integrated as
about seven times its charge (row 26), and are kept as they were read.

5 Status on the four extracted blocks
=====================================

Run s6-ci is ``.ci/run`` in a fresh clone of commit 402b9dc, with the core,
the reference, the output stage and the trim DAC all extracted from their
layouts (capacitance only) and joined by navarch_amp with estimated loads
on the routes between them. It took 17 min 13 s on 8 cores, with 231 unit
tests passed, and all five configurations ended in SIGNOFF PASS. Every
binding row and every row of the project was met, and the five planted
faults were caught: startup_disabled, miller_to_vss and trim_bits_swapped,
each planted in its block's layout script and schematic (row 32), and the
layout faults of the core and of the output stage by lvs.

Settling reads 403.5 ns at ss_hot, 21 ns more than with the core alone
extracted and 3.5 ns above the 400 ns design target. The phase margin reads
83.8 deg at worst, and the trimmed offset 1.009 mV. The model fit could no
longer meet both phases at ff_cold and ff_hot with the output node's own
capacitance at zero (run s6-full), so c2 is now raised from zero in steps
of 0.1 pF until it does (0.2 pF at ff_cold). The stretch row reads 60.3 %
with the 200 ps pulse and stays open (row 15).


6 Status on the assembled macro
===============================

Run s7-ci is ``.ci/run`` in a fresh clone of commit b66cfe7, with the four
blocks extracted from their layouts and the route capacitances of the
macro's extraction attached by hierarchical net name (row 34), and the
macro signed off as one cell by signoff/navarch_macro.toml. It took
25 min 32 s on 8 cores, with 349 unit tests passed, and all six
configurations ended in SIGNOFF PASS. The macro passed lock, lef, drc, lvs
and pex, its row macro_settling read 403.64 ns at ss_hot on the whole
extracted cell, and its planted fault fold_crossed was caught by lvs.

The figures of the leaf-layout configuration moved little with the drawn
routes in place of the estimates: settling 403.61 ns (403.5 ns in run
s6-ci), phase margin 83.81 deg, trimmed offset 1.009 mV. The noise, output
range, supply rejection and gain-spread rows added since run s6-ci were met
(output noise 778.7 uV rms at worst, ff_hot with out at 0.5 V, against
781 uV). The stretch row reads 60.8 % with the 200 ps pulse and 24.2 % at
worst with the 9 ns pulse, and stays open (row 15). CI took 8 min more
than run s6-ci, with the noise, output range and supply-rejection benches
and the macro's configuration added. The time of each part was not
measured.

7 Status after the repairs
==========================

Run s8-ci is ``.ci/run`` in a fresh clone of commit 365a5d0, with the four
blocks extracted from their layouts, the compacted reference and output
stage, the fold capacitors and the ncas_gate bypass in the core, and the
macro re-assembled from them (288.57 x 256.73 um, 74085 um^2, against
79617 um^2 in run s7-ci). It took 27 min 2 s on 8 cores, with 368 unit
tests passed, and all six configurations ended in SIGNOFF PASS. The
planted faults were caught: startup_disabled, miller_to_vss and
trim_bits_swapped by their rows, the core's and the output stage's layout
faults and the macro's crossed folds by lvs. Magic's antenna check counted
no violation on the four blocks and the macro.

Settling reads 390.41 ns at worst (ss_hot), 13 ns less than in run s7-ci,
and the phase margin 81.72 deg (ff_cold, out at 1.3 V), 2.1 deg less, both
with the fold capacitors in place. The output noise reads 769.7 uV rms at
worst (ff_hot, out at 0.5 V) against the 781 uV row, an estimate from
.noise; the folding sinks (539.7 uV), the divider (356.1 uV) and the pair
(234.5 uV) give the most at that point. The gain of the 90 trimmed samples
lies within 9.970 to 10.020.

The trimmed offset reads 0.805 mV at worst (tt sample 4), against 1.009 mV
in run s7-ci with the same seeds. This is another draw of mismatch, not a
better trim. The trim bench at tt on commit b66cfe7 and on ad0ac85, which
adds only the fold capacitors and the bypass to the core, gives untrimmed
offsets of the same sample numbers that do not correlate (-0.01), and
ad0ac85 against run s8-ci correlate at 0.9999 (runs s8-chk-trim-before and
s8-chk-trim-after). The core's changed netlist shifts the simulator's draws,
so each of the 30 samples is a new one. The worst of 30 reads 1.009 mV on
one draw and 0.791 mV to 0.805 mV on the other, and the offset budget is
judged on each run's own figure, with the spread between draws as its
uncertainty.

The stretch row reads 45.2 % with the 200 ps pulse (ss_cold) and 22.7 %
at worst with the 9 ns pulse, against 60.8 % and 24.2 % in run s7-ci, and
stays open after four recorded attempts (row 15). The power-down finding
(row 48) waits for the power-down pin, which is not built yet.
