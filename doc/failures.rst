Design failures
===============

Each entry gives what failed, its cause and the fix. Failures of the bias generator and the clock
generator are kept with their blocks, in ``bias.rst`` and ``clkgen.rst``.

Latch stuck at slow_cold with an equalizing reset
-------------------------------------------------

The first latch reset its outputs by shorting OUTP to OUTN through one NMOS, which leaves them at
the trip point of the cross-coupled pair (about 0.57 V at typical) and so starts regeneration
from the metastable point. At slow_cold the outputs sit near 0.6 V, the switch gate has only
about 0.5 V of drive above them, and its resistance no longer breaks the cross-coupled loop. The
latch kept its first decision for every later conversion (a scratch run of one slice, three
second-stage amplifiers and three latches with ideal clocks).

Fix: each output is held at VSSA by its own NMOS during reset, which has the full supply as gate
drive, and the mirror output devices were doubled so that the outputs still reach the trip point
within about 0.3 ns after the strobe (0.34 ns from strobe to T at typical and at slow_cold in the
same scratch run). The latch tail went from 25 to 20 uA to pay for the larger mirror current. For matching, the
input pair later grew to 3/0.5 um, the mirror devices to 2/0.3 and 4/0.3 um and the cross-coupled
pair to 1/0.26 um, which moved T to about 0.42 ns after the strobe in the same scratch run.

Slow regeneration from a grounded reset with a unity mirror
-----------------------------------------------------------

With each output reset to VSSA and a 1:1 mirror, the outputs rose from ground with 12.5 uA each,
and T settled 0.65 ns after the strobe at typical, over the 0.4 ns budget. The 1:2 mirror above
is the fix.

Encoder latency one cycle short in co-simulation
------------------------------------------------

The first codes run placed every transition about 12 mV low when read with the encoder's two
cycles of latency. The encoder had in fact produced each code one cycle early. The adc_bridge that
carries CLKD into the Icarus model had separate low and high thresholds, so every falling edge
crossed through an unknown state, and Verilog saw two negative edges (1 to x, then x to 0). The
first edge captured T and the second registered D from the new capture.

Fix: the bridges into the logic use one threshold, half the logic supply. A short co-simulation of
the encoder alone then gave D one full cycle after the capture edge, as the RTL is written.

Co-simulation output delay
--------------------------

d_cosim delays every output by 1 ns unless told otherwise, which moved D 1.26 ns past the falling
CLK edge in the first converter run. The model now sets ``delay=10p``.

Start-up bench stalls at the default tolerance
----------------------------------------------

The supply-ramp part of the ``startup`` bench stopped with "timestep too small" on its first
steps at the default relative tolerance of 1e-3 (with and without KLU, gear integration). The
converter benches run at 1e-3 with KLU to save time, so the start-up deck sets ``.option
reltol=1e-4`` for itself.

Codes bench ran its transient twice
-----------------------------------

With ``.meas`` lines in the netlist beside a ``.control`` block that calls ``run``, ngspice ran the
transient a second time after the block. The Icarus model cannot be started twice in one process
(ngspice printed "This VVP simulation has already run and can not be reused"), so the second run
had an encoder with no ports and the run was void, at slow_cold and fast_hot alike. The first pass
had already written a correct record (no code error at either corner).

Fix: the clock-phase measurements moved into the ``.control`` block, after ``run``.

Stability bench stalled at slow_cold
------------------------------------

The stability deck started its clock low, which puts the converter in phi2 at the operating point,
with every front-end input floating on its capacitors. At slow_cold the operating point then failed
through gmin and source stepping, and the transient that follows never finished within 20 minutes.

Fix: the clock starts high, so the operating point is taken in phi1, where every amplifier input is
held by its offset switch. The converter benches start their clock high for the same reason.

Gain at the strobe below the plan
---------------------------------

In the stability bench of ``signoff run signoff/leoci.toml`` (2026-12-19, schematic) k1 = 0.64,
A1 = 2.18, k2 = 0.61 and A2 = 2.08 at typical, so the gain at the strobe is G = 1.77 against the
plan's 2.5 (1.80 at slow_cold, 1.83 at fast_hot). The pairs reach a gm/Id near 10
rather than 12.5 at their drain current, because of the body effect and output conductance at
L = 0.13 um. Widening the pairs (12 um and 4.5 um) raised A1 and A2 to 2.40 and 2.33 but lowered k1
and k2 to 0.55 and 0.54, so G fell to 1.66, and the change was undone. This is still open. It
raises the input-referred offset of the latch and second stage by about 1.4 against the budget. Larger neutralization capacitors with the wider
pairs are the next step.

Offset-phase spacing short in the converter
-------------------------------------------

In its block bench the clock generator opened PHI1E2B 43 ps after PHI1E1B at typical. With the
converter's real switch loads the spacing is 27.7 ps at typical, 30.1 ps at slow_cold and 28.3 ps at
fast_hot (codes bench), against the plan's 30 to 60 ps. The second-stage offset switches still open
before the input switches (42.7, 51.0 and 36.2 ps later), so the order holds. The block bench had
lumped capacitors where the converter has switch gates, and PHI1E1B carries about twice the 40 fF
that the bench assumed. Fix: the bench now drives the real switch devices, and the PHI1E1B driver
and the opening taps were resized (clock generator notes). The codes bench of the converter with
the drawn front end then gave 42.3 and 44.3 ps at typical.

Linearity misses at slow_cold with mismatch
-------------------------------------------

In the linearity ramps of ``signoff run signoff/leoci.toml`` (schematic, 1/16 LSB steps, fixed-seed
mismatch), slow_cold sample 1 gave a largest DNL of 0.754 LSB and INL of 0.825 LSB. Transitions 7 and 11
sat 55 and 46 mV above their ideal levels, each as a clean single transition. This was first read as a
static offset. That reading was wrong, because a comparator that keeps its last decision also gives clean
single transitions on a ramp that only rises. A ramp that rose and fell again showed the memory (next
entry), and the latch was the cause.

Comparator with memory at slow_cold
-----------------------------------

A ramp from -110 to +30 mV and back, 1/16 LSB a conversion, at slow_cold with mismatch samples 1 and 2:
in sample 1, T5 and T6 set on the way up and never cleared on the way down, and T7 never set. In sample 2
the falling transitions of T5, T6 and T7 sat 4.5, 14 and 39 mV below the rising ones. Latch 6 of sample 1,
with about +3 mV from its second stage, still had both outputs at 0.49 and 0.51 V 0.6 ns after the
strobe. Each output was reset to VSSA, so most of the window went into charging both outputs up to the
threshold of the cross-coupled pair, a small input was not decided before the next reset, and the SR hold
then kept the previous bit. The two-way ramp of this project shows the same fault on the schematic
without mismatch: ``signoff sim signoff/leoci.toml ramp --corner slow_cold --samples 0`` on the old latch
gave ``rise_fall_lsb = 0.317`` at transition 14 and ``memory_free = 0``.

Fix: a precharged second latch between the regenerative latch and the hold, which starts every cycle
from VDDA and regenerates on its own, so the hold is set or reset afresh in each cycle, and four
times the mirror current, switched by the strobe, so that a 1 mV input is resolved 0.25 ns before the
window closes at slow_cold (latch notes). The two-way ramp at slow_cold with mismatch sample 2 on the
drawn front end then read ``rise_fall_lsb = 0.067`` and ``memory_free = 1``.

Ramp CPU time over the aim
--------------------------

The 250 MS/s linearity ramp of the first converter (270 conversions at 1/16 LSB, 1.1 us) took 36.7
CPU-minutes at slow_cold, against an aim of 12. About 90% of the time is spent evaluating the PSP models
of the converter's transistors, and ngspice lowers the truncation-error tolerance (trtol) to 1 for the
whole circuit because of the co-simulated encoder.

The attempts, each timed on the same 35-period stretch of a ramp at slow_cold (schematic, first latch,
one ngspice process alongside other runs, so the times carry a few percent of load noise):

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time
     - Kept
   * - gear, KLU, reltol 1e-3, 100 ps print step (as before)
     - 219 s
     - yes
   * - ``xtrtol=7``
     - 114 s
     - yes
   * - ``xtrtol=7`` with a 200 ps print step
     - 114 s
     - no, no gain
   * - ``xtrtol=7`` with abstol 1e-10 and vntol 1e-5
     - 112 s
     - no, no gain
   * - ``xtrtol=10``
     - 158 s
     - no, slower
   * - ``xtrtol=7`` with reltol 2e-3
     - 137 s
     - no, slower
   * - ``xtrtol=7`` with trapezoidal integration
     - 119 s
     - no, no gain

The ramp now rises at 1/8 LSB a conversion and falls on the same grid shifted by 1/16 LSB, so both
passes together resolve 1/16 LSB. With a span of -375 to +375 mV (242 conversions) it took 860
CPU-seconds (14.3 minutes) at slow_cold without mismatch on the first latch and the schematic front
end, and about 1,420 CPU-seconds (24 minutes) with the new latch and the extracted front end, one of
two mismatch samples run side by side with other work (``signoff sim signoff/leoci.toml ramp --corner
slow_cold --samples 2``). The extracted core adds about 740 capacitors, and the latch gained nine
transistors a comparator. The span then had to grow to -425 to +425 mV (274 conversions, next entry),
and in the last clean-clone run of ``.ci/run`` it took about 26 CPU-minutes at slow_cold, about twice
its 12-minute aim. That run took 317 CPU-minutes in all (64 minutes on 8 cores). Both are listed in
``signoff/pending``.

In the clean-clone run of ``.ci/run`` after the second-stage changes (2026-12-20) each ramp took 10.7
to 13.1 minutes from its first to its last file, slow_cold 11.0 to 13.1, with the 8 cores loaded
throughout. A single-threaded run's CPU time is no more than that, so the ramp is at about its aim,
but no run has measured the CPU time of one ramp alone. The whole run took 217 CPU-minutes and 47
minutes on 8 cores. The earlier 26 CPU-minutes were read from ``ps`` on a machine running about ten
other simulations, and the circuit has changed since, so the two runs do not say which part of the
difference is the circuit.

Ramp span too short for an end transition
-----------------------------------------

In a run of ``.ci/run`` on a clean clone (2026-12-20, stopped before its end), the two-way ramp at
slow_cold with mismatch sample 1 failed in its post-processing with "the ramp does not cross
transition 15 cleanly": T15 lay above +375 mV, the end of a span chosen to show codes 0 and 15 with
half an LSB to spare. The offsets measured in the other samples reach 36 mV at the input, so half an
LSB was not enough. Fix: the span is -425 to +425 mV, beyond the full scale on both sides.

DNL and INL with the drawn front end
------------------------------------

The offset budget was to be closed again from measured offsets. The latch measures 5.1 mV one sigma
at slow_cold (latch notes), which the gain of 1.6 at the strobe on the extracted front end (bench
``stability`` at typical) brings to 3.2 mV at the input. With the second-stage residual of about
2.5 mV that gives about 4 mV, as planned. The two-way ramps measure much more. In the clean-clone run of ``.ci/run`` on
2026-12-20 (extracted front end, three mismatch samples at each corner), the transition levels sit 10
to 16 mV (one sigma) from their ideal levels, and the mean over the first four samples measured
(typical 1 to 3, slow_cold 2) shows +19.5, +15.6, +21.1 and -14.1 mV at T3, T5, T7 and T13, all levels
one unit from a slice (j = 1 or 3). The largest DNL was 1.172 LSB and the largest INL 1.121 LSB, both
at fast_hot in sample 2. The budget is therefore not closed, with no DNL margin, and the rows stay
unmet.

The attempts so far:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Largest DNL
     - Run
   * - first latch with an SR hold, schematic front end
     - 0.754 LSB (slow_cold, sample 1)
     - ``signoff run signoff/leoci.toml``, 2026-12-19
   * - new latch with its input pair in triode, schematic front end without wire loads
     - 2.06 LSB (slow_cold, sample 1)
     - ``signoff sim signoff/leoci.toml ramp --corner slow_cold --samples 2 --schematic``
   * - present latch, extracted front end
     - 1.172 LSB (fast_hot, sample 2)
     - clean-clone ``.ci/run``, 2026-12-20
   * - second stage with a shared common-mode resistor and 1.3 times longer loads
     - 0.625 LSB (fast_hot, sample 3)
     - ``signoff run signoff/leoci.toml``, 2026-12-20, before the clean-clone run
   * - front end redrawn as five identical tiles, offset switch 2 um, neutralization 1.45 um
     - 0.631 LSB (slow_cold, sample 2), INL 0.667 LSB
     - ``signoff sim signoff/leoci.toml ramp --samples 3``, 2026-12-20
   * - latch with 0.3 um mirrors of ratio 5 and PHI2D, second stage with its whole drop on its loads
     - 0.450 LSB (fast_hot, sample 2), INL 0.305 LSB; both rows met
     - clean-clone ``.ci/run`` on 1e4919e, 2026-12-21
   * - as above, with clock and power-down drivers from kit cells, fourth mismatch sample
     - not run as a ramp; the comparator search put T9 and T10 17.5 mV below and above their levels,
       code 9 about 1.7 LSB wide
     - ``signoff sim benches/blocks.toml search --corner typical --samples 4``, 2026-12-21
   * - latch mirror outputs 3/0.15 um, 3 um equalizer, 4/0.18 um second-stage pair
     - 0.570 LSB (fast_hot, sample 4), INL 0.364 LSB (slow_cold, sample 4); samples 1 to 3 within
       0.256 LSB
     - ``signoff sim signoff/leoci.toml ramp --samples 4``, 2026-12-21

A ramp window from -170 to -30 mV at 1/16 LSB a conversion on the extracted front end at typical
without mismatch (a scratch deck through ``signoff sim``) put T5, T6 and T7 at -145, -92 and -42 mV,
5 to 8 mV above their ideal levels, so most of the error comes with mismatch. The random part is
about three times the budget and the pattern at j = 1 and 3 about five times the
4 mV allowed for compression of the far slice. Candidates not yet checked are the far slice's
settling at the strobe (it carries three times the near slice's signal), gain differences between
slices from the unequal gate wiring of the drawn core (14 to 25 fF), and the second stage's residual
offset with a loop gain of only 2.4. The front end's large-signal transfer, the per-slice k1 and the
second stage's stored offset with mismatch are the block runs that would separate them.

The block simulations of the real-number model later separated them. At typical without mismatch
the trip points before the latch lie 3.6 mV one sigma (7.4 mV at worst) from their ideal levels, and
the front-end slices differ in k1 (0.44 to 0.51, the middle slice highest, from the unequal gate
wiring), which pulls T5 to T7 and T9 to T11 toward the middle slice by 3 to 4 mV. With mismatch the
trip points spread to 4.5 to 6.8 mV one sigma. The latch offsets were the largest part: the input
pair sat in triode at the second stage's output common mode (see the entry on the latch input pair),
and the latch offsets reached 11.6 to 17.1 mV one sigma at its input. The shared common-mode resistor
and the longer loads of the second stage (gain at the strobe 1.99 to 2.09 instead of 1.61 to 1.69)
brought the largest DNL from 1.172 to 0.625 LSB. What remains is the latch offset of 4.6 to 11.6 mV
(mirror diodes and cross-coupled pair, which cannot grow without slowing the latch at slow_hot),
the second stage's residual, and the middle slice's gain. The longer loads raise the second stage's
time constant to 283 ps at slow_cold (bench ``stability``), over the 250 ps of the plan, and the gain
at the strobe still rose.

The tiled front end removed the pull toward the middle slice: without mismatch at typical every trip
point before the latch lies within 1.76 mV of its level (bench ``agreement``) and the transistor ramp
gives DNL 0.083 LSB. With mismatch the largest DNL stays at 0.63 LSB, because the random terms are
unchanged: in the model bench's block runs the trip points before the latch spread 2.8 to 4.9 mV and
the latch offsets 4.6 to 11.6 mV one sigma, and the chain gains in place are 1.49 to 2.33. Halving the
latch offset in place is the next change. It was made: the search in the converter found the lag of
the latch's diode nodes (Latch deciding on the second stage's early phi2 transient), and the last row
of the table above meets both rows.

Latch deciding on the second stage's early phi2 transient
---------------------------------------------------------

The comparator search in the converter (``signoff sim signoff/leoci.toml sndr --corner typical``,
2026-12-21, extracted front end, no mismatch) found latch offsets of -14.0 mV at comparator 1 rising
steadily to +15.0 mV at comparator 15, at the latch input, without any mismatch. Comparator 1 decided
high with -12.9 mV on its latch input at the strobe, and that input did not change sign for 400 ps
after it. The transistor ramp showed the same spread: in the clean-clone run on 9473238 the model,
with latch offsets from a separate deck, placed T1 6.25 mV above and T15 6.25 mV below the ramp.

The second stage's output starts phi2 with a transient that runs the wrong way at the end
comparators (+26 mV at comparator 1, -28 mV at comparator 15 and none at comparator 8, 0.2 ns into
phi2). It changes sign at the middle as a difference in settling between the Cu1 units on VREFP and
those on VREFN would, but its source in the front end was not traced. The mirror diodes of the latch (2/0.5 um and 8/0.5 um) followed the
input with a time constant of about 0.4 ns from the equalizer's release at the start of phi2, so at
the strobe DP - DN still carried that transient (-13.4 mV at comparator 1 for +2.7 mV at its input).
With mismatch every comparator has its own transient and its own lag, and the latch offsets in place
were 13 to 15 mV one sigma against 7 to 8 mV in a separate deck.

Fix: mirrors of 0.3 um (diode node time constant near 0.15 ns) and an equalizer held into phi2 by
the clock generator's PHI2D, released about 0.5 ns before the strobe. The steps on the way are in
the next entry.

Latch offset in place: attempts
-------------------------------

Each attempt was run with ``signoff sim signoff/leoci.toml sndr --corner typical --samples 2``
(2026-12-21, extracted front end), the later ones with the second stage of the next entry. The latch
offset is the one sigma over the fifteen comparators at the latch input, without mismatch and in
mismatch samples 1 and 2. The 1 mV decision times are from ``signoff sim benches/blocks.toml latch``.

.. list-table::
   :header-rows: 1

   * - Latch
     - Latch offset in place (mV)
     - Cause of the miss, or result
   * - drawn converter as it was (2/0.5 and 8/0.5 um mirrors, equalizer on PHI2)
     - 8.2, 15.2, not found (a trip point beyond the 32 mV span)
     - the lag of the diode nodes above
   * - equalizer released 0.37 ns into phi2, mirrors unchanged
     - 6.3, 13.5, 12.7
     - the diode nodes still lag, so only the systematic part falls
   * - equalizer released 0.68 ns into phi2, mirrors unchanged
     - 4.1, 12.9, 11.9
     - as above
   * - 0.3 um mirrors, outputs steered to ground by nmos from PHI2D to the strobe
     - 1.0, 4.3, 2.5
     - a 1 mV input took 997 ps to reach T at slow_cold against a 940 ps window, because the outputs
       now start from ground without the charge of the floating mirror drains
   * - as above with the steering pmos, which leaves the drains a threshold above ground
     - 6.2 and 5.6 in the samples
     - a 1 mV input took 697 ps at slow_hot against a 695 ps window
   * - 0.3 um mirrors, equalizer on PHI2
     - 3.9, 5.0, 7.0
     - met, 692 ps at slow_hot
   * - 0.3 um mirrors, equalizer on PHI2D
     - 2.7, 4.2, 6.2
     - met, 692 ps at slow_hot, 3 ps inside the window
   * - 0.3 um mirrors of ratio 5, equalizer on PHI2D
     - 3.7, 4.9, 7.2
     - kept; the larger mirror current takes 30 ps off the 1 mV decision at slow_hot (663 ps)
   * - as above with PHI2D 0.54 ns into phi2
     - 2.9, 4.6, 7.0
     - not kept: within 0.3 mV of the above, and the diode nodes then have only 0.31 ns before the
       strobe, two of their time constants at typical and fewer at the slow corners

The second-stage attempts of the same work (the loads' whole drop, and the chain gain) are in the
entry that follows.

Second stage with the whole drop on its loads
---------------------------------------------

The plan gave the second stage a tail of about 100 uA and its present loads without the shared
common-mode resistor. Built so (tail 5 um), the chain gain rose to 2.55 to 2.89 without mismatch,
but the output common mode fell to 0.75 V at fast_hot and the tail sat 10 mV from the edge of
saturation there, because at the same resistance the loads drop 0.356 V where resistor and loads
dropped 0.318 V before. A 4 um tail with 18.9 um loads kept the common mode exactly but gave a
smallest chain gain of 2.385 to 2.441, because the pair's gm/Id falls with current. With 19.6 um loads
the power deck stopped with "timestep too small" at 1.274 ns (it ran with trtol 1, and with 19.5 or
19.7 um loads at trtol 7). Fix: 4 um tail (80 uA) and 19.7 um loads, chain gain 2.45 to 2.76 without
mismatch at the three corners.

Timestep too small in a ramp
----------------------------

With the short mirrors and the new second stage, the slow_cold ramp of mismatch sample 2 stopped with
"timestep too small" at 151.85 ns, 0.5 ns after a strobe (``signoff sim signoff/leoci.toml ramp
--samples 3``, 2026-12-21), with no node named. The other eight ramps ran. A copy of the deck to
160 ns failed at the same instant with ``itl4=50``, and ran with trtol 5 (11% more time points) or
with ``rshunt=1e12``. Fix: ``rshunt=1e12`` in the options of every simulation of
``signoff/leoci.toml``, 1 TOhm from every node to ground, which carries 1 pA at 1 V and leaves the
results alone.

DNL on a fourth mismatch sample
-------------------------------

The dnl and inl rows drew three mismatch samples a corner and passed, but a fourth die lies far
outside them. ngspice hands the kit's mismatch draws to the devices in the order of the deck, so
the bench's drivers ahead of the converter decide which die a seed gives. With CLK from a
``sg13g2_buf_4`` and PD from a ``sg13g2_buf_1`` on VDDD, sample 4 of the converter with its 0.3 um
mirrors and 3/0.13 um second-stage pair placed T9 17.5 mV below and T10 17.5 mV above their
levels (comparator search, ``signoff sim benches/blocks.toml search --corner typical --samples 4``,
2026-12-21), so code 9 was 1.7 LSB wide. The whole trip points spread 4.4 to 8.5 mV one sigma over
the four samples at typical against the 4 mV of the plan. Every converter bench now takes its clock
and power-down from these kit cells, and the rows dnl_four_samples, inl_four_samples and
missing_codes_four_samples hold the fourth sample at every corner.

The trip points of comparators 9 and 10 split into -6.6 and +6.0 mV before the latch and -26 and
+28 mV of latch offset at the latch input. A probe of comparator 9 in that die held at its trip
point (a scratch deck through ``signoff sim``) showed DP - DN still moving at the strobe, where it
matched the latch input of about 0.5 ns earlier, and 13 mV between DP and DN through phi1 under the
1/0.13 um equalizer, whose source sits near 0.6 V. The mismatch split of the search (typical, samples 1 and 2, mm_ok copies) put 2.9 mV of the
latch offset on the mirror diodes, 1.7 mV on the mirror outputs, 3.1 mV on the regeneration pair and
1.4 mV on the second latch, and 2.7 mV of the trip point before the latch on the second-stage pair.

Each attempt was run with ``signoff sim benches/blocks.toml search --corner typical --samples 4``
(2026-12-21, extracted front end). The figures are the whole trip point, one sigma over the fifteen
comparators in samples 1 to 4, and the largest whole trip point of sample 4.

.. list-table::
   :header-rows: 1

   * - Change
     - Whole trip point (mV)
     - Sample 4, largest (mV)
     - Result
   * - none (0.3 um mirrors of ratio 5, 3/0.13 um second-stage pair)
     - 4.61, 4.65, 4.35, 8.48
     - 17.5
     - the fault
   * - latch at twice the area and current (12/0.4 um pair, 40 uA tail, 2.4/0.3 and 12/0.3 um
       mirrors)
     - 5.44, 5.94, 5.29, 9.75
     - 21.5
     - worse: the larger pair loads the second stage and the chain gain falls by 15%
   * - as above with a 1.4/0.36 um regeneration pair
     - 5.33, 5.60, 4.72, 8.99
     - 18.5
     - not kept
   * - 40 uA tail alone, 1.4/0.36 um regeneration pair, 3 um equalizer
     - 4.35, 4.70, 5.34, 8.95
     - 20.5
     - not kept: the current raises the diode nodes' transconductance and load together
   * - mirror outputs 3/0.15 um, 1.4/0.36 um regeneration pair, 3 um equalizer
     - 3.80, 3.42, 3.36, 6.53
     - 14.5
     - a 1 mV input took 940 ps to reach T at slow_cold against a 940 ps window
   * - mirror outputs 2/0.13 um, 1.5 um equalizer
     - 3.60, 3.45, 3.40, 6.53
     - 14.5
     - no decision at slow_cold
   * - mirror outputs 3/0.15 um, 1/0.26 um regeneration pair, 3 um equalizer
     - 3.80, 3.42, 3.42, 6.65
     - 14.5
     - 790 ps at slow_cold, 664 ps at slow_hot
   * - as above with a 4/0.18 um second-stage pair (kept)
     - 3.58, 3.18, 3.40, 6.22
     - 13.5
     - kept, 793 ps at slow_cold and 664 ps at slow_hot

The short mirror outputs put a quarter of the old gate area on the diode nodes, which then follow
the input closer to the strobe, and the 3 um equalizer leaves less of the phi1 state. The regeneration
pair's length changed nothing in place and cost 100 ps at slow_cold, so it stays at 0.26 um. The
4/0.18 um second-stage pair has 1.85 times the area of the 3/0.13 um pair at the same W/L, and took
the trip point before the latch from 2.7 to 3.7 mV to 2.2 to 3.1 mV for 6% of chain gain. Sizing the
latch's input pair and tail had no effect on comparators 9 and 10 of sample 4, whose latch offsets
stayed at -19 and +17 mV at the latch input through every attempt with the short mirrors.

The ramps of the kept circuit (``signoff sim signoff/leoci.toml ramp --samples 4``, 2026-12-21,
extracted front end) give DNL 0.19 to 0.20, 0.20 to 0.21 and 0.13 to 0.26 LSB in samples 1 to 3 at
typical, slow_cold and fast_hot, where the same dies gave up to 0.31 LSB before, and 0.556, 0.515 and
0.570 LSB in sample 4. INL of sample 4 is 0.35, 0.36 and 0.34 LSB, and no code is missing. The row
dnl_four_samples is therefore still unmet and listed as pending, with these figures.

Front end pulled toward the middle slice
----------------------------------------

In the clean-clone sign-off run of commit 740b18f (2026-12-20), the transistor ramp of bench
``agreement`` at typical without mismatch (front end extracted, other blocks from their schematics)
placed the fifteen transition levels as below. DNL and INL were both 0.117 LSB. In the same run the
trip points before the latch lay +4.5 to +7.4 mV from their ideal levels for comparators 1 to 7 and
-3.2 to -4.1 mV for comparators 9 and 10.

==============  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Transition      T1    T2    T3    T4    T5    T6    T7    T8    T9    T10   T11   T12   T13   T14   T15
==============  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
From ideal, mV  +4.7  +7.8  +7.8  +4.7  +4.7  +7.8  +7.8  +1.6  -1.6  -1.6  +1.6  +1.6  -1.6  -4.7  -1.6
==============  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

The Cu1 units of all five slices shared one common-centroid array with nested top-plate buses, so
the gate routes were 70 um long for the middle slice and 126 to 224 um for the others. The gate nets
carried 15 to 25 fF of wiring, which pulled k1 from 0.64 on the schematic to 0.51. The middle slice
kept the most gain (about 9% more than the others, estimated from the wiring) and drew the
interpolated levels on both sides toward its own. The two sides of a slice were not alike either.
GP2 ran 2 um from a shield fence and GN2 beside none (18.0 against 15.1 fF of wiring), and the
lower Cu1 dummies were shorted to the gate nets. The amplifier pairs were drawn as single 8 um
fingers in separate guard rings, where the schematic has four fingers (ng=4).

Fix: the front end is redrawn as five identical slice tiles. Each tile holds its own four Cu1 units
a side in a local common-centroid array beside its amplifier, with the P and N halves drawn as
mirror images and the dummies on VSSA. The pairs are interdigitated with dummy fingers, and the Cu2
array is drawn compact. The figures of the redrawn core are in the front-end layout document,
Results.

Gate contacts of the pair 0.08 um apart
---------------------------------------

The input pair of each tile is one ten-finger ``sg13_lv_nmos`` with separate gates. The generator
draws a top and a bottom gate contact on every finger, and at the 0.51 um finger pitch the contacts
of neighbouring fingers stand 0.08 um apart on Metal1, against the 0.18 um of M1.b. In the
interdigitated pair four of these neighbouring pairs belong to two different nets.

Fix: every finger keeps one contact, the A fingers their top ones and the B and dummy fingers their
bottom ones, and neighbouring contacts of one net are merged on Metal1 and Metal2.

Dummy fingers of the pair kept in LVS
-------------------------------------

With their gates on VSSA, the two dummy fingers of each pair stayed in the extracted netlist, and
LVS found five gates on VSSA that the schematic does not have.

Fix: each dummy's gate is tied to its own source and drain, which both lie on the tail, so that the
dummies drop out of the netlist.

Input capacitance over the limit on the first tiled core
--------------------------------------------------------

On the first tiled core the converter's ``input_cap`` bench gave 380 fF per side at slow_cold, and
the drawn core alone gave 367.5 fF (bench ``frontend_cin``), both extracted, against 350 fF. Three
parts of the drawing loaded the inputs. The source buses on Metal4 ran the full width of the row
1.2 um apart, which put VINP beside PHI1 over 200 um with 12.8 fF between them. Each Cu1 unit had
its own input and reference switch (40 switches a side), and their risers ran 0.4 um beside the next
clock riser. The dummy units stood 0.6 um from the core plates, which added about 0.5 fF a unit and
10 fF in all at slow_cold.

Fix: each bottom-plate net has one reference and one input switch with the schematic's fingers, the
source and clock buses span only their own risers, VINP and VINN run 3 um apart with a VSSA line
between them, each input switch is followed by a wider gap, and the dummy ring stands 2 um clear of
the core. The drawn core then gave 332.8 fF at slow_cold (``signoff run signoff/frontend.toml``,
2026-12-20, extracted).

Slice-input wiring on the first tiled core
------------------------------------------

The first tiled core put 10.8 fF of wiring on each slice input (extracted layout), and the
converter's ``stability`` bench gave k1 = 0.586 at typical. Three parts of the drawing carried most
of the excess. The gate left the array on TopMetal2 to a TopMetal1 landing column (about 1.5 fF).
The dummy ring had TopMetal1 on both of its edges (1.65 fF). The offset switch had a guard ring
and contact rows over its full finger (1.2 fF to the inverting output and 0.67 fF to VDDA), and the
coupling to the inverting output counts 1 + A1 times at the gate.

Fix: the gate leaves through the middle of the array on Metal4, the ring has TopMetal1 on its outer
edge only, and the offset switch has no ring and contact rows over half its finger. The wiring fell
to 9.2 fF, and to 8.7 fF with the narrower offset switch of the next entry (``layout/wiring.py`` on
the netlist extracted by ``signoff run signoff/frontend.toml``, 2026-12-20).

k1 below its row at fast_hot
----------------------------

With the changes above, the converter's ``stability`` bench on the extracted core gave k1 = 0.560 at
fast_hot, and then 0.580, against the 0.59 of the k1 row. The MIM units of the fast corner are
smaller, so the gate's device and wiring load takes a larger share of the divider there.

Fix: the offset switch was narrowed from 4 um to 2 um, because its junction sits on the gate, and
the offset loop kept over 100 degrees of phase margin (bench ``stability``). The neutralization
capacitors grew from 1.2 um to 1.45 um, so that they also cancel the drawn coupling from each gate
to its inverting output. For k1 with these changes, see the datasheet.

Accuracy of the ramp settings
-----------------------------

The ramp with ``xtrtol=7``, gear, KLU and reltol 1e-3 was checked against the same ramp at trtol 1
and reltol 1e-4 (bench ``ramp_reference`` in ``benches/blocks.toml``, ``signoff sim
benches/blocks.toml ramp_reference --corner slow_cold --samples 2``, 2026-12-20, extracted front end,
span -375 to +375 mV on the same input grid). The ramps to compare are slow_cold samples 1 and 2 of
the clean-clone run of ``.ci/run`` that finished on the same circuit with the span of -425 to
+425 mV.

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest difference of the 15 levels
     - DNL (reference, ramp)
     - INL (reference, ramp)
     - rise_fall_lsb (reference, ramp)
   * - 1
     - 3.125 mV at T15, one combined step (1/16 LSB); the other 14 identical
     - 0.8174, 0.8182 LSB
     - 0.5044, 0.4848 LSB
     - 0.0673, 0.0672
   * - 2
     - 0.001 mV, all 15 identical
     - 0.5758, 0.5757 LSB
     - 0.5455, 0.5455 LSB
     - 0.0674, 0.0672

Every transition level agrees within one ramp step. Neither run recorded its CPU time directly.
From ``ps`` during the runs, which shared the 8 cores with about ten other simulations, the
reference took about 53 CPU-minutes each over 69 minutes, and the ramp of the clean-clone run about
26 CPU-minutes over 33 minutes for 274 conversions (about 23 for the 242 of the reference).

Trapezoidal integration on the tiled core
-----------------------------------------

A profile of a short ramp on the tiled core at typical had trapezoidal integration taking 0.71 of
the time of gear. It was tried on the short two-way ramp over transitions 5 to 7
(``benches/ramp_short.sp`` with ``.option method=trap`` added, 72 conversions, two mismatch samples
at slow_cold and at fast_hot, extracted front end), in a scratch configuration run by ``signoff sim``
beside the same ramp with gear on 2026-12-21. Each run took 208 to 216 s against 279 to 300 s for
gear, but three of the four failed. At slow_cold both runs printed
"time reversal ... in Icarus Shim VPI" (14 and 12 lines): ngspice stepped back behind a time that
the co-simulated encoder had already reached, about 7 ps at a time and about 0.44 ns after a falling
CLK edge. At fast_hot sample 2 ngspice stopped with "timestep too small" at 111 ns. signoff voids a
run that prints an ngspice error, and a step back across a capture edge could change a code. The one
run that finished, fast_hot sample 1, gave the reference's four levels.

Fix: none. The converter benches keep gear with trtol 7, which the same short ramp puts within one
combined step of the gear, trtol 1, reltol 1e-4 reference at both corners (CI cost notes,
Integration settings of the ramp). Three more settings were timed on the same ramp at fast_hot,
sample 1, and changed nothing: a 1 ns maximum step (11823 timepoints against 12420, but 49636 Newton
iterations against 46338), ``bypass=1`` and ``maxord=3`` (both with exactly the iterations and
timepoints of the plain run).

Latch input pair in triode
--------------------------

The block simulations of the real-number model (bench ``sndr``, ``signoff sim signoff/leoci.toml sndr``
at typical and fast_hot, 2026-12-20) put the fifteen latch offsets at 11.6 to 12.7 mV one sigma at
typical and 15.3 to 17.1 mV at fast_hot, two to three times the 5.1 mV of the single-latch bench, and
several beyond 30 mV. The staircase deck drives the latches at the common mode that the second stage
gives them at the strobe, 0.96 to 1.01 V, where the latch bench had used 0.96 V. An operating point of
one latch at typical with mismatch sample 1 shows why: the PMOS diodes hold the drains of the input
pair at 0.62 V, so with its gates at 1.0 V the pair has 42 mV across it against a saturation voltage
of 137 mV, and its transconductance falls from 168 uS at 0.90 V to 132 uS at 1.00 V and 100 uS at
1.05 V. The mismatch of the diodes and of the cross-coupled pair then reaches the input with less
gain ahead of it.

Fix: the two load resistors of ``leoci_s2_amp`` hang from a shared rppd resistor, which lowers the
output common mode without touching the differential gain or bandwidth. With a 2.1 kOhm resistor the
common mode at the strobe fell to 0.85 to 0.91 V and the latch offsets to 6.6 to 8.7 mV at typical and
9.2 to 11.6 mV at fast_hot (same bench). The later gain change below kept this common mode.

Latch characterisation deck without an operating point
------------------------------------------------------

The staircase deck of fifteen latches failed its operating point at slow_cold with mismatch sample 1
(gmin and source stepping failed, then "timestep too small" at the first time point), and stopped
once at typical with "timestep too small" where the input stepped back to zero as the latches reset.
Fixes: the clock of the latch benches starts high so that every latch is in reset at the operating
point, the staircase returns to zero before phi1 starts, and ``.option rshunt=1e12`` gives the one
latch node that mismatch leaves without a DC path at slow_cold a path to ground. A power-down at the
start of the deck did not help and was kept, because it makes the operating point trivial.

SNDR below 23 dB
----------------

The model's SNDR with the 118.96 MHz input at -1 dBFS falls short of 23 dB in some mismatch samples,
in the last circuit only at fast_hot in sample 2, by 0.16 dB.
An ideal 4-bit quantizer gives 24.29 dB on this record, so the errors share only 1.3 dB. In the last
circuit the block simulations behind each sample put the comparators' trip points before the latch at
4.5 to 6.8 mV one sigma from their ideal levels, and the latch offsets of 4.6 to 11.6 mV one sigma,
divided by a chain gain of 1.5 to 2.3 at the strobe, add 3 to 6 mV. Each of these is about twice the
offset budget of the plan. The model does not load its scalar parameters (Real-number model,
Parameters), so it runs on their typed-in defaults and adds no noise. Every figure below comes from
the model in this state, without the 0.7 to 1.1 mV rms a slice and as much a comparator of the
``.noise`` estimate.

.. list-table::
   :header-rows: 1

   * - Circuit
     - SNDR by sample (typical; slow_cold; fast_hot)
     - Run
   * - latch inputs at 0.96 to 1.01 V
     - 22.87, 22.90, 23.83; no value (the latch deck stopped); 22.38, 22.37, 22.89 dB
     - ``signoff sim signoff/leoci.toml sndr --corner CORNER``, 2026-12-20
   * - second stage with a shared common-mode resistor (2.1 kOhm)
     - 22.82, 22.94, no value; no value, 23.25, 24.24; 22.60, 22.62, 23.62 dB
     - the same, with the first latch deck
   * - loads 1.3 times longer (A2 from about 2.1 to 2.7), common-mode resistor 1.3 kOhm
     - 23.13, 23.15, 24.21; 23.13, 23.32, 24.44; 23.04, 22.84, 23.84 dB
     - ``signoff run signoff/leoci.toml``, 2026-12-20, before the clean-clone run
   * - front end redrawn as five identical tiles
     - 23.59, 23.52, 23.59; 23.51, 23.79, 23.77; 23.59, 23.30, 23.11 dB
     - ``signoff sim signoff/leoci.toml sndr --samples 3``, 2026-12-20

With the tiled front end every sample reaches 23 dB, the worst by 0.11 dB, but on the model in the
state described above, without noise and with the latch offsets of another deck. The row is therefore
met in the sign-off while the model is not yet what the datasheet needs.

Layout of the first drawn front end
-----------------------------------

The first drawn core, one shared Cu1 array for all five slices, met DRC, LVS and its input
capacitance row after the fixes below, and was later redrawn as tiles (front end pulled toward the
middle slice, above).

Input capacitance over the limit on the first extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted core gave 402 fF per side at typical. The P and N bottom-plate buses and the
input buses ran at minimum pitch, and because the inputs are driven in antiphase every coupling
between the two sides counted twice. The input buses spanned the whole switch row at 0.4 um gaps,
the switches sat far from their buses, and each switch's tap ring and long drain drop added to its
bottom plate.

Fix: the two sides are kept apart in the bottom-plate buses, between opposite Cu1 columns and in the
input buses, which now share one low track with the P half on the left. The switches sit in the
free slots of their own side nearest their buses, bottom-aligned on one tap strip without rings.
The bottom-plate tracks and buses narrowed to 0.2 um where they cross, and the top plates are
joined on TopMetal2, whose fringe onto the bottom plates is weaker. The figure fell to 319 fF at
typical.

Slice inputs coupled across the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first extraction the slice inputs carried 22 to 48 fF of wiring, and the inputs of slices 0
and 4 coupled by 13.7 fF. The group order put distant slices side by side, the top-plate buses and
straps ran on TopMetal1, and the gate feeds ran 1 um apart.

Fix: the groups were reordered as in the table above, the top-plate buses and the straps below the
array moved to Metal5, and the gate feeds were spread to 3.4 um and 2 um. The slice inputs then
carried 18 to 30 fF, and no two slices more than two steps apart coupled by more than 0.25 fF.

Implant errors at the gates of generated devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a guard ring and no lower gate contact, the MOS generator brings the ring's implant within
0.30 um of the gate (pSD.i at the PMOS, pSD.j at the NMOS).

Fix: both gate contacts are kept, and the unused lower one is widened to the minimum Metal2 area.

Metal2 spacing in the 0.5 um switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 0.5 um finger the generator's drain and source vias reach within 0.12 um of the gate contact
(M2.b).

Fix: every switch is drawn without the generator's drain and source vias and gets its own via at
mid-finger, 0.22 um from the gate contact.

Neutralization capacitors without a contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitor generator leaves out the Vmim of a 1.2 um cap_cmim, so the top plate of the
neutralization capacitors was open.

Fix: the script paints the contact layer over the whole 1.2 um plate of that cell, which gives one
Vmim.

Floating dummy columns
~~~~~~~~~~~~~~~~~~~~~~

With the side dummy columns of Cu1 left floating, the operating point of the input-capacitance
bench was reached only by ngspice's transient fallback.

Fix: the side columns are tied to the switch tap strip.

Slice inputs and outputs far above the wire-load estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core that first passed sign-off put 17.7 to 30.1 fF of wiring on the slice inputs (3 fF
estimated) and 43.2 to 51.5 fF on the slice outputs (8 fF estimated). Neighbouring outputs of one side
coupled by 8.5 to 11.4 fF, ``ON0`` and ``OP4`` by 7.8 fF, and neighbouring input groups by 5.7 to
7.3 fF. Most of the output coupling was inside the Cu2 array, where the two Metal4 tracks of a
column ran 1.1 um apart under each other's plates and the plates stood 0.5 um apart. The output
buses sat on one level each, so the N-side tracks climbed past all five P buses, and the end-slice
loads of slices 0 and 4 stood side by side at both edges. On the input side the TopMetal2 straps of
neighbouring columns ran beside each other over all four rows, and the gate feeds took long detours
to a common crossing point.

Fix: the Cu2 pitch went to 3.8 um, the tracks to Metal2 with alternating sides, the buses to the
levels above, and the loads beside their own slices. The Cu1 upper dummies went to VSSA, which
shortens the straps, the columns went to 5.0 um, the top-plate buses were narrowed and packed
closer, and the gate drops fall straight onto their gates.

Errors in the first rerouted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stacked via at the end of a top-plate bus left a 0.3 um square of Metal4 (M4.d), a jog that
ended on its own gate left a square of Metal3 (M3.d), and the ``OP0`` drop landed 0.25 um from a
Metal2 track of its own net (M2.b, V2.b).

Fix: the Metal4 pad is 0.5 um long, a drop that lands on its gate skips the lower jog, and the Cu2
origin moved to 5.6 um.

Wider amplifier tracks
~~~~~~~~~~~~~~~~~~~~~~

Spreading the amplifier's local Metal3 tracks from 0.6 um to 0.8 um pitch, to cut the 2.4 to 3.4 fF
between each output and the tail, split an output net in LVS next to a PMOS offset switch. The
0.6 um pitch was kept.

Slice inputs coupled to other slices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the converter's stability bench on the extracted core, the front-end gain from the input to the
slice-2 gates (k1) was 0.31 against 0.66 on the schematic. Neighbouring groups of two slices coupled
their top plates by 2.8 to 4.6 fF, one side to the same side, through the TopMetal2 straps 3 um
apart, the lower dummy plates 1.4 um apart and the nested buses. In phi2 each of these couplings put
a share of another slice's differential swing on one gate only. Each slice input also coupled 0.3
to 0.5 fF more to its own inverting output than to its non-inverting one, which the amplifier gain
multiplies.

Fix: the slice gaps went to 8.0 um with a VSSA fence on TopMetal2 and TopMetal1, continued on
Metal5 between the straps and the buses, and a TopMetal1 shield went between neighbouring
amplifiers. The buses and straps narrowed to 0.2 um and the output risers of the neutralization
capacitors were lengthened. No slice input couples to a net of another slice by more than 0.07 fF.

Shield tie without enclosure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fence ended its TopMetal1 pad 0.29 um past the lower TopVia1 (TV1.d, 0.42 um).

Fix: the TopMetal1 strip reaches 0.49 um past the via.
