# LEOCI

LEOCI is a 4-bit, 250 MS/s flash ADC IP for IHP SG13G2 with Gray-coded output, for the baseband of a
duty-cycled wideband receiver. It is fully differential with a 0.8 V peak-to-peak differential full scale
(LSB = 50 mV), runs from 1.14 to 1.26 V between -20 and 85 C, and powers down between bursts.

Five resistively loaded front-end amplifiers store their input offsets on series cap_cmim capacitors and
compare the input with five levels made from two references by capacitive division. A capacitive network
interpolates their outputs by four into fifteen offset-sampled second-stage amplifiers, each driving a
current-mirror-input latch, a precharged second latch and a NAND hold. A constant-gm bias on rppd
feeds every tail, and a non-overlapping clock generator of static gates makes the switch phases. The
encoder (bubble correction, one-of-N, Gray ROM) is synthesisable SystemVerilog. The front-end row with
its interpolation capacitors is drawn in Magic and simulated from its extraction.

```
 VINP/VINN ──┬─ FE0 (-400 mV) ──┐
 VREFP/VREFN ┼─ FE1 (-200 mV) ──┤   interpolation    S2 amp 1..15   latch 1..15   T[14:0]   encoder   D[3:0]
             ├─ FE2 (   0 mV) ──┼── Cu2, factor 4 ── (offset-   ─── + NAND hold ─────────── (logic) ── Gray
             ├─ FE3 (+200 mV) ──┤                     sampled)
             └─ FE4 (+400 mV) ──┘
 CLK ── leoci_clkgen ── phi1e1, phi1e2, phi1, phi2, strobe, clkd     PD ── leoci_bias ── VBN (tails)
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` (2026-12-20), which ran `signoff run` on
`signoff/frontend.toml` (SIGNOFF PASS) and `signoff/leoci.toml` (SIGNOFF OPEN, every failure on the pending
list). The converter benches simulate every block as transistors, the front end from its extracted
layout and the other blocks from their schematics with junction areas and estimated wire loads. Rows
with samples were run with three fixed-seed mismatch samples at each corner. The margin is the distance
to the limit on the side that passes, negative when the row is missed.

| Row | Limit | Worst figure | Where | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical | 0 code errors | 0, all 16 codes | typical | 0 | met |
| function | 0 code errors | 0 | every corner | 0 | met |
| dnl | 0.5 LSB | 1.172 LSB | fast_hot, sample 2 | -0.672 LSB | unmet, pending |
| inl | 0.5 LSB | 1.121 LSB | fast_hot, sample 2 | -0.621 LSB | unmet, pending |
| missing_codes | 0 | 0 | every sample | 0 | met |
| memory (project row) | every transition within one step | met in all 9 samples, largest difference 0.067 LSB | slow_cold | 0.058 LSB to the 0.125 LSB step | met |
| wakeup | 40 ns | 12.46 ns | slow_cold | 27.5 ns | met |
| power | 4.5 mW | 3.37 mW | typical | 1.13 mW | met |
| powerdown_current | 5 uA | 2.02 uA | fast_hot | 2.98 uA | met |
| input_capacitance | 350 fF | 343.0 fF | slow_cold | 7.0 fF | met, extracted |
| fe_phase_margin | 60 deg | 109.9 deg | fast_hot | 49.9 deg | met |
| s2_phase_margin | 60 deg | 110.5 deg | fast_hot | 50.5 deg | met |
| bias_startup | 20 ns | 6.07 ns | slow_cold | 13.9 ns | met |
| dnl_350 (stretch, no mismatch) | 0.5 LSB | 0.113 LSB | typical | 0.387 LSB | met |
| frontend input_capacitance (drawn core alone) | 350 fF | 343.0 fF | slow_cold | 7.0 fF | met, extracted |

The rows sndr, model_agreement, logic_bench, logic_reset, logic_slack and logic_route are not built
yet. Every open item, with its figure and reason, is in `signoff/pending`. The planted faults
(`tests/faults/`) were caught: the bias that never starts by the wakeup row, the switch drains that
stop short of their bus by LVS.

The stability bench gives the chain's small-signal figures at the strobe instant on the extracted
front end (same run):

| Corner | k1 | A1 | k2 | A2 | G at strobe | tau1 | tau2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 0.52 | 2.22 | 0.59 | 2.38 | 1.61 | 130 ps | 212 ps |
| slow_cold | 0.54 | 2.25 | 0.62 | 2.22 | 1.69 | 156 ps | 255 ps |
| fast_hot | 0.49 | 2.28 | 0.55 | 2.64 | 1.61 | 107 ps | 181 ps |

The codes bench gives the clock phases in the converter: the front-end offset switches open 42.1, 54.4
and 36.9 ps before the second-stage ones, and those 44.4, 52.5 and 36.5 ps before the input switches
(typical, slow_cold, fast_hot), with non-overlaps of 125 to 229 ps and the strobe 0.85 to 0.98 ns after
phi2 starts.

The linearity misses are open: the transition levels sit 10 to 16 mV (one sigma) from their ideal
levels, about three times the offset budget, and the cause is not found (`doc/failures.rst`). The run
took 317 CPU-minutes and 64 minutes on 8 cores, most of it in the ten linearity ramps of about 26
CPU-minutes each; both are over their aims and listed as pending.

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
extraction. ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout's Python module
(`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command must be installed.

`signoff` is the project's sign-off tool and is needed to run the benches. `make signoff` runs
`signoff run signoff/leoci.toml`, every bench at every corner with the mismatch samples that the rows ask
for, and `signoff run signoff/frontend.toml` checks the drawn front end alone (DRC, LVS, extraction and
its input capacitance). Block benches that are no row (clock generator, latch, latch offset, the
accuracy reference of the ramp) and six crossed corners are in `benches/blocks.toml`, for example
`signoff sim benches/blocks.toml latch --corner slow_hot`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block; `leoci_analog.spice` is the top level of the analog blocks |
| layout/ | the Magic script that draws `leoci_frontend`, and the scripts that mark its resistors and draw its picture |
| benches/ | ngspice testbenches, one a row of the specification, plus block benches and crossed corners in `blocks.toml` |
| rtl/ | the encoder |
| leoci/ | Python measurement package: Gray decoding, transition levels, DNL, INL, missing codes, code errors, wake-up time |
| signoff/ | the sign-off configurations (converter and drawn front end), the locked limits and the pending list |
| tests/ | tests of the measurement package, their cases, and the planted faults |
| doc/ | design notes of the blocks and the layout, crossed corners, design review and design failures |
