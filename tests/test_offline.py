"""Tests of the scripts for runs outside CI."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "offline"))

import cal_drift  # noqa: E402
import cal_reset  # noqa: E402
import force_offset  # noqa: E402
import summary  # noqa: E402
from bunting.measure import MeasurementError  # noqa: E402
from bunting.ngspice import SimulationError  # noqa: E402

COMPARATOR = """** sch_path: cells/bq_cmp.sch
.subckt bq_cmp VDD VSS INP INN CLK OUT
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM3 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 mult=1 m=1
.ends
"""


def lines_of(text):
    return [line.strip() for line in text.splitlines()]


class TestForceGate:
    def test_source_at_the_gate(self):
        text = force_offset.force_gate(COMPARATOR, "bq_cmp", "vos_cmp", "INP", ["XM1"])
        lines = lines_of(text)
        assert any(line.startswith("XM1 DP INP_VOS TAIL VSS ") for line in lines)
        assert "Vvos_vos_cmp INP_VOS INP {vos_cmp}" in lines
        assert lines.index("Vvos_vos_cmp INP_VOS INP {vos_cmp}") < lines.index(".ends")
        # the other side and the continuation lines stay as they were
        assert any(line.startswith("XM2 DN INN TAIL VSS ") for line in lines)
        assert text.count("+ ps=") == 2
        print(text)

    def test_instance_renamed(self):
        renamed = COMPARATOR.replace("XM1 DP", "XM1A DP")
        with pytest.raises(force_offset.NetlistError, match="XM1 not found"):
            force_offset.force_gate(renamed, "bq_cmp", "vos_cmp", "INP", ["XM1"])

    def test_gate_node_moved(self):
        moved = COMPARATOR.replace("XM1 DP INP TAIL", "XM1 DP INN TAIL")
        with pytest.raises(force_offset.NetlistError, match="gate on INN"):
            force_offset.force_gate(moved, "bq_cmp", "vos_cmp", "INP", ["XM1"])

    def test_one_of_several_missing(self):
        with pytest.raises(force_offset.NetlistError, match="XM9 not found"):
            force_offset.force_gate(COMPARATOR, "bq_cmp", "vos_cmp", "INP", ["XM1", "XM9"])

    def test_missing_subcircuit(self):
        with pytest.raises(force_offset.NetlistError, match="bq_core not found"):
            force_offset.force_gate(COMPARATOR, "bq_core", "vos_rep", "INP", ["XM1"])

    def test_node_already_taken(self):
        taken = COMPARATOR.replace("XM3 TAIL CLK", "XM3 INP_VOS CLK")
        with pytest.raises(force_offset.NetlistError, match="already"):
            force_offset.force_gate(taken, "bq_cmp", "vos_cmp", "INP", ["XM1"])

    def test_missing_netlist(self, tmp_path):
        with pytest.raises(force_offset.NetlistError, match="missing"):
            force_offset.main(["--netlist", str(tmp_path), "--out", str(tmp_path / "out")])


def write_values(path, rows, header="row,where,value,unit,netlist"):
    path.write_text(header + "\n" + "".join(f"{row},\"{where}\",{value},{unit},schematic\n"
                                            for row, where, value, unit in rows))
    return path


def mismatch_rows(f0, code_a, code_b, draw):
    rows = []
    for index, values in enumerate(zip(f0, code_a, code_b, draw), start=1):
        where = f"tt sample {index}"
        rows += [("f0_mismatch", where, values[0], "kHz"), ("code_a_mismatch", where, values[1], ""),
                 ("code_b_mismatch", where, values[2], ""), ("mismatch_draw", where, values[3], "mV")]
    return rows


class TestMismatch:
    def test_known_mean_and_sigma(self, tmp_path):
        rng = np.random.default_rng(5)
        f0 = 100 + 1.5 * rng.standard_normal(60)
        f0 = 100 + 1.5 * (f0 - f0.mean()) / f0.std(ddof=1)
        draw = [0.01] * 59 + [-0.03]
        path = write_values(tmp_path / "values.csv", mismatch_rows(f0, [12] * 30 + [18] * 30,
                                                                   [20] * 59 + [9], draw))
        figures = summary.mismatch(summary.read_values(path))
        print(figures)
        assert figures["samples"] == 60
        assert figures["f0_mean_khz"] == pytest.approx(100, abs=1e-9)
        assert figures["f0_sigma_pct"] == pytest.approx(1.5, rel=1e-6)
        assert figures["f0_min_khz"] == pytest.approx(f0.min())
        assert figures["f0_max_khz"] == pytest.approx(f0.max())
        assert (figures["code_a_min"], figures["code_a_max"]) == (12, 18)
        assert (figures["code_b_min"], figures["code_b_max"]) == (9, 20)
        assert figures["draw_diff_max_mv"] == pytest.approx(0.03)

    def test_doubled_sigma(self, tmp_path):
        f0 = [97, 103, 100, 100]
        wide = [94, 106, 100, 100]
        rows = mismatch_rows(f0, [10] * 4, [20] * 4, [0] * 4)
        narrow = summary.mismatch(summary.read_values(write_values(tmp_path / "a.csv", rows)))
        rows = mismatch_rows(wide, [10] * 4, [20] * 4, [0] * 4)
        broad = summary.mismatch(summary.read_values(write_values(tmp_path / "b.csv", rows)))
        assert broad["f0_sigma_pct"] == pytest.approx(2 * narrow["f0_sigma_pct"])

    def test_missing_column(self, tmp_path):
        path = tmp_path / "values.csv"
        path.write_text("row,where,unit,netlist\nf0_mismatch,tt,kHz,schematic\n")
        with pytest.raises(summary.SummaryError, match="no column value"):
            summary.read_values(path)

    def test_empty_file(self, tmp_path):
        path = write_values(tmp_path / "values.csv", [])
        with pytest.raises(summary.SummaryError, match="no values"):
            summary.read_values(path)

    def test_missing_file(self, tmp_path):
        with pytest.raises(summary.SummaryError, match="missing"):
            summary.read_values(tmp_path / "values.csv")

    def test_garbled_value(self, tmp_path):
        path = write_values(tmp_path / "values.csv", [("f0_mismatch", "tt sample 1", "n/a", "kHz")])
        with pytest.raises(summary.SummaryError, match="unreadable"):
            summary.read_values(path)

    def test_missing_row(self, tmp_path):
        rows = [row for row in mismatch_rows([99, 101], [10, 11], [20, 21], [0, 0])
                if row[0] != "code_b_mismatch"]
        with pytest.raises(summary.SummaryError, match="code_b_mismatch"):
            summary.mismatch(summary.read_values(write_values(tmp_path / "values.csv", rows)))

    def test_one_sample(self, tmp_path):
        rows = mismatch_rows([99], [10], [20], [0])
        with pytest.raises(summary.SummaryError, match="at least 2"):
            summary.mismatch(summary.read_values(write_values(tmp_path / "values.csv", rows)))


class TestPivot:
    def test_rows_against_places(self, tmp_path):
        rows = [("f0", "ss_hot", 98.91, "kHz"), ("q", "ss_hot", 0.885, ""),
                ("f0", "ff_cold", 98.98, "kHz"), ("q", "ff_cold", 0.55, "")]
        table = summary.pivot(summary.read_values(write_values(tmp_path / "values.csv", rows)))
        print(table)
        lines = table.splitlines()
        assert lines[0] == "| row | ss_hot | ff_cold |"
        assert lines[2] == "| f0 (kHz) | 98.91 | 98.98 |"
        assert lines[3] == "| q | 0.885 | 0.55 |"

    def test_gap_stays_empty(self, tmp_path):
        rows = [("f0", "ss_hot", 98.91, "kHz"), ("q", "ff_cold", 0.55, "")]
        table = summary.pivot(summary.read_values(write_values(tmp_path / "values.csv", rows)))
        assert "| f0 (kHz) | 98.91 |  |" in table.splitlines()


def reset_waves(fall=14.3e-6, rise=17.3e-6, pol_from=24.5e-6, done_at=61.5e-6, supply=1.8):
    """RST_N released at 3 us, low again from fall to rise, pol high from pol_from, DONE from done_at."""
    time = np.arange(0, 100e-6, 10e-9)
    reset_n = np.where((time > 3e-6) & ~((time > fall) & (time < rise)), supply, 0.0)
    pol = np.where((time > pol_from) & ~((time > fall) & (time < rise + 21.5e-6)), supply, 0.0)
    done = np.where(time > done_at, supply, 0.0)
    return time, reset_n, done, pol


class TestResetRun:
    def test_reset_in_polarity_a(self):
        print("checking a reset in polarity A's search")
        assert cal_reset.interrupted_polarity(*reset_waves(), 0.9) == 0

    def test_reset_in_polarity_b(self):
        print("checking a reset in polarity B's search")
        assert cal_reset.interrupted_polarity(*reset_waves(fall=34.3e-6, rise=37.3e-6, done_at=81.5e-6), 0.9) == 1

    def test_reset_after_done_fails(self):
        print("checking that a reset after DONE fails")
        with pytest.raises(MeasurementError, match="already finished"):
            cal_reset.interrupted_polarity(*reset_waves(fall=50e-6, rise=53e-6, done_at=46.5e-6), 0.9)

    def test_no_reset_fails(self):
        print("checking that a run with no second reset fails")
        time, reset_n, done, pol = reset_waves()
        reset_n = np.where(time > 3e-6, 1.8, 0.0)
        with pytest.raises(MeasurementError, match="released 1 times"):
            cal_reset.interrupted_polarity(time, reset_n, done, pol, 0.9)

    def test_two_resets_fail(self):
        print("checking that a run with two resets in mid-search fails")
        time, reset_n, done, pol = reset_waves()
        reset_n = np.where((time > 30e-6) & (time < 31e-6), 0.0, reset_n)
        with pytest.raises(MeasurementError):
            cal_reset.interrupted_polarity(time, reset_n, done, pol, 0.9)

    def test_code_change_both_orders(self):
        print("checking the largest code change in both orders")
        assert cal_reset.code_change([13, 14, 14, 0], [13, 14, 14, 0]) == 0
        assert cal_reset.code_change([13, 14, 14, 0], [13, 16, 15, 1]) == 2
        assert cal_reset.code_change([13, 16, 15, 1], [13, 14, 14, 0]) == 2
        assert cal_reset.code_change([13, 14, 14, 0], [10, 14, 14, 0]) == 3

    def test_code_change_refuses_unequal(self):
        with pytest.raises(MeasurementError):
            cal_reset.code_change([13, 14, 14, 0], [13, 14])
        with pytest.raises(MeasurementError):
            cal_reset.code_change([], [])

    def test_deck_holds_the_parameter_once(self):
        print("checking that the reset deck holds the line that the run replaces")
        deck = (cal_reset.harness.DECKS / cal_reset.DECK).read_text()
        assert deck.count(cal_reset.PARAMETER + "\n") == 1
        assert "{reset_at}" in deck and "{reset_at+reset_for}" in deck


HEADER = """* ss_hot
.include /pdk/corners/ss.spice
.option seed=1
.temp 85
.param vdd=1.62
"""


class TestDriftRun:
    def test_retarget(self):
        print("checking that the header moves to 0 C and 1.98 V and keeps the rest")
        text = cal_drift.retarget(HEADER, 0, 1.98)
        lines = text.splitlines()
        assert ".temp 0" in lines and ".param vdd=1.98" in lines
        assert ".temp 85" not in lines and ".param vdd=1.62" not in lines
        assert ".include /pdk/corners/ss.spice" in lines and ".option seed=1" in lines

    @pytest.mark.parametrize("header, match", [
        (HEADER.replace(".temp 85\n", ""), "0 .temp"),
        (HEADER.replace(".param vdd=1.62\n", ""), "0 .param vdd"),
        (HEADER + ".temp 27\n", "2 .temp"),
    ])
    def test_retarget_refuses_garbled(self, header, match):
        with pytest.raises(SimulationError, match=match):
            cal_drift.retarget(header, 0, 1.98)

    def test_drift_sign_and_size(self):
        print("checking the drift's sign and size")
        assert cal_drift.drift_pct(102.0, 100.0) == pytest.approx(2.0)
        assert cal_drift.drift_pct(98.0, 100.0) == pytest.approx(-2.0)
        assert cal_drift.drift_pct(100.0, 98.0) == pytest.approx(100 * (100 / 98 - 1))

    def test_drift_refuses_zero(self):
        with pytest.raises(MeasurementError):
            cal_drift.drift_pct(100.0, 0.0)
        with pytest.raises(MeasurementError):
            cal_drift.drift_pct(0.0, 100.0)
