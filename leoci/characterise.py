import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .linearity import CODES, LSB, ideal_levels
from .records import RecordError, read_record

COMPARATORS = CODES - 1
ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def compose_deck(template, header, netlist, overrides=None, root=ROOT):
    """Deck text with the sign-off header and netlist in place of the template's own cells."""
    overrides = dict(overrides or {})
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{template} is empty")
    dropped = set(overrides) | {"vdd", "vddd"}

    body = []
    for line in lines[1:]:
        stripped = line.strip()
        include = re.match(r"\.include\s+(\S+)", stripped, re.IGNORECASE)
        if include:
            name = include.group(1)
            if name.endswith("leoci_analog.spice"):
                body.extend(_analog_top(root))
            elif name.startswith("../cells/"):
                continue
            else:
                body.extend(_inline(template.parent / name, root))
            continue
        if stripped.lower().startswith(".param"):
            line = _drop_parameters(line, dropped)
            if line is None:
                continue
        body.append(line)

    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join(head + body) + "\n"


def _analog_top(root):
    text = (Path(root) / "cells" / "leoci_analog.spice").read_text()
    return [line for line in text.splitlines() if not line.strip().lower().startswith(".include")]


def _inline(path, root):
    if not path.exists():
        raise SimulationError(f"no include file {path}")
    return path.read_text().replace("$ROOT", str(root)).splitlines()


def _drop_parameters(line, names):
    words = line.split()
    kept = [word for word in words[1:] if word.split("=")[0].lower() not in names]
    if not kept:
        return None
    return " ".join([words[0]] + kept)


def run_ngspice(deck_text, folder, name, expect=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with status {result.returncode} on {deck} (see {log})")
    for marker in ("Error:", "error:", "Timestep too small", "timestep too small"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}' on {deck} (see {log})")
    for path in expect:
        if not (folder / path).exists():
            raise SimulationError(f"{deck} wrote no {path} (see {log})")
    return text


def crossings(time, signal, threshold, rising=True):
    above = signal > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _after(edges, moments):
    """Delay from each edge to the first moment after it."""
    position = np.searchsorted(moments, edges, side="right")
    keep = position < len(moments)
    return moments[position[keep]] - edges[keep]


def chain_parameters(path, supply, first_sample, repeats=2, levels=16):
    """Trip points, chain gains and timing from the chain record (benches/char_chain.sp)."""
    columns = ("time", "vin", "clk", "clkd", "phi1", "strobe", "cm8")
    columns += tuple(f"z{k}" for k in range(1, COMPARATORS + 1)) + tuple(f"q{k}" for k in range(1, COMPARATORS + 1))
    record = read_record(path, columns)
    time = record["time"]
    half = supply / 2

    clock_falls = crossings(time, record["clk"], half, rising=False)
    phi1_falls = crossings(time, record["phi1"], half, rising=False)
    strobes = crossings(time, record["strobe"], half, rising=True)
    clkd_falls = crossings(time, record["clkd"], half, rising=False)
    clock_falls = clock_falls[clock_falls >= first_sample]
    if len(clock_falls) < levels * repeats:
        raise RecordError(f"{path}: {len(clock_falls)} conversions, {levels * repeats} needed")
    clock_falls = clock_falls[: levels * repeats]

    sample_times = clock_falls + np.median(_after(clock_falls, phi1_falls))
    strobe_times = clock_falls + _after(clock_falls, strobes)
    if len(strobe_times) != len(clock_falls):
        raise RecordError(f"{path}: a conversion has no strobe")

    inputs = np.interp(sample_times, time, record["vin"])
    outputs = np.array([np.interp(strobe_times, time, record[f"z{k}"]) for k in range(1, COMPARATORS + 1)])
    decisions = np.array([np.interp(strobe_times + 0.9e-9, time, record[f"q{k}"]) > half for k in range(1, COMPARATORS + 1)])

    # latch delay: strobe to each output edge in the same conversion
    delays = []
    for k in range(1, COMPARATORS + 1):
        edges = np.sort(np.concatenate([crossings(time, record[f"q{k}"], half, True),
                                        crossings(time, record[f"q{k}"], half, False)]))
        delay = _after(strobe_times, edges)
        delays.extend(delay[delay < 1.5e-9])
    if not delays:
        raise RecordError(f"{path}: no latch output changes after a strobe")

    levels_in = inputs.reshape(levels, repeats)
    expected = (np.arange(levels) - 7.5) * LSB
    if np.max(np.abs(levels_in[:, -1] - expected)) > 2e-3:
        raise RecordError(f"{path}: sampled inputs are not the sixteen mid-steps")

    trips, gains, spread = [], [], []
    for k, ideal in enumerate(ideal_levels(), 1):
        trip_each = []
        for repeat in range(repeats):
            points = levels_in[:, repeat]
            values = outputs[k - 1].reshape(levels, repeats)[:, repeat]
            trip, gain = _trip_point(points, values, ideal, k, path)
            trip_each.append((trip, gain))
        trips.append(trip_each[-1][0] - ideal)
        gains.append(trip_each[-1][1])
        spread.append(max(t for t, _ in trip_each) - min(t for t, _ in trip_each))

    # the latch should follow the sign of its input wherever that input is large
    large = np.abs(outputs) > 0.05
    disagreements = int(np.sum(large & ((outputs > 0) != decisions)))

    return {
        "trip_offset": np.array(trips),
        "chain_gain": np.array(gains),
        "repeat_spread": np.array(spread),
        "sample_delay_ps": 1e12 * float(np.median(sample_times - clock_falls)),
        "strobe_delay_ps": 1e12 * float(np.median(strobe_times - clock_falls)),
        "latch_delay_ps": 1e12 * float(np.median(delays)),
        "clkd_delay_ps": 1e12 * float(np.median(_after(clock_falls, clkd_falls))),
        "output_common_mode": float(np.median(np.interp(strobe_times, time, record["cm8"]))),
        "latch_disagreements": disagreements,
    }


def _trip_point(points, values, ideal, comparator, path):
    near = np.abs(points - ideal) < 2.6 * LSB
    x, y = points[near] - ideal, values[near]
    if len(x) < 4:
        raise RecordError(f"{path}: comparator {comparator} has {len(x)} points near its level")
    below, above = y[x < 0], y[x > 0]
    if not len(below) or not len(above) or below[-1] * above[0] >= 0:
        raise RecordError(f"{path}: comparator {comparator} does not cross zero next to its level")
    coefficients = np.polyfit(x, y, 3)
    roots = np.roots(coefficients)
    real = roots[np.abs(roots.imag) < 1e-12].real
    real = real[np.abs(real) <= LSB / 2 + 1e-9]
    if len(real) != 1:
        raise RecordError(f"{path}: comparator {comparator} has {len(real)} trip points next to its level")

    # a falling slope is a comparator wired the wrong way round, which the model keeps
    slope = np.polyval(np.polyder(coefficients), real[0])
    return ideal + real[0], float(slope)


def latch_offsets(path, supply, first_step, step_time, steps):
    """Trip point of each latch from the staircase record (benches/char_latch.sp)."""
    columns = ("time", "vd", "strobe") + tuple(f"q{k}" for k in range(1, COMPARATORS + 1))
    record = read_record(path, columns)
    time = record["time"]
    half = supply / 2
    strobes = crossings(time, record["strobe"], half, rising=True)
    strobes = strobes[strobes > first_step]
    if len(strobes) < steps:
        raise RecordError(f"{path}: {len(strobes)} strobes in the staircase, {steps} needed")
    strobes = strobes[:steps]
    inputs = np.interp(strobes, time, record["vd"])
    offsets = []
    for k in range(1, COMPARATORS + 1):
        decided = np.interp(strobes + 0.9e-9, time, record[f"q{k}"]) > half
        changes = np.flatnonzero(decided[1:] != decided[:-1])
        if len(changes) != 1 or decided[0] or not decided[-1]:
            raise RecordError(f"{path}: latch {k} does not trip once inside the staircase")
        offsets.append((inputs[changes[0]] + inputs[changes[0] + 1]) / 2)
    return np.array(offsets)


def sign_off_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def printed_figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the log prints {name} {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value
