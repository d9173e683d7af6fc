"""Shared helpers of the tests."""

from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parents[1] / "rtl" / "bunting_sar.sv"


@pytest.fixture
def rtl_mutant(tmp_path):
    """Write a copy of the SAR's RTL with each (old, new) change made once, and return its path."""
    def make(changes):
        text = RTL.read_text()
        for old, new in changes:
            assert text.count(old) == 1, f"{old!r} not found once in the RTL"
            text = text.replace(old, new)
        path = tmp_path / "bunting_sar.sv"
        path.write_text(text)
        return path
    return make
