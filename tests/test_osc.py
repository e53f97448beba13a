"""Oscillator bench tests"""

from pathlib import Path

import numpy as np
import pytest

from daplaneclock.benches import common, osc
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner


def fake_corner(tmp_path):
    return Corner("tt", 1.8, 25.0, Path(tmp_path / "h.spice"), Path(tmp_path / "n.spice"),
                  Path(tmp_path), "")


def test_relative_pushing_divides_the_slope_by_the_mean_frequency():
    print("pushing of a band that gains 10 MHz over 0.18 V at 625 MHz")
    value = osc.relative_pushing((1.71, 1.89), (620e6, 630e6))
    assert value == pytest.approx(10e6 / 0.18 / 625e6)
    assert osc.relative_pushing((1.71, 1.80, 1.89), (630e6, 625e6, 620e6)) < 0
    with pytest.raises(MeasurementError):
        osc.relative_pushing((1.71, 1.89), (0.0, 630e6))


def test_two_supply_slope_equals_the_three_point_fit():
    print("the middle supply leaves the least-squares slope unchanged")
    supplies = (1.71, 1.80, 1.89)
    frequencies = np.array([600e6, 640e6, 610e6])
    three = np.polyfit(supplies, frequencies, 1)[0]
    two = (frequencies[2] - frequencies[0]) / (supplies[2] - supplies[0])
    assert three == pytest.approx(two)


def test_sweep_runs_again_at_a_finer_step_when_a_band_is_too_fast(tmp_path, monkeypatch):
    print("a sweep above its ceiling is repeated at a fiftieth of the fastest cycle")
    steps = []

    def fake_sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural):
        steps.append(step)
        return [500e6, 1.1e9]

    monkeypatch.setattr(common, "_sweep", fake_sweep)
    found = osc.sweep(fake_corner(tmp_path), [0, 15], 1.35, "t", 1e9)
    assert list(found) == [500e6, 1.1e9]
    assert steps[0] == pytest.approx(1 / (50 * 1e9))
    assert steps[1] == pytest.approx(1 / (1.1 * 50 * 1.1e9))


def test_sweep_keeps_its_first_run_below_the_ceiling(tmp_path, monkeypatch):
    print("a sweep below its ceiling runs once")
    calls = []
    monkeypatch.setattr(common, "_sweep", lambda *args: calls.append(args) or [400e6, 900e6])
    osc.sweep(fake_corner(tmp_path), [0, 15], 0.45, "t", 1e9)
    assert len(calls) == 1


def test_sweep_fails_when_the_second_run_is_still_too_fast(tmp_path, monkeypatch):
    print("a sweep too fast twice is an error")
    runs = iter([[1.1e9], [1.3e9]])
    monkeypatch.setattr(common, "_sweep", lambda *args: next(runs))
    with pytest.raises(MeasurementError):
        osc.sweep(fake_corner(tmp_path), [15], 1.35, "t", 1e9)


def test_sweep_windows_follow_the_window_given():
    from daplaneclock.benches.common import WINDOW, sweep_plan
    _, windows = sweep_plan([0, 1, 2], window=4 * WINDOW)
    assert all(end - begin == pytest.approx(4 * WINDOW) for begin, end in windows)
