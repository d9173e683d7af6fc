"""Tests of the datasheet's measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from bunting import datasheet
from bunting.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "datasheet_forced_code.log").read_text()


def make_runs(top, bench, runs):
    """Write a signoff sim --out folder with one command.log for each (name, f0) pair."""
    for name, f0 in runs:
        folder = top / "spec" / bench / name
        folder.mkdir(parents=True)
        text = LOG if f0 is None else LOG.replace("f0_khz = 102.36", f"f0_khz = {f0}")
        (folder / "command.log").write_text(text)
    return top


# Figures from a bench's log
def test_read_figures_known_answer():
    print("reading the figures of a forced_code log")
    figures = datasheet.read_figures(CASES / "datasheet_forced_code.log")
    assert figures["f0_khz"] == 102.36
    assert figures["q"] == 0.76243
    assert figures["code"] == 16 and figures["half"] == 1
    assert figures["lpo_rel_100k_db"] == -2.0855
    assert "holding" not in figures and "running" not in figures


def test_read_figures_refuses_garbled_value():
    with pytest.raises(MeasurementError, match="unparsed"):
        datasheet.read_figures(CASES / "datasheet_garbled.log")


def test_read_figures_refuses_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_figures(tmp_path / "command.log")


def test_read_figures_refuses_empty_log(tmp_path):
    (tmp_path / "command.log").write_text("running ngspice on biquad_ac.sp\n")
    with pytest.raises(MeasurementError, match="no figures"):
        datasheet.read_figures(tmp_path / "command.log")


# Run folder names
@pytest.mark.parametrize("name, corner, params, sample", [
    ("tt", "tt", {}, 0),
    ("ss_cold", "ss_cold", {}, 0),
    ("ss_hot_ibias_0.9", "ss_hot", {"ibias": 0.9}, 0),
    ("tt_sample_12", "tt", {}, 12),
    ("ff_cold_code_16.0_half_1.0", "ff_cold", {"code": 16, "half": 1}, 0),
    ("tt_code_16.0_half_1.0_sample_7", "tt", {"code": 16, "half": 1}, 7),
    ("ff_hot_vos_rep_-0.0042_vos_cmp_0.00208", "ff_hot", {"vos_rep": -0.0042, "vos_cmp": 0.00208}, 0),
])
def test_parse_run(name, corner, params, sample):
    assert datasheet.parse_run(name) == (corner, params, sample)


@pytest.mark.parametrize("name", ["nokit", "tt_cold", "tt_code_x", "ss_hot_code_16.0_"])
def test_parse_run_refuses_unknown(name):
    with pytest.raises(MeasurementError):
        datasheet.parse_run(name)


# Spread statistics
def test_spread_known_answer():
    print("spread of 98 to 102 kHz: mean 100, sigma sqrt(2.5)")
    stats = datasheet.spread([99.0, 101.0, 100.0, 102.0, 98.0])
    assert stats["count"] == 5
    assert stats["min"] == 98.0 and stats["max"] == 102.0
    assert stats["mean"] == pytest.approx(100.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(2.5), rel=1e-9)
    assert stats["sigma_pct"] == pytest.approx(math.sqrt(2.5), rel=1e-9)


def test_spread_either_order():
    forward = datasheet.spread([97.5, 104.25])
    backward = datasheet.spread([104.25, 97.5])
    assert forward == backward
    assert forward["min"] == 97.5 and forward["max"] == 104.25


@pytest.mark.parametrize("values", [[], [100.0], [100.0, float("nan")], [[99.0, 101.0]]])
def test_spread_refuses_bad_sets(values):
    with pytest.raises(MeasurementError):
        datasheet.spread(values)


# Runs under an --out folder
def test_collect_and_samples(tmp_path):
    top = make_runs(tmp_path, "forced_code",
                    [(f"tt_code_16.0_half_1.0_sample_{seed}", 100 + seed) for seed in (3, 1, 2)])
    runs = datasheet.collect(top, "forced_code")
    chosen = datasheet.samples(runs, 3)
    assert [run.sample for run in chosen] == [1, 2, 3]
    assert [run.figures["f0_khz"] for run in chosen] == [101, 102, 103]
    assert datasheet.spread([run.figures["f0_khz"] for run in chosen])["mean"] == pytest.approx(102)


def test_samples_refuse_a_gap(tmp_path):
    top = make_runs(tmp_path, "forced_code", [("tt_sample_1", 100), ("tt_sample_3", 101)])
    with pytest.raises(MeasurementError, match="not seeds 1 to 2"):
        datasheet.samples(datasheet.collect(top, "forced_code"))
    with pytest.raises(MeasurementError, match="not seeds 1 to 20"):
        datasheet.samples(datasheet.collect(top, "forced_code"), 20)


def test_collect_refuses_failed_run(tmp_path):
    top = make_runs(tmp_path, "forced_code", [("tt", 100)])
    failed = top / "spec" / "forced_code" / "ss_cold"
    failed.mkdir()
    (failed / "command.log").write_text((CASES / "datasheet_failed.log").read_text())
    with pytest.raises(MeasurementError, match="the bench failed"):
        datasheet.collect(top, "forced_code")


def test_read_figures_refuses_failure_after_figures(tmp_path):
    (tmp_path / "command.log").write_text(LOG + "forced_code failed: figure offset_op_mv was not measured\n")
    with pytest.raises(MeasurementError, match="the bench failed"):
        datasheet.read_figures(tmp_path / "command.log")


def test_collect_refuses_missing_figure(tmp_path):
    top = make_runs(tmp_path, "forced_code", [("tt", 100)])
    with pytest.raises(MeasurementError, match="no vn_uvrms"):
        datasheet.collect(top, "forced_code", need=("f0_khz", "vn_uvrms"))


def test_collect_refuses_missing_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no runs of cal_ac"):
        datasheet.collect(tmp_path, "cal_ac")


def test_by_corner(tmp_path):
    top = make_runs(tmp_path, "cal_ac", [(corner, 100 + index) for index, corner in enumerate(datasheet.CORNERS)]
                    + [("ss_hot_ibias_0.9", 90), ("tt_sample_1", 80)])
    table = datasheet.by_corner(datasheet.nominal(datasheet.collect(top, "cal_ac")))
    assert list(table) == datasheet.CORNERS
    assert table["ss_hot"].figures["f0_khz"] == 103


def test_by_corner_refuses_missing_and_repeated(tmp_path):
    top = make_runs(tmp_path / "short", "cal_ac", [("tt", 100), ("ss_cold", 101)])
    with pytest.raises(MeasurementError, match="no run at ff_hot, ss_hot, ff_cold"):
        datasheet.by_corner(datasheet.collect(top, "cal_ac"))
    top = make_runs(tmp_path / "twice", "forced_code",
                    [("tt_code_2.0_half_0.0", 80), ("tt_code_3.0_half_0.0", 81)])
    with pytest.raises(MeasurementError, match="two runs at tt"):
        datasheet.by_corner(datasheet.nominal(datasheet.collect(top, "forced_code")))


def test_spread_command_prints_the_set(tmp_path, capsys):
    print("five corners, then 20 samples at 90 to 109 kHz")
    corners = make_runs(tmp_path / "corners", "forced_code",
                        [(f"{corner}_code_16.0_half_1.0", 90 + 5 * index) for index, corner in enumerate(datasheet.CORNERS)])
    mismatch = make_runs(tmp_path / "mismatch", "forced_code",
                         [(f"tt_code_16.0_half_1.0_sample_{seed}", 89 + seed) for seed in range(1, 21)])
    assert datasheet.main(["spread", "--corners", str(corners), "--mismatch", str(mismatch), "--title", "t"]) == 0
    text = capsys.readouterr().out
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["ss_hot"]}
    assert rows["ss_hot"] == ["16", "1", "105.00", "0.762"]
    assert "20 samples (seeds 1 to 20): 90.00 to 109.00 kHz, mean 99.50 kHz, sigma 5.92 kHz (5.95%)" in text


def test_spread_command_fails_without_runs(tmp_path, capsys):
    assert datasheet.main(["spread", "--corners", str(tmp_path / "none"), "--mismatch", str(tmp_path)]) == 1
    assert "datasheet:" in capsys.readouterr().err


# Waveform and response helpers
def test_code_trace():
    print("code 22, then 5, then 16 on the pins")
    codes = [22, 22, 5, 5, 16]
    bits = [np.array([1.8 * (code >> bit & 1) for code in codes]) for bit in range(5)]
    assert list(datasheet.code_trace(bits, 0.9)) == codes
    print("bits in reverse order read 13, 20 and 1")
    assert list(datasheet.code_trace(bits[::-1], 0.9)) == [13, 13, 20, 20, 1]
    with pytest.raises(MeasurementError, match="expected 5"):
        datasheet.code_trace(bits[:4], 0.9)


def test_lpo_gain_db():
    freq = np.array([100.0, 1e3, 1e4])
    table = np.column_stack([freq, np.ones(3), freq, np.zeros(3), freq, [0.5, 0.0, 1.0], freq, [0.0, -0.1, 0.0],
                             freq, np.full(3, 2.0), freq, np.zeros(3)])
    _, gain = datasheet.lpo_gain_db(table)
    assert gain == pytest.approx([20 * np.log10(0.5), -20.0, 0.0])
    with pytest.raises(MeasurementError, match="12 columns"):
        datasheet.lpo_gain_db(table[:, :8])


def test_nv_density():
    assert datasheet.nv_density([2e-8, 1.5e-7]) == pytest.approx([20.0, 150.0])
    for bad in ([-1e-9], [float("nan")]):
        with pytest.raises(MeasurementError):
            datasheet.nv_density(bad)
