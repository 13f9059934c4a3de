Design review
=============

The plan was reviewed before design work by hand calculation from the kit's model cards. Each finding below
gives the failing case that was shown, its severity, the change made to the plan, and the bench or run that
covers it in this project. The rows of the specification named here are judged by ``signoff run
signoff/leoci.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input switches sized for a 50 ps time constant add about 115 fF of channel and overlap, so the input
       capacitance reaches 388 fF at typical and 403 fF at slow_cold against 350 fF.
     - breaks input_capacitance
     - Input switch time constant relaxed to 150 ps at slow (phi1 still holds over ten), reference switch 60 ps,
       Cu1 = 9 fF, channel and junctions budgeted one by one (290 fF typical, 310 fF slow).
     - input_capacitance row at every corner (bench ``input_cap``), driven in antiphase (case 1 below)
   * - 2
     - The Cgd Miller term of an 8 um pair pulls k1 and k2 to about 0.58, so G is about 2.1 and only 88% of it
       is reached at the strobe. The random offset then comes to 5.3 to 5.6 mV, an 11 to 19% chance of one code
       width over 0.5 LSB in the nine ramp runs.
     - risk to dnl
     - A1 = A2 = 3, Cgd neutralization in both stages, k1 and k2 of at least 0.55, G of at least 2.5 at the
       strobe, latch offset budgeted at 6 mV, strobe at 0.85 ns.
     - dnl and inl rows with mismatch; bench ``stability`` prints k1, k2, a1, a2 and G at the strobe
   * - 3
     - At the levels one step from a slice the far slice's pair sees 90 to 136 mV and compresses, moving those
       transitions 1.8 to 5.6 mV toward the nearer slice against 1.2 mV budgeted. A model with linear gains
       misses about 0.07 LSB of it.
     - risk to dnl, inl, model_agreement
     - 4 mV of systematic error budgeted at every corner. The model takes the front end's large-signal transfer
       curve from block simulation.
     - bench ``ramp`` prints ``slice_pull_mv``; bench ``sndr`` prints the trip points before the latch, and the
       model_agreement row compares model and transistor transition levels
   * - 4
     - With the power-down gate after the clock buffer and the non-overlap stages, every toggling node draws
       C x 1.26 V x 250 MHz in power-down at fast_hot, and 16 fF already uses the 5 uA.
     - breaks powerdown_current
     - The power-down gate is the first stage after CLK and gates every output of the clock generator, clkd
       included. The bench's clock buffer has its own supply.
     - powerdown_current row at fast_hot with the clock running (bench ``powerdown``)
   * - 5
     - With the same mid-step input before and after power-down, the SR holds and the logic keep the right code,
       so the wake-up time reads near zero even if the bias never starts.
     - risk, a row that cannot fail
     - The input is held far from the target code until power-down and stepped to mid-step while powered down.
       The time runs from power-down release to the last wrong code. A planted fault keeps the bias from starting.
     - wakeup row (bench ``wakeup``); the ``bias_no_start`` fault failed it (40.3 to 60.0 ns) while it
       was aimed there, and is now aimed at the bias_startup row (finding 30)
   * - 6
     - About 50 tail gates of L = 0.5 um load VBN with about 1 pF, which a 40 uA bias needs 14 to 19 ns to
       charge before settling to 2%.
     - risk to bias_startup, wakeup
     - Tails of L = 0.26 um and a VBN load under 0.3 pF.
     - bias_startup row at every corner (bench ``startup``), wakeup row
   * - 7
     - Three-input majority with a 0 padded below T[0] turns code 1 into code 0, and a 1 padded above T[14]
       loses code 14.
     - breaks function
     - A 1 is padded below T[0] and a 0 above T[14].
     - function rows (bench ``codes`` reaches codes 0, 1, 14 and 15); logic_bench row (codes 0, 1, 14 and 15 with
       single bubbles) and the ``encoder_pad_below`` fault
   * - 8
     - If both stages open their offset switches together, the second stage does not store the front end's
       charge-injection step, about 0.7 mV at the input.
     - small risk
     - Front-end offset switches open first (phi1e1), second-stage ones 30 to 60 ps later (phi1e2), input
       switches last.
     - bench ``codes`` prints the order and gaps of the clock phases; ramp rows
   * - 9
     - Latch k driving T[k] leaves T[0] floating and feeds an unknown into the corrector.
     - breaks function
     - Latch k drives T[k-1].
     - function rows; logic_reset row
   * - 10
     - A middle slice drives nearly all 16 Cu2 units plus its own 26 fF, so tau1 is about 225 ps at typical and
       265 ps at slow, not 200 ps.
     - risk, feeds 2
     - tau1 budgeted at 265 ps at slow, G taken at the strobe instant.
     - bench ``stability`` prints tau1 and tau2
   * - 11
     - A circuit fault aimed at a ramp row reruns nine 1 us ramps, which brings CI to about 240 CPU-minutes.
     - risk to the CI time limit
     - Circuit faults are aimed at rows of one short run each (the bias_startup row and the model's
       sndr_nominal row since finding 30). The ramp's CPU time is measured at slow_cold before its step
       is fixed.
     - CI run time, recorded with each change
   * - 12
     - The switch gates, six phase lines and tapered drivers switch about 1.7 pF a cycle, 0.6 mW rather than
       0.42 mW.
     - budget, no row breaks
     - Clock generator line raised to 0.6 mW, total 3.55 mW against 4.5 mW.
     - power row (bench ``power``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Driving one input at a time counts the coupling between VINP and VINN once. Driven in antiphase it counts
       twice, so 20 fF of coupling between the inputs adds 40 fF to each side, not 20 fF.
     - risk to input_capacitance
     - The bench drives VINP and VINN in antiphase and divides each side's current by that side's own pin
       voltage. The extracted front end is not drawn yet, so the figure is still the schematic's.
     - input_capacitance row (bench ``input_cap``)

Review of the first converter
-----------------------------

The first whole converter was read as netlists and benches, and a few short runs were made on its
schematic at slow_cold and typical with mismatch samples 1 and 2 of the default seed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A ramp from -110 to +30 mV and back at slow_cold, sample 1: T5 and T6 set on the way up and never
       cleared on the way down, and T7 never set. In sample 2 the falling transitions of T5, T6 and T7
       sat 4.5, 14 and 39 mV below the rising ones. The grounded reset left a few millivolts unresolved
       at the end of the strobe, and the SR hold kept the previous bit.
     - breaks dnl, inl; would break sndr
     - The latch gets a precharged second latch that regenerates in every cycle and a NAND hold behind
       it, and four times the mirror current, switched by the strobe. A 1 mV input after 40 mV of the
       other sign is decided by its own sign at every corner, with 0.25 ns to spare at slow_cold.
     - row ``memory`` (two-way ramp, three samples at every corner); bench ``latch`` in
       ``benches/blocks.toml``
   * - 14
     - A ramp that only rises cannot tell a static offset from a comparator that keeps its last
       decision, so the clean single transitions of the first ramps proved nothing.
     - verification gap
     - The linearity ramp rises at 1/8 LSB and falls on the same grid shifted by 1/16 LSB. DNL and INL
       come from both passes together, and the row ``memory`` requires the two passes to agree within
       one step. On the first latch, without mismatch, it reads a difference of 0.32 LSB at slow_cold.
     - rows ``memory``, ``dnl``, ``inl``
   * - 15
     - The ramp took 36.7 CPU-minutes at slow_cold, and a whole CI run 71 minutes and 387 CPU-minutes
       on 8 cores, which could not finish on 2 cores.
     - risk to every landing
     - ``xtrtol=7`` in the converter benches (half the time, checked against a trtol 1, reltol 1e-4
       ramp), a span that just shows codes 0 and 15, and the two-way ramp at the same count of
       conversions. The remaining excess is recorded with the ramp attempts in the design failures.
     - CPU time printed at the end of ``.ci/run``
   * - 16
     - The gain at the strobe is 1.77 to 1.83 on the schematic against 2.5 planned, so the second-stage
       and latch offsets reach the input about 1.4 times larger than budgeted.
     - risk to dnl
     - The budget was recomputed from the latch offset measured with mismatch (5.1 mV) and the gain of
       1.6 at the strobe on the extracted front end. It does not close: the two-way ramps put the
       transitions 10 to 16 mV (one sigma) from their ideal levels, so dnl and inl stay unmet, with
       three recorded attempts (design failures, DNL and INL with the drawn front end).
     - rows ``dnl`` and ``inl``; bench ``stability`` prints G at the strobe
   * - 17
     - The offset phases open 27.7 to 30.1 ps apart with the real switch loads, under the 30 to 60 ps
       planned.
     - small risk
     - The clock generator's block bench now loads each phase with the real switch gates, and the
       opening taps were retuned to about 40 ps at typical, inside 30 to 60 ps at every corner and at
       the six crossed corners.
     - phase figures of bench ``codes`` at every corner; bench ``clkgen``

Review of the drawn converter
-----------------------------

The converter with the first drawn front end was read as netlists, scripts and benches, with one whole
clean-clone run of the sign-off. The findings on the front end's layout and on the offsets are below
with their cover. The numbers are those of the plan's review table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Without mismatch at typical the trip points before the latch sat +4.5 to +7.4 mV at comparators 1
       to 7 and -3.2 to -4.1 mV at 9 and 10, a pull toward the middle slice. The Cu1 units of all five
       slices shared one array, so the gate routes ran 70 um for the middle slice and 126 to 224 um for
       the others, P and N of a slice had different shields, and the lower dummies sat on the gate nets.
     - breaks dnl, inl
     - The front end is redrawn as five identical tiles, each half with its own 2 x 2 common-centroid Cu1
       core and a ring of dummies on VSSA, P and N mirrored. Extracted, the slice inputs of every slice
       and both sides agree within 0.05 fF and the four units of a side couple to their gate within
       0.04 fF of each other. The agreement bench at typical without mismatch puts every trip point
       before the latch within 1.76 mV of its level (``signoff sim signoff/leoci.toml agreement --corner
       typical``, 2026-12-20).
     - row ``systematic_trip`` (2 mV, bench ``agreement``), ``layout/wiring.py`` on the extraction, rows
       ``dnl`` and ``inl``
   * - 24
     - Random offset two to three times its budget: transition levels 10.7 mV one sigma, latch offsets
       in place about 12 mV at the latch input against 6.4 mV in a separate deck of latches, chain
       gains 1.56 to 2.16, largest DNL and INL 0.625 LSB.
     - breaks dnl, inl, sndr
     - The model bench now searches every comparator's trip point in the converter, so the terms are
       taken in place at every corner and sample (finding 28). The search showed that the latch decided
       on its diode nodes, which lagged the input by about 0.4 ns and still carried the second stage's
       early phi2 transient at the strobe, -14 to +15 mV at the latch input without any mismatch. The
       mirrors went to 0.3 um (ratio 5), the equalizer is held into phi2 by PHI2D, and the second stage
       takes its whole drop on its loads (finding 29). The whole trip points spread 3.7 to 7.7 mV one
       sigma over the nine samples and DNL and INL are 0.450 and 0.305 LSB at worst, both rows met. The
       latch offset in place meets its 6 mV in two of the nine samples (up to 11.6 mV at slow_cold), and
       the chain gain with mismatch falls to 1.92 (latch notes, Offset in the converter, and the pending
       list).
     - clean-clone ``.ci/run`` on 1e4919e; bench ``sndr`` prints every comparator's terms; rows ``dnl``,
       ``inl`` and ``sndr``
   * - 25
     - The amplifier pairs were single 8 um fingers in separate guard rings 6 um apart against ng=4 in
       the schematic, and the switches single fingers, so the extracted devices were not the simulated
       ones and the pair had no matching structure.
     - risk to offset and the extracted view
     - Each pair is one ten-finger device, dummy A A B B B B A A dummy, common-centroid, with the dummies
       tied to the tail; the tail has two fingers and every switch the schematic's finger count.
     - LVS of ``signoff/frontend.toml`` (277 devices and 40 ports match, the dummies dropped as shorted)
   * - 26
     - A latch of 4.5 mV by sizing alone breaks the second stage or the power: twice the input pair
       adds 15 to 20 fF to the second stage's output, and four times the cross-coupled pair slows the
       rise to the trip point at slow_cold.
     - latch budget out of reach as written
     - The excess in place was the lag of the diode nodes, not the kick into the second stage: a
       separate deck of latches driven through 8.8 kOhm and 26 fF gave 8.4 mV against 7.2 mV through
       3.4 kOhm, the same offsets scaled by 1.17, and the differential kick before the decision stayed
       under 0.2 mV. No device that loads the second stage grew. The split by block puts 6.6 mV of the
       latch offset in place on the latch's own devices, 4.3 mV of it on the input pair.
     - split benches of ``benches/blocks.toml`` (latch notes); bench ``latch`` at slow_cold and
       slow_hot for the 1 mV decision
   * - 27
     - With 9 fF units a chain gain of 2.2 needs k1 of 0.6, out of reach with the gate nets' 15 to 25 fF
       of wiring, and every fF on a second-stage gate net costs about 3.6% of chain gain while the Cu2
       array kept the shared layout.
     - gain target out of reach as written
     - Gate wiring cut to 9.7 to 9.8 fF (the 6 fF aimed at is not reached, see the layout document),
       the offset switch narrowed to 2 um and the neutralization capacitors set to cancel the drawn
       gate-to-drain coupling too. k1 is 0.626, 0.655 and 0.593 at typical, slow_cold and fast_hot
       (``signoff sim signoff/leoci.toml stability``). The Cu2 array has each second-stage input's four
       units in one column with the pin on its strap, 2.6 fF of wiring on every SPk and SNk against
       6.3 fF before. The second stage's load drop is not changed here.
     - row ``k1`` at every corner (bench ``stability``), chain gains printed by bench ``sndr``
   * - 28
     - The ramp's grid is too coarse for a 1 mV latch offset, and a fixed ramp fine enough costs about
       800 conversions a sample.
     - model resolution out of reach as written
     - ``benches/char_search.sp`` bisects the fifteen comparators side by side in one transient, one
       conversion each a round, seven rounds over +-64 mV (105 conversions after five lead
       conversions), and brackets every whole trip point within 1 mV. It replaces the chain deck and
       the separate latch deck.
     - bench ``sndr`` (``search_resolution_mv``), tests of ``leoci.characterise.search_parameters``
       with known answers, CPU time in the CI cost notes
   * - 29
     - The second stage's residual alone is about 2.5 mV at the input with A2 = 2.5, so 3 mV before
       the latch leaves almost nothing for charge injection.
     - before-latch budget does not close at A2 = 2.5
     - The loads take the whole drop (no shared common-mode resistor, 19.7 um loads, 80 uA tail), so
       A2 is 3.07 to 3.31 and the chain gain 2.41 to 2.76 without mismatch. The tail of 100 uA of the
       plan left the fast_hot tail 10 mV from triode. The split puts 3.3 mV of the 3.8 mV before the
       latch on the second stage, so the random term before the latch stays above 3 mV.
     - bench ``sndr`` (trip points before the latch), split bench ``split_s2``, rows ``power``,
       ``s2_phase_margin``, ``wakeup``

Review of the tiled front end
-----------------------------

The tiled front end was read with one whole clean-clone run of the sign-off on what landed
(797698e, 2026-12-21), and a short ramp was profiled.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - CI took 98.5 of its 120 minutes and 449.8 CPU-minutes on 8 cores. The nine extracted ramps
       were two thirds of the spec check, ramp_350 and the agreement ramp started last, and the faults
       then reran sndr in nine samples and wakeup at three corners for 33 minutes. A conversion costs
       167 timepoints and about 650 Newton iterations, 90% of the time in the 731 MOS, and the
       in-place comparator search of the offset work would add about 100 conversions to each model
       bench.
     - risk to every landing
     - Each circuit fault is aimed at a row of one short run: ``bias_no_start`` at bias_startup and
       ``s2_inputs_swapped`` at the new model row sndr_nominal (typical, no mismatch). signoff queues
       runs in the order of the locked rows, so the project cannot start agreement and ramp_350
       first. Trapezoidal integration failed on the short ramp (co-simulation time reversals at
       slow_cold, timestep too small at fast_hot), and a 1 ns maximum step, ``bypass=1`` and
       ``maxord=3`` gained nothing, so the ramps keep gear with trtol 7, which the short ramp puts
       within one combined step of the trtol 1, reltol 1e-4 reference. Nothing is measured more
       coarsely.
     - clean-clone ``.ci/run`` of 4d02634: 53.2 minutes and 299.2 CPU-minutes, every fault caught;
       benches ``ramp_short`` and ``ramp_short_reference`` in ``benches/blocks.toml``; the CI cost
       notes
   * - 31
     - A fourth mismatch die (kit-cell drivers ahead of the converter) put T9 and T10 17.5 mV off,
       code 9 about 1.7 LSB wide.
     - breaks dnl
     - Shorter latch mirror outputs, wider equalizer, larger second-stage pair; 0.57 LSB remains.
     - rows dnl_four_samples, inl_four_samples, missing_codes_four_samples
