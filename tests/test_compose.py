import pytest

from leoci.characterise import SimulationError, compose_deck


def write_bench(folder):
    (folder / "drivers.inc").write_text(".include $PDK_ROOT/kit/cells.spice\nXCLK clk clk_src vddd 0 buffer\n")
    deck = folder / "bench.sp"
    deck.write_text("* bench title\n.include ../cells/leoci_fe_amp.spice\n.include drivers.inc\n"
                    ".param vdd=1.2 vddd=1.2 tclk=4n\nVCLK clk_src 0 0\n")
    return deck


def test_kit_path_expanded(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/nokit")
    text = compose_deck(write_bench(tmp_path), "header.spice", "netlist.spice", {"lead": 5})
    lines = text.splitlines()
    assert lines[:4] == ["* bench title", ".include header.spice", ".include netlist.spice", ".param lead=5"]
    assert ".include /opt/nokit/kit/cells.spice" in lines
    assert "$PDK_ROOT" not in text
    assert ".param tclk=4n" in lines
    # the deck's own cells come from the netlist, its drivers before the clock source
    assert not any("leoci_fe_amp" in line for line in lines)
    assert lines.index("XCLK clk clk_src vddd 0 buffer") < lines.index("VCLK clk_src 0 0")


def test_kit_path_without_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        compose_deck(write_bench(tmp_path), "header.spice", "netlist.spice")


def test_missing_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench title\n.include absent.inc\n")
    with pytest.raises(SimulationError, match="no include file"):
        compose_deck(deck, "header.spice", "netlist.spice")
