"""Tests of the whole-circuit bench helpers that need no simulator."""

import pytest

from bunting.benches import harness, noise
from bunting.ngspice import SimulationError, figure
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_results_read_echoed_lines():
    log = "noise line\nRESULT a0 1.8\n  RESULT offset_op -2.5E-04 \nresult lower 1\n"
    assert harness.results(log) == {"a0": 1.8, "offset_op": -2.5e-4}


def test_results_reject_garbled_value():
    with pytest.raises(SimulationError, match="unparsed"):
        harness.results("RESULT a0 1.8V\n")


def test_need_reports_missing():
    with pytest.raises(SimulationError, match="offset_op"):
        harness.need({"a0": 0.0}, "a0", "offset_op")


def test_search_codes_decode_bits():
    levels = {"supply": 1.8}
    # polarity A reads 0b10110 = 22, polarity B 0b00101 = 5
    for bit, level in enumerate([0, 1.8, 1.8, 0, 1.8]):
        levels[f"a{bit}"] = level
    for bit, level in enumerate([1.8, 0, 1.8, 0, 0]):
        levels[f"b{bit}"] = level
    assert harness.search_codes(levels) == [22, 5]


def test_search_codes_need_every_bit():
    with pytest.raises(SimulationError, match="b4"):
        harness.search_codes({"supply": 1.8, **{f"a{bit}": 0 for bit in range(5)},
                              **{f"b{bit}": 0 for bit in range(4)}})


def test_deck_holds_every_sar_pin(tmp_path, monkeypatch):
    vvp = tmp_path / "sar.vvp"
    vvp.write_text("")
    monkeypatch.setattr(harness, "SAR_VVP", vvp)
    text = harness.deck("header.sp", "cells.spice", "vin_source vin_source 0 0.9", "op")
    for name in harness.HELD:
        assert f"bhold_{name} sar_{name} 0" in text
    assert text.count("sar_logic") == 2


def test_deck_needs_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(harness, "SAR_VVP", tmp_path / "missing.vvp")
    with pytest.raises(SimulationError, match="make cosim"):
        harness.deck("header.sp", "cells.spice", "vin_source vin_source 0 0.9", "op")


def test_noise_contributors_sorted():
    terms = noise.contributors(CASES / "noise_contributors.txt", count=3)
    assert [name for name, _ in terms] == [
        "m.xip.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xip.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
        "r.xip.xr1.x0.rbody",
    ]


def test_noise_contributors_missing():
    with pytest.raises(SimulationError, match="no noise contributors"):
        noise.contributors(CASES / "noise_no_contributors.txt")


def test_figure_refuses_unmeasured(capsys):
    figure("f0_khz", 99.5)
    assert capsys.readouterr().out == "f0_khz = 99.5\n"
    with pytest.raises(SimulationError):
        figure("q", float("nan"))
