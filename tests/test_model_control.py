"""Controller-rule model, cold start and relock tests"""

import numpy as np
import pytest

from model import Controls, Cycle, Loop, ModelError, runs
from model.controller import READ_DELAY, WINDOW, Controller, LockDetector
from model.plan import plan_bands, plan_parameters

PERIOD = 40e-9


def cycle(pflag=False, edges=1):
    return Cycle(tuple([1e-9] * edges), pflag, 1e-9 if edges else None, 0.9, 0.0, 625e6, 0.0)


def test_lock_needs_32_clean_cycles_and_a_count_within_one():
    detector = LockDetector()
    states = [detector.step(cycle()) for _ in range(WINDOW + READ_DELAY)]
    assert not any(states[:-1]) and states[-1]

    # a count of 34 never locks, a count of 31 does
    for edges, expected in ((34, False), (31, True)):
        detector = LockDetector()
        for index in range(WINDOW):
            detector.step(cycle(edges=1 if index < edges else 0) if edges <= WINDOW
                          else cycle(edges=2 if index < edges - WINDOW else 1))
        for _ in range(READ_DELAY):
            detector.step(cycle(edges=0))
        assert detector.locked is expected, edges


def test_lock_is_lost_after_four_flags_within_eight_and_not_after_three():
    for flags, lost in ((3, False), (4, True)):
        detector = LockDetector()
        for _ in range(40):
            detector.step(cycle())
        assert detector.locked
        pattern = [True, False] * flags + [False] * (8 - 2 * flags)
        for flag in pattern[:8]:
            detector.step(cycle(pflag=flag))
        assert detector.lost is lost and detector.locked is not lost


def test_lock_is_lost_on_a_window_two_away():
    detector = LockDetector()
    for _ in range(40):
        detector.step(cycle())
    for index in range(WINDOW + 10):
        detector.step(cycle(edges=0 if index in (50 - 40, 51 - 40) else 1))
    assert detector.lost


@pytest.mark.parametrize("modulus", [20, 25, 30])
def test_cold_start_picks_the_nearest_band_and_locks_within_30_us(modulus):
    bands = plan_bands()
    start = runs.cold_start(plan_parameters(modulus=modulus), bands)
    preset = np.array([bands.frequency(band, 0.84) for band in range(16)])
    assert start.band == int(np.argmin(np.abs(preset - modulus * 25e6)))
    assert not start.cal_fail
    assert 4e-6 < start.lock_s < 30e-6
    errors = [entry.phase_error_s for entry in start.cycles[-28:]]
    assert all(abs(error) < 1e-9 for error in errors)
    assert all(state == "search" for state in start.states[:100])


@pytest.mark.parametrize("fault", ["dead", "reversed"])
def test_a_broken_pump_ends_in_cal_fail(fault):
    start = runs.cold_start(plan_parameters(pump_fault=fault), plan_bands())
    assert start.cal_fail and start.lock_s is None
    assert start.states[-1] == "track"
    assert start.controller.controls().divider_reset


def test_a_target_above_band_15_ends_in_cal_fail():
    # band 15 at the top of compliance 2 % below 750 MHz
    bands = plan_bands()
    top = bands.frequency(15, 1.8)
    start = runs.cold_start(plan_parameters(modulus=30), bands.scaled(0.98 * 750e6 / top))
    assert start.cal_fail and start.lock_s is None
    assert start.band == 15


def test_search_steps_from_the_held_band_after_a_loss_of_lock():
    bands = plan_bands()
    start = runs.cold_start(plan_parameters(), bands)
    loop, controller = start.loop, start.controller
    controls = controller.controls()
    for _ in range(300):
        controls = controller.step(loop.reference_cycle(controls))
    assert controller.locked and not controller.lost

    # the ring drifts 9 % fast, more than band 6 can follow
    loop.bands = bands.scaled(1.09)
    trials = []
    for _ in range(1500):
        controls = controller.step(loop.reference_cycle(controls))
        if controller.state == "search" and controller.trial not in trials:
            trials.append(controller.trial)
        if controller.locked and trials:
            break
    assert controller.lost and controller.locked
    assert trials[0] == 6 and controller.band == 5


def test_relock_from_a_measured_restart_settles_within_4_us():
    relock = runs.relock(plan_parameters(), 10e-9, 625e6 * 1.002, 0.836)
    assert relock.errors_s[0] == pytest.approx(10e-9, abs=1e-15)
    assert relock.times_s[0] == pytest.approx(PERIOD + PERIOD + 10e-9)
    assert relock.relock_s < 4e-6
    assert relock.lock_s < 4e-6
    settled = relock.times_s >= relock.relock_s
    assert np.all(np.abs(relock.errors_s[settled] - relock.errors_s[-1]) <= 100e-12)
    assert np.any(np.abs(relock.errors_s[~settled] - relock.errors_s[-1]) > 100e-12)


def test_settling_time_of_a_known_record():
    times = np.arange(40) * PERIOD
    errors = np.r_[[1e-9, 0.5e-9, 0.2e-9, -0.15e-9, 0.05e-9], np.zeros(35)]
    assert runs.settling_time(times, errors) == pytest.approx(4 * PERIOD)
    assert runs.settling_time(times, -errors) == pytest.approx(4 * PERIOD)
    with pytest.raises(ModelError):
        runs.settling_time(times, np.r_[np.zeros(39), 1e-9])
    with pytest.raises(ModelError):
        runs.settling_time(times[:10], errors[:10])
    with pytest.raises(ModelError):
        runs.settling_time(times, np.r_[np.nan, errors[1:]])


def test_standby_from_lock_relocks_without_setting_lost():
    start, relock = runs.relock_after_standby(plan_parameters(leakage_a=1e-9), plan_bands())
    assert not start.controller.lost
    assert relock.relock_s < 4e-6 and relock.lock_s < 4e-6
    assert start.controller.band == start.band


def test_controller_starts_in_the_search_with_preset():
    controls = Controller().controls()
    assert controls == Controls(band=8, program=6, swallow=1, pump_code=1, preset=True)
    loop = Loop(plan_parameters(), plan_bands())
    assert loop.reference_cycle(controls).vctrl_v == pytest.approx(0.84)
