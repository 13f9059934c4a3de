import math
from pathlib import Path

import numpy as np

from .records import RecordError

FIGURES = (
    "k1",
    "a1",
    "k2",
    "a2",
    "tau_in_ps",
    "tau1_ps",
    "tau2_ps",
    "noise_slice_uv",
    "noise_comparator_uv",
)
TABLES = ("fe_transfer", "s2_transfer")
FIGURE_FILE = "amplifiers.txt"
MINIMUM_POINTS = 61
SPAN = 0.3


def read_amplifiers(directory):
    """Figures and transfer tables that benches/char_amps.sp leaves in its run folder."""
    directory = Path(directory)
    result = read_figures(directory / FIGURE_FILE)
    for name in TABLES:
        result[name] = read_transfer(directory / f"{name}.dat")
    return result


def _read_text(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise RecordError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None


def read_figures(path):
    path = Path(path)
    text = _read_text(path, "amplifier figures")
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise RecordError(f"{path} line {number}: '{line.strip()}' is not 'name = value'")
        name, value = words[0], words[2]
        if name not in FIGURES:
            raise RecordError(f"{path} line {number}: unknown figure {name}")
        if name in figures:
            raise RecordError(f"{path} line {number}: {name} given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{path} line {number}: {name} value '{value}' is not a number") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path} line {number}: {name} is not finite")
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        raise RecordError(f"{path} has no figure {', '.join(absent)}")
    return {name: figures[name] for name in FIGURES}


def read_transfer(path):
    """Differential transfer as an (N, 2) array of vin and vout, in volts."""
    path = Path(path)
    text = _read_text(path, "transfer table")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0][1]
    if header != ["vin", "vout"]:
        raise RecordError(f"{path} header is '{' '.join(header)}', not 'vin vout'")

    rows = []
    for number, words in lines[1:]:
        if len(words) != 2:
            raise RecordError(f"{path} line {number}: {len(words)} values, 2 expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number}: '{' '.join(words)}' is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path} line {number}: value is not finite")
        rows.append(row)
    if len(rows) < MINIMUM_POINTS:
        raise RecordError(f"{path} has {len(rows)} points, {MINIMUM_POINTS} needed")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: vin does not rise from row to row")
    # the sweep runs from -0.3 to 0.3 V; 1 mV is left for an input measured at the gates
    if table[0, 0] > -SPAN + 1e-3 or table[-1, 0] < SPAN - 1e-3:
        raise RecordError(f"{path}: vin spans {table[0, 0]:.4f} to {table[-1, 0]:.4f} V, not -{SPAN} to {SPAN} V")
    return table
