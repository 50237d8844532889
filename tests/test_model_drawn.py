from pathlib import Path

import pytest

from benches import model_bench

CASES = Path(__file__).parent / "cases" / "model_drawn"


def test_drawn_cell_takes_one_cell_of_the_extracted_column():
    text = model_bench.drawn_cell((CASES / "extracted.spice").read_text())
    lines = text.splitlines()
    assert ".subckt mk_bitcell_drawn bl blb wl vdda vss" in lines
    devices = [line for line in lines if line.startswith("xd")]
    assert len(devices) == 6
    assert any(line.split()[1:5] == ["q", "wl", "bl", "vss"] for line in devices)
    assert any(line.split()[1:5] == ["qb", "q", "vdda", "vdda"] and "ad=0.1005p" in line for line in devices)
    capacitors = {tuple(line.split()[1:4]) for line in lines if line.startswith("cw")}
    assert ("vdda", "q", "2.2025e-16") in capacitors
    assert ("q", "qb", "3.0367e-16") in capacitors
    assert ("vss", "q", "1.24e-18") in capacitors
    assert not any("xcell4" in line for line in lines)


def test_schematic_column_gives_no_drawn_cell():
    assert model_bench.drawn_cell((CASES / "schematic.spice").read_text()) is None


def test_cell_with_a_device_missing_fails():
    with pytest.raises(model_bench.BenchError, match="5 devices"):
        model_bench.drawn_cell((CASES / "five_devices.spice").read_text())


def test_netlist_without_column_fails():
    with pytest.raises(model_bench.BenchError, match="no mk_column"):
        model_bench.drawn_cell("* nothing\n")


def test_noise_deck_takes_the_cell_of_the_cells_deck():
    drawn = model_bench.noise_deck("header.spice", CASES / "extracted.spice", 0.5)
    assert ".subckt mk_bitcell_drawn bl blb wl vdda vss" in drawn.splitlines()
    assert "x1 0 0 0 vdda 0 mk_bitcell_drawn" in drawn.splitlines()
    assert "mk_bitcell.sp" not in drawn
    schematic = model_bench.noise_deck("header.spice", CASES / "schematic.spice", 0.5)
    assert "x1 0 0 0 vdda 0 mk_bitcell" in schematic.splitlines()
    assert any(line.startswith(".include") and line.endswith("circuits/mk_bitcell.sp") for line in schematic.splitlines())
