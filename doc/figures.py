"""Draws the datasheet's curves from the run folders of `signoff run signoff/leoci.toml`.

This script generated doc/dnl_inl.png, doc/spectrum.png and doc/wakeup.png. Run it as
`python3 doc/figures.py build/signoff/leoci "run name"` from the project's root.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leoci import (  # noqa: E402
    LATENCY,
    conversions,
    differential_nonlinearity,
    integral_nonlinearity,
    output_codes,
    read_record,
    transition_levels,
)
from leoci.spectrum import code_voltages, read_codes, sndr_db  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SAMPLES = (1, 2, 3, 4)
DOC = Path(__file__).resolve().parent
SIZE = (6.4, 3.4)

# wakeup bench: release time and the code of its mid-step input
RELEASE = 110.025e-9
WAKE_CODE = 9
RECORD_COUNT = 4096
RECORD_CYCLES = 1949


def run_folder(root, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    folder = Path(root) / "spec" / bench / name
    if not folder.is_dir():
        raise SystemExit(f"error: no run folder {folder}")
    return folder


def linearity(root, run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    codes = np.arange(1, 15)
    for corner in CORNERS:
        for sample in SAMPLES:
            record = read_record(run_folder(root, "ramp", corner, sample) / "ramp.dat")
            levels = transition_levels(*_inputs_and_codes(record))
            label = f"{corner} {sample}"
            upper.plot(codes, differential_nonlinearity(levels), marker=".", linewidth=0.8, label=label)
            lower.plot(np.arange(1, 16), integral_nonlinearity(levels), marker=".", linewidth=0.8)
    for axis, name in ((upper, "DNL (LSB)"), (lower, "INL (LSB)")):
        axis.axhline(0.5, color="k", linewidth=0.6, linestyle="--")
        axis.axhline(-0.5, color="k", linewidth=0.6, linestyle="--")
        axis.set_ylabel(name)
        axis.grid(linewidth=0.3)
    upper.legend(fontsize=6, ncol=3)
    lower.set_xlabel("code")
    upper.set_title(f"DNL and INL, 250 MS/s two-way ramp, extracted front end ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "dnl_inl.png", dpi=90)


def _inputs_and_codes(record):
    found = conversions(record, LATENCY, after=20e-9)
    return found.inputs, found.codes


def spectrum(root, run):
    folder = run_folder(root, "sndr", "typical", 1)
    voltages = code_voltages(read_codes(folder / "codes.txt", RECORD_COUNT))
    value = sndr_db(voltages, RECORD_CYCLES)
    power = np.abs(np.fft.rfft(voltages - np.mean(voltages))) ** 2
    full_scale = (RECORD_COUNT / 2 * 0.4) ** 2
    frequency = np.arange(len(power)) * 250.0 / RECORD_COUNT
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-110, 5)
    axis.grid(linewidth=0.3)
    axis.set_title(f"Model output, 118.96 MHz at -1 dBFS, typical sample 1, SNDR {value:.2f} dB ({run})",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum.png", dpi=90)


def wakeup(root, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = read_record(run_folder(root, "wakeup", corner) / "wakeup.dat")
        time = 1e9 * (record["time"] - RELEASE)
        axis.step(time, output_codes(record), where="post", linewidth=0.8, label=corner)
    axis.axvline(0, color="k", linewidth=0.6, linestyle="--")
    axis.axvline(40, color="r", linewidth=0.6, linestyle="--")
    axis.axhline(WAKE_CODE, color="k", linewidth=0.4)
    axis.set_xlim(-20, 60)
    axis.set_xlabel("time after power-down release (ns)")
    axis.set_ylabel("output code")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    axis.set_title(f"Wake-up to a mid-step input of code {WAKE_CODE}, transistors ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "wakeup.png", dpi=90)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 doc/figures.py RUN_FOLDER RUN_NAME")
    root, run = arguments
    linearity(root, run)
    spectrum(root, run)
    wakeup(root, run)


if __name__ == "__main__":
    main(sys.argv[1:])
