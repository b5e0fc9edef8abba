=============================
padtrim design review results
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirement and the plan. Each finding below gives the failing case, its
severity, the fix now in the plan and the test or run that covers it. Where
that test or run is not built yet, the entry says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Met3 coupling of 2 to 3.4 fF from Y, the lower plates or the
       termination into the floating bits 6 to 10 shifts every carry by
       +0.6 to +1.05 LSB on the extracted core.
     - Fatal on the extracted core
     - Bit 5, lower array, termination, bridge and trim bank in one group
       ringed by grounded dummies; coupling into bits 6 to 10 below 0.3 fF;
       the model takes the measured coupling.
     - The core's analog configuration (``signoff/padtrim_core.toml``):
       its calibration_coupling row on the extracted core, 0.0023 LSB
       against at most 0.1, in the clean-clone sign-off run of the core.
       carry_dnl on the extracted core at every corner and seed in the
       channel's configuration. Balance trim code on the extracted core
       from the core bench (``make sim-core CORNER=...``): 7.38 at tt,
       7.16 at ss and 7.60 at ff. The schematic of the first cut (bridge
       7.79 um, estimated wiring) gave 7.50, 7.69 and 7.23; today's
       schematic (bridge 7.56 um, no wiring) gives 6.36, 6.28 and 6.41.
   * - R2
     - Resetting Y in each polarity kicks X by 41 fC with a
       polarity-dependent sign; the final code lands 0.64 code low.
     - Serious
     - Y is reset only before the search and in the final reset; only X
       is reset per polarity; the trim steps while X is held; buffer time
       constant at most 40 ns at ss.
     - Event order in ``rtl/padtrim_logic.sv``, checked by the logic
       bench; carry_dnl and trim_code on the channel bench at every corner.
   * - R3
     - A 0.5 pF hold capacitor alone gives 49.7 uV at X, over the
       48.8 uV row, and .noise in the integration state is undefined.
     - Serious
     - Hold capacitor at least 2 pF; figure from the track-state .noise
       plus the latch's first-stage density over 1/(2 T_int), referred to
       X, stated as an estimate.
     - comparator_noise on the noise bench at every corner.
   * - R4
     - With the lvt pair's well on its common source, the pair leaves
       saturation below X = 0.30 V at ff and 85 C.
     - Serious
     - Pair n-well on VDD; floor checked at ff, 85 C, 1.98 V and ceiling
       at ss, 0 C, 1.62 V.
     - DC sweep of X on the loop bench (input_low_v, input_high_v) at
       every corner; function_corners at ff.
   * - R5
     - Four channels calibrated one after another need up to 404 cycles,
       so 128 cycles cannot hold for the group.
     - Serious
     - The row is per channel from its own start; each slice has its own
       done flag and DONE is their AND; the group time is a datasheet
       figure.
     - calibration_cycles on the channel bench; the logic bench checks
       at most 128 cycles per slice of four.
   * - R6
     - Decisions made before the buffer has bias become votes; the final
       code is 5 instead of 8 with CAL_FAIL low.
     - Serious
     - Code 0 is a self-test where both polarities must vote, otherwise
       the search restarts, at most three times, then CAL_FAIL.
     - Logic bench cases with the comparator stuck low and stuck high;
       the recorded channel run with IBIAS 9 us after RST_N
       (``make late-ibias``, kept in ``runs/late_ibias_tt.txt``), where the
       four starts fail and CAL_FAIL rises with trim code 0.
   * - R7
     - Releasing RST_N with TEST high ends the search at code 0 with DONE
       high and CAL_FAIL low; a 4-bit vote count wraps at 32.
     - Serious
     - TEST freezes the stored trim codes and the vote counter; 6-bit
       counter with the final code saturated at 15; CAL_FAIL at 0 or 15.
     - Logic bench cases: reset released in test mode, saturation and
       both ends.
   * - R8
     - A core-only block bench and the channel deck draw independent
       mismatch for one seed, so model_agreement misses 11 to 30% of the
       time.
     - Serious
     - The agreement bench measures bit weights and forced-trim carry
       steps in one ngspice run.
     - The agreement bench: ``bench/agreement.sp`` gives the weights at
       trim code 8 and the carries at trim codes 0 and 8 in one run, and
       the block decks of the same corner and seed give the rest. Row
       model_agreement, three seeds at each corner: 0.018 to 0.217 LSB
       (clean-clone sign-off run of 2026-12-23, extracted core).
   * - R9
     - The top-plate parasitic makes full scale about 1.174 V; a bench
       that converts with 391 uV misstates every step by 3%.
     - Minor
     - Benches take the LSB from the measured endpoints; the datasheet
       gives the span as built.
     - The channel, step and droop benches print the span or LSB they
       measured.
   * - R10
     - The divider pole at FB costs 12.9 degrees at a 40 Mrad/s
       crossover and leaves 50.5 degrees.
     - Minor
     - FB pole at least seven times the crossover; a small MIM across the
       upper resistor.
     - phase_margin on the loop bench at every corner.
   * - R11
     - A droop run after a full calibration takes about 19 minutes on one
       thread.
     - Minor
     - The droop bench forces the trim code through TEST from reset and
       skips calibration.
     - The droop bench; CI run time in the datasheet.

2 Second review
===============

A second reading of the plan and the specification, with nothing
simulated, gave four more cases. Each is given with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Writes only move bottom plates, so charge lost from X by leakage
       is never restored; at the budgeted 6.5 pA the error grows by
       0.5 LSB every 100 us.
     - A per-channel refresh (REFRESH with ADDR): every plate to VREFN,
       X and Y reset, stored code reloaded, no recalibration. The longest
       refresh interval is given in the datasheet.
     - Logic bench refresh case; the refresh bench holds code 1500 at ff
       and refreshes it (``make refresh-run``, kept in
       ``runs/refresh_ff.txt``: a step of 0.006 LSB).
   * - S2
     - Leaving test mode restored the trim code but not the top-plate
       charge that the test comparisons had reset, an error of about
       90 LSB.
     - Every change of a channel's effective trim code and every end of a
       test comparison run goes through the final reset and reload; an
       interrupted calibration restarts when TEST falls.
     - Logic bench test-mode case (reset counted, trim and code checked
       after TEST falls).
   * - S3
     - TEST made the sequencer repeat comparisons, so the droop bench held
       no code and measured nothing.
     - TEST forces the trim code and routes BUS to ATEST while codes still
       reach the plates; comparisons run only while TEST_CMP is high.
       The droop bench checks that OUT sits at the held code.
     - Logic bench test-mode case; the droop measurement fails when OUT
       is not at the held code.
   * - S4
     - The agreement row compared the channel with its own bit weights,
       so a block-bench model that leaves out Cp,Y would still agree.
     - The agreement bench must also run the model from the block-bench
       parameters that inl_model uses, with mismatch off, and report the
       larger of that gap and the seeded one.
     - The nominal agreement run predicts the carries from the block
       benches' unit values alone as well, and its figure is the larger
       gap; row model_agreement_nominal of the configuration at each
       corner, since the seeded row runs no nominal sample: 0.020, 0.455
       and 0.158 LSB at tt, ss and ff (clean-clone sign-off run of
       2026-12-23, extracted core).

3 Third review
==============

A third reading, of the drawn core's plan, the model, the agreement and the
simulation time, gave five cases. Each is given with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - A coupling row in femtofarads passed 0.3 fF from switch nets that
       swing 1.98 V at ff, which puts 0.45 LSB on a floating upper plate.
     - The core's row is the calibration coupling error in LSB: each
       moving net's extracted capacitance into b6 to b10 (and, for the
       termination and its switch nets, into X) times its swing, over
       1.28 fC; at most 0.1 LSB; a VSS cell between the switches of the
       two groups.
     - calibration_coupling in ``signoff/padtrim_core.toml`` (0.0023 LSB),
       with the measurement's tests in ``tests/test_measure_coupling.py``
       (a one-capacitor netlist with its hand-computed figure, swings not
       exchanged, a missing net fails); carry_dnl on the extracted core.
   * - T2
     - An agreement of carries predicted from weights measured in the same
       run agrees by superposition, so a model without Cp,Y passes.
     - Carries at forced trim codes 0 and 8; the nominal run also predicts
       from block-bench unit values alone; a test with Cp,Y left out must
       fail.
     - ``bench/agreement.sp`` forces trim codes 0 and 8; the nominal run
       also predicts from block-bench unit values. The recorded nominal
       run at tt in ``tests/test_agreement_recorded.py`` (made again on
       the core with the half-step plate) gives 0.020 LSB, 0.69 LSB with
       the bridge 2% large (fails, as required), and 0.49 LSB with Cp,Y
       left out, which does not exceed 0.5 LSB: that case is a listed
       miss, since the extracted core's Cp,Y is 49 fF, not the 150 fF of
       the plan.
   * - T3
     - The run-time budgets did not add up, and CI's recorded time came
       from a loaded machine.
     - Budgets per run, measured alone; benches brought to them without
       changing their codes or windows; the configurations run side by
       side in CI.
     - The CPU table and the CI time in the datasheet, and the time that
       ``.ci/run`` prints (1949 s, and 1783 s in the next run of the same
       benches, on a clean clone on 2026-12-23 with the model, agreement
       and flow benches in, over the 30-minute aim and within
       45 minutes, and listed as ci_time in ``signoff/pending``). signoff
       starts the locked rows in their order and a configuration's own
       rows after them.
   * - T4
     - A refresh holds every plate at VREFN for four cycles, so at code
       2047 OUT falls 0.77 V for about 1 us.
     - The refresh bench measures the excursion and its duration; the
       interval follows from the leakage at ff and 85 C with a margin of
       two.
     - The refresh bench, a recorded run at ff (``make refresh-run``,
       ``runs/refresh_ff.txt``, extracted core): OUT falls 0.782 V for
       1240 ns from the edge that takes REFRESH, and the drift of 0.52
       LSB/ms over the run's own 20 us hold gives an interval of 955 us.
       It is not a CI row, because CI is over its 30-minute aim.
   * - T5
     - Kit standard cells bring pfet_01v8_hvt, which the specification
       does not list.
     - The switch row is drawn from the specification's devices only.
     - LVS of the drawn core against ``circuit/padtrim_core.spice`` in
       ``signoff/padtrim_core.toml`` (537 devices, 26 ports).

4 Review of the drawn core and of the revised plan
==================================================

The channel on the extracted core was run at ff with more mismatch samples
than the configuration's five, and one sample's calibration was rerun with
the comparator's nodes saved (C1). A further reading of the plan with C1,
the model, the agreement and the simulation time gave C2 to C6. Each is
given with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - At ff a slow decision let the first stage run until the ramps
       reached the pair's drains; the tail rose and lifted the hold node by
       over 0.3 V, the next track left BUS 7.8 mV off, and sample 3 ended
       calibration at trim code 6 for a balance near 7.5.
     - The integration stops at a ramp level set by a detector on both
       ramps, whatever the decision; clamp cascodes then hold the pair at
       its tracking point while the latch resolves on frozen ramps. The
       event timing and 6 cycles a code are unchanged.
     - comparator_memory on the memory bench at every corner (0.0007,
       0.0009 and 0.0004 mV at tt, ss and ff) and comparator_resolution
       beside it, which the planted fault
       ``tests/faults/comparator_no_stop.patch`` fails; carry_dnl and
       trim_code at every corner and seed of the channel's configuration.
   * - C2
     - The comparator bench drives BUS through 5 kOhm, which restores the
       hold node in 14 ns and cannot show C1; a held-value error against a
       known step also carries the track switch's own injection.
     - The memory bench drives BUS through padtrim_buffer with its
       divider, IBIAS and 5 pF, its bus switch, the test switch and three
       off switches, with X reset and stepped through a unit capacitor in
       the channel's event timing. The figure is the difference of the
       held values at the next track's opening after decisions 0.1 mV
       above and below the bisected trip point.
     - The memory bench. The first-cut comparator missed 2 of the 4
       decisions either side of its trip point at tt and 1 at ff, which
       fails comparator_resolution and leaves comparator_memory without a
       value there; where it decided both ways its held values differed
       by under 0.002 mV. signoff counts a row without a value as an error
       and not as a caught fault, so the planted fault is aimed at
       comparator_resolution. Recorded in the design failures.
   * - C3
     - A longer track or a hold return through BUS cannot settle C1's
       49 ns recovery within 7 cycles a code, and 8 cycles a code breaks
       the 128-cycle row.
     - The excursion is prevented instead: fixed ramp-level stop and
       clamp. A delay was not used because the ramps rise three times as
       fast at ff as at ss. No preamplifier, so the noise budget is kept.
     - comparator_memory; comparator_noise (42.9 uV at ff on the noise
       bench, with the integration time taken to the stop);
       calibration_cycles and the logic bench, unchanged at 6 cycles a
       code.
   * - C4
     - The budgets added to 192 CPU minutes alone and the flow rows came
       late in the order of the rows.
     - The locked rows are reordered so that the flow, droop and power
       start first; the memory bench is budgeted from a whole CI run,
       counting its fault runs.
     - The CI time printed by ``.ci/run`` and the CPU table in the
       datasheet, from the clean-clone run named there (1949 s). The flow
       ends at 238 s, first of the long runs. The model bench takes 20
       to 64 s a run in CI and its fault's 30 reruns on the rebuilt,
       extracted layout 281 s; the agreement runs take 142 to 209 s, and
       the nominal ones 305 to 323 s.
   * - C5
     - Forced-code agreement cannot see a fault of the search, such as
       the code-6 result of C1.
     - In the nominal agreement run at each corner the channel also
       calibrates and the model runs its search; the figure is the larger
       of the forced-code carry gap and the difference of the final codes
       times the trim step.
     - ``bench/agreement_calibrate.sp``: after the forced-code levels
       TEST falls and the channel calibrates, and the model runs its
       search on the same parameters. Row model_agreement_nominal at each
       corner: final codes 8 and 8 at tt, 7 and 8 at ss (one code, 0.455
       LSB, which passes) and 8 and 8 at ff, channel and model, in the
       clean-clone sign-off run of 2026-12-23.
   * - C6
     - Tester windows from the model alone leave out buffer offset,
       output noise and droop, and rejecting parts on disagreeing COMP_OUT
       repeats rejects good parts.
     - ATEST windows on differences of back-to-back readings with a
       stated averaging and hold time; COMP_OUT judged by the majority of
       an odd number of repeats; final code within one code of the model.
     - ``tester/procedure.py`` and its tests: windows on the difference
       of two 20 us readings 22.25 us apart after one refresh, each
       tolerance the model's seeded spread plus the droop over the 46.25
       us hold plus four standard deviations of the output noise through
       the filter of one difference (from the noise bench's spectrum at
       ff); the majority of three COMP_OUT repeats; a final code within
       one code of the model's search. The tests fail a window of the
       wrong sign, a doubled reading and a missing read, pass a part one
       code from the model and fail one two codes away. The recorded
       forced-trim run at tt passes every window.

5 Review of the built channel
=============================

The landed channel was read against the specification and the plan for
faults between its parts, and the plan beyond the specification was then
read against the built netlists and logic (E1 to E5). The refresh findings
D3 and E2 to E4 belong to the refresh work that holds OUT during a refresh
and adds the automatic refresh, which is not built yet. They stand in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The search takes the ceiling of the balance code, so at small
       offset the residual lies between 0 and one trim step above balance
       (tt nominal: balance 7.38, code 8, worst carry +0.33 LSB), while the
       documents said the carries lie within half a step of zero.
     - Serious
     - A half-step plate on Y in polarity P only (padtrim architecture,
       Section 7.1), and the documents give the residual as measured.
     - The logic bench's centring cases: a balance of 7.3 ends at code 7
       (code 8 before the plate, recorded in
       ``runs/logic_centring_before.txt``), 7.7 at 8, and 7.9 with the
       crossings 0.45 code either side at 8 for both signs. The same three
       cases on the model, and the model's residual over a uniform balance
       (mean 0, 0.32 step rms, within 0.75 step). carry_dnl nominal
       within +/-0.25 LSB at every corner (channel bench, extracted core:
       -0.11, -0.03 and -0.20 LSB at tt, ss and ff, every corner ending at
       code 7, in the 1408 s clean-clone sign-off run of 2026-12-23).
   * - D2
     - The comparator's arrival in the flow's constraints (60 ns after the
       falling edge) came from no bench, while the comparator bench
       measured 79 ns at ss at its staircase overdrive.
     - Minor
     - The decision time is measured against overdrive from 10 mV to
       10 uV at every corner, the arrival is set from the ss figure at
       10 uV with the strobe output's bound and a margin (100 ns), and the
       flow is rerun on it.
     - The decision bench at tt, ss and ff and its row
       comparator_decision (at most 87.5 ns from the strobe at 10 uV:
       43.8, 76.8 and 28.8 ns); the flow rows on the new constraint,
       where the path from the comparator is now the worst setup path
       (5.33 ns of slack).
   * - D3
     - The refresh figures come from test mode, where OUT also drives BUS
       and ATEST.
     - Minor
     - A refresh bench in normal mode, with OUT held during the refresh.
     - Not built yet, part of the refresh work. Stands in
       ``signoff/pending``.
   * - E1
     - A half-step plate in both polarities pushes odd vote sums a whole
       step low: balance 7.9 with the crossings 0.45 code either side ends
       at code 7.
     - Serious
     - The plate acts in polarity P alone, so the crossings interleave at
       half a code and the halved count rounds for any offset.
     - The logic bench's 7.9 cases with offsets of both signs, which end
       at code 7 when the plate is held in both polarities (a trial run of
       the bench, not kept as a fault), and the model's tests of the same
       cases. The model bench prints the vote sum and the residual of
       every seed.
   * - E2
     - A standard transmission gate in series with OUT has a dead zone at
       mid-range at ss.
     - Serious
     - An lvt hold switch, or the first stage parted from the Miller
       node.
     - Not built yet, part of the refresh work. Stands in
       ``signoff/pending``.
   * - E3
     - An automatic refresh delays one write at 1 MS/s.
     - Serious
     - A refresh starts in a gap of writes where one comes, and the
       datasheet states the delay.
     - Not built yet, part of the refresh work. Stands in
       ``signoff/pending``.
   * - E4
     - The automatic refresh in test mode spoils the tester's windows and
       the droop bench, and the power bench cannot see it.
     - Serious
     - The mode waits while TEST is high and until DONE, and its share of
       power is computed from one refresh's energy.
     - Not built yet, part of the refresh work. Stands in
       ``signoff/pending``.
   * - E5
     - The half-step plate's net is Y's in polarity P and VREFP's
       otherwise, so its capacitance into X or the floating bits acts in
       calibration only: 1 fF into X moves every carry by about 0.27 LSB.
     - Serious
     - The plate stands at the far end of the trim column from the
       bridge, its route clear of the X strap, and its net counts in the
       core's calibration-coupling row into X and bits 6 to 10.
     - calibration_coupling in ``signoff/padtrim_core.toml``: 0.0023 LSB,
       with no capacitance from the plate's net into X or bits 6 to 10 in
       the extraction. carry_dnl nominal within +/-0.25 LSB at every
       corner.
