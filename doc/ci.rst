CI cost
=======

``.ci/run`` runs the tests of the measurement package, draws the front end, runs ``signoff run`` on
``signoff/frontend.toml`` and ``signoff/leoci.toml``, prints ``signoff/pending``, and ends with its
wall time and the CPU time of every process it started. Nearly all of it is the spec check of the
converter and the faults that follow it. CI must finish within 120 minutes, and the bound for a clean
clone alone on 8 cores is 60 minutes and 300 CPU-minutes.

Order of the runs
-----------------

signoff queues one run for each bench, corner and mismatch sample that a row needs, in the order of
the rows, the locked rows of ``signoff/leoci.limits.toml`` first and in that file's order, and starts
them as many at a time as it has cores. A run that an earlier row has queued is not run again. On 8
cores the queue is:

.. list-table::
   :header-rows: 1

   * - Row that queues it
     - Runs
   * - function_typical, function
     - codes at three corners
   * - dnl (inl, missing_codes and memory share these runs)
     - ramp at three corners, three samples each
   * - sndr
     - sndr at three corners, three samples each
   * - model_agreement
     - agreement at typical
   * - wakeup, power, powerdown, input_capacitance
     - wakeup at three corners, power, powerdown, input_cap at three corners
   * - fe_phase_margin, bias_startup
     - stability and startup at three corners
   * - logic_bench, logic_slack
     - logic, flow
   * - dnl_350 (stretch)
     - ramp_350 at typical
   * - dnl_four_samples (project; inl_four_samples and missing_codes_four_samples share these runs)
     - ramp at three corners, sample 4
   * - sndr_nominal (project)
     - sndr at typical without mismatch

The project's own rows come after the locked ones, and neither the order of the ``[[bench]]``
entries nor ``minutes`` (a time-out) moves a run, so nothing in the project can start agreement or
ramp_350 earlier. Both take about 20 minutes, start when the ramps and the sndr runs have left the
queue, and end the spec check.

The faults run after every other check, each in a copy of the project with a third of the cores.
Each reruns only the row it is aimed at, at every corner and sample of that row. The circuit faults
are therefore aimed at rows of one short run each: ``bias_no_start`` at ``bias_startup`` (the bias
cell alone at three corners, under a minute each) and ``s2_inputs_swapped`` at ``sndr_nominal`` (one
model run at typical without mismatch). Aimed at the wakeup and sndr rows they reran twelve
converter runs, nine of them model benches, for 33 minutes.

Cost of each bench
------------------

The clean-clone run of ``.ci/run`` on 4d02634 (2026-12-21, empty HOME, the machine otherwise idle)
took 53.2 minutes (3191 s) and 299.2 CPU-minutes (297.5 user, 1.7 system) on 8 cores: the spec check
of the converter 2903 s, its faults 264 s, and the tests, the layout and ``signoff/frontend.toml``
under a minute together. A second clean-clone run on 9473238, which differs only in how the
level search is written, gave the same figures in 49.3 minutes and 284.9 CPU-minutes, so the spread
between two runs is about 5%. The review's clean-clone run of 797698e took 98.5 minutes and 449.8
CPU-minutes. Run-minutes are read from the first and last file of each run folder. With at most
eight runs on 8 cores they are CPU-minutes within a few percent, while the earlier run shared its
cores and gives upper bounds only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before
     - Runs now
     - Minutes a run at typical
     - Run-minutes before
     - Run-minutes now
     - Share now
   * - ramp
     - 9
     - 9
     - 18.2 to 18.6
     - 278
     - 172.1
     - 58%
   * - sndr
     - 9, and 9 more for its fault
     - 10, and 1 more for its fault
     - 5.1 to 5.8
     - 59, and the fault about 27 minutes of wall time, two runs at a time
     - 50.2, and 4.4 for the fault
     - 17%
   * - agreement
     - 1
     - 1
     - 23.4 (3.9 of block runs, then a ramp)
     - under 43 with ramp_350
     - 23.4
     - 8%
   * - ramp_350
     - 1
     - 1
     - 16.6
     - under 43 with agreement
     - 16.6
     - 6%
   * - codes
     - 3
     - 3
     - 5.0
     - 35
     - 14.4
     - 5%
   * - wakeup
     - 3, and 3 more for its fault
     - 3
     - 2.3
     - 9, and the fault's
     - 7.1
     - 2%
   * - power, powerdown, input_cap, stability
     - 8
     - 8
     - 3.7, 0.7, 0.1, 1.2
     - under 20
     - 8.4
     - 3%
   * - startup, logic, flow
     - 5, and 1 more for the logic fault
     - 5, and 4 more for the bias and logic faults
     - 0.2, 0.1, 1.4
     - under 20
     - 2.2, and under 1 for the faults
     - 1%

Minutes a run at typical are those of the same run, eight runs at a time. Alone, one run costs about a
tenth less: the short ramp of the next section took 262 CPU-seconds alone and 291 to 305 CPU-seconds
with eight copies running at once (fast_hot, sample 1, 2026-12-21). Before this change the same benches
at typical took 5.6 (codes), 18.4 to 19.2 (ramp), 4.7 to 4.9 (sndr), 22.7 (agreement), 1.8 (wakeup),
3.6 (power) and 1.4 minutes (stability), four to ten runs at a time (``signoff sim`` on the circuit of
797698e, 2026-12-21). The circuits are the same. The faults' reruns account for about 50 of the 150
CPU-minutes saved. The rest is a slower spec check in the earlier run, 3880 s against 2903 s now for
the same runs and one more; nothing recorded of that run says why.

The spec check's last runs were agreement (25.0 to 48.4 minutes into the check) and ramp_350 (30.5
to 47.1). Queued first, the same runs would have ended the check at about the total run-minutes over
eight cores, about 37 minutes. The eleven ramps (nine for the linearity rows, ramp_350 and the one
in agreement) are 11 of the 40 runs and 70% of the CPU time, and a 2-core machine would need about
100 minutes for them alone.

Cost after the offset work
--------------------------

The clean-clone run of ``.ci/run`` on 1e4919e (2026-12-21, empty HOME, the machine otherwise idle)
took 68.4 minutes (4105 s) and 387.4 CPU-minutes (385.4 user, 2.0 system) on 8 cores, over the bound
of 60 minutes and 300 CPU-minutes: the spec check of the converter 3536 s and its faults 514 s. Both
sign-off runs ended SIGNOFF PASS, every row met and every fault caught. Run-minutes of the same run, eight runs at a
time, against the run on 4d02634:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run before
     - Minutes a run now
   * - ramp
     - 9
     - 18.2 to 20.4
     - 19.7 to 21.3
   * - sndr
     - 10, and 1 for its fault
     - 5.1 to 5.8
     - 9.8 to 12.9
   * - agreement
     - 1
     - 23.4
     - 11.3 to its search, the ramp beside it about 20
   * - codes
     - 3
     - 5.0
     - 6.8 to 7.1
   * - power
     - 1
     - 3.7
     - 5.7
   * - wakeup
     - 3
     - 2.3
     - 2.9 to 3.2

Two things add to it. The comparator search costs 8.8 CPU-minutes alone at typical (111 conversions,
a copy of the run's deck with and without ``rshunt``, 8.8 minutes both), against about 3.5 for the
chain and latch decks it replaced, in each of the eleven runs of the model benches. And every converter
bench costs more a conversion with the short latch mirrors, PHI2D and the new second stage: 4.8 s a
conversion in the search against 3.5 s before, and 10 to 50% more in codes, power and the ramps,
although the ramps now have 6% fewer conversions. The cause of the slower conversions was not
traced. The largest whole trip point of the run is 17.5 mV, so a search of six rounds over +-32 mV
(96 conversions) would hold every comparator, and the two short block decks of the model bench can
run beside the search; both were written but not run in a clean clone, and are not in the project.
The bound is listed in ``signoff/pending``.

Cost with the rows of four samples
----------------------------------

The clean-clone run of ``.ci/run`` on 92ec562 (2026-12-21, empty HOME, the machine otherwise idle)
took 74.8 minutes (4488 s) and 474.2 CPU-minutes (472.6 user, 1.6 system) on 8 cores: the spec check
of the converter 3906 s and its faults 545 s. ``signoff/frontend.toml`` ended SIGNOFF PASS and
``signoff/leoci.toml`` SIGNOFF OPEN, with dnl_four_samples pending and every fault caught. The rows
dnl_four_samples, inl_four_samples and missing_codes_four_samples share one ramp of mismatch sample 4
at each corner and reuse the dnl row's runs of samples 1 to 3. Their three ramps are queued after the
locked rows, start about 46 minutes in, beside ramp_350 and the sndr run without mismatch, take
19.2 to 19.6 minutes, and end the spec check. Against the run on 1e4919e they add 6.4 minutes of
wall time and 86.8 CPU-minutes, of which the three ramps are about 58. The ramps of samples 1 to 3
took 21.0 to 25.2 minutes eight at a time, the sndr runs 11.2 to 13.0 minutes and codes 6.3 to
6.8 minutes. The kit-cell drivers add eight MOS ahead of the converter, and the rest of the increase
was not traced.

Comparator search and ramp span
-------------------------------

The model benches' comparator search (``benches/char_search.sp``, 111 conversions) replaced the chain
deck (23 conversions) and the separate latch deck, so each run of ``sndr`` and ``agreement`` costs
about 5 CPU-minutes more (previous section). Three changes pay for part of it:

- The search deck asks ngspice for a 200 ps output step. At 50 ps the output step also bounds the
  time step, and the run took 15527 time points against 13079 at 200 ps with the same whole trip
  points and trip points before the latch within 0.1 mV (typical, no mismatch, a scratch copy of the
  deck, 2026-12-21).
- The linearity ramp spans -400 to +400 mV, 128 steps a pass, a full LSB beyond T1 and T15, instead
  of -425 to +425 mV. With the offsets of the present latch the largest whole trip point in the
  search lies within 20 mV of its level, and a level beyond the span fails the ramp's
  post-processing rather than passing. This takes 16 of the 283 conversions off each of the eleven
  ramps, and ``benches/ramp_tb.sv`` follows the same span.
- The agreement bench starts its transistor ramp before its block simulations and runs the two side
  by side, so it takes about the ramp's time rather than the sum. Its CPU time is unchanged.

Integration settings of the ramp
--------------------------------

The converter benches integrate with gear, reltol 1e-3 and trtol 7 (``.option xtrtol=7`` in each deck,
since the co-simulated encoder lowers trtol to 1). The short two-way ramp over transitions 5 to 7
(``ramp_short`` in ``benches/blocks.toml``, 72 conversions at the linearity ramp's 1/8 LSB a pass)
was run with these settings and with gear, trtol 1 and reltol 1e-4 (``ramp_short_reference``), with
two mismatch samples at slow_cold and fast_hot (``signoff sim benches/blocks.toml ramp_short
ramp_short_reference --samples 2``, 2026-12-21, extracted front end). Levels in mV, both passes
together:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Transition
     - gear, trtol 7
     - reference
     - Difference
   * - slow_cold, 1
     - T4, T5, T6, T7
     - -195.31, -170.31, -104.69, -35.94
     - -195.31, -170.31, -104.69, -35.94
     - 0
   * - slow_cold, 2
     - T5, T6, T7
     - -160.94, -95.31, -48.44
     - -160.94, -92.19, -48.44
     - 3.125 at T6, one combined step
   * - fast_hot, 1
     - T4, T5, T6, T7
     - -195.31, -164.06, -95.31, -35.94
     - -195.31, -164.06, -95.31, -35.94
     - 0
   * - fast_hot, 2
     - T4, T5, T6, T7
     - -201.53, -157.81, -89.06, -51.56
     - -201.53, -157.81, -89.06, -51.56
     - 0

Every level lies within one step of the combined grid (1/16 LSB, 3.125 mV) of the reference. With the
eight runs at once a short ramp took 5.3 to 5.6 minutes with these settings and 10.8 to 11.7 minutes
with the reference. Trapezoidal integration was faster but failed in three of its four runs (design
failures, Trapezoidal integration on the tiled core), so the ramps keep gear.
