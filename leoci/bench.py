import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .amplifiers import read_amplifiers
from .characterise import (
    COMPARATORS,
    ROOT,
    SimulationError,
    chain_parameters,
    compose_deck,
    latch_offsets,
    printed_figure,
    run_ngspice,
    sign_off_environment,
)
from .linearity import LSB
from .post import two_way_ramp_figures
from .records import LATENCY, RecordError, conversions, read_record
from .spectrum import code_voltages, enob, read_codes, sndr_db

COUNT = 4096
CYCLES = 1949
SOURCES = ("model/leoci_model.sv", "rtl/leoci_encoder.sv")

# chain deck: lead conversions, conversions at each input, and the first read, the last
# conversion at the first input; latch staircase
CHAIN_LEAD = 5
CHAIN_REPEATS = 1
CHAIN_FIRST_SAMPLE = 2e-9 + 1e-9 + CHAIN_LEAD * 4e-9 - CHAIN_REPEATS * 4e-9
LATCH_FIRST = 19e-9
LATCH_STEP = 4e-9
LATCH_STEPS = 33


def characterise(environment):
    """Block simulations at this corner and sample; returns the model's parameters."""
    folder = environment["folder"]
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]

    deck = compose_deck(ROOT / "benches/char_chain.sp", header, netlist, {"lead": CHAIN_LEAD, "repeats": CHAIN_REPEATS})
    run_ngspice(deck, folder, "chain", expect=["chain.dat"])
    chain = chain_parameters(folder / "chain.dat", vdd, CHAIN_FIRST_SAMPLE, CHAIN_REPEATS)

    # the bias after power-down release, from the start-up row's own deck
    log = run_ngspice(compose_deck(ROOT / "benches/startup.sp", header, netlist), folder / "startup", "startup")
    chain["wake_ns"] = printed_figure(log, "settle_ns")

    deck = compose_deck(ROOT / "benches/char_latch.sp", header, netlist, {"vcm": f"{chain['output_common_mode']:.4f}"})
    run_ngspice(deck, folder, "latch", expect=["latch.dat"])
    latches = latch_offsets(folder / "latch.dat", vdd, LATCH_FIRST, LATCH_STEP, LATCH_STEPS)

    amplifier_folder = folder / "amplifiers"
    log = run_ngspice(compose_deck(ROOT / "benches/char_amps.sp", header, netlist), amplifier_folder, "amps",
                      expect=["fe_transfer.dat", "s2_transfer.dat"])
    amplifiers = read_amplifiers(amplifier_folder)

    return chain, latches, amplifiers


def write_parameters(path, chain, latches, amplifiers):
    lines = []
    for name in ("sample_delay_ps", "strobe_delay_ps", "latch_delay_ps", "clkd_delay_ps", "wake_ns"):
        lines.append(f"{name} {chain[name]:.6g}")
    for name in ("tau_in_ps", "k1", "a1", "k2", "a2"):
        lines.append(f"{name} {amplifiers[name]:.6g}")
    lines.append(f"noise_slice_v {amplifiers['noise_slice_uv'] * 1e-6:.6g}")
    lines.append(f"noise_comparator_v {amplifiers['noise_comparator_uv'] * 1e-6:.6g}")
    for k in range(COMPARATORS):
        lines.append(f"trip_offset {k + 1} {chain['trip_offset'][k]:.6g}")
        lines.append(f"chain_gain {k + 1} {chain['chain_gain'][k]:.6g}")
        lines.append(f"latch_offset {k + 1} {latches[k]:.6g}")
    for name in ("fe_transfer", "s2_transfer"):
        for vin, vout in amplifiers[name]:
            lines.append(f"{name} {vin:.6g} {vout:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, bench, seed, plusargs, parameters=None):
    folder = Path(folder)
    program = folder / f"{bench}.vvp"
    sources = [str(ROOT / source) for source in SOURCES] + [str(ROOT / f"benches/{bench}.sv")]
    overrides = [f"-P{bench}.{name}={value}" for name, value in {"SEED": seed, **(parameters or {})}.items()]
    compiled = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(program)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench}: {compiled.stderr.strip()}")
    log = folder / f"{bench}.log"
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(program)] + plusargs, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise SimulationError(f"the model run {bench} failed (see {log})")
    return text


def characterisation_figures(chain, latches, amplifiers):
    gains = chain["chain_gain"]
    return {
        "trip_offset_worst_mv": 1e3 * float(np.max(np.abs(chain["trip_offset"]))),
        "trip_offset_sigma_mv": 1e3 * float(np.std(chain["trip_offset"])),
        "chain_gain_min": float(np.min(gains)),
        "chain_gain_max": float(np.max(gains)),
        "latch_offset_sigma_mv": 1e3 * float(np.std(latches)),
        "latch_offset_worst_mv": 1e3 * float(np.max(np.abs(latches))),
        "repeat_spread_mv": 1e3 * float(np.max(chain["repeat_spread"])),
        "latch_disagreements": chain["latch_disagreements"],
        "strobe_delay_ps": chain["strobe_delay_ps"],
        "wake_ns": chain["wake_ns"],
        "noise_slice_uv": amplifiers["noise_slice_uv"],
        "noise_comparator_uv": amplifiers["noise_comparator_uv"],
    }


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def prepare():
    """Block simulations of this run, written as the model's parameter file."""
    environment = sign_off_environment()
    folder = environment["folder"]
    chain, latches, amplifiers = characterise(environment)
    parameters = folder / "leoci_parameters.txt"
    write_parameters(parameters, chain, latches, amplifiers)
    return environment, parameters, characterisation_figures(chain, latches, amplifiers)


def sndr_command():
    environment, parameters, characterised = prepare()
    folder = environment["folder"]

    run_model(folder, "sndr_tb", seed(), [f"+leoci_parameters={parameters}", "+codes=codes.txt"])
    codes = read_codes(folder / "codes.txt", COUNT)
    value = sndr_db(code_voltages(codes), CYCLES)

    figures = {"sndr_db": value, "enob": enob(value)}
    figures.update(characterised)
    return figures


def agreement_command():
    environment, parameters, characterised = prepare()
    folder = environment["folder"]

    # transistor ramp: the deck of the ramp row, with the encoder compiled here
    transistor = folder / "transistor"
    transistor.mkdir(parents=True, exist_ok=True)
    encoder = transistor / "leoci_encoder.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(encoder), str(ROOT / "rtl/leoci_encoder.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on the encoder: {compiled.stderr.strip()}")
    deck = compose_deck(ROOT / "benches/ramp.sp", environment["header"], environment["netlist"])
    deck = deck.replace(str(ROOT / "build/leoci_encoder.vvp"), str(encoder))
    run_ngspice(deck, transistor, "ramp", expect=["ramp.dat"])
    measured = two_way_ramp_figures(conversions(read_record(transistor / "ramp.dat"), LATENCY, after=20e-9))

    run_model(folder, "ramp_tb", seed(), [f"+leoci_parameters={parameters}", "+record=model_ramp.dat"])
    modelled = two_way_ramp_figures(conversions(read_record(folder / "model_ramp.dat"), LATENCY, after=20e-9))

    differences = [modelled[f"t{k:02d}_mv"] - measured[f"t{k:02d}_mv"] for k in range(1, COMPARATORS + 1)]
    figures = {"transition_error_lsb": max(abs(value) for value in differences) * 1e-3 / LSB}
    figures["worst_transition"] = 1 + int(np.argmax(np.abs(differences)))
    for k, value in enumerate(differences, 1):
        figures[f"d{k:02d}_mv"] = value
    figures["transistor_dnl_lsb"] = measured["dnl_lsb"]
    figures["model_dnl_lsb"] = modelled["dnl_lsb"]
    figures.update(characterised)
    return figures


# long records on the model
LONG_COUNT = 16384
LONG_CYCLES = 7799
FINE_STEP = LSB / 64
FINE_STEPS = 1088


def records_command():
    environment, parameters, characterised = prepare()
    folder = environment["folder"]

    run_model(folder, "sndr_tb", seed(), [f"+leoci_parameters={parameters}", "+codes=long_codes.txt"],
              {"COUNT": LONG_COUNT, "CYCLES": LONG_CYCLES})
    long_sndr = sndr_db(code_voltages(read_codes(folder / "long_codes.txt", LONG_COUNT)), LONG_CYCLES)

    run_model(folder, "ramp_tb", seed(), [f"+leoci_parameters={parameters}", "+record=fine_ramp.dat"],
              {"STEP": FINE_STEP, "STEPS": FINE_STEPS})
    fine = two_way_ramp_figures(conversions(read_record(folder / "fine_ramp.dat"), LATENCY, after=20e-9))

    figures = {"long_sndr_db": long_sndr, "fine_dnl_lsb": fine["dnl_lsb"], "fine_inl_lsb": fine["inl_lsb"],
               "fine_missing_codes": fine["missing_codes"]}
    figures.update({f"fine_t{k:02d}_mv": fine[f"t{k:02d}_mv"] for k in range(1, COMPARATORS + 1)})
    figures.update(characterised)
    return figures


COMMANDS = {"sndr": sndr_command, "agreement": agreement_command, "records": records_command}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m leoci.bench", description="model benches run by signoff")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    options = parser.parse_args(arguments)
    try:
        figures = COMMANDS[options.bench]()
    except (RecordError, SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
