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
    compose_deck,
    finish_ngspice,
    printed_figure,
    run_ngspice,
    start_ngspice,
    search_parameters,
    sign_off_environment,
)
from .linearity import LSB
from .post import two_way_ramp_figures
from .split import switch_off
from .records import LATENCY, RecordError, conversions, read_record
from .spectrum import code_voltages, enob, read_codes, sndr_db

COUNT = 4096
CYCLES = 1949
SOURCES = ("model/leoci_model.sv", "rtl/leoci_encoder.sv")

# search deck: lead conversions, then the first sampling clock edge of the search
SEARCH_LEAD = 5
SEARCH_FIRST_SAMPLE = 2e-9 + 1e-9 + SEARCH_LEAD * 4e-9 + 1e-9


def run_search(header, netlist, folder, vdd):
    """The comparator search in the converter (benches/char_search.sp) and what it finds."""
    deck = compose_deck(ROOT / "benches/char_search.sp", header, netlist, {"lead": SEARCH_LEAD})
    run_ngspice(deck, folder, "search", expect=["search.dat"])
    return search_parameters(folder / "search.dat", vdd, SEARCH_FIRST_SAMPLE)


def characterise(environment):
    """Block simulations at this corner and sample; returns the model's parameters."""
    folder = environment["folder"]
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]

    chain = run_search(header, netlist, folder, vdd)

    # the bias after power-down release, from the start-up row's own deck
    log = run_ngspice(compose_deck(ROOT / "benches/startup.sp", header, netlist), folder / "startup", "startup")
    chain["wake_ns"] = printed_figure(log, "settle_ns")

    amplifier_folder = folder / "amplifiers"
    log = run_ngspice(compose_deck(ROOT / "benches/char_amps.sp", header, netlist), amplifier_folder, "amps",
                      expect=["fe_transfer.dat", "s2_transfer.dat"])
    amplifiers = read_amplifiers(amplifier_folder)

    return chain, amplifiers


def write_parameters(path, chain, amplifiers):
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
        lines.append(f"latch_offset {k + 1} {chain['latch_offset'][k]:.6g}")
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


def _sigma_worst(name, values, figures):
    figures[f"{name}_sigma_mv"] = 1e3 * float(np.std(values))
    figures[f"{name}_worst_mv"] = 1e3 * float(np.max(np.abs(values)))


def offset_figures(chain):
    """In-place terms of the offset budget, from the comparator search."""
    gains = chain["chain_gain"]
    figures = {}
    _sigma_worst("trip_offset", chain["trip_offset"], figures)
    _sigma_worst("whole_offset", chain["whole_offset"], figures)
    _sigma_worst("latch_offset", chain["latch_offset"], figures)
    _sigma_worst("latch_referred", chain["latch_offset"] / gains, figures)
    figures.update({
        "chain_gain_min": float(np.min(gains)),
        "chain_gain_max": float(np.max(gains)),
        "search_resolution_mv": 1e3 * float(np.max(chain["resolution"])),
        "latch_disagreements": chain["latch_disagreements"],
        "output_common_mode_v": chain["output_common_mode"],
        "strobe_delay_ps": chain["strobe_delay_ps"],
    })
    for k in range(COMPARATORS):
        figures[f"c{k + 1:02d}_before_mv"] = 1e3 * float(chain["trip_offset"][k])
        figures[f"c{k + 1:02d}_whole_mv"] = 1e3 * float(chain["whole_offset"][k])
        figures[f"c{k + 1:02d}_latch_mv"] = 1e3 * float(chain["latch_offset"][k])
        figures[f"c{k + 1:02d}_gain"] = float(gains[k])
    return figures


def characterisation_figures(chain, amplifiers):
    """The offset terms, and the figures the model takes from the other block simulations."""
    figures = offset_figures(chain)
    figures.update({
        "wake_ns": chain["wake_ns"],
        "noise_slice_uv": amplifiers["noise_slice_uv"],
        "noise_comparator_uv": amplifiers["noise_comparator_uv"],
    })
    return figures


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def prepare():
    """Block simulations of this run, written as the model's parameter file."""
    environment = sign_off_environment()
    folder = environment["folder"]
    chain, amplifiers = characterise(environment)
    parameters = folder / "leoci_parameters.txt"
    write_parameters(parameters, chain, amplifiers)
    return environment, parameters, characterisation_figures(chain, amplifiers)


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
    environment = sign_off_environment()

    # transistor ramp: the deck of the ramp row, with the encoder compiled here. it runs beside the
    # block simulations, which do not depend on it, so the bench takes about the ramp's time alone.
    transistor = environment["folder"] / "transistor"
    transistor.mkdir(parents=True, exist_ok=True)
    encoder = transistor / "leoci_encoder.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(encoder), str(ROOT / "rtl/leoci_encoder.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on the encoder: {compiled.stderr.strip()}")
    deck = compose_deck(ROOT / "benches/ramp.sp", environment["header"], environment["netlist"])
    deck = deck.replace(str(ROOT / "build/leoci_encoder.vvp"), str(encoder))
    ramp = start_ngspice(deck, transistor, "ramp")
    try:
        environment, parameters, characterised = prepare()
    except BaseException:
        ramp[0].kill()
        ramp[0].wait()
        raise
    finish_ngspice(ramp, expect=["ramp.dat"])
    folder = environment["folder"]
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


def search_command():
    """The comparator search alone, for the offset terms of a corner and sample."""
    environment = sign_off_environment()
    folder = environment["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    return offset_figures(run_search(environment["header"], environment["netlist"], folder, environment["vdd"]))


def split_command(cell, devices):
    """The search alone, on a diagnostic copy of the netlist with one block's mismatch switched off."""
    environment = sign_off_environment()
    folder = environment["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "split.spice"
    netlist.write_text(switch_off(environment["netlist"].read_text(), cell, set(devices) if devices else None))
    return offset_figures(run_search(environment["header"], netlist, folder, environment["vdd"]))


COMMANDS = {"sndr": sndr_command, "agreement": agreement_command, "records": records_command,
            "search": search_command}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m leoci.bench", description="model benches run by signoff")
    parser.add_argument("bench", choices=sorted(COMMANDS) + ["split"])
    parser.add_argument("cell", nargs="?", help="split: the cell whose mismatch is switched off")
    parser.add_argument("devices", nargs="*", help="split: only these devices of the cell")
    options = parser.parse_args(arguments)
    if (options.bench == "split") != (options.cell is not None):
        parser.error("a cell is given to split, and only to split")
    try:
        if options.bench == "split":
            figures = split_command(options.cell, options.devices)
        else:
            figures = COMMANDS[options.bench]()
    except (RecordError, SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
