"""Drift bench tests"""

import pytest

from daplaneclock.benches import drift
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import SimulationError


def test_candidates_keep_band_codes_of_the_bands_read():
    print("candidates from a search's read bands carry their own codes")
    found = {8: 830e6, 4: 690e6, 2: 613e6, 3: 651e6, 1: 580e6, 5: 730e6}
    assert drift.candidates_of(found, 625e6, 32) == [2, 3]
    assert drift.candidates_of(found, 625e6, 64) == [2]


def test_a_wider_count_window_never_adds_candidates():
    print("candidates shrink as the count window grows")
    found = {band: 400e6 * 1.085 ** band for band in range(16)}
    for window in (16, 32, 64, 128):
        narrower = drift.candidates_of(found, 625e6, window * 2)
        assert set(narrower) <= set(drift.candidates_of(found, 625e6, window))


def test_own_process_returns_values_and_hands_back_errors():
    print("a forked run returns its value and raises its error in the parent")
    assert drift.in_own_process(pow, 2, 5) == 32

    def broken():
        raise MeasurementError("no edges")

    with pytest.raises(MeasurementError, match="no edges"):
        drift.in_own_process(broken)


def test_own_process_reports_a_crash():
    print("a process that dies without an answer is a simulation error")
    import os

    with pytest.raises(SimulationError):
        drift.in_own_process(os._exit, 3)
