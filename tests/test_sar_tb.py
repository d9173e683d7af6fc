"""Tests of the SAR's self-checking Icarus bench."""

import os
import subprocess
import sys

import pytest

from bunting.benches import sar_tb
from bunting.ngspice import SimulationError

ROOT = sar_tb.ROOT


# The RTL as it stands
def test_rtl_passes_every_check(tmp_path):
    print("running the bench on the RTL")
    checks, failures, unknowns, log = sar_tb.run_bench(sar_tb.RTL, tmp_path)
    print(f"{checks} checks, {failures} failures, {unknowns} unknowns")
    assert checks > 10000
    assert failures == 0
    assert unknowns == 0
    assert log.count(", 44 cycles") == 136

    # Spot results: a target on a step goes to the code below, and an odd
    # sum takes the half cell off
    assert "targets 13.00 and 13.00: codes 12 and 12, code 12, half 1," in log
    assert "targets 13.05 and 13.05: codes 13 and 13, code 13, half 1," in log
    assert "targets 14.55 and 11.45: codes 14 and 11, code 13, half 0," in log
    assert "targets 15.15 and 12.05: codes 15 and 12, code 14, half 0," in log
    assert "targets -0.40 and 32.50: codes 0 and 31, code 16, half 0," in log


def test_command_prints_figures(tmp_path):
    print("running the bench's command with SIGNOFF_DIR set")
    run = subprocess.run([sys.executable, "-m", "bunting.benches.sar_tb"], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "failures = 0\n" in run.stdout
    assert "unknowns = 0\n" in run.stdout


def test_command_fails_without_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "bunting.benches.sar_tb"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


# Mutants of the RTL
@pytest.mark.parametrize("changes, why", [
    ([("code   <= 5'((code_sum + 6'd1) >> 1);", "code   <= 5'(code_sum >> 1);")],
     "mean truncated instead of rounded up"),
    ([("half   <= ~code_sum[0];", "half   <= code_sum[0];")], "half cell inverted in the mean"),
    ([("half      <= 1'b0;", "half      <= 1'b1;")], "half cell left on during the trials"),
    ([("code_a    <= decided;", "code_a    <= code;")], "bit 0 of polarity A's search not cleared"),
    ([("assign reached  = cmp ^ pol;", "assign reached  = cmp;")], "polarity B's decision not inverted"),
    ([("code_a    <= decided;", "code_b    <= decided;"), ("code_b   <= decided;", "code_a   <= decided;")],
     "polarity A and B results swapped"),
    ([("rep_en <= 1'b0;", "")], "replica left on after the mean"),
])
def test_bench_catches_faulty_logic(tmp_path, changes, why, rtl_mutant):
    print(f"running the bench on a mutant: {why}")
    _, failures, _, _ = sar_tb.run_bench(rtl_mutant(changes), tmp_path)
    assert failures > 0


@pytest.mark.parametrize("changes, why", [
    ([("code_a    <= 5'd0;", "")], "code_a not reset"),
    ([("step      <= 1'b0;", "")], "step not reset"),
])
def test_bench_counts_unreset_outputs_as_unknown(tmp_path, changes, why, rtl_mutant):
    print(f"running the bench on a mutant: {why}")
    _, _, unknowns, _ = sar_tb.run_bench(rtl_mutant(changes), tmp_path)
    assert unknowns > 0


# Runs that cannot finish
def test_watchdog_fails_the_run(tmp_path):
    print("running the bench with a watchdog shorter than its sequence")
    with pytest.raises(SimulationError, match="vvp exited"):
        sar_tb.run_bench(sar_tb.RTL, tmp_path, ["WATCHDOG_US=100"])
    assert "watchdog expired" in (tmp_path / "sar_tb.log").read_text()


def test_compile_error_fails_the_run(tmp_path, rtl_mutant):
    broken = rtl_mutant([("assign reached  = cmp ^ pol;", "assign reached  = cmp ^ pol")])
    with pytest.raises(SimulationError, match="iverilog exited"):
        sar_tb.run_bench(broken, tmp_path)


def test_missing_rtl_fails_the_run(tmp_path):
    with pytest.raises(SimulationError, match="missing source"):
        sar_tb.run_bench(tmp_path / "bunting_sar.sv", tmp_path)


def test_missing_simulator_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog not found"):
        sar_tb.run_bench(sar_tb.RTL, tmp_path)


# Summary line
def test_summary_reads_counts():
    log = "targets 13.00 and 13.00: codes 12 and 12\nsar_tb: 16021 checks, 2 failures, 3 unknowns\n"
    assert sar_tb.summary(log) == (16021, 2, 3)


@pytest.mark.parametrize("log, match", [
    ("targets 13.00 and 13.00: codes 12 and 12\n", "no summary"),
    ("sar_tb: 16021 checks, two failures, 0 unknowns\n", "unparsed"),
    ("sar_tb: 16021 checks, 0 failures\n", "unparsed"),
    ("sar_tb: 0 checks, 0 failures, 0 unknowns\n", "implausible"),
    ("sar_tb: 10 checks, 8 failures, 5 unknowns\n", "implausible"),
    ("sar_tb: 10 checks, 0 failures, 0 unknowns\nsar_tb: 10 checks, 0 failures, 0 unknowns\n", "2 summary"),
    ("sar_tb: watchdog expired at 100000 ns, the bench stalled\n", "unparsed"),
])
def test_summary_rejects_missing_or_garbled(log, match):
    with pytest.raises(SimulationError, match=match):
        sar_tb.summary(log)
