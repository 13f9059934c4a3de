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

Every level lies within one step of the combined grid (1/16 LSB, 3.125 mV) of the reference. A short
ramp took 279 to 300 s with these settings and 600 to 661 s with the reference, four runs at a time.
Trapezoidal integration was faster but failed in three of its four runs (design failures,
Trapezoidal integration on the tiled core), so the ramps keep gear.
