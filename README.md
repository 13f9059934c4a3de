# LEOCI

LEOCI is a 4-bit, 250 MS/s flash ADC IP for IHP SG13G2 with Gray-coded output, for the baseband of a
duty-cycled wideband receiver. It is fully differential with a 0.8 V peak-to-peak differential full scale
(LSB = 50 mV), runs from 1.14 to 1.26 V between -20 and 85 C, and powers down between bursts.

Five resistively loaded front-end amplifiers store their input offsets on series cap_cmim capacitors and
compare the input with five levels made from two references by capacitive division. A capacitive network
interpolates their outputs by four into fifteen offset-sampled second-stage amplifiers, each driving a
current-mirror-input latch, a precharged second latch and a NAND hold. A constant-gm bias on rppd
feeds every tail, and a non-overlapping clock generator of static gates makes the switch phases. The
encoder (bubble correction, one-of-N, Gray ROM) is synthesisable SystemVerilog, laid out by the
kit's stock OpenROAD flow. The front-end row with its interpolation capacitors is drawn in Magic and
simulated from its extraction. A real-number SystemVerilog model with the IP's ports carries the SNDR.
It reads the comparators' trip points, chain gains and latch offsets from a search in the converter and
the two amplifier transfers from block simulations, but its twelve scalar parameters are not loaded,
so it runs on typed-in timing and gains with no noise (see Results). The reference manual is `doc/datasheet.rst`.

```
 VINP/VINN ──┬─ FE0 (-400 mV) ──┐
 VREFP/VREFN ┼─ FE1 (-200 mV) ──┤   interpolation    S2 amp 1..15   latch 1..15   T[14:0]   encoder   D[3:0]
             ├─ FE2 (   0 mV) ──┼── Cu2, factor 4 ── (offset-   ─── + NAND hold ─────────── (logic) ── Gray
             ├─ FE3 (+200 mV) ──┤                     sampled)
             └─ FE4 (+400 mV) ──┘
 CLK ── leoci_clkgen ── phi1e1, phi1e2, phi1, phi2, phi2d, strobe, clkd     PD ── leoci_bias ── VBN (tails)
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on 92ec562 (2026-12-21): `signoff run
signoff/leoci.toml` (SIGNOFF OPEN: every row met but dnl_four_samples, which is pending, and every
fault caught) with three fixed-seed mismatch samples at each corner for the rows with samples and a
fourth for the linearity rows of four samples, and `signoff run signoff/frontend.toml` (SIGNOFF
PASS). That run took 74.8 minutes (4488 s) and 474.2 CPU-minutes on 8 cores, over the bound of 60
minutes and 300 CPU-minutes (`doc/ci.rst`, and the open items of `signoff/pending`). The
converter benches simulate every analog block as transistors, the front end from its extracted layout
and the other blocks from their schematics with junction areas and estimated wire loads. SNDR comes
from the real-number model, which takes each comparator's trip point before the latch, chain gain and
latch offset from a search in the converter itself at the same corner and mismatch sample, and the
transfers of the two amplifier stages from block simulations. Its twelve scalar parameters (the four
delays, `wake_ns`, `tau_in_ps`, `k1`, `a1`, `k2`, `a2` and the two noise figures) are not loaded.
Icarus 13 compiles the `case` on the parameter name but runs only its first branch, printing "VVP
ERROR: %cmp/u operand width mismatch" and exiting 0, so the model runs on typed-in timing and gains
with no noise, and the sndr and sndr_nominal rows' passes do not yet stand for the converter. The
margin is the distance to the limit on the side that passes.

| Row | Limit | Worst figure | Where | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical | 0 code errors | 0, all 16 codes | typical | 0 | met |
| function | 0 code errors | 0 | every corner | 0 | met |
| dnl | 0.5 LSB | 0.256 LSB | fast_hot, sample 3 | 0.244 LSB | met |
| dnl_four_samples (project row) | 0.5 LSB | 0.570 LSB | fast_hot, sample 4 | -0.070 LSB | unmet, pending |
| inl | 0.5 LSB | 0.262 LSB | slow_cold, sample 2 | 0.238 LSB | met |
| inl_four_samples (project row) | 0.5 LSB | 0.364 LSB | slow_cold, sample 4 | 0.136 LSB | met |
| missing_codes | 0 | 0 | every sample | 0 | met |
| missing_codes_four_samples (project row) | 0 | 0 | every sample | 0 | met |
| sndr (model, see above) | 23 dB | 23.80 dB | slow_cold, sample 3 | 0.80 dB | met on the model as it stands |
| sndr_nominal (project row, model) | 23 dB | 24.10 dB | typical, no mismatch | 1.10 dB | met on the model as it stands |
| model_agreement | 0.15 LSB | 0 LSB | typical | 0.15 LSB | met |
| memory (project row) | every transition within one step | met in all 9 samples | every corner | - | met |
| wakeup | 40 ns | 12.47 ns | slow_cold | 27.5 ns | met |
| power | 4.5 mW | 3.28 mW | typical | 1.22 mW | met |
| powerdown_current | 5 uA | 1.96 uA | fast_hot | 3.04 uA | met |
| input_capacitance | 350 fF | 334.2 fF | slow_cold | 15.8 fF | met, extracted |
| fe_phase_margin | 60 deg | 106.2 deg | fast_hot | 46.2 deg | met |
| s2_phase_margin | 60 deg | 93.5 deg | fast_hot | 33.5 deg | met |
| bias_startup | 20 ns | 6.00 ns | fast_hot | 14.0 ns | met |
| k1 (project row) | at least 0.59 | 0.593 | fast_hot | 0.003 | met, extracted |
| systematic_trip (project row) | 2 mV | 1.96 mV | typical | 0.04 mV | met, extracted |
| logic_bench | 0 failures | 0 | one corner | 0 | met |
| logic_reset | 0 unknown bits | 0 | one corner | 0 | met |
| logic_slack | 0 ns | 0.109 ns (hold) | fast corner, 5% derate | 0.109 ns | met |
| logic_route | 0 violations | 0 | routed encoder | 0 | met |
| dnl_350 (stretch, no mismatch) | 0.5 LSB | 0.067 LSB | typical | 0.433 LSB | met |
| frontend input_capacitance (drawn core alone) | 350 fF | 334.2 fF | slow_cold | 15.8 fF | met, extracted |

The front end is drawn as five identical slice tiles, each half with its own 2 x 2 common-centroid
Cu1 core in a ring of dummies on VSSA, mirrored P and N, interdigitated input pairs and switches with
the schematic's fingers (`doc/layout.rst`). Without mismatch at typical every trip point before the
latch lies within 1.96 mV of its level, against +4.5 to +7.4 mV on the first drawn core, and k1 is
0.593 to 0.655 against 0.49 to 0.54. The slice inputs carry 9.7 to 9.8 fF of wiring, short of the
6 fF aimed at.

All four planted faults (`tests/faults/`) are aimed at rows that pass without them and that one
short run decides: the bias that never starts at the bias_startup row, the bubble correction padded
with 0 at the logic bench, second-stage amplifier 6 with its inputs swapped at the sndr_nominal row
(the model's SNDR at typical without mismatch), and the switch drains that stop short of their bus
at LVS.

DNL fails on a fourth mismatch sample. Every converter bench takes its clock from a `sg13g2_buf_4`
and its power-down from a `sg13g2_buf_1` on VDDD, and with these drivers mismatch sample 4 gives DNL
0.556 LSB at typical, 0.515 LSB at slow_cold and 0.570 LSB at fast_hot against the 0.5 LSB of the
specification (rows dnl_four_samples, inl_four_samples and missing_codes_four_samples), with code 9
about 1.5 LSB wide. Its INL (0.34 to 0.36 LSB) and its codes meet their rows, and samples 1 to 3 give
DNL 0.13 to 0.26 LSB. The model bench searches every comparator's trip point in the converter
(fifteen comparators bisected side by side within 1 mV) and prints the terms of the offset budget.
Latch mirror outputs of 3/0.15 um, a 3 um mirror equalizer and a 4/0.18 um second-stage pair brought
the whole trip points at typical from 4.35 to 4.65 mV one sigma to 3.18 to 3.58 mV in samples 1 to 3,
and from 8.48 to 6.22 mV in sample 4, where comparators 9 and 10 keep latch offsets of -19 and
+17 mV at the latch input. The analysis and attempts are in `doc/latch.rst` and `doc/failures.rst`.
Every open item, with its figure and reason, is in `signoff/pending`.

## Use

Two commands set up a fresh machine and run the work. The first simulates the whole converter at the
typical corner (a slow ramp that must give all 16 codes in order), the second runs the tests of the
measurement package.

```
make typical
make test
```

Both install the Python packages of `requirements.txt` and build the encoder for Icarus, and `make
typical` also draws the front end with Magic (`make layout`), because the converter benches simulate its
extraction. ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, KLayout and its Python module
(`$PYTHON_EXE`), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under
`$PDK_ROOT` and the `signoff` command must be installed.

`signoff` is the project's sign-off tool and is needed to run the benches. `make signoff` runs
`signoff run signoff/leoci.toml`, every bench at every corner with the mismatch samples that the rows ask
for, and `signoff run signoff/frontend.toml` checks the drawn front end alone (DRC, LVS, extraction and
its input capacitance). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The model benches (`sndr`, `agreement`) and the logic benches (`logic`, `flow`) are commands of
`signoff/leoci.toml`, so `signoff sim signoff/leoci.toml sndr --corner typical` runs the block
simulations and the model at one corner, and `benches/logic.sh` and `flow/run.sh` also run on their own.
The model and its use are described in `doc/model.rst`. Block benches that are no row (the comparator
search alone, clock generator, latch, latch offset, the accuracy reference of the ramp, the short ramp
that checks the ramp's integration settings against its own reference, the long model records, the
comparator search with one block's mismatch switched off) and six crossed corners
are in `benches/blocks.toml`, for example `signoff sim benches/blocks.toml latch --corner slow_hot`.
`make model-records CORNER=typical` runs the long model records, and `make figures RUN="name"` redraws
the datasheet's curves from the folders of the last `make signoff` (it installs matplotlib).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block; `leoci_analog.spice` is the top level of the analog blocks |
| layout/ | the Magic script that draws `leoci_frontend`, and the scripts that mark its resistors, draw its picture and report the wiring capacitance of its extraction (`python3 layout/wiring.py build/extracted/leoci_frontend.spice` after `signoff extract signoff/frontend.toml`) |
| benches/ | ngspice testbenches, one a row of the specification, the block-simulation decks of the model, the model's and the logic's SystemVerilog benches, plus block benches and crossed corners in `blocks.toml` |
| model/ | the real-number model |
| rtl/ | the encoder |
| flow/ | the OpenROAD flow script of the encoder, its configuration and constraints |
| leoci/ | Python measurement package: Gray decoding, transition levels, DNL, INL, missing codes, code errors, wake-up time, SNDR, and the model benches' drivers |
| signoff/ | the sign-off configurations (converter and drawn front end), the locked limits and the pending list |
| tests/ | tests of the measurement package, their cases, and the planted faults |
| doc/ | datasheet, model, logic and flow, design notes of the blocks and the layout, crossed corners, CI cost, design review and design failures, and the script that draws the curves |
