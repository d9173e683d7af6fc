"""Tests of the SAR's chop and swap outputs in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bunting_sar.sv"
BENCH = ROOT / "tests" / "cases" / "sar_chop_tb.sv"
SUMMARY = re.compile(r"^sar_chop_tb: (\d+) checks, (\d+) failures$", re.M)


def simulate(rtl, folder):
    """Compile the bench around the given RTL, run it and return its checks, failures and log."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = folder / "sar_chop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    print(run.stdout)
    match = SUMMARY.search(run.stdout)
    assert match, "the bench printed no summary"
    return int(match.group(1)), int(match.group(2)), run.stdout


def test_chop_and_swap_follow_the_trials(tmp_path):
    print("running the chop bench on the RTL")
    checks, failures, log = simulate(RTL, tmp_path)
    assert checks > 400
    assert failures == 0
    assert log.count("calibration: 44 cycles, 10 chop pulses") == 2
    assert "codes 13 and 18, code 16, half 0" in log
    assert "codes 20 and 9, code 15, half 0" in log


@pytest.mark.parametrize("changes, why", [
    ([("swap  <= ~pol;", "swap  <= pol;")], "swap not inverted at mid-window"),
    ([("chop     <= 1'b0;\n", "")], "chop not cleared at the window's start"),
    ([("            chop      <= 1'b0;\n", "")], "chop not reset"),
    ([("chop  <= 1'b1;", ""), ("step  <= 1'b0;", "step  <= 1'b0;\nchop <= 1'b1;")], "chop a cycle late"),
    ([("swap      <= 1'b1;", "")], "swap not set for the first reset"),
    ([("pol       <= 1'b1;\n                                swap      <= 1'b0;", "pol       <= 1'b1;")],
     "swap late at the change of polarity"),
    ([("ramp_rst <= 1'b1;\n                            if (bit_index",
       "ramp_rst <= 1'b1;\n                            chop <= 1'b0;\n                            if (bit_index")],
     "chop cleared during the reset"),
    ([("chop   <= 1'b0;\n", "")], "chop left high after the mean"),
])
def test_bench_catches_faulty_chop(tmp_path, changes, why, rtl_mutant):
    print(f"running the chop bench on a mutant: {why}")
    _, failures, _ = simulate(rtl_mutant(changes), tmp_path)
    assert failures > 0
