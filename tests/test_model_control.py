"""Controller-rule model, cold start and relock tests"""

import math

import numpy as np
import pytest

from daplaneclock.benches.common import search_band
from daplaneclock.benches.logic import package_constant
from model import Controls, Cycle, Loop, ModelError, controller as rules, runs
from model.controller import (LOCK_TIMEOUT, PRESET_SETTLE, READ_DELAY, SETTLE_CYCLES, WINDOW,
                              WINDOW_PERIOD, Controller)
from model.plan import plan_bands, plan_parameters

PERIOD = 40e-9
# the tt model bench's bands at the preset level (MHz), extracted ring
TT_PRESET_MHZ = (554.357, 591.311, 626.839, 661.026, 693.849, 725.408, 755.663, 784.89,
                 812.988, 839.888, 865.551, 890.16, 913.831, 936.568, 958.257, 979.09)


class Ring:
    """A stand-in loop whose band b gives ratios[b] divided edges a period, with no pump."""

    def __init__(self, ratios):
        self.ratios = list(ratios)
        self.phase = 0.0

    def cycle(self, controls, pflag=False):
        edges = 0
        if controls.divider_reset or controls.standby:
            self.phase = 0.0
        else:
            following = self.phase + self.ratios[controls.band]
            edges = math.floor(following) - math.floor(self.phase)
            self.phase = following
        return Cycle((1e-9,) * edges, bool(pflag), None, 0.9, 0.0, 625e6, 0.0)


def steady(ratio):
    return Ring([ratio] * 16)


def run(controller, ring, cycles, pflag=lambda index: False, until=None):
    """Step the controller around the ring; return its step and controls after every edge."""
    trace = []
    controls = controller.controls()
    for index in range(cycles):
        controls = controller.step(ring.cycle(controls, pflag(index)))
        trace.append((controller.state, controls))
        if until is not None and until(controller):
            break
    return trace


def trials(trace):
    """Bands counted in by the search, in order."""
    found = []
    for (before, _), (state, controls) in zip([("", None)] + trace, trace):
        if state == "trial" and (before != "trial" or controls.band != found[-1]):
            found.append(controls.band)
    return found


def counts(count, bands=16):
    """Ratios that give a window count of count[b] in band b."""
    return [value / WINDOW for value in count] + [0.0] * (bands - len(count))


def test_timing_constants_are_the_rtl_package_values():
    for name in ("WINDOW", "READ_DELAY", "TRIAL_SETTLE", "PRESET_SETTLE", "WAKE_CYCLES",
                 "SETTLE_CYCLES", "LOCK_TIMEOUT", "CLEAN_CYCLES", "LOSS_SPAN", "LOSS_HIGHS"):
        assert getattr(rules, name) == package_constant(name), name


# count window and lock rule

def test_count_windows_run_every_38_cycles_and_read_4_cycles_after_closing():
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    opened, done = [], []
    ring = steady(1.0)
    controls = controller.controls()
    for index in range(200):
        controls = controller.step(ring.cycle(controls))
        opened.append(controller.window.window)
        if controller.window.done:
            done.append(index)
    assert WINDOW_PERIOD == 38
    assert np.all(np.diff(done) == WINDOW_PERIOD)
    last_open = done[0] - READ_DELAY - 1
    assert opened[last_open] and not any(opened[last_open + 1:done[0] + 1])
    assert sum(opened[last_open - WINDOW + 1:last_open + 1]) == WINDOW
    assert not opened[last_open - WINDOW]
    assert controller.window.count == WINDOW


@pytest.mark.parametrize("count, locks", [(34, False), (33, True), (31, True), (30, False)])
def test_lock_needs_32_clean_cycles_and_a_count_within_one(count, locks):
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    run(controller, steady(count / WINDOW), 200, until=lambda c: c.locked)
    assert controller.locked is locks


def test_lock_follows_the_first_good_count_and_32_clean_cycles():
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    run(controller, steady(1.0), 200, until=lambda c: c.locked)
    assert controller.lock_cycle == WINDOW_PERIOD + 2

    # one high pflag near the end of the first window restarts the clean count, two
    # synchroniser flops and one edge later
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    run(controller, steady(1.0), 200, pflag=lambda index: index == 30, until=lambda c: c.locked)
    assert controller.lock_cycle == 30 + 3 + 32 + 1


@pytest.mark.parametrize("flags, lost", [(3, False), (4, True)])
def test_lock_is_lost_after_four_flags_within_eight(flags, lost):
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    ring = steady(1.0)
    run(controller, ring, 100)
    assert controller.locked
    run(controller, ring, 10, pflag=lambda index: index < 2 * flags and index % 2 == 0)
    assert controller.lost is lost and controller.locked is not lost


def test_lock_is_lost_on_a_window_two_away():
    controller = Controller.released(band=5, from_standby=False)
    controller.auto_band = False
    ring = steady(1.0)
    run(controller, ring, 100)
    ring.ratios = [34 / WINDOW] * 16
    run(controller, ring, 2 * WINDOW_PERIOD, until=lambda c: c.lost)
    assert controller.lost and controller.state == "acquire"


# band search

@pytest.mark.parametrize("count, expected, band", [
    ((20, 22, 24, 26, 28, 31, 33, 35, 37, 39, 41, 43, 45, 47, 49, 51), [8, 4, 6, 5], 5),
    ((20, 22, 24, 26, 28, 29, 30, 31, 34, 39, 41, 43, 45, 47, 49, 51), [8, 4, 6, 7], 7),
    ((33, 35, 37, 39, 41, 43, 45, 47, 49, 51, 53, 55, 57, 59, 61, 63), [8, 4, 2, 1, 0], 0),
    ((10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25), [8, 12, 14, 15], 15),
])
def test_search_steps_by_4_2_and_1_bands_until_a_pair_brackets_the_target(count, expected, band):
    controller = Controller()
    trace = run(controller, Ring(counts(count)), 400, until=lambda c: c.state == "acquire")
    assert trials(trace) == expected
    assert controller.band == band


def test_search_takes_a_count_of_exactly_w_as_below_and_breaks_ties_to_the_slower_band():
    # band 6 reads exactly W, so band 7 is counted too and band 6 is nearer
    ratios = counts((20, 22, 24, 26, 28, 30, 32, 35, 37, 39, 41, 43, 45, 47, 49, 51))
    controller = Controller(band=6)
    controller.start = True
    trace = run(controller, Ring(ratios), 400, until=lambda c: c.state == "acquire")
    assert trials(trace)[-2:] == [6, 7] and controller.band == 6

    # 31 and 33 lie one count either side, and the slower band wins
    ratios = counts((20, 22, 24, 26, 28, 31, 33, 35, 37, 39, 41, 43, 45, 47, 49, 51))
    controller = Controller()
    run(controller, Ring(ratios), 400, until=lambda c: c.state == "acquire")
    assert controller.band == 5


def test_search_trial_waits_9_cycles_then_counts_for_38():
    controller = Controller(settle_cycles=0)
    trace = run(controller, Ring(counts([20] * 8 + [40] * 8)), 400,
                until=lambda c: c.state == "acquire")
    steps = [state for state, _ in trace]
    assert steps[:PRESET_SETTLE] == ["preset_wait"] * PRESET_SETTLE
    first = steps.index("trial")
    bands = [controls.band for _, controls in trace[first:]]
    assert bands[:9 + WINDOW_PERIOD] == [8] * (9 + WINDOW_PERIOD)
    assert bands[9 + WINDOW_PERIOD] == 4
    assert all(controls.preset for state, controls in trace if state == "trial")


def test_release_asserts_div_rst_before_preset_falls():
    controller = Controller()
    trace = run(controller, Ring(counts([40] * 6 + [32] + [20] * 9)), 400,
                until=lambda c: c.state == "acquire")
    hold, drop, acquire = (controls for _, controls in trace[-3:])
    assert hold.preset and hold.divider_reset
    assert not drop.preset and drop.divider_reset
    assert not acquire.preset and not acquire.divider_reset


# settle after reset

def test_settle_falls_after_settle_cycles_and_the_search_waits_for_it():
    controller = Controller()
    settle, steps = [], []
    for _ in range(SETTLE_CYCLES + 2):
        run(controller, steady(1.0), 1)
        settle.append(controller.settle)
        steps.append(controller.state)
    assert settle == [True] * (SETTLE_CYCLES - 1) + [False] * 3
    assert steps == ["idle"] * SETTLE_CYCLES + ["preset_wait", "preset_wait"]


def test_a_start_after_settle_searches_on_the_next_edge():
    controller = Controller(start=False)
    run(controller, steady(1.0), SETTLE_CYCLES + 10)
    assert not controller.settle and controller.state == "idle"
    controller.write(0, 6)
    trace = run(controller, steady(1.0), 2)
    assert [state for state, _ in trace] == ["idle", "preset_wait"]


def test_settle_stays_low_through_lock_standby_and_wake():
    controller = Controller()
    ring = steady(1.0)
    steps = []

    # record settle with the step after every edge
    def stepped(cycles, until=lambda c: False):
        for _ in range(cycles):
            run(controller, ring, 1)
            steps.append((controller.state, controller.settle))
            if until(controller):
                return

    stepped(600, until=lambda c: c.locked)
    assert controller.locked
    controller.standby_request = True
    stepped(20)
    controller.standby_request = False
    stepped(100, until=lambda c: c.locked)
    assert controller.locked
    visited = {state for state, _ in steps}
    assert {"trial", "acquire", "locked", "standby", "wake"} <= visited
    assert [high for _, high in steps] == [True] * (SETTLE_CYCLES - 1) + [False] * (
        len(steps) - SETTLE_CYCLES + 1)
    assert not Controller.released(band=6).settle


@pytest.mark.parametrize("cycles", [-1, SETTLE_CYCLES + 1])
def test_settle_cycles_outside_the_count_are_refused(cycles):
    with pytest.raises(ModelError):
        Controller(settle_cycles=cycles)


# tries, retries and auto band

def failed_try(controller, ring, limit=LOCK_TIMEOUT + 2):
    """Hold pflag high from a release until the controller leaves the wait."""
    return run(controller, ring, limit, pflag=lambda index: True,
               until=lambda c: c.state != "acquire")


def test_a_timeout_retries_the_neighbour_with_8_cycles_of_preset():
    controller = Controller.released(band=6, from_standby=False)
    ring = steady(30 / WINDOW)
    trace = failed_try(controller, ring)
    assert len(trace) == LOCK_TIMEOUT + 1 and controller.state == "preset_wait"
    trace += run(controller, ring, 20, until=lambda c: c.state == "acquire")
    presets = [controls.preset for _, controls in trace[LOCK_TIMEOUT:]]
    assert presets == [True] * (PRESET_SETTLE + 1) + [False, False]
    assert controller.band == 7


def test_the_retry_side_comes_from_the_last_count_two_or_more_from_w():
    # a count of 34, then only counts within one of W: the retry still moves down
    controller = Controller.released(band=6, from_standby=False)
    ring = steady(34 / WINDOW)
    run(controller, ring, WINDOW_PERIOD + 2, pflag=lambda index: True)
    ring.ratios = [33 / WINDOW] * 16
    failed_try(controller, ring)
    assert controller.band == 5

    # no count error since the release or in the search: the held band again
    for count in (31, 32, 33):
        controller = Controller.released(band=6, from_standby=False)
        failed_try(controller, steady(count / WINDOW))
        assert controller.state == "preset_wait" and controller.band == 6


def test_the_search_count_of_the_chosen_band_sets_the_first_retry_side():
    # band 5 reads 29 and band 6 reads 36, so 5 is picked with an error below W
    ratios = counts((20, 22, 24, 26, 28, 29, 36, 38, 40, 42, 44, 46, 48, 50, 52, 54))
    controller = Controller()
    run(controller, Ring(ratios), 400, until=lambda c: c.state == "acquire")
    assert controller.band == 5 and controller.error_seen and not controller.error_high
    failed_try(controller, steady(1.0))
    assert controller.band == 6


def test_a_second_failed_try_or_a_retry_past_band_15_parks():
    controller = Controller.released(band=6, from_standby=False)
    ring = steady(1.0)
    failed_try(controller, ring)
    run(controller, ring, 20, until=lambda c: c.state == "acquire")
    failed_try(controller, ring)
    assert controller.cal_fail and controller.controls().divider_reset

    controller = Controller.released(band=15, from_standby=False)
    failed_try(controller, steady(29 / WINDOW))
    assert controller.cal_fail and controller.band == 15


def test_an_early_loss_is_a_failed_try_and_a_late_loss_walks_from_the_held_band():
    for settle, expected in ((100, "preset_wait"), (LOCK_TIMEOUT + 10, "preset_wait")):
        controller = Controller.released(band=6, from_standby=False)
        ring = steady(1.0)
        run(controller, ring, settle)
        assert controller.locked
        run(controller, ring, 8, pflag=lambda index: True, until=lambda c: not c.locked)
        assert controller.lost and controller.state == expected
        assert controller.searching is (settle > LOCK_TIMEOUT)
        assert controller.band == 6


def test_without_auto_band_there_is_no_timeout_and_a_loss_keeps_the_band():
    controller = Controller.released(band=6, from_standby=False)
    controller.auto_band = False
    ring = steady(1.0)
    run(controller, ring, 3 * LOCK_TIMEOUT, pflag=lambda index: True)
    assert controller.state == "acquire" and controller.band == 6
    run(controller, ring, 100)
    assert controller.locked
    run(controller, ring, 8, pflag=lambda index: True, until=lambda c: not c.locked)
    assert controller.state == "acquire" and controller.lost and controller.band == 6


def test_auto_band_set_during_a_wait_walks_from_the_held_band_at_once():
    controller = Controller.released(band=6, from_standby=False)
    controller.auto_band = False
    ring = Ring(counts((20, 22, 24, 26, 28, 29, 30, 31, 34, 39, 41, 43, 45, 47, 49, 51)))
    run(controller, ring, 50, pflag=lambda index: True)
    assert controller.state == "acquire"
    controller.auto_band = True
    trace = run(controller, ring, 400, until=lambda c: c.state == "acquire")
    assert trace[0][0] == "preset_wait"
    assert trials(trace) == [6, 7, 8] and controller.band == 7


# standby

def test_standby_waits_for_the_search_and_is_refused_while_parked():
    controller = Controller()
    controller.standby_request = True
    trace = run(controller, steady(1.0), 400, until=lambda c: c.state == "standby")
    steps = [state for state, _ in trace]
    assert steps[-2:] == ["acquire", "standby"]
    assert trace[-1][1].standby and trace[-1][1].divider_reset and not trace[-1][1].preset

    controller = Controller.released(band=15, from_standby=False)
    failed_try(controller, steady(29 / WINDOW))
    controller.standby_request = True
    run(controller, steady(1.0), 20)
    assert controller.cal_fail and not controller.controls().standby


def test_standby_exit_holds_div_rst_a_cycle_and_a_failed_try_walks():
    controller = Controller.released(band=6, from_standby=False)
    ring = steady(1.0)
    run(controller, ring, 100)
    controller.standby_request = True
    run(controller, ring, 5)
    assert controller.state == "standby" and not controller.lost
    controller.standby_request = False
    trace = run(controller, ring, 2)
    assert [state for state, _ in trace] == ["wake", "acquire"]
    assert trace[0][1].divider_reset and not trace[0][1].standby
    assert not trace[1][1].divider_reset
    failed_try(controller, ring)
    assert controller.state == "preset_wait" and controller.searching and controller.trial == 6


def test_register_writes_are_checked_as_in_the_rtl():
    controller = Controller(start=False)
    for value in ((3 << 3) | 4, (3 << 3) | 3, (3 << 3) | 7):
        controller.write(1, value)
        run(controller, steady(0.0), 1)
        assert (controller.program, controller.swallow) == (6, 1) and controller.cfg_err
    controller.read_status()
    run(controller, steady(0.0), 1)
    assert not controller.cfg_err
    controller.write(1, (2 << 3) | 6)
    controller.write(2, 3)
    with pytest.raises(ModelError):
        run(controller, steady(0.0), 1)


# cold start and relock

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
    assert start.states[:SETTLE_CYCLES + 1] == ["idle"] * (SETTLE_CYCLES + 1)
    assert set(start.states[SETTLE_CYCLES + 1:SETTLE_CYCLES + 100]) <= {"preset_wait", "trial"}


def test_cold_start_at_tt_picks_the_band_of_the_loop_bench():
    preset_hz = np.array(TT_PRESET_MHZ) * 1e6
    band, _ = search_band(lambda code: preset_hz[code], 625e6)
    controller = Controller()
    run(controller, Ring(preset_hz / 625e6), 400, until=lambda c: c.state == "acquire")
    assert controller.band == band == 2


@pytest.mark.parametrize("fault", ["dead", "reversed"])
def test_a_broken_pump_ends_in_cal_fail(fault):
    # band 6 of the plan table sits exactly on 625 MHz at preset, where a dead
    # pump would hold lock, so move every band 1 % up
    start = runs.cold_start(plan_parameters(pump_fault=fault), plan_bands().scaled(1.01))
    assert start.cal_fail and start.lock_s is None
    assert start.controller.controls().divider_reset


def test_a_target_above_band_15_ends_in_cal_fail():
    # band 15 at the top of compliance 2 % below 750 MHz
    bands = plan_bands()
    top = bands.frequency(15, 1.8)
    start = runs.cold_start(plan_parameters(modulus=30), bands.scaled(0.98 * 750e6 / top))
    assert start.cal_fail and start.lock_s is None
    assert start.band == 15


def test_search_walks_from_the_held_band_after_a_late_loss_of_lock():
    bands = plan_bands()
    start = runs.cold_start(plan_parameters(), bands)
    loop, controller = start.loop, start.controller
    controls = controller.controls()
    for _ in range(300):
        controls = controller.step(loop.reference_cycle(controls))
    assert controller.locked and not controller.lost

    # the ring drifts 9 % fast, more than band 6 can follow
    loop.bands = bands.scaled(1.09)
    trials_seen = []
    for _ in range(1500):
        controls = controller.step(loop.reference_cycle(controls))
        if controller.state == "trial" and controls.band not in trials_seen:
            trials_seen.append(controls.band)
        if controller.locked and trials_seen:
            break
    assert controller.lost and controller.locked
    assert trials_seen[:2] == [6, 5] and controller.band == 5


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


def test_controller_starts_idle_with_preset_and_div_rst():
    controller = Controller()
    assert controller.settle
    controls = controller.controls()
    assert controls == Controls(band=8, program=6, swallow=1, pump_code=1, preset=True,
                                divider_reset=True)
    loop = Loop(plan_parameters(), plan_bands())
    assert loop.reference_cycle(controls).vctrl_v == pytest.approx(0.84)
