"""Tests of the scripts for runs outside CI."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "offline"))

import force_offset  # noqa: E402
import summary  # noqa: E402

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
