from math import gcd
from pathlib import Path

import numpy as np

from .linearity import CODES, LSB
from .records import RecordError

# neighbours of the signal bin must stay this far below it, or the record is not coherent
LEAKAGE_DB = -40.0


def read_codes(path, count):
    path = Path(path)
    try:
        words = path.read_text().split()
    except FileNotFoundError:
        raise RecordError(f"no code record at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if len(words) != count:
        raise RecordError(f"{path} holds {len(words)} codes, {count} expected")
    codes = []
    for number, word in enumerate(words, 1):
        if not word.isdigit() or int(word) >= CODES:
            raise RecordError(f"{path} entry {number}: '{word}' is not a code 0 to {CODES - 1}")
        codes.append(int(word))
    return np.array(codes)


def code_voltages(codes):
    return (np.asarray(codes, dtype=float) - (CODES - 1) / 2) * LSB


def sndr_db(samples, cycles):
    """SNDR of a coherent record: power of the signal bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16:
        raise RecordError(f"{count} samples are too few for a spectrum")
    if not 0 < cycles < count / 2 or gcd(int(cycles), count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples is not a coherent record")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not finite")

    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    if signal <= 0 or int(np.argmax(power)) != cycles:
        raise RecordError(f"the largest bin is not the signal bin {cycles}")
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour > 0 and power[neighbour] > signal * 10 ** (LEAKAGE_DB / 10):
            raise RecordError(f"bin {neighbour} beside the signal holds {10 * np.log10(power[neighbour] / signal):.1f} dBc, "
                              "so the record leaks")
    rest = np.sum(power) - signal
    if rest <= 0:
        raise RecordError("the record has no noise or distortion to measure")
    return float(10 * np.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02
