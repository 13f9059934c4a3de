Real-number model
=================

``model/leoci_model.sv`` is a real-number SystemVerilog model of the converter with the ports of the
IP. It samples the differential input, compares it with fifteen levels through the two amplifier
stages and the latches, and passes the thermometer code through the encoder RTL itself, so its output
``d`` has the Gray code, latency and reset of the logic. It runs in Icarus Verilog 13. From block
simulations of the transistor circuit at one corner and mismatch sample it reads each comparator's
trip point, its chain gain at the strobe and a latch offset, and the large-signal transfers of the two
amplifier stages. Its twelve scalar parameters (timing, capacitive divisions, small-signal gains and
noise) are not loaded, so it runs on typed-in defaults with no noise (see Parameters). Its trip
points and latch offsets are those of the converter's own comparators, found by a search in the
converter at the same corner and mismatch sample.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vdda, vssa, vddd, vssd
     - real
     - supplies; the bias stays off while vdda - vssa is below 1.0 V
   * - vinp, vinn
     - real
     - input, full scale +-0.4 V differential about a 0.30 V common mode
   * - vrefp, vrefn
     - real
     - references, 0.50 V and 0.10 V
   * - clk
     - logic
     - sampling clock, high is phi1
   * - pd
     - logic
     - power-down, active high
   * - rst_n
     - logic
     - logic reset, active low
   * - d[3:0]
     - logic
     - Gray code

Equations
---------

Each slice i (i = 0 to 4) tracks the input in phi1 and in power-down through its input switch, a
first-order lag with time constant tau_in, updated every 10 ps. The slice holds its tracked value
``sample_delay_ps`` after the falling clk edge, when phi1 ends, plus its own skew, and adds a seeded
Gaussian noise of rms ``noise_slice_v``:

    v_i = tracked_i(t_fall + sample_delay + skew_i) + n_i

The capacitive division puts n_i = i of the four Cu1 units of a side on VREFP, so slice i compares
with L_i = (i/2 - 1)(VREFP - VREFN). Comparator k (k = 1 to 15) takes slice s = k div 4 with weight
(4 - j)/4 and slice s + 1 with weight j/4, j = k mod 4. Its static transfer to the latch input is

    h_k(v) = F2( k2 [ (4 - j) F1(k1 (v_s - L_s)) + j F1(k1 (v_s+1 - L_s+1)) ] / 4 )

where F1 and F2 are the large-signal transfers of the front-end and second-stage amplifiers, tables
from a DC sweep of each amplifier about its phi1 operating point. At the strobe, ``strobe_delay_ps``
after the falling clk edge, the latch input is

    z_k = a_k h_k + b_k + g_k m_k

with a Gaussian m_k of rms ``noise_comparator_v``. The scale a_k and the residual offset b_k are set
so that z_k crosses zero at the trip point ``ideal level + trip_offset_k`` with the slope ``chain_gain_k``
found in the block simulation of the chain. The static transfer therefore gives the shape of the
front end's compression and the block simulation gives where each comparator trips and how fast its
input moves at the strobe. A negative chain gain is a comparator wired the wrong way round, which the
model keeps. The latch sets T[k-1] when z_k is above its own offset ``latch_offset_k``, and the
thermometer code changes ``latch_delay_ps`` after the strobe. The encoder is clocked by clk OR pd,
delayed by ``clkd_delay_ps``, as the clock generator's CLKD.

Power-down holds the encoder clock high, so ``d`` keeps its stale code. After PD falls the bias takes
``wake_ns``, and a conversion decides only if the whole phi1 before it began with the bias up. Earlier
conversions put out zeros: the output of the transistor latch without its bias is not modelled.

Comparator search
-----------------

``benches/char_search.sp`` finds every comparator's trip point in the converter itself, with the
extracted front end, the real clock generator and bias, and the latch outputs loaded as by the
encoder. After five lead conversions the input visits the fifteen levels in turn, in the order 1, 3,
5 to 15, then 14, 12 down to 2, so that it never jumps by more than two levels and half the
comparators come from a high decision and half from a low one. Each level takes one conversion a
round, plus that comparator's own search offset, which starts at zero. After the comparator's
decision its offset moves down when it decided high and up when it decided low, by 32 mV in the first
round and half as much in each of the next, so seven rounds (105 conversions) bracket every trip point
within 1 mV over +-64 mV of its level. The search runs as one transient: each offset is a capacitor
charged by a behavioural current source in a window after the decision, and the input is the sum of
the fifteen levels and offsets, each gated by its own slot. A comparator of falling slope would
otherwise run away from its level, so each comparator's polarity is taken in the last lead
conversion, where the input lies below every level, and reverses its steps.

``leoci.characterise.search_parameters`` reads the record. For each comparator it takes the input at
the sampling instant, the second-stage output at the strobe and the decision of its seven
conversions. A straight line through the outputs gives the trip point before the latch and the chain
gain, and the highest input decided low and the lowest decided high give the whole trip point, their
midpoint, within half the bracket. A decision above the bracket of the others, a comparator that
decided the same way in every round, or an input beyond the span stops the run. The latch offset at
the latch's own input follows as the chain gain times the whole trip point less the trip point
before the latch. The model benches print every comparator's three trip points and chain gain, and
the sigma and worst magnitude of each term over the fifteen comparators.

Parameters
----------

Without the plusarg ``+leoci_parameters=FILE`` the model uses ideal levels, equal chain gains, no
offsets and no noise, as the logic bench does. The file holds one parameter a line, ``name value``,
``name index value`` for a comparator or slice, and ``fe_transfer`` or ``s2_transfer`` rows of input and
output. A malformed line stops the simulation, but an unknown name is accepted (see below). The
benches ``sndr`` and ``agreement`` write this file in their run folder from the block simulations
below, at the corner and mismatch sample of the run, and no numbers are kept in the project.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block simulation
   * - trip_offset k, chain_gain k
     - trip point of comparator k before its latch less its ideal level, input-referred, and the
       slope of its latch input against the converter input at the strobe
     - ``benches/char_search.sp``: the whole converter (front end extracted, no encoder) in the
       comparator search below; a straight line through the second-stage outputs at the strobe of the
       comparator's own seven conversions
   * - latch_offset k
     - offset of latch k at its own input in the converter, from the whole trip point and the two
       above: chain gain times the whole trip point less the trip point before the latch
     - ``benches/char_search.sp``, the decisions of the same conversions
   * - sample_delay_ps, strobe_delay_ps, latch_delay_ps, clkd_delay_ps
     - falling clk edge to the end of phi1, to the strobe and to CLKD, and strobe to T
     - ``benches/char_search.sp``, medians over its conversions
   * - wake_ns
     - bias settling after power-down release
     - ``benches/startup.sp``, the start-up row's deck
   * - tau_in_ps, k1, a1, k2, a2, fe_transfer, s2_transfer
     - input switch time constant, capacitive divisions and small-signal gains of the two stages,
       large-signal transfers
     - ``benches/char_amps.sp``: the converter core held static with its phases from sources
   * - noise_slice_v, noise_comparator_v
     - input-referred rms noise sampled per slice (kT/C of the Cu1 array and the front end's noise
       stored in phi1 and in phi2), and the second stage's noise per comparator
     - ``benches/char_amps.sp``, ``.noise`` integrated over the bandwidths stated in the deck
   * - skew_ps i
     - sampling skew of slice i
     - none; the five slices share one PHI1 wire and the value stays 0

The twelve scalar parameters are not loaded. The model sets them in a ``case`` on the parameter
name, which Icarus 13 compiles but runs with its first branch for every name. Each scalar line prints
"VVP ERROR: %cmp/u operand width mismatch", and the simulation still exits with 0. Every scalar of the
file is therefore written into ``sample_delay_ps``, an unknown name is accepted in the same way, and
the other eleven keep the defaults typed into the model. The rows with an index and the transfer
tables are compared with ``==`` and are read.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value in use
   * - sample_delay_ps
     - the last scalar of the file, ``noise_comparator_v`` in volts (about 0.001), which rounds to a
       delay of 0 ps, so each slice holds its input at the falling clk edge
   * - strobe_delay_ps
     - 1050
   * - latch_delay_ps
     - 400
   * - clkd_delay_ps
     - 100
   * - wake_ns
     - 6.0
   * - tau_in_ps
     - 60
   * - k1, a1
     - 0.52, 2.2
   * - k2, a2
     - 0.59, 2.4
   * - noise_slice_v, noise_comparator_v
     - 0, 0

The model therefore runs on these typed-in defaults and adds no noise. ngspice devices are silent in
a transient, so noise can enter the model only as seeded random numbers with the rms of the
``.noise`` estimate, and with both rms values at 0 there is none. Latch noise and clock jitter are
not modelled either.

The latch deck has its own fifteen latches, driven through a typed-in 3.4 kOhm source, so its
offsets are a draw from the same mismatch distribution at the same seed and corner, not those of the
converter's latches.

Benches
-------

Both benches are commands of ``signoff/leoci.toml`` that run the block simulations through the
sign-off header and netlist and then the model. ``python3 -m leoci.bench sndr`` drives the model with
a coherent sine of 1949 cycles in 4096 conversions at 250 MS/s (118.96 MHz) at -1 dBFS and prints
``sndr_db`` from a coherent FFT, for three mismatch samples at every corner. An ideal 4-bit quantizer
gives 24.29 dB on this record. ``python3 -m leoci.bench agreement`` runs the transistor linearity ramp
(``benches/ramp.sp``) and the same two-way ramp on the model (``benches/ramp_tb.sv``) at typical, finds
the fifteen transition levels of each with the same measurement, and prints the largest difference as
``transition_error_lsb``.

Long records
------------

Records too long for CI run on the model from ``make model-records``, which runs the bench
``model_records`` of ``benches/blocks.toml``: the block simulations at one corner and sample, then a
16384-point spectrum (7799 cycles, 118.96 MHz) and a two-way ramp in steps of 1/64 LSB. Its results
at typical with three mismatch samples (2026-12-20, on the first drawn front end, not repeated on the
tiled core) are below. They come
from the model in the state described under Parameters, on typed-in defaults and without noise.

.. list-table::
   :header-rows: 1

   * - Sample
     - SNDR, 16384 points
     - SNDR, 4096 points (bench ``sndr``)
     - DNL, 1/64 LSB ramp
     - INL, 1/64 LSB ramp
   * - 1
     - 23.13 dB
     - 23.13 dB
     - 0.381 LSB
     - 0.454 LSB
   * - 2
     - 23.16 dB
     - 23.15 dB
     - 0.347 LSB
     - 0.306 LSB
   * - 3
     - 24.21 dB
     - 24.21 dB
     - 0.291 LSB
     - 0.212 LSB

The model's DNL with mismatch is lower than that of the transistor ramps with the same seed (0.513,
0.509 and 0.430 LSB at typical). Its latch offsets come from the latches of the latch deck, not from
those of the converter, so it follows the statistics of the converter and not its individual
comparators. Without mismatch, where that difference is absent, model and transistors agree within
one step of the ramp (row model_agreement).
