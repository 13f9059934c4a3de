import numpy as np
import pytest

from leoci.amplifiers import FIGURES, read_amplifiers

KNOWN = {
    "k1": 0.505,
    "a1": 2.64,
    "k2": 0.656,
    "a2": 2.19,
    "tau_in_ps": 54.2,
    "tau1_ps": 130.0,
    "tau2_ps": 179.4,
    "noise_slice_uv": 811.1,
    "noise_comparator_uv": 906.1,
}
INPUTS = np.linspace(-0.3, 0.3, 121)


def write_run(folder, figures=None, header="vin vout", inputs=INPUTS):
    figures = KNOWN if figures is None else figures
    (folder / "amplifiers.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in figures.items()))
    for name, gain in (("fe_transfer", 2.64), ("s2_transfer", 2.19)):
        rows = "".join(f" {x:.10e} {0.5 * np.tanh(gain * x / 0.5):.10e}\n" for x in inputs)
        (folder / f"{name}.dat").write_text(f" {header}\n" + rows)
    return folder


def test_known_run(tmp_path):
    found = read_amplifiers(write_run(tmp_path))
    assert [found[name] for name in FIGURES] == pytest.approx([KNOWN[name] for name in FIGURES], rel=1e-9)
    table = found["fe_transfer"]
    assert table.shape == (121, 2)
    assert np.interp(0.1, table[:, 0], table[:, 1]) == pytest.approx(0.5 * np.tanh(0.528), rel=1e-4)
    assert found["s2_transfer"][60, 1] == pytest.approx(0.0, abs=1e-12)


def test_missing_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "s2_transfer.dat").unlink()
    with pytest.raises(ValueError, match="no transfer table"):
        read_amplifiers(tmp_path)


def test_missing_figure(tmp_path):
    figures = {name: value for name, value in KNOWN.items() if name != "tau2_ps"}
    with pytest.raises(ValueError, match="no figure tau2_ps"):
        read_amplifiers(write_run(tmp_path, figures))


@pytest.mark.parametrize(
    "text, message",
    [
        ("k1 = 0.5\na1 2.6\n", "not 'name = value'"),
        ("k1 = 0.5\nk1 = 0.5\n", "given twice"),
        ("k1 = nan\n", "not finite"),
        ("k1 = 0.5x\n", "not a number"),
        ("gain = 1\n", "unknown figure"),
    ],
)
def test_garbled_figures(tmp_path, text, message):
    write_run(tmp_path)
    (tmp_path / "amplifiers.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        read_amplifiers(tmp_path)


def test_wrong_header(tmp_path):
    with pytest.raises(ValueError, match="header"):
        read_amplifiers(write_run(tmp_path, header="v-sweep vin vout"))


def test_too_few_points(tmp_path):
    with pytest.raises(ValueError, match="60 points, 61 needed"):
        read_amplifiers(write_run(tmp_path, inputs=np.linspace(-0.3, 0.3, 60)))


def test_garbled_table(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "fe_transfer.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].split()[0] + " inf"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 31: value is not finite"):
        read_amplifiers(tmp_path)
