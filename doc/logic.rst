Logic (leoci_encoder)
=====================

The encoder turns the thermometer code T[14:0] of the fifteen latches into the Gray code D[3:0].
It is synthesisable SystemVerilog with two register ranks. Both are clocked on the falling edge of
the logic clock CLKD, which the clock generator derives from CLK and holds high in power-down.

Ports
-----

======= ========= ================================================================
Port    Direction Description
======= ========= ================================================================
clk     input     logic clock, CLKD of the clock generator
rst_n   input     asynchronous reset, active low
t[14:0] input     latch decisions, t[k-1] high when the input is above level k
d[3:0]  output    Gray code
======= ========= ================================================================

Operation
---------

The capture rank registers T on the falling edge of CLKD. The latches hold their decisions
through phi1, so T is stable around this edge.

Each captured bit is then replaced by the majority of itself and its two neighbours. A 1 is
padded below T[0] and a 0 above T[14], so the end bits vote like the others. A 0 padded below
would turn code 1 into code 0, and a 1 padded above would turn code 14 into code 15.

Code n is selected where corrected bit n-1 is high and bit n is low (with the same padding), and
an OR plane writes n XOR (n >> 1). The output rank registers this Gray code on the next falling
edge of CLKD.

A single flipped bit in thermometer code n gives the following codes.

=========================================== ==================================
Flipped bit                                 Code on D
=========================================== ==================================
t[n-1] or t[n]                              n - 1 or n + 1 (a valid code)
t[n-2] or t[n+1]                            n - 1 or n + 1
t[n-3] and below, t[n+2] and above          n
=========================================== ==================================

The padding takes part at the ends. The 1 below T[0] restores a hole in T[0] for n of 3 or more,
and the 0 above T[14] clears a stray T[14] for n of 12 or less.

Latency
-------

The input is sampled at falling CLK edge N and the latches decide in the following phi2. T is
captured at falling edge N+1, and D is registered at falling edge N+2. D therefore shows the code
of sample N from just after edge N+2 until just after edge N+3, the delay being that of CLKD
(220 ps at typical on transistors, 100 ps in the model).

Reset
-----

rst_n clears both ranks at once, without a clock and also in power-down, so D reads 0000 (code 0)
while it is low. After the release the first code on D is code 0 from the cleared capture rank,
and the latch codes follow.

Power-down
----------

PD holds CLKD high, so both ranks keep their contents and D keeps its last code. When PD falls,
the first capture takes the decisions that the latches held from before power-down, and the
conversions made before the bias has settled give zeros. D can therefore show the stale code and
then code 0 before the code of the input. The specification allows 40 ns from the release of PD
to the correct code.

Verification
------------

``benches/logic.sh`` compiles two testbenches with the real-number model and the encoder in
Icarus Verilog, runs them, and prints ``failures`` and ``reset_unknowns``, the figures of rows
logic_bench and logic_reset. Both limits are 0. The model runs with its ideal default parameters
and no noise, so the figures come from the model and not from transistors. The script exits with
an error when a compile fails, when a testbench stops before its end line, or when a figure is
missing.

The self-checking testbench ``logic_tb`` counts every wrong or unknown D as a failure and prints
each one. Inputs are DC at mid-step, (n - 7.5) x 50 mV differential at a common mode of 0.3 V,
with VREFP = 0.5 V and VREFN = 0.1 V.

=================== ================================================ ================================================
Case                Stimulus                                         Check
=================== ================================================ ================================================
every code          codes 0 to 15 rising and falling, jumps 0 to 15, D on both CLK edges, the old code through the
                    15 to 0, 0 to 7, 7 to 8 and 8 to 7               second falling edge after the sample and the new
                                                                     code after it
bubbles             T forced to code 0, 1, 14 or 15 with one         D gives the unflipped code, and code 7 again
                    correctable bit flipped (50 patterns), input     after the release of T
                    at code 7
power-down          code A, PD raised, input stepped to code B, PD   D holds A in power-down, shows only A or 0 before
                    released after ten cycles, with PD edges in      B, reaches B within 40 ns and keeps it
                    phi1 (3 to 12) and in phi2 (12 to 5)
reset in            rst_n low for two cycles in power-down, then     D is 0 from the assertion for five cycles, then
power-down          PD released with the input at code 9             shows only 5 (stale) or 0 before 9
steady from         a second model whose supplies and PD hold their  D at code 10
time zero           values from time zero, input at code 10
=================== ================================================ ================================================

The reset test ``reset_tb`` holds rst_n low from time zero with T forced unknown and CLK and PD
unknown. Real signals cannot be unknown, so the supplies and inputs start at 0 V. The converter
is powered up in power-down, PD is released, and in phi2 after the last capture in reset T is
released and then rst_n. D is checked 10 ps after the assertion and on every CLK edge until 16
cycles after the release, and every unknown bit is counted. Note that the Gray ROM is written
with if statements, which read an unknown one-hot bit as 0. An unknown in the capture rank
therefore reaches D as code 0 in simulation, and the reset test sees unknowns of the output rank
only.

Results
-------

============== ============ ========== ========================================================
Figure         Row          Limit      Result
============== ============ ========== ========================================================
failures       logic_bench  0          1 of 971 checks (steady from time zero, listed miss)
reset_unknowns logic_reset  0          0 of 54 checks
============== ============ ========== ========================================================

In the model, with its default bias settling time of 6 ns, D reached the new code 17.6 ns after
PD fell in phi1, 19.1 ns after PD fell in phi2, and 17.6 ns after the release that followed a
reset in power-down.

The listed miss is in the model. Its bias is evaluated only when PD or a supply changes, so a
converter whose PD and supplies are given by declaration initializers never leaves power-down in
simulation, and D stays at code 0. Evaluating the bias once at time zero, before waiting for a
change, removes it. The row logic_bench is unmet until then.

Planted fault
-------------

``tests/faults/encoder_pad_below.patch`` pads the bottom of the thermometer code with 0 in place
of 1, the slip at the ends of the code found in the design review. The majority then votes out a lone T[0], so code
1 reads as code 0, and the testbench reports 116 further failures (117 in all). The fault is
entered with ``fails = "spec:logic_bench"``.
