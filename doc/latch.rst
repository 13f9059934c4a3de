Latch
=====

Each of the fifteen comparators ends in ``leoci_latch``. It takes the crossed outputs of its
second-stage amplifier and drives one bit of the thermometer code ``T``, which the encoder registers
on the falling CLK edge. The cell has three stages: a current-mirror-input regenerative latch that
makes the decision, a precharged second latch that carries it to full levels, and a hold of two NAND
gates that keeps it through phi1 until after the next capture edge. The first two stages start every
cycle from the same state, and the second latch regenerates even when the first has not resolved, so
the hold is set or reset afresh in every cycle and a decision does not depend on the one before.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply
   * - VBN
     - input
     - tail bias from ``leoci_bias``, about 20 uA per um of width at L = 0.26 um
   * - INP, INN
     - input
     - differential input from the second stage, common mode 0.76 to 0.88 V at the strobe; T is high
       when INP is above INN
   * - PHI2D
     - input
     - late phi2 from the clock generator, rising about 0.5 ns before the strobe; the mirror
       equalizer is on while it is low
   * - STROBE, STROBEB
     - input
     - high (low) from the strobe until the end of phi2
   * - T
     - output
     - decision at full logic levels, held from the decision until after the next strobe

In ``leoci_analog`` latch k takes INP from ON\ *k* and INN from OP\ *k* of second-stage amplifier
k, because the chain amplifies the level less the input, and drives T\ *k-1*.

Circuit
-------

Comparator. An NMOS pair (XM1, XM2, 6/0.4 um) with a 20 uA tail from VBN converts the input into a
current difference. PMOS diodes (XM4, XM5, 1.2/0.3 um) mirror it at a ratio of 5 into OUTP and OUTN
through two PMOS switches (XM24, XM25) that conduct only while the strobe is high, where the
cross-coupled NMOS pair (XM8, XM9, 1/0.26 um) regenerates. The tail runs all the time, and the
100 uA of mirror current flows only during the strobe. The mirrors are short, so the diode nodes
follow the input with a time constant near 0.15 ns and the latch decides on the input of the last
few hundred picoseconds before the strobe. With 0.5 um mirrors the diode nodes lagged by about
0.4 ns and still carried the second stage's early phi2 transient at the strobe, which doubled the
latch offset in the converter (see Offset in the converter). The diodes hold DP and DN high enough
above the tail node to keep the input pair saturated at slow_cold, where the second-stage outputs
rest near 0.85 V.

Mirror equalizer. A decision swings the drains of the mirror outputs from rail to rail and kicks
the diode nodes through their gate-drain capacitance, and the diode nodes keep part of that kick for
several nanoseconds. A PMOS switch (XM28) shorts DP to DN while PHI2D is low, through phi1 and the
first 0.37 ns of phi2 (typical), so the diode nodes start from balance after the second stage's early
transient and settle to the input in the 0.5 ns before the strobe.

Reset. While the strobe is low each output is held at VSSA by its own NMOS (XM10, XM11), whose gate
has the full supply as drive at every corner. At the strobe both outputs rise together with 40 uA
each and reach the trip point of the cross-coupled pair (about 0.55 V at slow_cold) in about
0.2 ns, carrying the difference that the mirrored input current has built on the way. A switch
between the outputs would start regeneration right at the trip point, but there its gate drive is
too small at slow_cold (see Design failures).

Second latch. AP and AN are precharged to VDDA while the strobe is low (XM14, XM15). Their pull-down
devices (XM12, XM13, 0.4/0.3 um) take their gates from OUTP and OUTN and their sources from STROBEB,
so nothing flows in reset and nothing flows before the first-stage outputs pass a threshold. The node
on the side of the higher output falls, and the cross-coupled PMOS pair (XM16, XM17) restores the
other. The pull-down devices are weak, so the first stage leads.

Hold. Two NAND gates (XM18 to XM23, XM26, XM27) form a set-reset latch on AP and AN, which are both
high outside the strobe. AP low sets T and AN low resets it, without a ratioed fight, and T holds
through phi1, across the capture edge and until the next decision.

Power-down. PD pulls VBN to VSSA, and the clock generator holds phi1 (STROBE low). The tail is off,
the mirror outputs are disconnected, the second latch has no path to VSSA because its sources sit at
VDDA, and the hold is static CMOS.

The cell has 28 transistors.

Offset in the converter
-----------------------

The offset that counts is that of each latch in the converter, driven by its own second stage and
strobed with the other fourteen. The model bench's comparator search (model notes) gives, for every
comparator at the corner and mismatch sample of the run, the trip point before the latch (where the
second stage's output crosses zero at the strobe), the chain gain there, and the whole trip point
within 1 mV. The latch offset at the latch's own input is the chain gain times the difference of
the two trip points. The terms below are one sigma over the fifteen comparators, from ``signoff sim
signoff/leoci.toml sndr --corner typical --samples 2`` (2026-12-21, extracted front end).

.. list-table::
   :header-rows: 1

   * - Term
     - no mismatch
     - sample 1
     - sample 2
     - budget
   * - latch offset at its input (mV)
     - 3.69
     - 4.94
     - 7.21
     - 6
   * - latch offset at the converter input (mV)
     - 1.50
     - 2.33
     - 2.83
     - 2.5
   * - trip point before the latch (mV)
     - 1.00
     - 3.96
     - 3.56
     - 3 random, 2 systematic
   * - whole trip point (mV)
     - 2.21
     - 4.40
     - 4.74
     - 4
   * - chain gain
     - 2.41 to 2.57
     - 2.03 to 2.26
     - 2.49 to 2.68
     - 2.4 or more

Without mismatch the latch offsets still run from -6.8 mV at comparator 1 to +5.3 mV at comparator
15, the part of the second stage's early phi2 transient that the diode nodes keep at the strobe.

The same terms at every corner come from the model bench runs of the clean-clone sign-off run of
.ci/run on 1e4919e (2026-12-21), one sigma over the fifteen comparators of each mismatch sample.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - latch at its input (mV)
     - latch at the converter input (mV)
     - before the latch (mV)
     - whole trip point (mV)
     - chain gain
   * - typical, 1 / 2 / 3
     - 4.94 / 7.21 / 7.15
     - 2.33 / 2.83 / 3.12
     - 3.96 / 3.56 / 3.06
     - 4.40 / 4.74 / 4.80
     - 2.03 to 2.68
   * - slow_cold, 1 / 2 / 3
     - 9.79 / 10.25 / 11.62
     - 4.86 / 3.90 / 5.15
     - 4.71 / 4.27 / 3.60
     - 7.74 / 6.77 / 7.62
     - 1.92 to 2.83
   * - fast_hot, 1 / 2 / 3
     - 5.32 / 9.71 / 6.23
     - 2.32 / 3.78 / 2.60
     - 3.50 / 3.21 / 2.95
     - 3.67 / 4.71 / 4.06
     - 2.21 to 2.66
   * - budget
     - 6
     - 2.5
     - 3
     - 4
     - 2.4 or more

The latch meets its 6 mV at its input in two of the nine samples. At slow_cold it is about twice
its typical value, which was not analysed further; there the diode nodes are slower and the
equalizer releases them only 0.51 ns before the strobe. The trip points before the latch meet their
3 mV in one sample. The transition levels of the ramps still give DNL and INL within their rows
(datasheet).

Split by block. Each block's mismatch was switched off in turn in a diagnostic copy of the netlist
(``python3 -m leoci.bench split``, benches ``split_latch``, ``split_latch_pair``, ``split_s2`` and
``split_frontend`` of ``benches/blocks.toml``), each device switched off followed by a copy of it
with its mismatch on and every terminal on VSSA, so that the two mismatch samples draw the same
devices as the whole converter. A block's part is the whole figure less the figure without its
mismatch, comparator by comparator and sample by sample, as an rms over the thirty comparators of
the two samples at typical (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Part
     - trip point before the latch (mV)
     - latch offset at its input (mV)
     - whole trip point (mV)
   * - whole converter
     - 3.84
     - 7.16
     - 5.01
   * - latch, all devices
     - 0.03
     - 6.62
     - 2.83
   * - latch input pair (XM1, XM2)
     - 0.02
     - 4.31
     - 1.84
   * - second stage
     - 3.33
     - 2.13
     - 4.18
   * - front end and interpolation
     - 0.81
     - 1.02
     - 1.03
   * - no mismatch at all
     - 1.00
     - 3.69
     - 2.21

Source impedance and kick. Fifteen latches alone, driven from ideal sources at 0.88 V common mode
through 1 Ohm, 3.4 kOhm, or 8.8 kOhm with 26 fF (the second stage's load and output capacitance),
gave 7.0, 7.2 and 8.4 mV one sigma over four samples at typical (scratch copies of the former
separate latch deck through ``signoff sim``, 2026-12-21, the latch with 0.5 um mirrors). Latch by
latch the 8.8 kOhm offsets were those of 3.4 kOhm times 1.17 (correlation 0.995), so the higher
source impedance only lowers the input that the diode nodes see. In the converter the second-stage
outputs moved at most 0.9 mV between the strobe and the decision, in the same way with and without
mismatch, and 1 to 4.5 mV after it, in the direction of the decision. The kick into the second stage
therefore does not set the offset. The excess in place came from the lag of the diode nodes
(design failures, Latch deciding on the second stage's early phi2 transient). The latches were not
run inside the converter from a 3.4 kOhm source.

The latch's own devices give 6.6 mV in place, the input pair 4.3 mV of it and the mirrors,
regeneration pair and switches together about 5 mV. The second stage gives almost all of the random
trip point before the latch (3.3 of 3.8 mV), which the budget puts at 2 mV with A2 = 3.5. The front
end adds little. The parts add in quadrature to the whole within the spread of two samples.

Bench
-----

``benches/latch.sp`` drives one latch with the real clock generator and bias generator, CLK from a
50 ps-edge source through 50 Ohm and a two-inverter buffer on its own supply, and the clock nets
loaded as in the converter. Each input comes from a source through 3.4 kOhm, the output resistance of
the second stage, with the common mode at 0.96 V. The differential input is stepped at the start of
phi2 and returns to zero when phi1 starts. After four cycles at +40 mV the bench runs the memory
sequence +40, -1, +40, -1, +40, -1, then -40, +1, -40, +1, -40, +1 mV, and reads T 1 ns before and
0.5 ns after each capturing CLK edge. A staircase of 1 mV steps from -12 to +12 mV and back gives
the trip point in each direction. PD rises in phi1 after the last conversion.

The block benches were run with the second stage's earlier output common mode of 0.96 V, and the
reason for the lower common mode is in the design failures (latch input pair in triode). The offsets
that the model uses are those found in the converter (Offset in the converter).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - memory_errors
     - reads of T in the memory sequence that differ from the sign of the input (24 reads)
   * - delay_fall_1mv_ps, delay_rise_1mv_ps
     - strobe to T at VDDA/2 for -1 mV after +40 mV, and +1 mV after -40 mV
   * - delay_rise_40mv_ps
     - strobe to T for +40 mV after -1 mV
   * - trip_mv
     - mean of the first positive decision of the rising staircase and the first negative decision
       of the falling one
   * - hysteresis_mv
     - distance between those two decisions less the 1 mV step
   * - latch_current_ua
     - average supply current of the latch over the staircase
   * - pd_current_na
     - average supply current of the latch in power-down

Results
-------

Schematic, runs of ``signoff sim benches/blocks.toml latch --corner CORNER`` (2026-12-21), with
slow_hot the crossed corner of the crossed-corner notes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_hot
   * - memory_errors
     - 0
     - 0
     - 0
     - 0
   * - delay_fall_1mv_ps
     - 448
     - 594
     - 395
     - 663
   * - delay_rise_1mv_ps
     - 379
     - 515
     - 322
     - 536
   * - delay_rise_40mv_ps
     - 292
     - 399
     - 235
     - 436
   * - trip_mv
     - 0
     - 0
     - 0
     - 0
   * - hysteresis_mv
     - -1
     - -1
     - -1
     - -1
   * - latch_current_ua
     - 31.3
     - 20.0
     - 49.2
     - 28.6
   * - pd_current_na
     - 84
     - 71
     - 120
     - 110

Every small input of the memory sequence is decided by its own sign at the three corners. The strobe
window is 0.94 ns at slow_cold, so a 1 mV input is resolved with about 0.35 ns to spare there, and
0.695 ns at slow_hot, where 32 ps are left. T
settles later than the 0.4 ns of the timing budget, but the capture edge follows the end of the
strobe by about 2 ns, so setup still holds with over 1 ns to spare. The staircase has steps of 1 mV,
so a hysteresis of -1 or +1 mV means that both directions switched within one step of each other.
The power-down current of about 0.1 uA a latch (1.1 to 2.0 uA for fifteen) is more than the leakage
expected from the off devices and has not been traced; the converter's powerdown row includes it.

Design failures
---------------

Grounded reset with an SR hold
  The first latch reset each output to VSSA through a 1:2 mirror and kept its bit in a set-reset
  latch driven straight from OUTP and OUTN. At slow_cold a few millivolts left both outputs near
  0.5 V at the end of the strobe, neither side of the set-reset latch was pulled, and it kept the
  previous bit. Fix: a precharged second latch between the comparator and the hold, and four times
  the mirror current, switched by the strobe.

Equalizing transmission gate at the trip point
  A version that held OUTP and OUTN together with a 1.5 um transmission gate until the strobe (after
  the reference paper's latch) decided every 1 mV input of the memory sequence as the previous
  40 mV bit at slow_cold (memory_errors = 12). Near 0.55 V the gate has too little drive at
  slow_cold to break the cross-coupled loop, and a wider gate slowed the regeneration until 1 mV was
  no longer resolved in the window. Fix: the grounded reset above, which has full gate drive.

Slow regeneration with long devices
  With a 1/0.5 um cross-coupled pair and a mirror ratio of 3, the first stage resolved 1 mV about
  0.65 ns after the strobe at slow_cold with a time constant near 105 ps, and the hold was set
  0.9 ns after the strobe, 60 ps before the window closed. Fix: the 0.26 um pair and a ratio of 4.

Ratioed hold
  A hold whose PMOS set devices overrode a cross-coupled NMOS pair took 0.25 ns to move T at
  slow_cold. Fix: the NAND set-reset latch.

Input pair in triode
  With 1/0.5 um diodes the diode nodes sat so low at slow_cold that the input pair left saturation,
  its transconductance collapsed, and the cross-coupled pair's mismatch dominated. Eight mismatch
  samples of ``latch_offset`` gave trip points up to 16 mV and a sigma near 8 mV, and the converter's
  two-way ramp at slow_cold on the schematic gave a DNL of 0.85 and 2.06 LSB in samples 1 and 2.
  Fix: 2/0.5 um diodes.

Diode nodes remember the last decision
  With 4/0.5 um diodes and 16/0.5 um mirror outputs, the diode nodes still differed by 6.5 mV at the
  next strobe after a 40 mV decision at slow_cold, and a following -1 mV input was decided as
  positive at slow_cold and fast_hot. Fix: the equalizer XM28 in phi1, and 8/0.5 um outputs with less
  gate-drain capacitance.

