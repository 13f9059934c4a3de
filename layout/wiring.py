import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SLICES = range(5)
TAPS = range(1, 16)
GATES = [f"gp{i}" for i in SLICES] + [f"gn{i}" for i in SLICES]
OUTPUTS = [f"op{i}" for i in SLICES] + [f"on{i}" for i in SLICES]
INTERPOLATION = [f"sp{k}" for k in TAPS] + [f"sn{k}" for k in TAPS]
LISTED = GATES + OUTPUTS + INTERPOLATION
SLICE_NET = re.compile(r"(?:gp|gn|op|on|bp|bn)(\d)[ab]?")


class NetlistError(Exception):
    pass


def net_name(name):
    name = name.lower()
    return "vssa" if name == "0" else name


def slice_of(net):
    match = SLICE_NET.fullmatch(net)
    return match.group(1) if match else None


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def parse(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(error.strerror or str(error)) from None

    elements = []
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {number}: {len(fields)} fields in {fields[0]}, expected 4 (name, two nets, farads)")
        try:
            farads = float(fields[3])
        except ValueError:
            farads = math.nan
        if not math.isfinite(farads):
            raise NetlistError(f"line {number}: capacitance {fields[3]!r} of {fields[0]} is not a number")
        elements.append((net_name(fields[1]), net_name(fields[2]), farads))

    if not elements:
        raise NetlistError("no Cw element found")
    return elements


def summary(elements):
    totals = defaultdict(float)
    couplings = defaultdict(float)
    for first, second, farads in elements:
        for net in {first, second}:
            totals[net] += farads
        if first != second:
            couplings[first, second] += farads
            couplings[second, first] += farads

    missing = [net for net in LISTED if net not in totals]
    if missing:
        raise NetlistError("no Cw element on " + ", ".join(missing))

    femto = {net: totals[net] * 1e15 for net in LISTED}
    figures = {f"{net}_ff": femto[net] for net in LISTED}

    # gate and interpolation summary
    gates = [femto[net] for net in GATES]
    taps = [femto[net] for net in INTERPOLATION]
    figures["gate_max_ff"] = max(gates)
    figures["gate_pn_max_ff"] = max(abs(femto[f"gp{i}"] - femto[f"gn{i}"]) for i in SLICES)
    figures["gate_slice_spread_ff"] = max(gates) - min(gates)
    figures["interpolation_max_ff"] = max(taps)
    figures["interpolation_pn_max_ff"] = max(abs(femto[f"sp{k}"] - femto[f"sn{k}"]) for k in TAPS)
    figures["interpolation_spread_ff"] = max(taps) - min(taps)

    # coupling to other slices
    for gate in GATES:
        other = [
            farads
            for (net, neighbour), farads in couplings.items()
            if net == gate and slice_of(neighbour) not in (None, gate[-1])
        ]
        figures[f"{gate}_other_ff"] = max(other, default=0.0) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the extracted front end, in fF.")
    parser.add_argument("netlist", help="netlist written by signoff extract (build/extracted/leoci_frontend.spice)")
    args = parser.parse_args(argv)

    try:
        figures = summary(parse(args.netlist))
    except NetlistError as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
