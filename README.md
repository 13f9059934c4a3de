# LEOCI

LEOCI is a 4-bit, 250 MS/s flash ADC IP for IHP SG13G2 with Gray-coded output, for the baseband of a
duty-cycled wideband receiver. It is fully differential with a 0.8 V peak-to-peak differential full scale
(LSB = 50 mV), runs from 1.14 to 1.26 V between -20 and 85 C, and powers down between bursts.

Five resistively loaded front-end amplifiers store their input offsets on series cap_cmim capacitors and
compare the input with five levels made from two references by capacitive division. A capacitive network
interpolates their outputs by four into fifteen offset-sampled second-stage amplifiers, each driving a
current-mirror-input latch, a precharged second latch and a NAND hold. A constant-gm bias on rppd feeds every tail, and a
non-overlapping clock generator of static gates makes the switch phases. The encoder (bubble correction,
one-of-N, Gray ROM) is synthesisable SystemVerilog.

```
 VINP/VINN ──┬─ FE0 (-400 mV) ──┐
 VREFP/VREFN ┼─ FE1 (-200 mV) ──┤   interpolation    S2 amp 1..15   latch 1..15   T[14:0]   encoder   D[3:0]
             ├─ FE2 (   0 mV) ──┼── Cu2, factor 4 ── (offset-   ─── + NAND hold ─────────── (logic) ── Gray
             ├─ FE3 (+200 mV) ──┤                     sampled)
             └─ FE4 (+400 mV) ──┘
 CLK ── leoci_clkgen ── phi1e1, phi1e2, phi1, phi2, strobe, clkd     PD ── leoci_bias ── VBN (tails)
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated with junction areas and
estimated wire loads in one run of `signoff run signoff/leoci.toml` (2026-12-19). Rows with samples
were run with three fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Corners | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| function_typical | 0 code errors | 0, all 16 codes | typical | codes | met |
| function | 0 code errors | 0, 0, 0 | typical, slow_cold, fast_hot | codes | met |
| dnl | 0.5 LSB | 0.38, 0.75, 0.38 (worst sample) | typical, slow_cold, fast_hot | ramp | not met |
| inl | 0.5 LSB | 0.32, 0.82, 0.32 (worst sample) | typical, slow_cold, fast_hot | ramp | not met |
| missing_codes | 0 | 0 in every sample | typical, slow_cold, fast_hot | ramp | met |
| wakeup | 40 ns | 12.3, 12.4, 12.3 ns | typical, slow_cold, fast_hot | wakeup | met |
| power | 4.5 mW | 3.46 mW | typical | power | met |
| powerdown_current | 5 uA | 1.91 uA | fast_hot | powerdown | met |
| input_capacitance | 350 fF | 293, 309, 276 fF | typical, slow_cold, fast_hot | input_cap | met on the schematic |
| fe_phase_margin | 60 deg | 115, 117, 112 deg | typical, slow_cold, fast_hot | stability | met |
| s2_phase_margin | 60 deg | 115, 117, 112 deg | typical, slow_cold, fast_hot | stability | met |
| bias_startup | 20 ns | 6.02, 6.07, 6.03 ns | typical, slow_cold, fast_hot | startup | met |
| dnl_350 (stretch) | 0.5 LSB | 0.06 (no mismatch) | typical | ramp_350 | met |

The rows sndr, model_agreement, logic_bench, logic_reset, logic_slack and logic_route are not built yet.
The input capacitance is specified on the extracted front end, which is not drawn yet. Every open item
is listed in `signoff/pending`.

The stability bench also gives the chain's small-signal figures at the strobe instant (same run):

| Corner | k1 | A1 | k2 | A2 | G at strobe | tau1 | tau2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 0.64 | 2.18 | 0.61 | 2.08 | 1.77 | 92 ps | 163 ps |
| slow_cold | 0.68 | 2.09 | 0.63 | 1.99 | 1.80 | 123 ps | 197 ps |
| fast_hot | 0.60 | 2.34 | 0.57 | 2.27 | 1.83 | 70 ps | 141 ps |

G is below the plan's 2.5, and the linearity misses at slow_cold are not explained yet (see
`doc/failures.rst`). The full table of a run is written to `build/signoff/leoci/spec/table.md`.

## Use

Two commands set up a fresh machine and run the work. The first simulates the whole converter at the
typical corner (a slow ramp that must give all 16 codes in order), the second runs the tests of the
measurement package.

```
make typical
make test
```

Both install the Python packages of `requirements.txt` and build the encoder for Icarus. ngspice 45 with
d_cosim, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command must be installed.

`signoff` is the project's sign-off tool and is needed to run the benches. `make signoff` runs
`signoff run signoff/leoci.toml`, every bench at every corner with the mismatch samples that the rows ask
for. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block; `leoci_analog.spice` is the top level of the analog blocks |
| benches/ | ngspice testbenches, one a row of the specification, plus the block bench of the clock generator |
| rtl/ | the encoder |
| leoci/ | Python measurement package: Gray decoding, transition levels, DNL, INL, missing codes, code errors, wake-up time |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement package, their cases, and the planted faults |
| doc/ | design notes, design review and design failures |
