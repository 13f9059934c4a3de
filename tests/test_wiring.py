import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "wiring.py"

spec = importlib.util.spec_from_file_location("wiring", SCRIPT)
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def write_netlist(folder, ground=None, extra=(), drop=(), lines=()):
    ground = {net: 1.0 for net in wiring.LISTED} | (ground or {})
    rows = [(net.upper() if net.startswith("s") else net, "VSSA", femto) for net, femto in ground.items() if net not in drop]
    rows += list(extra)
    body = [f"Cw{number} {first} {second} {femto * 1e-15:.6e}" for number, (first, second, femto) in enumerate(rows)]
    text = "\n".join(["* leoci_frontend, extracted by Magic", ".subckt leoci_frontend VSSA VINP VINN", *body, *lines, ".ends leoci_frontend"])
    path = folder / "leoci_frontend.spice"
    path.write_text(text + "\n")
    return path


def run(path, capsys):
    assert wiring.main([str(path)]) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_reads_magic_format():
    elements = wiring.parse(CASES / "wiring_format.spice")
    assert [(first, second) for first, second, _ in elements] == [
        ("gp0", "vssa"),
        ("gp0", "op0"),
        ("sp1", "vssa"),
        ("bp0a", "sn1"),
    ]
    assert [farads for _, _, farads in elements] == pytest.approx([1e-15, 2.5e-16, 1.95383e-15, 3e-16])


def test_total_sums_every_element(tmp_path, capsys):
    extra = [("GP0", "bp0a", 2.0), ("gp0", "op0", 0.5), ("SP3", "0", 0.25)]
    figures = run(write_netlist(tmp_path, extra=extra), capsys)
    assert figures["gp0_ff"] == pytest.approx(3.5, abs=0.01)
    assert figures["op0_ff"] == pytest.approx(1.5, abs=0.01)
    assert figures["gn0_ff"] == pytest.approx(1.0, abs=0.01)
    assert figures["sp3_ff"] == pytest.approx(1.25, abs=0.01)


def test_prints_every_figure(tmp_path, capsys):
    assert wiring.main([str(write_netlist(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == 66
    assert names[:50] == [f"{net}_ff" for net in wiring.LISTED]
    assert names[50:56] == [
        "gate_max_ff",
        "gate_pn_max_ff",
        "gate_slice_spread_ff",
        "interpolation_max_ff",
        "interpolation_pn_max_ff",
        "interpolation_spread_ff",
    ]
    assert names[56:] == [f"{net}_other_ff" for net in wiring.GATES]
    assert all(line.endswith(" = 1.00") for line in lines[:50])


@pytest.mark.parametrize(
    "ground, expected",
    [
        ({"gp2": 3.25}, {"gate_max_ff": 3.25, "gate_pn_max_ff": 2.25, "gate_slice_spread_ff": 2.25}),
        ({"gn2": 3.25}, {"gate_max_ff": 3.25, "gate_pn_max_ff": 2.25, "gate_slice_spread_ff": 2.25}),
        ({"gp0": 2.0, "gn4": 0.5}, {"gate_max_ff": 2.0, "gate_pn_max_ff": 1.0, "gate_slice_spread_ff": 1.5}),
        ({"gn0": 2.0, "gp4": 0.5}, {"gate_max_ff": 2.0, "gate_pn_max_ff": 1.0, "gate_slice_spread_ff": 1.5}),
        ({"sp7": 0.75, "sn7": 2.5}, {"interpolation_max_ff": 2.5, "interpolation_pn_max_ff": 1.75, "interpolation_spread_ff": 1.75}),
        ({"sp7": 2.5, "sn7": 0.75}, {"interpolation_max_ff": 2.5, "interpolation_pn_max_ff": 1.75, "interpolation_spread_ff": 1.75}),
        ({"sp1": 1.5, "sn15": 0.25}, {"interpolation_max_ff": 1.5, "interpolation_pn_max_ff": 0.75, "interpolation_spread_ff": 1.25}),
        ({"sn1": 1.5, "sp15": 0.25}, {"interpolation_max_ff": 1.5, "interpolation_pn_max_ff": 0.75, "interpolation_spread_ff": 1.25}),
    ],
)
def test_differences_in_either_order(tmp_path, capsys, ground, expected):
    figures = run(write_netlist(tmp_path, ground=ground), capsys)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_other_slice_coupling(tmp_path, capsys):
    extra = [
        ("gp1", "bp1a", 5.0),
        ("gp1", "gn1", 3.0),
        ("gp1", "op1", 4.0),
        ("gp1", "VINP", 9.0),
        ("gp1", "xa2_tail", 8.0),
        ("gp1", "SP3", 7.0),
        ("gp1", "bn2b", 1.0),
        ("gp1", "op3", 0.75),
        ("GP1", "OP3", 0.5),
        ("gp0", "gp1", 0.5),
        ("gn3", "on3", 6.0),
        ("gn3", "bn4a", 0.25),
    ]
    figures = run(write_netlist(tmp_path, extra=extra), capsys)
    assert figures["gp1_other_ff"] == pytest.approx(1.25, abs=0.01)
    assert figures["gp0_other_ff"] == pytest.approx(0.5, abs=0.01)
    assert figures["gn3_other_ff"] == pytest.approx(0.25, abs=0.01)
    assert figures["gn1_other_ff"] == pytest.approx(0.0, abs=0.01)


def assert_fails(path, capsys, fragment):
    assert wiring.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert fragment in err


def test_missing_file(tmp_path, capsys):
    assert_fails(tmp_path / "absent.spice", capsys, "No such file")


def test_no_wiring_element(tmp_path, capsys):
    path = tmp_path / "devices.spice"
    path.write_text(".subckt leoci_frontend VSSA\nX0 SP1 op0 cap_cmim l=1.6u w=1.6u\n.ends leoci_frontend\n")
    assert_fails(path, capsys, "no Cw element")


@pytest.mark.parametrize(
    "line, fragment",
    [
        ("Cw900 gp0 VSSA 1.2e-1x5", "not a number"),
        ("Cw900 gp0 VSSA 1.2f", "not a number"),
        ("Cw900 gp0 VSSA nan", "not a number"),
        ("Cw900 gp0 VSSA", "3 fields"),
        ("Cw900 gp0 VSSA 1e-15 1e-15", "5 fields"),
    ],
)
def test_unreadable_line(tmp_path, capsys, line, fragment):
    assert_fails(write_netlist(tmp_path, lines=[line]), capsys, fragment)


def test_missing_net(tmp_path, capsys):
    assert_fails(write_netlist(tmp_path, drop=["sn15"]), capsys, "sn15")


def test_command_line(tmp_path):
    good = write_netlist(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 66

    good.write_text(good.read_text().replace("1.000000e-15", "1.0e-1S", 1))
    result = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a number" in result.stderr
