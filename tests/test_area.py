"""Tests of the device-area estimate."""

from pathlib import Path

import pytest

from bunting import area
from bunting.measure import MeasurementError

CASE = (Path(__file__).resolve().parent / "cases" / "area_small.spice").read_text()


def test_device_areas_known_answer():
    print("summing W times L by cell and kind")
    areas = area.device_areas(CASE)
    assert areas["drawn"] == {"transistor": 10.0, "resistor": 35.0, "mim": 0.0}
    assert areas["other"] == {"transistor": 4.0, "resistor": 0.0, "mim": 200.0}
    assert areas["top"]["mim"] == 300.0
    assert areas["top"]["resistor"] == pytest.approx(14.1)


def test_estimate_scales_by_the_drawn_cell():
    print("scaling the other cell by the drawn cell's ratio")
    areas = area.device_areas(CASE)
    ratio, result = area.estimate(areas, "drawn", 450.0)
    assert ratio == pytest.approx(10.0)
    assert result["drawn"] == 450.0
    assert result["other"] == pytest.approx(10.0 * 4.0 + 200.0)


def test_instances_counts_repeated_cells():
    assert area.instances(CASE, "top") == {"drawn": 1, "other": 2}


def test_missing_size_fails():
    with pytest.raises(MeasurementError):
        area.device_areas(CASE.replace("W=5 nf=1", "nf=1"))


def test_no_devices_fails():
    with pytest.raises(MeasurementError):
        area.device_areas("* nothing here\n.subckt empty A\n.ends\n")


def test_unknown_drawn_cell_fails():
    with pytest.raises(MeasurementError):
        area.estimate(area.device_areas(CASE), "nocell", 100.0)
