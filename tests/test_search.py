import numpy as np
import pytest

from leoci import LSB, RecordError, ideal_levels
from leoci.characterise import COMPARATORS, SEARCH_ORDER, search_parameters
from leoci.split import switch_off

PERIOD = 4e-9
SUPPLY = 1.2
FIRST = 26e-9
ROUNDS = 7
STEP = 10e-12


# synthetic search record: clock edges, a line through each comparator's trip point before the
# latch, and decisions that follow the whole trip point

def bisected(whole, span=0.064):
    # the search deck corrects the direction of a comparator of falling slope
    offset, points = 0.0, []
    for round_ in range(ROUNDS):
        points.append(offset)
        offset += -span / 2 ** (round_ + 1) if offset > whole else span / 2 ** (round_ + 1)
    return points


def search_record(path, before, gains, whole, inputs=None, flipped=None):
    slots = ROUNDS * COMPARATORS
    time = np.arange(0, FIRST + slots * PERIOD + 4e-9, STEP)
    phase = np.mod(time - 2e-9, PERIOD)
    clk = np.where(phase < PERIOD / 2, 0.0, SUPPLY)
    phi1 = np.where((phase > 0.1e-9) & (phase < 2.15e-9), 0.0, SUPPLY)
    phi1 = np.where(phase < 0.1e-9, SUPPLY, phi1)
    strobe = np.where((phase > 1.1e-9) & (phase < 2.1e-9), SUPPLY, 0.0)
    clkd = np.where(np.mod(time - 2.3e-9, PERIOD) < PERIOD / 2, 0.0, SUPPLY)

    levels = ideal_levels()
    if inputs is None:
        inputs = np.zeros(slots)
        for k in range(1, COMPARATORS + 1):
            points = bisected(whole[k - 1])
            inputs[np.arange(SEARCH_ORDER.index(k), slots, COMPARATORS)] = levels[k - 1] + np.array(points)

    # each slot's input is held from 1 ns into phi2 before its sample to 1 ns into the next phi2
    slot = np.clip(np.floor((time - (FIRST - 3e-9)) / PERIOD).astype(int), -1, slots - 1)
    vin = np.where(slot >= 0, inputs[np.maximum(slot, 0)], -0.45)

    # outputs and decisions follow the input sampled in the conversion they belong to
    conversion = np.floor((time - (FIRST - 1e-9)) / PERIOD).astype(int)
    sampled = np.where(conversion >= 0, inputs[np.clip(conversion, 0, slots - 1)], -0.45)
    columns = {"time": time, "vin": vin, "clk": clk, "clkd": clkd, "phi1": phi1, "strobe": strobe,
               "cm8": np.full_like(time, 0.88)}
    latch_settled = phase > 1.6e-9
    for k in range(1, COMPARATORS + 1):
        z = gains[k - 1] * (sampled - levels[k - 1] - before[k - 1])
        columns[f"z{k}"] = z
    for k in range(1, COMPARATORS + 1):
        trip = levels[k - 1] + whole[k - 1]
        high = (sampled > trip) != (gains[k - 1] < 0)
        if flipped is not None and flipped[0] == k:
            high = np.where(conversion == flipped[1], ~high, high)
        # the decision appears after the strobe and holds until the next one
        previous = np.where(conversion >= 1, inputs[np.clip(conversion - 1, 0, slots - 1)], -0.45)
        held = (previous > trip) != (gains[k - 1] < 0)
        columns[f"q{k}"] = np.where(latch_settled | (phase < 1.1e-9), np.where(phase < 1.1e-9, held, high), held) * SUPPLY
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")
    return path


def case(seed=3):
    generator = np.random.default_rng(seed)
    before = generator.normal(0, 3e-3, COMPARATORS)
    gains = generator.uniform(1.8, 2.6, COMPARATORS)
    latch = generator.normal(0, 8e-3, COMPARATORS)
    whole = before + latch / gains
    return before, gains, whole


def test_search_finds_each_trip_point(tmp_path):
    before, gains, whole = case()
    path = search_record(tmp_path / "search.dat", before, gains, whole)
    found = search_parameters(path, SUPPLY, 24e-9)

    assert np.allclose(found["trip_offset"], before, atol=1e-6)
    assert np.allclose(found["chain_gain"], gains, rtol=1e-6)
    assert np.all(np.abs(found["whole_offset"] - whole) <= found["resolution"] / 2 + 1e-9)
    assert np.allclose(found["resolution"], 1e-3)
    assert np.allclose(found["latch_offset"], gains * (found["whole_offset"] - before))
    assert found["latch_disagreements"] == 0


def test_search_keeps_a_comparator_of_falling_slope(tmp_path):
    before, gains, whole = case()
    gains[5] = -gains[5]
    path = search_record(tmp_path / "search.dat", before, gains, whole)
    found = search_parameters(path, SUPPLY, 24e-9)

    assert found["chain_gain"][5] < 0
    assert abs(found["whole_offset"][5] - whole[5]) <= 0.5e-3 + 1e-9
    assert np.allclose(found["trip_offset"], before, atol=1e-6)


def test_search_with_a_trip_point_beyond_its_span_fails(tmp_path):
    before, gains, whole = case()
    whole[3] = 0.070
    path = search_record(tmp_path / "search.dat", before, gains, whole)
    with pytest.raises(RecordError, match="comparator 4 decided the same way"):
        search_parameters(path, SUPPLY, 24e-9)


def test_search_with_decisions_out_of_order_fails(tmp_path):
    before, gains, whole = case()
    slots = ROUNDS * COMPARATORS
    inputs = np.zeros(slots)
    levels = ideal_levels()
    for k in range(1, COMPARATORS + 1):
        inputs[np.arange(SEARCH_ORDER.index(k), slots, COMPARATORS)] = levels[k - 1] + np.array(bisected(whole[k - 1]))
    # comparator 1 steps where it likes; its bracket runs from -2 to +3 mV
    whole[0] = 0.0
    inputs[np.arange(0, slots, COMPARATORS)] = levels[0] + np.array([0.004, 0.006, -0.002, 0.003, 0.01, 0.012, 0.02])
    path = search_record(tmp_path / "search.dat", before, gains, whole, inputs)
    found = search_parameters(path, SUPPLY, 24e-9)
    assert found["resolution"][0] == pytest.approx(0.005)

    # a decision against the bracket of the others
    path = search_record(tmp_path / "search.dat", before, gains, whole, inputs, flipped=(1, 4 * COMPARATORS))
    with pytest.raises(RecordError, match="comparator 1 decided above its trip point at 3.00 mV and below it at 10.00 mV"):
        search_parameters(path, SUPPLY, 24e-9)


def test_search_too_short_fails(tmp_path):
    before, gains, whole = case()
    path = search_record(tmp_path / "search.dat", before, gains, whole)
    with pytest.raises(RecordError, match="conversions"):
        search_parameters(path, SUPPLY, 100e-9)


# mismatch switched off in a diagnostic copy

NETLIST = """.subckt pair VDDA VSSA A B
XM1 A B VSSA VSSA sg13_lv_nmos w=1u l=0.13u $ input
XM2 B A VSSA VSSA sg13_lv_nmos w=1u
+ l=0.13u
XC1 A B cap_cmim w=1u l=1u
R1 A VSSA 1k
.ends pair
.subckt other VDDA VSSA A
XM1 A A VSSA VSSA sg13_lv_nmos w=1u l=0.13u
.ends other
"""


def test_switch_off_keeps_the_draws_paired():
    text = switch_off(NETLIST, "pair")
    lines = text.splitlines()
    assert lines[1] == "XM1 A B VSSA VSSA sg13_lv_nmos w=1u l=0.13u mm_ok=0"
    assert lines[2] == "XM1_draw VSSA VSSA VSSA VSSA sg13_lv_nmos w=1u l=0.13u"
    assert lines[3] == "XM2 B A VSSA VSSA sg13_lv_nmos w=1u l=0.13u mm_ok=0"
    assert lines[5] == "XC1 A B cap_cmim w=1u l=1u mm_ok=0"
    assert lines[6] == "XC1_draw VSSA VSSA cap_cmim w=1u l=1u"
    assert lines[7] == "R1 A VSSA 1k"
    assert "XM1 A A VSSA VSSA sg13_lv_nmos w=1u l=0.13u" in lines
    assert text.count("mm_ok=0") == 3


def test_switch_off_named_devices_only():
    text = switch_off(NETLIST, "pair", {"XM2"})
    assert text.count("mm_ok=0") == 1
    assert "XM2_draw VSSA VSSA VSSA VSSA sg13_lv_nmos w=1u l=0.13u" in text


def test_switch_off_unknown_cell_or_device_fails():
    with pytest.raises(ValueError):
        switch_off(NETLIST, "nocell")
    with pytest.raises(ValueError):
        switch_off(NETLIST, "pair", {"XM9"})
