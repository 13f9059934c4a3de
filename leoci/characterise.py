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
    text = path.read_text().replace("$ROOT", str(root))
    if "$PDK_ROOT" in text:
        if not os.environ.get("PDK_ROOT"):
            raise SimulationError(f"{path} names $PDK_ROOT, which is not set")
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return text.splitlines()


def _drop_parameters(line, names):
    words = line.split()
    kept = [word for word in words[1:] if word.split("=")[0].lower() not in names]
    if not kept:
        return None
    return " ".join([words[0]] + kept)


def start_ngspice(deck_text, folder, name):
    """Start ngspice on a deck in its own folder; finish_ngspice waits for it and checks its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return process, deck, log


def finish_ngspice(started, expect=()):
    process, deck, log = started
    status = process.wait()
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice stopped with status {status} on {deck} (see {log})")
    for marker in ("Error:", "error:", "Timestep too small", "timestep too small"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}' on {deck} (see {log})")
    for path in expect:
        if not (deck.parent / path).exists():
            raise SimulationError(f"{deck} wrote no {path} (see {log})")
    return text


def run_ngspice(deck_text, folder, name, expect=()):
    return finish_ngspice(start_ngspice(deck_text, folder, name), expect)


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


# comparators in the order of the search deck's slots (benches/char_search.sp)
SEARCH_ORDER = (1, 3, 5, 7, 9, 11, 13, 15, 14, 12, 10, 8, 6, 4, 2)
SEARCH_ROUNDS = 7
SEARCH_SPAN = 0.064


def converter_conversions(path, supply, first_sample, count):
    """Sampled input, second-stage outputs at the strobe, decisions and timing of a converter record."""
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
    if len(clock_falls) < count:
        raise RecordError(f"{path}: {len(clock_falls)} conversions, {count} needed")
    clock_falls = clock_falls[:count]

    sample_times = clock_falls + np.median(_after(clock_falls, phi1_falls))
    strobe_times = clock_falls + _after(clock_falls, strobes)
    if len(strobe_times) != len(clock_falls):
        raise RecordError(f"{path}: a conversion has no strobe")
    decision_times = strobe_times + 0.9e-9
    if decision_times[-1] > time[-1]:
        raise RecordError(f"{path}: the record ends before the last decision")

    outputs = np.array([np.interp(strobe_times, time, record[f"z{k}"]) for k in range(1, COMPARATORS + 1)])
    decisions = np.array([np.interp(decision_times, time, record[f"q{k}"]) > half for k in range(1, COMPARATORS + 1)])

    # latch delay: strobe to each output edge in the same conversion
    delays = []
    for k in range(1, COMPARATORS + 1):
        edges = np.sort(np.concatenate([crossings(time, record[f"q{k}"], half, True),
                                        crossings(time, record[f"q{k}"], half, False)]))
        delay = _after(strobe_times, edges)
        delays.extend(delay[delay < 1.5e-9])
    if not delays:
        raise RecordError(f"{path}: no latch output changes after a strobe")

    # the latch should follow the sign of its input wherever that input is large
    large = np.abs(outputs) > 0.05
    return {
        "inputs": np.interp(sample_times, time, record["vin"]),
        "outputs": outputs,
        "decisions": decisions,
        "sample_delay_ps": 1e12 * float(np.median(sample_times - clock_falls)),
        "strobe_delay_ps": 1e12 * float(np.median(strobe_times - clock_falls)),
        "latch_delay_ps": 1e12 * float(np.median(delays)),
        "clkd_delay_ps": 1e12 * float(np.median(_after(clock_falls, clkd_falls))),
        "output_common_mode": float(np.median(np.interp(strobe_times, time, record["cm8"]))),
        "latch_disagreements": int(np.sum(large & ((outputs > 0) != decisions))),
    }


def search_parameters(path, supply, first_sample, order=SEARCH_ORDER, rounds=SEARCH_ROUNDS, span=SEARCH_SPAN):
    """Each comparator's trip points and chain gain from the search record (benches/char_search.sp).

    The trip point before the latch and the chain gain come from a straight line through the
    second-stage output at the strobe, the whole trip point from the decisions that bracket it, and
    the latch offset in place, at the latch input, from the two.
    """
    if sorted(order) != list(range(1, COMPARATORS + 1)):
        raise ValueError("the search order must name every comparator once")
    found = converter_conversions(path, supply, first_sample, rounds * COMPARATORS)
    inputs, outputs, decisions = found["inputs"], found["outputs"], found["decisions"]

    before, gains, whole, widths = [], [], [], []
    for k, ideal in enumerate(ideal_levels(), 1):
        slots = np.arange(order.index(k), rounds * COMPARATORS, COMPARATORS)
        x = inputs[slots] - ideal
        if np.max(np.abs(x)) > span:
            raise RecordError(f"{path}: comparator {k} was driven {1e3 * np.max(np.abs(x)):.1f} mV from its level, "
                              f"beyond the {1e3 * span:.0f} mV of the search")
        slope, intercept = np.polyfit(x, outputs[k - 1, slots], 1)
        if abs(slope) < 0.1:
            raise RecordError(f"{path}: comparator {k} has a chain gain of {slope:.3f} near its level")

        # a falling slope is a comparator wired the wrong way round, which the model keeps
        above = decisions[k - 1, slots] == (slope > 0)
        if above.all() or not above.any():
            raise RecordError(f"{path}: comparator {k} decided the same way in every step of the search")
        lower, upper = np.max(x[~above]), np.min(x[above])
        if lower >= upper:
            raise RecordError(f"{path}: comparator {k} decided above its trip point at {1e3 * upper:.2f} mV "
                              f"and below it at {1e3 * lower:.2f} mV")
        before.append(-intercept / slope)
        gains.append(slope)
        whole.append((lower + upper) / 2)
        widths.append(upper - lower)

    before, gains, whole = np.array(before), np.array(gains), np.array(whole)
    found.update({
        "trip_offset": before,
        "chain_gain": gains,
        "whole_offset": whole,
        "latch_offset": gains * (whole - before),
        "resolution": np.array(widths),
    })
    for name in ("inputs", "outputs", "decisions"):
        del found[name]
    return found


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
