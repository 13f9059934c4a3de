import numpy as np

from .records import RecordError

CODES = 16
LSB = 0.05


def ideal_levels():
    return (np.arange(1, CODES) - CODES // 2) * LSB


def _sorted_boundaries(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if len(inputs) < 2:
        raise RecordError("too few conversions for transition levels")
    order = np.argsort(inputs, kind="stable")
    ordered = inputs[order]

    # a boundary b puts samples [0, b) below the level; only boundaries between distinct inputs count
    interior = np.flatnonzero(ordered[1:] > ordered[:-1]) + 1
    if not interior.size:
        raise RecordError("the input never changes")
    midpoints = (ordered[interior - 1] + ordered[interior]) / 2
    return codes[order], interior, midpoints


def _level(ordered_codes, interior, midpoints, k):
    """Transition k's level, or None where the ramp does not cross it cleanly."""
    above = ordered_codes >= k
    high_below = np.concatenate(([0], np.cumsum(above)))
    low_above = np.concatenate((np.cumsum(~above[::-1])[::-1], [0]))
    misclassified = high_below + low_above
    best = misclassified[interior].min()
    if min(misclassified[0], misclassified[-1]) <= best:
        return None

    # equally good boundaries are averaged, so a noisy stretch gives its centre
    ties = np.flatnonzero(misclassified[interior] == best)
    return (midpoints[ties[0]] + midpoints[ties[-1]]) / 2


def crossed_levels(inputs, codes):
    """{k: level} of the transitions that a ramp over part of the range crosses cleanly."""
    boundaries = _sorted_boundaries(inputs, codes)
    found = {k: _level(*boundaries, k) for k in range(1, CODES)}
    return {k: level for k, level in found.items() if level is not None}


def transition_levels(inputs, codes):
    found = crossed_levels(inputs, codes)
    for k in range(1, CODES):
        if k not in found:
            raise RecordError(f"the ramp does not cross transition {k} cleanly")
    return np.array([found[k] for k in range(1, CODES)])


def average_width(levels):
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    if width <= 0:
        raise RecordError("the last transition is not above the first")
    return width


def differential_nonlinearity(levels):
    return np.diff(levels) / average_width(levels) - 1


def integral_nonlinearity(levels):
    return (levels - levels[0]) / average_width(levels) - np.arange(len(levels))


def largest_magnitude(values):
    return float(np.max(np.abs(values)))


def missing_codes(codes, levels=None):
    missing = set(range(CODES)) - {int(code) for code in codes}
    if levels is not None:
        widths = np.diff(levels)
        missing |= {k for k in range(1, CODES - 1) if widths[k - 1] <= 0}
    return sorted(missing)


def out_of_order(codes):
    return int(np.count_nonzero(np.diff(codes) < 0))


def code_errors(codes):
    return len(missing_codes(codes)) + out_of_order(codes)


def slice_pull(levels):
    steps = np.arange(1, CODES) - CODES // 2
    line = levels[0] + np.arange(len(levels)) * average_width(levels)

    # one step above a slice the nearer slice lies below, so a pull toward it lowers the level
    toward = np.select([steps % 4 == 1, steps % 4 == 3], [-1.0, 1.0], 0.0)

    # t_1 and t_15 lie on the terminal line by definition
    toward[[0, -1]] = 0.0
    return float(np.sum(toward * (levels - line)) / np.count_nonzero(toward))


def split_passes(inputs):
    """Indices of the rising pass and of the falling pass of a ramp that turns round once."""
    inputs = np.asarray(inputs, dtype=float)
    turn = int(np.argmax(inputs))
    rising = np.arange(turn + 1)
    falling = np.arange(turn + 1, len(inputs))
    if len(falling) < 2:
        raise RecordError("the ramp does not turn round")
    if np.any(np.diff(inputs[rising]) < 0) or np.any(np.diff(inputs[turn:]) > 0):
        raise RecordError("the ramp turns round more than once")
    return rising, falling


def pass_step(inputs):
    steps = np.abs(np.diff(np.asarray(inputs, dtype=float)))
    steps = steps[steps > 0]
    if not steps.size:
        raise RecordError("the input never changes")
    return float(np.median(steps))

