import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leoci import (
    wakeup_time,
    LSB,
    RecordError,
    binary_to_gray,
    clock_edges,
    code_errors,
    conversions,
    crossed_levels,
    differential_nonlinearity,
    gray_to_binary,
    ideal_levels,
    integral_nonlinearity,
    largest_magnitude,
    missing_codes,
    out_of_order,
    pass_step,
    read_record,
    slice_pull,
    split_passes,
    transition_levels,
)
from leoci.post import codes_figures, ramp_figures, short_ramp_figures, two_way_ramp_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
EDGE = 50e-12
SUPPLY = 1.2
STEP = LSB / 16


# synthetic converter records

def quantize(inputs, levels):
    return np.searchsorted(levels, inputs, side="right")


def staircase(start, stop, step=STEP):
    # inputs sit halfway between grid points, so levels on the grid come back exactly
    return np.arange(start + step / 2, stop, step)


def held(times, values, initial, rise=20e-12):
    corners_time = [0.0]
    corners_value = [initial]
    previous = initial
    for time, value in zip(times, values):
        corners_time += [time, time + rise]
        corners_value += [previous, value]
        previous = value
    return np.array(corners_time), np.array(corners_value)


def synthesize(inputs, codes, latency=2, supply=SUPPLY, logic=None, points=32):
    logic = supply if logic is None else logic
    count = len(inputs)
    cycles = count + latency + 1
    rising = PERIOD * (np.arange(cycles) + 0.25)
    falling = rising + PERIOD / 2

    clock_time = np.sort(np.concatenate([rising - EDGE / 2, rising + EDGE / 2, falling - EDGE / 2, falling + EDGE / 2]))
    clock_value = np.tile([0.0, supply, supply, 0.0], cycles)
    end = PERIOD * (cycles + 0.5)
    time = np.union1d(np.linspace(0, end, cycles * points + 1), clock_time)

    record = {"time": time, "clk": np.interp(time, clock_time, clock_value, left=0.0)}
    input_time, input_value = held(rising[:count] + PERIOD / 4, inputs, inputs[0])
    record["vin"] = np.interp(time, input_time, input_value)
    gray = binary_to_gray(np.asarray(codes))
    for position, name in enumerate(("d3", "d2", "d1", "d0")):
        bit = (gray >> (3 - position)) & 1
        bit_time, bit_value = held(falling[latency:latency + count] + 150e-12, bit * logic, 0.0)
        record[name] = np.interp(time, bit_time, bit_value)
    return record


def write_record(path, record, names=("time", "vin", "clk", "d3", "d2", "d1", "d0")):
    columns = np.column_stack([record[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(handle, columns, fmt="% .8e ", delimiter="")
    return path


def run_post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "leoci.post", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def levels_from_widths(dnl, first=-0.35):
    return first + np.concatenate(([0.0], np.cumsum(LSB * (1 + np.asarray(dnl)))))


# gray code

def test_gray_known_values():
    assert [binary_to_gray(value) for value in (0, 1, 2, 3, 7, 8, 15)] == [0, 1, 3, 2, 4, 12, 8]
    assert [gray_to_binary(value) for value in (0, 1, 3, 2, 4, 12, 8)] == [0, 1, 2, 3, 7, 8, 15]


def test_gray_round_trip_and_single_bit_steps():
    values = np.arange(16)
    gray = binary_to_gray(values)
    np.testing.assert_array_equal(gray_to_binary(gray), values)
    assert sorted(gray.tolist()) == list(range(16))
    assert all(bin(int(a ^ b)).count("1") == 1 for a, b in zip(gray[:-1], gray[1:]))


# reader

def test_reads_ngspice_layout_and_selects_by_name():
    text = (CASES / "short.txt").read_text().splitlines()
    assert text[0].startswith(" time            vin             v(xdut.vrefp)   clk ")
    record = read_record(CASES / "short.txt")
    assert sorted(record) == ["clk", "d0", "d1", "d2", "d3", "time", "vin"]
    np.testing.assert_allclose(record["clk"][:3], [0.0, 1.2, 1.2])
    np.testing.assert_allclose(record["vin"][-1], -0.15)


def test_hand_record_conversion():
    found = conversions(read_record(CASES / "short.txt"), latency=0)
    np.testing.assert_allclose(found.inputs, [-0.25])
    np.testing.assert_array_equal(found.codes, [3])
    assert len(conversions(read_record(CASES / "short.txt"))) == 0


def test_garbled_line_is_named():
    with pytest.raises(RecordError, match="line 6"):
        read_record(CASES / "garbled.txt")


def test_bad_records(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        read_record(tmp_path / "absent.txt")

    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(RecordError, match="empty"):
        read_record(tmp_path / "empty.txt")

    record = synthesize(np.zeros(4), np.zeros(4, dtype=int))
    write_record(tmp_path / "no_d0.txt", record, ("time", "vin", "clk", "d3", "d2", "d1"))
    with pytest.raises(RecordError, match="no column d0"):
        read_record(tmp_path / "no_d0.txt")

    lines = (CASES / "short.txt").read_text().splitlines()
    (tmp_path / "headless.txt").write_text("\n".join(lines[1:]))
    with pytest.raises(RecordError, match="no header"):
        read_record(tmp_path / "headless.txt")

    (tmp_path / "header_only.txt").write_text(lines[0] + "\n")
    with pytest.raises(RecordError, match="no data"):
        read_record(tmp_path / "header_only.txt")

    (tmp_path / "word.txt").write_text("\n".join(lines[:3] + [lines[3].replace("5.00000000e-01", "nonsense")]))
    with pytest.raises(RecordError, match="line 4: not a number"):
        read_record(tmp_path / "word.txt")

    (tmp_path / "nan.txt").write_text("\n".join(lines[:3] + [lines[3].replace("1.20000000e+00", "nan", 1)]))
    with pytest.raises(RecordError, match="line 4: value is not finite"):
        read_record(tmp_path / "nan.txt")

    # without wr_singlescale ngspice repeats the time column before every vector
    names = ["time", "vin", "time", "clk", "time", "d3", "time", "d2", "time", "d1", "time", "d0"]
    row = "".join(f"{value: .8e} " for value in range(12))
    (tmp_path / "repeated.txt").write_text("".join(f" {name:<15}" for name in names) + "\n" + row + "\n")
    with pytest.raises(RecordError, match="wr_singlescale"):
        read_record(tmp_path / "repeated.txt")


def test_clock_edges_ignore_ringing_near_the_middle():
    time = np.linspace(0, 40e-9, 40001)
    phase = [0, 0.1e-9, 1.9e-9, 2.1e-9, 3.9e-9, PERIOD]
    clean = np.interp(time % PERIOD, phase, [0.6, 1.2, 1.2, 0.0, 0.0, 0.6])
    clock = clean + 0.06 * np.sin(2 * np.pi * time / 17e-12)
    above = clock > 0.6
    assert np.count_nonzero(above[1:] != above[:-1]) > 40
    falling, rising = clock_edges(time, clock)
    assert len(falling) == 10
    assert len(rising) == 9
    np.testing.assert_allclose(falling, PERIOD * (np.arange(10) + 0.5), atol=20e-12)


# conversions

def test_conversions_pair_each_input_with_its_code():
    rng = np.random.default_rng(7)
    inputs = rng.uniform(-0.45, 0.45, 60)
    codes = quantize(inputs, ideal_levels())
    found = conversions(synthesize(inputs, codes))
    np.testing.assert_allclose(found.inputs, inputs, atol=1e-12)
    np.testing.assert_array_equal(found.codes, codes)
    np.testing.assert_allclose(np.diff(found.sample_times), PERIOD, rtol=1e-6)
    np.testing.assert_allclose(found.read_times - found.sample_times, 2.5 * PERIOD, rtol=1e-6)


def test_latency_is_honoured():
    rng = np.random.default_rng(8)
    inputs = rng.uniform(-0.45, 0.45, 40)
    codes = quantize(inputs, ideal_levels())
    record = synthesize(inputs, codes, latency=3)
    np.testing.assert_array_equal(conversions(record, latency=3).codes, codes)
    early = conversions(record, latency=2).codes
    assert not np.array_equal(early[:len(codes)], codes)
    np.testing.assert_array_equal(early[1:len(codes) + 1], codes)


def test_logic_supply_sets_the_bit_threshold():
    inputs = staircase(-0.45, 0.45, LSB / 2)
    codes = quantize(inputs, ideal_levels())
    record = synthesize(inputs, codes, logic=0.6)
    assert set(conversions(record).codes.tolist()) == {0}
    np.testing.assert_array_equal(conversions(record, supply=0.6).codes, codes)


# transition levels

def test_levels_come_back_from_a_ramp():
    rng = np.random.default_rng(3)
    levels = ideal_levels() + rng.uniform(-0.4, 0.4, 15) * LSB
    inputs = staircase(-0.42, 0.42)
    found = conversions(synthesize(inputs, quantize(inputs, levels)))
    measured = transition_levels(found.inputs, found.codes)
    np.testing.assert_allclose(measured, levels, atol=STEP / 2 + 1e-9)
    np.testing.assert_allclose(differential_nonlinearity(measured), differential_nonlinearity(levels), atol=0.07)


def test_levels_exact_on_the_grid_and_order_free():
    levels = ideal_levels() + np.array([2, -1, 0, 3, 1, 0, -2, 0, 1, 4, 0, -1, 2, 0, 1]) * STEP
    inputs = staircase(-0.45, 0.45)
    np.testing.assert_allclose(transition_levels(inputs, quantize(inputs, levels)), levels, atol=1e-12)
    shuffled = np.random.default_rng(4).permutation(len(inputs))
    codes = quantize(inputs, levels)
    np.testing.assert_allclose(transition_levels(inputs[shuffled], codes[shuffled]), levels, atol=1e-12)


def test_levels_survive_a_few_out_of_order_codes():
    levels = ideal_levels()
    inputs = staircase(-0.45, 0.45)
    codes = quantize(inputs, levels)
    noisy = codes.copy()
    near = np.searchsorted(inputs, levels[4])
    noisy[[near - 1, near]] = noisy[[near, near - 1]]
    noisy[np.searchsorted(inputs, 0.12)] = 2
    assert out_of_order(noisy) == 2
    np.testing.assert_allclose(transition_levels(inputs, noisy), levels, atol=1e-12)


def test_a_code_of_zero_width_gives_equal_levels():
    levels = ideal_levels()
    levels[6] = levels[5]
    inputs = staircase(-0.45, 0.45)
    codes = quantize(inputs, levels)
    assert 6 not in codes
    measured = transition_levels(inputs, codes)
    assert measured[5] == measured[6]
    dnl = differential_nonlinearity(measured)
    assert dnl[5] == pytest.approx(-1)
    assert missing_codes(codes, measured) == [6]


def test_a_code_seen_only_out_of_place_is_missing():
    levels = ideal_levels()
    levels[9] = levels[10]
    inputs = staircase(-0.45, 0.45)
    codes = quantize(inputs, levels)
    codes[5] = 10
    measured = transition_levels(inputs, codes)
    assert 10 in codes
    assert missing_codes(codes, measured) == [10]


def test_ramp_must_cross_both_ends():
    levels = ideal_levels()
    low = staircase(-0.30, 0.45)
    with pytest.raises(RecordError, match="transition 1 "):
        transition_levels(low, quantize(low, levels))
    high = staircase(-0.45, 0.30)
    with pytest.raises(RecordError, match="transition 14 "):
        transition_levels(high, quantize(high, levels))
    codes = quantize(low, levels)
    codes[40] = 0
    with pytest.raises(RecordError, match="transition 1 "):
        transition_levels(low, codes)


def test_crossed_levels_of_a_partial_ramp():
    levels = ideal_levels() + np.array([0, 0, 0, 0, 3, -2, 1, 0, 0, 0, 0, 0, 0, 0, 0]) * STEP
    inputs = staircase(-0.2, 0.0)
    found = crossed_levels(inputs, quantize(inputs, levels))
    assert sorted(found) == [5, 6, 7]
    np.testing.assert_allclose([found[k] for k in (5, 6, 7)], levels[4:7], atol=1e-12)

    # shuffled, and the other way round
    shuffled = np.random.default_rng(5).permutation(len(inputs))
    again = crossed_levels(inputs[shuffled], quantize(inputs, levels)[shuffled])
    assert again == found
    down = inputs[::-1]
    assert crossed_levels(down, quantize(down, levels)) == found


def test_crossed_levels_leave_out_a_transition_at_the_edge():
    levels = ideal_levels()
    inputs = staircase(-0.2, -0.05)
    assert set(crossed_levels(inputs, quantize(inputs, levels))) == {5, 6}

    # one conversion past the level is enough
    inputs = staircase(-0.2, -0.05 + STEP)
    found = crossed_levels(inputs, quantize(inputs, levels))
    assert set(found) == {5, 6, 7} and found[7] == pytest.approx(-0.05)


def test_short_ramp_figures_and_command(tmp_path):
    levels = ideal_levels()
    levels[5] += 2 * STEP
    inputs = staircase(-0.2, 0.0)
    found = conversions(synthesize(inputs, quantize(inputs, levels)))
    result = short_ramp_figures(found)
    assert result["transitions"] == 3
    assert result["t06_mv"] == pytest.approx(1e3 * levels[5])
    assert result["t05_mv"] == pytest.approx(-150.0) and result["t07_mv"] == pytest.approx(-50.0)
    assert "t08_mv" not in result

    write_record(tmp_path / "short.txt", synthesize(inputs, quantize(inputs, levels)))
    done = run_post("short_ramp", "short.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx(result)

    flat = staircase(-0.09, -0.055, STEP / 4)
    write_record(tmp_path / "flat.txt", synthesize(flat, quantize(flat, levels)))
    done = run_post("short_ramp", "flat.txt", folder=tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.strip() == "error: the ramp crosses no transition cleanly"


# linearity figures

def test_dnl_worst_positive_first_and_negative_last():
    first = np.zeros(14)
    first[[0, 5, 9]] = [0.4, -0.25, -0.15]
    dnl = differential_nonlinearity(levels_from_widths(first))
    np.testing.assert_allclose(dnl, first, atol=1e-12)
    assert largest_magnitude(dnl) == pytest.approx(0.4)

    last = np.zeros(14)
    last[[2, 6, 13]] = [0.3, 0.15, -0.45]
    dnl = differential_nonlinearity(levels_from_widths(last))
    np.testing.assert_allclose(dnl, last, atol=1e-12)
    assert largest_magnitude(dnl) == pytest.approx(0.45)


def test_dnl_is_relative_to_the_terminal_width():
    levels = 1.1 * ideal_levels()
    levels[3] += 0.2 * 1.1 * LSB
    dnl = differential_nonlinearity(levels)
    assert dnl[2] == pytest.approx(0.2)
    assert dnl[3] == pytest.approx(-0.2)


def test_inl_worst_in_both_orders():
    offsets = np.zeros(15)
    offsets[[3, 10]] = [0.3, -0.2]
    inl = integral_nonlinearity(ideal_levels() + offsets * LSB)
    np.testing.assert_allclose(inl, offsets, atol=1e-12)
    assert largest_magnitude(inl) == pytest.approx(0.3)

    offsets[[3, 10]] = [0.2, -0.35]
    inl = integral_nonlinearity(0.02 + ideal_levels() + offsets * LSB)
    np.testing.assert_allclose(inl, offsets, atol=1e-12)
    assert largest_magnitude(inl) == pytest.approx(0.35)


def test_largest_magnitude_at_either_end():
    assert largest_magnitude([0.5, -0.1, 0.2]) == 0.5
    assert largest_magnitude([0.1, 0.2, -0.6]) == 0.6
    assert largest_magnitude([-0.7, 0.3, 0.1]) == 0.7
    assert largest_magnitude([0.1, -0.3, 0.65]) == 0.65


def test_code_errors_count_missing_and_out_of_order():
    ramp = np.repeat(np.arange(16), 3)
    assert code_errors(ramp) == 0
    assert code_errors(np.delete(ramp, [21, 22, 23])) == 1
    dip = ramp.copy()
    dip[30] = 8
    assert code_errors(dip) == 1
    dip[40] = 15
    dip[41] = 12
    assert code_errors(dip) == 2
    assert code_errors(np.delete(dip, [21, 22, 23])) == 3
    assert missing_codes(np.arange(15)) == [15]
    assert missing_codes(np.arange(1, 16)) == [0]


def test_slice_pull_sign_and_scale():
    toward = {3: +1, 5: -1, 7: +1, 9: -1, 11: +1, 13: -1}
    shift = 0.004
    levels = ideal_levels()
    for k, direction in toward.items():
        levels[k - 1] += direction * shift
    assert slice_pull(levels) == pytest.approx(shift)

    levels = ideal_levels()
    for k, direction in toward.items():
        levels[k - 1] -= direction * shift
    assert slice_pull(levels) == pytest.approx(-shift)

    levels = ideal_levels()
    levels[[1, 3, 7, 11]] += 0.01
    assert slice_pull(levels) == pytest.approx(0, abs=1e-12)

    levels = ideal_levels()
    levels[2] += shift
    assert slice_pull(levels) == pytest.approx(shift / 6)
    levels = ideal_levels()
    levels[8] -= shift
    assert slice_pull(levels) == pytest.approx(shift / 6)


def test_ramp_figures_from_a_record():
    levels = ideal_levels()
    levels[[2, 4, 6, 8, 10, 12]] += np.array([+2, -2, +2, -2, +2, -2]) * STEP
    levels[7] += 8 * STEP
    inputs = staircase(-0.425, 0.425)
    found = conversions(synthesize(inputs, quantize(inputs, levels)))
    result = ramp_figures(found)
    assert result["dnl_lsb"] == pytest.approx(0.625)
    assert result["inl_lsb"] == pytest.approx(0.5)
    assert result["missing_codes"] == 0
    assert result["slice_pull_mv"] == pytest.approx(1e3 * 12 * STEP / 6)
    assert result["conversions"] == len(inputs)
    np.testing.assert_allclose([result[f"t{k:02d}_mv"] for k in range(1, 16)], 1e3 * levels, atol=1e-9)


# two-way ramp

PASS_STEP = LSB / 8


def round_trip(start=-0.375, steps=120):
    rising = start + PASS_STEP * np.arange(steps + 1)
    falling = start + PASS_STEP * (np.arange(steps, -1, -1) - 0.5)
    return rising, falling


def two_way_record(rising_levels, falling_levels=None):
    falling_levels = rising_levels if falling_levels is None else falling_levels
    rising, falling = round_trip()
    inputs = np.concatenate([rising, falling])
    codes = np.concatenate([quantize(rising, rising_levels), quantize(falling, falling_levels)])
    return inputs, codes


def test_passes_split_at_the_turn():
    rising, falling = split_passes([0.0, 1.0, 2.0, 1.5, 0.5])
    assert rising.tolist() == [0, 1, 2] and falling.tolist() == [3, 4]
    with pytest.raises(RecordError, match="does not turn round"):
        split_passes([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(RecordError, match="more than once"):
        split_passes([0.0, 1.0, 0.5, 2.0, 1.0, 0.0])


def test_pass_step():
    assert pass_step([0.0, 0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)
    with pytest.raises(RecordError):
        pass_step([0.1, 0.1])


def test_static_comparators_agree_within_half_a_step():
    levels = ideal_levels() + 0.3 * PASS_STEP
    inputs, codes = two_way_record(levels)
    found = conversions(synthesize(inputs, codes))
    result = two_way_ramp_figures(found)
    assert result["memory_free"] == 1
    assert result["rise_fall_lsb"] == pytest.approx(1 / 16)
    assert result["pass_step_lsb"] == pytest.approx(1 / 8)
    assert result["missing_codes"] == 0

    # both passes together resolve 1/16 lsb
    np.testing.assert_allclose([result[f"t{k:02d}_mv"] for k in range(1, 16)], 1e3 * levels, atol=1e3 * PASS_STEP / 4)


def test_memory_shows_as_rising_above_falling():
    rising_levels = ideal_levels()
    falling_levels = ideal_levels()
    rising_levels[5] += 2 * PASS_STEP
    falling_levels[5] -= PASS_STEP
    inputs, codes = two_way_record(rising_levels, falling_levels)
    result = two_way_ramp_figures(conversions(synthesize(inputs, codes)))
    assert result["memory_free"] == 0
    assert result["rise_fall_worst"] == 6
    assert 2.5 / 8 <= result["rise_fall_lsb"] <= 3.5 / 8


def test_worst_pass_difference_in_both_orders():
    for first, last in ((3, -1), (-1, 3)):
        rising_levels = ideal_levels()
        rising_levels[1] += first * PASS_STEP
        rising_levels[12] += last * PASS_STEP
        inputs, codes = two_way_record(rising_levels, ideal_levels())
        result = two_way_ramp_figures(conversions(synthesize(inputs, codes)))
        assert result["rise_fall_worst"] == (2 if first == 3 else 13)
        assert result["rise_fall_lsb"] == pytest.approx((3 + 0.5) / 8, abs=1 / 8)
        assert result["memory_free"] == 0


def test_two_way_command_needs_the_falling_pass(tmp_path):
    inputs = staircase(-0.425, 0.425)
    write_record(tmp_path / "ramp.txt", synthesize(inputs, quantize(inputs, ideal_levels())))
    done = run_post("two_way_ramp", "ramp.txt", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.strip() == "error: the ramp does not turn round"

    inputs, codes = two_way_record(ideal_levels())
    write_record(tmp_path / "round.txt", synthesize(inputs, codes))
    done = run_post("two_way_ramp", "round.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["memory_free"] == 1 and result["dnl_lsb"] < 1 / 16


# command line

def test_codes_command(tmp_path):
    inputs = staircase(-0.42, 0.42, LSB / 4)
    codes = quantize(inputs, ideal_levels())
    write_record(tmp_path / "codes.txt", synthesize(inputs, codes))
    done = run_post("codes", "codes.txt", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["code_errors = 0", "codes_seen = 16", f"conversions = {len(inputs)}"]

    broken = codes.copy()
    broken[broken == 9] = 8
    broken[20] = 3
    write_record(tmp_path / "broken.txt", synthesize(inputs, broken, latency=3))
    done = run_post("codes", tmp_path / "broken.txt", "--latency", "3")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_errors": 2, "codes_seen": 15, "conversions": len(inputs)}


def test_ramp_command(tmp_path):
    levels = ideal_levels()
    levels[0] -= 4 * STEP
    inputs = staircase(-0.425, 0.425)
    write_record(tmp_path / "ramp.txt", synthesize(inputs, quantize(inputs, levels), logic=0.9))
    done = run_post("ramp", tmp_path / "ramp.txt", "--supply", "0.9")
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    level_names = [f"t{k:02d}_mv" for k in range(1, 16)]
    assert names == ["dnl_lsb", "inl_lsb", "missing_codes", "slice_pull_mv", "conversions"] + level_names
    result = figures(done.stdout)
    width = (levels[-1] - levels[0]) / 14
    assert result["dnl_lsb"] == pytest.approx((LSB + 4 * STEP) / width - 1, abs=1e-4)
    assert result["t01_mv"] == pytest.approx(-362.5)
    assert result["t15_mv"] == pytest.approx(350.0)


@pytest.mark.parametrize("measurement", ["codes", "ramp", "two_way_ramp", "short_ramp"])
def test_commands_fail_cleanly(tmp_path, measurement):
    cases = [CASES / "garbled.txt", CASES / "short.txt", tmp_path / "absent.txt"]
    for case in cases:
        done = run_post(measurement, case)
        assert done.returncode != 0
        assert done.stdout == ""
        assert done.stderr.startswith("error:") and len(done.stderr.strip().splitlines()) == 1

    done = run_post(measurement, "absent.txt", folder=tmp_path)
    assert done.returncode != 0
    assert done.stderr.strip() == f"error: no record at {tmp_path / 'absent.txt'}"


def test_ramp_command_rejects_a_short_ramp(tmp_path):
    inputs = staircase(-0.30, 0.45)
    write_record(tmp_path / "ramp.txt", synthesize(inputs, quantize(inputs, ideal_levels())))
    done = run_post("ramp", "ramp.txt", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error:") and "transition 1 " in done.stderr
    assert codes_figures(conversions(read_record(tmp_path / "ramp.txt")))["code_errors"] == 2


def test_conversions_after_a_time():
    inputs = staircase(-0.425, 0.425)
    record = synthesize(inputs, quantize(inputs, ideal_levels()))
    every = conversions(record)
    late = conversions(record, after=every.sample_times[5])
    assert len(late) == len(every) - 5
    assert late.sample_times[0] == every.sample_times[5]
    assert np.array_equal(late.codes, every.codes[5:])


def test_wakeup_ends_at_the_last_wrong_code():
    codes = [2] * 10 + [5, 9, 3] + [9] * 10
    inputs = np.zeros(len(codes))
    record = synthesize(inputs, np.array(codes))
    release = PERIOD * 4
    delay, settled = wakeup_time(record, release, 9)
    change = PERIOD * (np.arange(len(codes)) + 0.75)[2:] + 150e-12
    assert settled
    assert delay == pytest.approx(change[13] - release, abs=50e-12)

    # an output that never turns right gives the whole window and says so
    delay, settled = wakeup_time(record, release, 7)
    assert not settled
    assert delay == pytest.approx(record["time"][-1] - release)


def test_wakeup_release_outside_the_record():
    record = synthesize(np.zeros(20), np.full(20, 3))
    with pytest.raises(RecordError):
        wakeup_time(record, -1e-9, 3)
    with pytest.raises(RecordError):
        wakeup_time(record, 1.0, 3)
