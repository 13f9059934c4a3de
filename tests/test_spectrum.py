import numpy as np
import pytest

from leoci.records import RecordError
from leoci.spectrum import code_voltages, read_codes, sndr_db

COUNT = 4096
CYCLES = 1949
AMPLITUDE = 0.4 * 10 ** (-1 / 20)


def tone(cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT + phase)


def test_two_tones_give_their_ratio():
    record = tone(CYCLES, 0.3) + tone(301, 0.003)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-9)


def test_spur_twice_as_large_costs_six_db():
    small = sndr_db(tone(CYCLES, 0.3) + tone(3 * 1949 % COUNT, 0.01), CYCLES)
    large = sndr_db(tone(CYCLES, 0.3) + tone(3 * 1949 % COUNT, 0.02), CYCLES)
    assert small - large == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_ideal_four_bit_quantizer():
    # delta squared over twelve gives 24.84 dB at -1 dBFS; a 4-bit staircase on a sine is close to it
    codes = np.clip(np.floor(tone(CYCLES, AMPLITUDE) / 0.05 + 8), 0, 15).astype(int)
    assert sndr_db(code_voltages(codes), CYCLES) == pytest.approx(24.84, abs=0.6)


def test_leaked_bin_fails():
    with pytest.raises(RecordError, match="leaks"):
        sndr_db(tone(CYCLES + 0.3, 0.3), CYCLES)


def test_tone_in_another_bin_fails():
    with pytest.raises(RecordError, match="signal bin"):
        sndr_db(tone(1201, 0.3), CYCLES)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(RecordError, match="coherent"):
        sndr_db(tone(1948, 0.3), 1948)


def test_code_record_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 15\n7\n8\n")
    assert read_codes(path, 4).tolist() == [0, 15, 7, 8]


@pytest.mark.parametrize("text, message", [("1 2 3", "holds 3 codes"), ("1 2 x 4", "not a code"), ("1 2 16 4", "not a code"),
                                           ("1 -2 3 4", "not a code")])
def test_garbled_code_records_fail(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_codes(path, 4)


def test_missing_code_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no code record"):
        read_codes(tmp_path / "absent.txt", 4)


def test_non_finite_sample_fails():
    record = tone(CYCLES, 0.3)
    record[10] = np.nan
    with pytest.raises(RecordError, match="finite"):
        sndr_db(record, CYCLES)
