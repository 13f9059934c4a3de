import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .linearity import (
    LSB,
    code_errors,
    crossed_levels,
    differential_nonlinearity,
    integral_nonlinearity,
    largest_magnitude,
    missing_codes,
    pass_step,
    slice_pull,
    split_passes,
    transition_levels,
)
from .records import LATENCY, RecordError, conversions, read_record, wakeup_time

MINIMUM_CONVERSIONS = 16


def resolve(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def _check_length(found):
    if len(found) < MINIMUM_CONVERSIONS:
        raise RecordError(f"only {len(found)} conversions in the record, {MINIMUM_CONVERSIONS} needed")


def codes_figures(found):
    _check_length(found)
    return {
        "code_errors": code_errors(found.codes),
        "codes_seen": len(set(found.codes.tolist())),
        "conversions": len(found),
    }


def ramp_figures(found):
    _check_length(found)
    levels = transition_levels(found.inputs, found.codes)
    figures = {
        "dnl_lsb": largest_magnitude(differential_nonlinearity(levels)),
        "inl_lsb": largest_magnitude(integral_nonlinearity(levels)),
        "missing_codes": len(missing_codes(found.codes, levels)),
        "slice_pull_mv": 1e3 * slice_pull(levels),
        "conversions": len(found),
    }
    for k, level in enumerate(levels, 1):
        figures[f"t{k:02d}_mv"] = 1e3 * level
    return figures


def two_way_ramp_figures(found):
    """Linearity from both passes together, and the agreement of the rising and falling passes."""
    figures = ramp_figures(found)
    rising, falling = split_passes(found.inputs)
    steps = []
    passes = []
    for part in (rising, falling):
        inputs, codes = found.inputs[part], found.codes[part]
        steps.append(pass_step(inputs))
        passes.append(transition_levels(inputs, codes))
    # a comparator with memory puts the rising level above the falling one
    difference = passes[0] - passes[1]
    worst = int(np.argmax(np.abs(difference)))
    step = max(steps)

    # a static comparator leaves half a step between the two passes' grids, never a whole one
    figures["rise_fall_lsb"] = abs(difference[worst]) / LSB
    figures["rise_fall_worst"] = worst + 1
    figures["pass_step_lsb"] = step / LSB
    figures["memory_free"] = int(abs(difference[worst]) <= step * (1 + 1e-6))
    return figures


def short_ramp_figures(found):
    """Levels of the transitions that a ramp over part of the range crosses, both passes together."""
    _check_length(found)
    levels = crossed_levels(found.inputs, found.codes)
    if not levels:
        raise RecordError("the ramp crosses no transition cleanly")
    figures = {"transitions": len(levels)}
    for k, level in levels.items():
        figures[f"t{k:02d}_mv"] = 1e3 * level
    return figures


def wakeup_figures(record, release, code, supply=None):
    delay, settled = wakeup_time(record, release, code, supply)
    return {"wakeup_ns": 1e9 * delay, "wakeup_settled": int(settled)}


MEASUREMENTS = {"codes": codes_figures, "ramp": ramp_figures, "two_way_ramp": two_way_ramp_figures,
                "short_ramp": short_ramp_figures}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m leoci.post")
    parser.add_argument("measurement", choices=sorted(MEASUREMENTS) + ["wakeup"])
    parser.add_argument("record", help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--latency", type=int, default=LATENCY, help="clock cycles from sample to output")
    parser.add_argument("--supply", type=float, help="logic supply in V (default: the clk high level)")
    parser.add_argument("--release", type=float, help="wakeup: power-down release time in s")
    parser.add_argument("--code", type=int, help="wakeup: the right code for the input after release")
    parser.add_argument("--after", type=float, default=0.0, help="leave out conversions sampled before this time, in s")
    options = parser.parse_args(arguments)
    if options.latency < 0:
        parser.error("--latency must not be negative")
    if options.supply is not None and options.supply <= 0:
        parser.error("--supply must be positive")

    if options.measurement == "wakeup" and (options.release is None or options.code is None):
        parser.error("wakeup needs --release and --code")

    try:
        record = read_record(resolve(options.record))
        if options.measurement == "wakeup":
            figures = wakeup_figures(record, options.release, options.code, options.supply)
        else:
            found = conversions(record, options.latency, options.supply, options.after)
            figures = MEASUREMENTS[options.measurement](found)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
