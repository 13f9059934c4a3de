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
current difference. PMOS diodes (XM4, XM5, 1.2/0.3 um) mirror it into OUTP and OUTN through output
devices of 3/0.15 um (XM6, XM7, the diodes' W/L of 4 times 5) and two PMOS switches (XM24, XM25)
that conduct only while the strobe is high, where the cross-coupled NMOS pair (XM8, XM9,
1/0.26 um) regenerates. The tail runs all the time, and the mirror current flows only during the
strobe. The output devices put a quarter of the gate area of the earlier 6/0.3 um devices on the
diode nodes, which then follow the input closer to the strobe, so that the latch decides on the input
of the last few hundred picoseconds rather than on the second stage's phi2 transient. With 0.5 um
mirrors the diode nodes lagged by about 0.4 ns, and with 6/0.3 um outputs they still moved 0.3 ns
behind the input at the strobe (design failures, DNL on a fourth mismatch sample). The diodes hold DP
and DN about 0.1 to 0.2 V above the tail node, which keeps the input pair saturated for a second-stage
output common mode up to about 0.9 V.

Mirror equalizer. A decision swings the drains of the mirror outputs from rail to rail and kicks
the diode nodes through their gate-drain capacitance, and the diode nodes keep part of that kick for
several nanoseconds. A PMOS switch (XM28, 3/0.13 um) shorts DP to DN while PHI2D is low, through phi1
and the first 0.37 ns of phi2 (typical), so the diode nodes start near balance and settle to the
input in the 0.5 ns before the strobe. Its source and drain sit near 0.6 V, so it has little
overdrive. At 1 um it left 13 mV of the phi1 state between DP and DN.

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
benches/blocks.toml search --corner typical --samples 4`` (2026-12-21, extracted front end, clock
and power-down drivers from kit cells).

.. list-table::
   :header-rows: 1

   * - Term
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - budget
   * - latch offset at its input (mV)
     - 5.32
     - 4.81
     - 8.69
     - 9.08
     - 6
   * - latch offset at the converter input (mV)
     - 2.09
     - 2.06
     - 3.79
     - 3.96
     - 2.5
   * - trip point before the latch (mV)
     - 2.69
     - 2.23
     - 2.45
     - 3.11
     - 3 random, 2 systematic
   * - whole trip point (mV)
     - 3.58
     - 3.18
     - 3.40
     - 6.22
     - 4
   * - chain gain
     - 2.44 to 2.73
     - 2.24 to 2.48
     - 2.17 to 2.46
     - 2.20 to 2.40
     - 2.4 or more

In sample 4 comparators 9 and 10 carry latch offsets of -18.6 and +16.7 mV at the latch input and
whole trip points of -13.5 and +12.5 mV, which widen code 9 to 1.52 LSB. The same search on the
latch with 6/0.3 um mirror outputs and the 3/0.13 um second-stage pair gave 4.35 to 4.65 mV in
samples 1 to 3 and 8.48 mV in sample 4 (design failures, DNL on a fourth mismatch sample).

The same terms at every corner come from the model bench runs of the clean-clone sign-off run of
.ci/run on 92ec562 (2026-12-21), one sigma over the fifteen comparators of each mismatch sample.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - latch at its input (mV)
     - latch at the converter input (mV)
     - before the latch (mV)
     - whole trip point (mV)
     - chain gain
   * - typical, 1 / 2 / 3
     - 5.32 / 4.81 / 8.69
     - 2.09 / 2.06 / 3.79
     - 2.69 / 2.23 / 2.45
     - 3.58 / 3.18 / 3.40
     - 2.17 to 2.73
   * - slow_cold, 1 / 2 / 3
     - 7.10 / 6.18 / 9.29
     - 2.62 / 2.57 / 3.98
     - 3.97 / 3.48 / 3.40
     - 5.61 / 5.35 / 4.49
     - 2.16 to 3.01
   * - fast_hot, 1 / 2 / 3
     - 4.34 / 5.78 / 9.81
     - 1.77 / 2.56 / 4.34
     - 2.33 / 2.00 / 1.91
     - 2.39 / 3.32 / 4.14
     - 2.17 to 2.56
   * - typical, no mismatch
     - 1.30
     - 0.56
     - 1.01
     - 1.38
     - 2.27 to 2.41
   * - budget
     - 6
     - 2.5
     - 3
     - 4
     - 2.4 or more

The latch meets its 6 mV at its input in four of the nine samples, and the whole trip point meets
its 4 mV in five. The trip points before the latch miss their 3 mV only at slow_cold, and the
smallest chain gain falls below 2.4 in seven of the nine samples. The transition levels of the ramps of samples 1 to 3 give DNL and INL within their
rows, and sample 4 does not (datasheet).

Split by block. Each block's mismatch was switched off in turn in a diagnostic copy of the netlist
(``python3 -m leoci.bench split``, benches ``split_latch``, ``split_latch_pair``, ``split_s2`` and
``split_frontend`` of ``benches/blocks.toml``), each device switched off followed by a copy of it
with its mismatch on and every terminal on VSSA, so that the two mismatch samples draw the same
devices as the whole converter. A block's part is the whole figure less the figure without its
mismatch, comparator by comparator and sample by sample, as an rms over the thirty comparators of
the two samples at typical (2026-12-21). These splits were run on the earlier latch (6/0.3 um mirror
outputs, 1 um equalizer), the 3/0.13 um second-stage pair and the bench's earlier clock driver of
four MOS, whose samples are other dies than those of the kit-cell drivers.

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

The same split by device group, on the same earlier circuit with the kit-cell drivers (samples 1 and
2 at typical, scratch benches of ``python3 -m leoci.bench split`` through ``signoff sim``,
2026-12-21), gave these parts. The search's 1 mV steps add about 1 mV rms to each latch part.

.. list-table::
   :header-rows: 1

   * - Devices switched off
     - trip point before the latch (mV)
     - latch offset at its input (mV)
     - whole trip point (mV)
   * - latch mirror diodes (XM4, XM5)
     - 0.02
     - 2.87
     - 1.11
   * - latch mirror outputs (XM6, XM7)
     - 0.00
     - 1.69
     - 0.66
   * - regeneration pair (XM8, XM9)
     - 0.01
     - 3.11
     - 1.20
   * - second latch (XM12 to XM17)
     - 0.00
     - 1.37
     - 0.52
   * - second-stage pair (XM1, XM2)
     - 2.69
     - 1.91
     - 3.32
   * - second-stage loads (XR1, XR2)
     - 0.34
     - 1.14
     - 0.52
   * - second-stage offset switches and neutralization (XM4, XM5, XC1, XC2)
     - 0.80
     - 1.15
     - 0.89

Bench
-----

``benches/latch.sp`` drives one latch with the real clock generator and bias generator, CLK from a
50 ps-edge source through 50 Ohm and a two-inverter buffer on its own supply, and the clock nets
loaded as in the converter. Each input comes from a source through 3.4 kOhm, the output resistance of
the second stage, with the common mode at 0.85 V. The differential input is stepped at the start of
phi2 and returns to zero when phi1 starts. After four cycles at +40 mV the bench runs the memory
sequence +40, -1, +40, -1, +40, -1, then -40, +1, -40, +1, -40, +1 mV, and reads T 1 ns before and
0.5 ns after each capturing CLK edge. A staircase of 1 mV steps from -12 to +12 mV and back gives
the trip point in each direction. PD rises in phi1 after the last conversion.

The common mode is that of the second-stage outputs at the strobe. The offsets that the model uses
are those found in the converter (Offset in the converter).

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

Schematic, runs of ``signoff sim benches/blocks.toml latch --corner CORNER`` (2026-12-21, input
common mode 0.85 V), with slow_hot the crossed corner of the crossed-corner notes.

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
     - 498
     - 793
     - 382
     - 664
   * - delay_rise_1mv_ps
     - 443
     - 723
     - 327
     - 578
   * - delay_rise_40mv_ps
     - 323
     - 515
     - 238
     - 438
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
     - 26.3
     - 15.6
     - 44.1
     - 24.0
   * - pd_current_na
     - 89
     - 75
     - 125
     - 108

Every small input of the memory sequence is decided by its own sign at the four corners. The strobe
window is 0.94 ns at slow_cold, so a 1 mV input is resolved with about 0.15 ns to spare there, and
0.695 ns at slow_hot, where 31 ps are left. The short mirror outputs give less current at slow_cold
than the 6/0.3 um devices did, which cost 0.2 ns there. T settles later than the 0.4 ns of the
timing budget, but the capture edge follows the end of the strobe by about 2 ns, so setup still
holds with over 1 ns to spare. The staircase has steps of 1 mV, so a hysteresis of -1 or +1 mV means
that both directions switched within one step of each other. The power-down current of about 0.1 uA
a latch (1.1 to 1.9 uA for fifteen) is more than the leakage expected from the off devices and has
not been traced; the converter's powerdown row includes it.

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

