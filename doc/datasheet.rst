LEOCI datasheet
===============

LEOCI is a 4-bit, 250 MS/s flash ADC IP on IHP SG13G2 with a Gray-coded output, for the baseband of
a duty-cycled wideband receiver. It is fully differential with a 0.8 V peak-to-peak differential full
scale (1 LSB = 50 mV), runs from one analog supply of 1.14 to 1.26 V between -20 and 85 C, and powers
down between bursts, waking within ten clock cycles. The analog blocks are hand-written SPICE on
sg13_lv devices, cap_cmim and rppd, and the encoder is synthesisable SystemVerilog on sg13g2_stdcell.

Five front-end amplifiers compare the input with five reference levels made from VREFP and VREFN by
capacitive division. Each stores its input offset on series capacitors in phi1. A capacitive network
interpolates their outputs by four into fifteen offset-sampled second-stage amplifiers, which store
the front end's residual offset with their own. Each drives a current-mirror-input latch. A
constant-gm bias on rppd feeds every tail, and a non-overlapping clock generator of static gates makes
the switch phases from CLK and gates them all in power-down. The encoder registers the thermometer
code on the falling CLK edge, corrects single bubbles, and registers the Gray code one cycle later.

Block diagram
-------------

::

   VINP/VINN ──┬─ FE0 (-400 mV) ──┐
   VREFP/VREFN ┼─ FE1 (-200 mV) ──┤   interpolation    S2 amp 1..15   latch 1..15   T[14:0]   encoder   D[3:0]
               ├─ FE2 (   0 mV) ──┼── Cu2, factor 4 ── (offset-   ─── (current-  ─────────── (logic) ── Gray
               ├─ FE3 (+200 mV) ──┤                     sampled)       mirror input)
               └─ FE4 (+400 mV) ──┘
   CLK ── leoci_clkgen ── phi1e1, phi1e2, phi1, phi2, strobe, clkd     PD ── leoci_bias ── VBN (tails)

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Contents
   * - ``leoci_frontend``
     - 1
     - five slices of four Cu1 units a side (cap_cmim 2.4 x 2.4 um), input and reference switches,
       ``leoci_fe_amp``, and the Cu2 interpolation array (cap_cmim 1.6 x 1.6 um) with end-slice dummy
       loads; drawn in Magic as five identical slice tiles and simulated from its extraction
   * - ``leoci_fe_amp``
     - 5
     - NMOS pair, rppd loads, PMOS offset-storage switches, Cgd neutralization
   * - ``leoci_s2_amp``
     - 15
     - as the front end, smaller, with loads that set the latch input common mode
   * - ``leoci_latch``
     - 15
     - current-mirror-input latch, precharged second latch, NAND hold
   * - ``leoci_clkgen``
     - 1
     - power-down gate, non-overlapping phases, offset-phase taps, strobe delay, late phi2 for the
       latch equalizers, logic clock
   * - ``leoci_bias``
     - 1
     - constant-gm cell on rppd with start-up and power-down
   * - ``leoci_encoder``
     - 1
     - capture register, majority bubble correction, one-of-N, Gray ROM, output register

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.14 to 1.26 V, and ground
   * - VDDD, VSSD
     - supply
     - logic supply (same range) and ground
   * - VINP, VINN
     - analog input
     - input, common mode 0.30 V, full scale +-0.4 V differential
   * - VREFP, VREFN
     - analog input
     - references, 0.50 V and 0.10 V
   * - CLK
     - digital input
     - sampling clock, 50% duty; high is phi1 (track, offset storage, latch reset)
   * - PD
     - digital input
     - power-down, active high
   * - RST_N
     - digital input
     - logic reset, active low, asynchronous
   * - D[3:0]
     - digital output
     - Gray code; code 0 below -350 mV, code 15 above +350 mV

The transition to code k lies at (k - 8) x 50 mV differential, k = 1 to 15.

Operation and timing
--------------------

The input is tracked while CLK is high and sampled when the input switches open, about 0.27 ns after
the falling CLK edge. The references are switched in, both amplifier stages settle, and the latches
are strobed about 1.3 ns after the falling edge at typical. The thermometer code T[14:0] is valid
about 0.4 ns later and holds until after the next falling edge, which captures it in the encoder.
The Gray code of a sample appears on D[3:0] after the second falling CLK edge following it, so the
latency is two clock cycles.

.. list-table::
   :header-rows: 1

   * - Interval
     - Value
   * - phi1 (track, offset storage, latch reset)
     - CLK high, 2 ns at 250 MS/s
   * - front-end offset switches open, then second-stage, then input switches
     - 30 to 60 ps apart
   * - phi2 start to strobe
     - 0.85 to 0.98 ns over the three corners
   * - latency, sample to D
     - 2 clock cycles, D changes after the falling CLK edge
   * - encoder clock period
     - 2.8 ns or more (350 MS/s)

In power-down (PD high) the bias generator stops and pulls every tail gate to VSSA, and the clock
generator holds every phase in the phi1 state and the logic clock high, whatever CLK does. No node on
VDDA toggles, the analog supply draws only leakage, and D keeps its last code. After PD falls, the
bias settles in about 6 ns, the next full phi1 stores fresh offsets, and D is correct two cycles after
the first good decision. RST_N clears both encoder registers, so D reads code 0 until the second
falling CLK edge after its release.

Performance
-----------

Every figure below comes from the clean-clone run of ``.ci/run`` on 92ec562 (2026-12-21), which ran
``signoff run`` on ``signoff/leoci.toml`` and on ``signoff/frontend.toml``. The source says what was
simulated: transistors with the front end from its extraction and the other analog blocks from their
schematics with junction areas and estimated wire loads, the real-number model in the state described
below the table, or the logic alone. Rows with samples were run with three fixed-seed mismatch samples
at each corner, and the linearity rows of four samples with a fourth. The margin is the distance to the limit on the side that passes, negative where the row
is missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - function (all 16 codes in order)
     - 0 code errors
     - 0
     - every corner
     - 0
     - transistors, extracted front end
   * - DNL
     - 0.5 LSB
     - 0.256 LSB
     - fast_hot, sample 3
     - 0.244 LSB
     - transistors, extracted front end
   * - DNL, four mismatch samples (project row, unmet)
     - 0.5 LSB
     - 0.570 LSB
     - fast_hot, sample 4
     - -0.070 LSB
     - transistors, extracted front end
   * - INL
     - 0.5 LSB
     - 0.262 LSB
     - slow_cold, sample 2
     - 0.238 LSB
     - transistors, extracted front end
   * - INL, four mismatch samples (project row)
     - 0.5 LSB
     - 0.364 LSB
     - slow_cold, sample 4
     - 0.136 LSB
     - transistors, extracted front end
   * - missing codes
     - 0
     - 0
     - every sample
     - 0
     - transistors, extracted front end
   * - SNDR, 118.96 MHz at -1 dBFS
     - 23 dB
     - 23.80 dB
     - slow_cold, sample 3
     - 0.80 dB, on the model as it stands
     - model
   * - SNDR at 119 MHz, typical without mismatch (project row)
     - 23 dB
     - 24.10 dB
     - typical
     - 1.10 dB
     - model
   * - model against transistors, transition levels
     - 0.15 LSB
     - 0 LSB
     - typical
     - 0.15 LSB
     - model and transistors
   * - wake-up, power-down release to the right code
     - 40 ns
     - 12.47 ns
     - slow_cold
     - 27.5 ns
     - transistors, extracted front end
   * - analog power at 250 MS/s
     - 4.5 mW
     - 3.28 mW
     - typical
     - 1.22 mW
     - transistors, extracted front end
   * - analog current in power-down, clock running
     - 5 uA
     - 1.96 uA
     - fast_hot
     - 3.04 uA
     - transistors, extracted front end
   * - input capacitance per side, sampling phase
     - 350 fF
     - 334.2 fF
     - slow_cold
     - 15.8 fF
     - transistors, extracted front end
   * - input capacitance of the drawn core alone
     - 350 fF
     - 334.2 fF
     - slow_cold
     - 15.8 fF
     - extracted layout
   * - front-end phase margin
     - 60 deg
     - 106.2 deg
     - fast_hot
     - 46.2 deg
     - transistors, extracted wiring loads
   * - second-stage phase margin
     - 60 deg
     - 93.5 deg
     - fast_hot
     - 33.5 deg
     - transistors, extracted wiring loads
   * - bias start-up
     - 20 ns
     - 6.00 ns
     - fast_hot
     - 14.0 ns
     - transistors
   * - logic bench failures
     - 0
     - 0
     - one corner
     - 0
     - logic and model
   * - unknown outputs after reset
     - 0
     - 0
     - one corner
     - 0
     - logic
   * - routed logic, worst setup or hold slack, 5% derate
     - 0 ns
     - 0.109 ns (hold)
     - fast corner
     - 0.109 ns
     - routed logic
   * - routed logic, routing violations
     - 0
     - 0
     - one route
     - 0
     - routed logic
   * - rising and falling transition levels agree (project row)
     - within one step
     - every sample
     - every corner
     - -
     - transistors, extracted front end
   * - DNL at 350 MS/s (stretch, no mismatch)
     - 0.5 LSB
     - 0.067 LSB
     - typical
     - 0.433 LSB
     - transistors, extracted front end

DNL by mismatch sample is 0.198, 0.191, 0.188 and 0.556 LSB at typical, 0.212, 0.205, 0.202 and 0.515
LSB at slow_cold, and 0.133, 0.191, 0.256 and 0.570 LSB at fast_hot, so DNL fails the specification on
mismatch sample 4 at every corner. INL is 0.167, 0.178, 0.125 and 0.347, 0.242, 0.262, 0.211 and
0.364, and 0.133, 0.182, 0.206 and 0.341 LSB, and no code is missing in any sample. Sample 4 is the
die that the kit-cell clock and power-down drivers of the benches draw with seed 4. Its code 9 is
about 1.5 LSB wide, because comparators 9 and 10 carry latch offsets of about -19 and +17 mV at the
latch input at typical (latch notes, Offset in the converter). SNDR by sample is 23.98, 23.89 and
24.08 dB at typical, 24.10, 24.06 and 23.80 dB at slow_cold, and 24.05, 23.94 and 24.19 dB at
fast_hot. An ideal 4-bit quantizer gives 24.29 dB on the same record. Without mismatch at typical
every trip point before the latch lies within 1.96 mV of its level (project row ``systematic_trip``,
bench ``agreement``). The comparator offsets measured in place at every corner and sample, and their
split by block, are in the latch notes (Offset in the converter).

The model takes each comparator's trip point before the latch, chain gain and latch offset from the
comparator search in the converter and the transfers of the two amplifier stages from block
simulations at the corner and sample of its run. Its twelve scalar parameters are not loaded. Icarus
13 runs only the first branch of the ``case`` on the parameter name, printing "VVP ERROR: %cmp/u
operand width mismatch" and exiting 0, so every scalar is written into the sample delay and the other
eleven keep their typed-in defaults (k1 0.52, A1 2.2, strobe delay 1050 ps, latch delay 400 ps, both
noise figures 0). The model therefore runs on typed-in defaults with no noise, and the SNDR figures
above are those of the model in this state. The ``.noise`` estimate of the amplifiers, 0.61 to
0.84 mV a slice and 0.65 to 0.95 mV a comparator referred to the input (same run), is not in them,
and neither are latch noise and clock jitter.

The chain's small-signal figures at the strobe instant (bench ``stability``, extracted front end,
``signoff sim signoff/leoci.toml stability`` on 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner
     - k1
     - A1
     - k2
     - A2
     - Gain at the strobe
     - tau1
     - tau2
   * - typical
     - 0.626
     - 2.28
     - 0.599
     - 3.07
     - 2.62
     - 139 ps
     - 234 ps
   * - slow_cold
     - 0.655
     - 2.22
     - 0.629
     - 2.98
     - 2.73
     - 175 ps
     - 310 ps
   * - fast_hot
     - 0.593
     - 2.41
     - 0.565
     - 3.25
     - 2.63
     - 110 ps
     - 191 ps

Long records on the model in the same state (``make model-records``, typical, three mismatch
samples, 2026-12-20, on the first drawn front end and not repeated on the tiled core): a 16384-point spectrum at 118.96 MHz gives 23.13, 23.16 and 24.21 dB, and a
two-way ramp in 1/64 LSB steps gives a DNL of 0.381, 0.347 and 0.291 LSB and an INL of 0.454, 0.306
and 0.212 LSB, with no missing code. Because its latch offsets come from a latch deck with latches
of its own, its linearity with mismatch is a sample of the same statistics rather than that of the
transistor ramp with the same seed.

Curves
------

.. image:: dnl_inl.png

DNL and INL against code for four mismatch samples at three corners, sample 4 the one that misses DNL at code 9.

.. image:: spectrum.png

Output spectrum of the real-number model at typical, mismatch sample 1, on typed-in defaults and
without noise.

.. image:: wakeup.png

Output code against time after power-down release, at each corner, transistors.

.. image:: frontend_layout.png

The drawn front end, 220.0 x 93.95 um, five identical slice tiles above the Cu2 array.

Model and logic
---------------

The real-number model ``model/leoci_model.sv`` has the IP's ports and reads its per-comparator
parameters and amplifier transfers from block simulations at the corner and mismatch sample of its
run, but not its scalar parameters (Real-number model, Parameters). The encoder's bench, reset
test and layout flow are described in ``logic.rst`` and ``flow.rst``.
