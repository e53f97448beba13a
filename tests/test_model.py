"""Phase-domain model tests: parameters, linear loop, event-driven loop and comparison"""

import math

import numpy as np
import pytest

from model import BandTable, Controls, Loop, LoopParameters, ModelError, largest_gap_pct
from model import linear
from model.plan import plan_bands, plan_parameters

PERIOD = 40e-9


def sized(crossover_hz, ratio=21, **changes):
    r, c1, c2 = linear.filter_for_crossover(200e6, 50e-6, 25, crossover_hz, ratio)
    return plan_parameters(r_ohm=r, c1_f=c1, c2_f=c2, **changes)


def step_errors(parameters, initial_error=0.2e-9, frequency_hz=625e6, cycles=150):
    return Loop.from_state(parameters, initial_error, frequency_hz, 0.84).run(cycles)


# linear loop

def test_closed_loop_bandwidth_of_a_1_5_and_a_1_0_mhz_crossover():
    wide = sized(1.5e6)
    narrow = sized(1.0e6)
    assert linear.crossover_hz(wide) == pytest.approx(1.5e6, rel=1e-6)
    assert linear.bandwidth_hz(wide) == pytest.approx(2.21e6, abs=0.01e6)
    assert linear.bandwidth_hz(narrow) == pytest.approx(1.48e6, abs=0.01e6)
    assert linear.peaking_db(narrow) == pytest.approx(1.34, abs=0.02)


def test_plan_filter_puts_its_phase_margin_peak_at_the_crossover():
    parameters = plan_parameters()
    assert linear.crossover_hz(parameters) == pytest.approx(1.0e6, rel=1e-6)
    peak = linear.phase_margin_deg(parameters)
    assert peak == pytest.approx(math.degrees(math.atan(20 / (2 * math.sqrt(21)))), abs=1e-6)
    assert peak == pytest.approx(65.38, abs=0.01)
    for scale, loss in ((0.9, 0.05), (1.1, 0.05), (0.5, 1.0), (2.0, 1.0)):
        moved = parameters.with_changes(kvco_hz_per_v=200e6 * scale)
        assert linear.phase_margin_deg(moved) < peak - loss, scale


def test_a_factor_of_two_in_kvco_or_icp_moves_the_loop():
    parameters = plan_parameters()
    base = linear.crossover_hz(parameters), linear.bandwidth_hz(parameters)
    reference = step_errors(parameters)
    for changes in ({"kvco_hz_per_v": 400e6}, {"kvco_hz_per_v": 100e6},
                    {"icp_up_a": 100e-6, "icp_down_a": 100e-6},
                    {"icp_up_a": 25e-6, "icp_down_a": 25e-6}):
        moved = parameters.with_changes(**changes)
        ratio = linear.bandwidth_hz(moved) / base[1]
        assert abs(math.log(ratio)) > math.log(1.4), changes
        assert abs(math.log(linear.crossover_hz(moved) / base[0])) > math.log(1.4), changes
        assert largest_gap_pct(reference, step_errors(moved), 0.2e-9) > 20, changes


def test_crossover_of_an_open_loop_without_gain_fails():
    with pytest.raises(ModelError):
        linear.crossover_hz(plan_parameters(kvco_hz_per_v=1e-9))


# parameters

@pytest.mark.parametrize("name, value", [
    ("kvco_hz_per_v", float("nan")), ("kvco_hz_per_v", 0.0), ("icp_up_a", -50e-6),
    ("icp_down_a", float("inf")), ("r_ohm", 0), ("c1_f", -1e-12), ("c2_f", None),
    ("modulus", 19), ("modulus", 31), ("modulus", 25.5), ("modulus", "25"),
    ("reference_hz", 0.0), ("pflag_window_s", 0.0), ("reset_delay_s", 2e-9),
    ("preset_v", 1.9), ("vdd", 0.0), ("pump_code", 4), ("pump_fault", "broken"),
    ("leakage_a", float("nan")), ("net_charge_c", 1e-9)])
def test_garbled_parameters_are_refused(name, value):
    with pytest.raises(ModelError):
        plan_parameters(**{name: value})


def test_missing_parameters_are_refused():
    with pytest.raises(ModelError):
        LoopParameters(modulus=25, kvco_hz_per_v=200e6, icp_up_a=50e-6, icp_down_a=50e-6,
                       r_ohm=16e3, c1_f=44e-12)
    with pytest.raises(ModelError):
        LoopParameters.from_mapping({"modulus": 25, "kvco": 200e6})


def test_parameters_from_a_mapping_round_trip():
    parameters = plan_parameters(icp_up_a=52e-6)
    values = {name: getattr(parameters, name) for name in
              ("modulus", "kvco_hz_per_v", "icp_up_a", "icp_down_a", "r_ohm", "c1_f", "c2_f")}
    again = LoopParameters.from_mapping(values)
    assert again.icp_up_a == 52e-6
    assert again.mismatch == pytest.approx(2 / 51)


def test_band_table_interpolates_and_clips_at_the_ends():
    table = BandTable([0.5, 0.9, 1.3], [[400e6, 500e6, 600e6], [500e6, 650e6, 700e6]])
    assert table.frequency(0, 0.7) == pytest.approx(450e6)
    assert table.frequency(1, 1.1) == pytest.approx(675e6)
    assert table.frequency(1, 0.1) == pytest.approx(500e6)
    assert table.frequency(0, 1.8) == pytest.approx(600e6)
    assert table.frequency(1, np.array([0.5, 1.1])) == pytest.approx([500e6, 675e6])
    assert table.kvco(0, 0.9) == pytest.approx(250e6)
    assert table.vctrl_for(1, 675e6) == pytest.approx(1.1)
    with pytest.raises(ModelError):
        table.frequency(2, 0.9)
    with pytest.raises(ModelError):
        table.vctrl_for(0, 700e6)


@pytest.mark.parametrize("points, rows", [
    ([0.5], [[400e6]]), ([0.9, 0.5], [[400e6, 500e6]]), ([0.5, 0.9], [[400e6, np.nan]]),
    ([0.5, 0.9], [[400e6, 500e6, 600e6]]), ([0.5, 0.9], [[500e6, 400e6]]),
    ([0.5, 0.9], [[0.0, 400e6]]), ([0.5, 0.9], [["a", "b"]])])
def test_garbled_band_tables_are_refused(points, rows):
    with pytest.raises(ModelError):
        BandTable(points, rows)


@pytest.mark.parametrize("changes", [
    {"band": 16}, {"band": -1}, {"band": 2.0}, {"program": 6}, {"program": 4, "swallow": 3},
    {"program": 6, "swallow": 6}, {"program": 8, "swallow": 0}, {"pump_code": 4},
    {"standby": 2}, {"preset": "yes"}])
def test_garbled_controls_are_refused(changes):
    with pytest.raises(ModelError):
        Controls(**changes)


# event-driven loop

def test_small_phase_step_follows_the_linear_model():
    parameters = plan_parameters()
    for initial in (0.1e-9, -0.1e-9):
        errors = step_errors(parameters, initial)
        # The linear model spreads each cycle's charge over the period after
        # its edge, so it lags the sampled loop by half a period.
        times = np.maximum(np.arange(errors.size) * PERIOD + PERIOD / 2, 0)
        times[0] = 0
        expected = linear.error_response(parameters, times, phase_error_s=initial)
        assert errors[0] == pytest.approx(initial, abs=1e-15)
        assert np.max(np.abs(errors - expected)) < 0.03 * abs(initial)
        assert abs(errors[-1]) < 1e-12


def test_frequency_step_moves_vctrl_by_the_frequency_error_over_kvco():
    parameters = plan_parameters()
    loop = Loop.from_state(parameters, 0.0, 625e6 * 1.002, 0.84)
    errors = loop.run(250)
    times = np.arange(errors.size) * PERIOD
    expected = linear.error_response(parameters, times, frequency_error=0.002)
    assert np.min(errors) == pytest.approx(np.min(expected), rel=0.1)
    assert abs(errors[-1]) < 1e-12
    assert loop.vctrl_v - 0.84 == pytest.approx(-0.002 * 625e6 / 200e6, rel=1e-3)


def test_static_phase_error_follows_mismatch_and_net_charge():
    # up 5 uA stronger with 2 fC a cycle lands early, and the mirror case late
    for up, down, charge, sign in ((52.5e-6, 47.5e-6, 2e-15, -1), (47.5e-6, 52.5e-6, -2e-15, 1)):
        parameters = plan_parameters(icp_up_a=up, icp_down_a=down, net_charge_c=charge)
        errors = Loop.from_state(parameters, 0.5e-9, 625e6, 0.84).run(600)
        expected = sign * (5e-6 * 0.3e-9 + 2e-15) / 47.5e-6
        assert np.mean(errors[-16:]) == pytest.approx(expected, rel=0.01)


def test_pflag_is_high_for_a_2_ns_error_either_way_and_low_in_lock():
    parameters = plan_parameters()
    for initial in (2e-9, -2e-9):
        loop = Loop.from_state(parameters, initial, 625e6, 0.84)
        flags = [cycle.pflag for cycle in loop.trace(3)]
        assert any(flags), initial
    locked = Loop.from_state(parameters, 0.0, 625e6, 0.84)
    assert not any(cycle.pflag for cycle in locked.trace(40))
    short = Loop.from_state(parameters, 0.5e-9, 625e6, 0.84)
    assert not any(cycle.pflag for cycle in short.trace(40))


def test_divider_gives_n_ring_cycles():
    parameters = plan_parameters()
    bands = plan_bands()
    for program, swallow in ((5, 0), (6, 1), (7, 2)):
        loop = Loop(parameters, bands)
        controls = Controls(band=6, program=program, swallow=swallow, preset=True)
        edges = []
        for cycle in loop.trace(12, controls):
            edges.extend(cycle.start_s + edge for edge in cycle.divided_edges)
        ring_hz = bands.frequency(6, parameters.preset_v)
        modulus = 4 * program + swallow
        assert edges[0] == pytest.approx(modulus / ring_hz, rel=1e-9)
        assert np.diff(edges) == pytest.approx(modulus / ring_hz, rel=1e-9)


def test_divider_reset_holds_the_divider_and_releases_it_on_a_reference_edge():
    parameters = plan_parameters()
    loop = Loop(parameters, plan_bands())
    held = loop.trace(3, Controls(band=6, divider_reset=True))
    assert all(not cycle.divided_edges and not cycle.pflag for cycle in held)
    released = loop.trace(3, Controls(band=5, preset=True))
    assert not released[0].divided_edges
    ring_hz = plan_bands().frequency(5, parameters.preset_v)
    assert released[1].divided_edges[0] == pytest.approx(25 / ring_hz - PERIOD, abs=1e-15)


def test_standby_holds_vctrl_but_for_the_leakage():
    parameters = plan_parameters(leakage_a=1e-9)
    loop = Loop.from_state(parameters, 0.0, 625e6, 0.84)
    loop.run(50)
    before = loop.vctrl_v
    cycles = loop.trace(2500, Controls(standby=True, divider_reset=True))
    assert all(not cycle.divided_edges and cycle.frequency_hz == 0 for cycle in cycles)
    droop = 1e-9 * 100e-6 / (parameters.c1_f + parameters.c2_f)
    assert before - loop.vctrl_v == pytest.approx(droop, rel=0.01)
    tight = Loop.from_state(plan_parameters(), 0.0, 625e6, 0.84)
    tight.run(50)
    before = tight.vctrl_v
    tight.trace(100, Controls(standby=True, divider_reset=True))
    assert tight.vctrl_v == pytest.approx(before, abs=1e-12)


def test_a_dead_pump_never_locks():
    parameters = plan_parameters(pump_fault="dead")
    errors = Loop.from_state(parameters, 0.2e-9, 625e6 * 1.01, 0.84).run(300)
    assert np.sum(np.abs(errors[-16:]) > 0.25e-9) > 8
    reversed_pump = plan_parameters(pump_fault="reversed")
    errors = Loop.from_state(reversed_pump, 0.2e-9, 625e6, 0.84).run(300)
    assert np.sum(np.abs(errors[-16:]) > 0.25e-9) > 8


def test_a_wrong_release_frequency_fails_the_comparison():
    parameters = plan_parameters()
    transistor = step_errors(parameters, 2e-9, 625e6 * 1.005)
    assert largest_gap_pct(transistor, step_errors(parameters, 2e-9, 625e6 * 1.005), 2e-9) < 1e-6
    assert largest_gap_pct(transistor, step_errors(parameters, 2e-9, 625e6), 2e-9) > 20


# comparison

def test_largest_gap_of_two_known_responses():
    transistor = np.array([2.0, 1.0, 0.5, 0.0]) * 1e-9
    model = np.array([2.0, 1.2, 0.4, 0.0, 0.3]) * 1e-9
    assert largest_gap_pct(transistor, model, 2e-9) == pytest.approx(10.0)
    assert largest_gap_pct(model[:4], transistor, -2e-9) == pytest.approx(10.0)


@pytest.mark.parametrize("transistor, model, initial", [
    ([], [1e-9], 2e-9), ([1e-9, 0.5e-9], [1e-9], 2e-9), ([1e-9, np.nan], [1e-9, 0], 2e-9),
    ([1e-9], [1e-9], 0.0), ([1e-9], [1e-9], float("nan"))])
def test_largest_gap_refuses_garbled_responses(transistor, model, initial):
    with pytest.raises(ModelError):
        largest_gap_pct(transistor, model, initial)


# cold start reporting

def cold_start_report(capsys, lock_s, cycles, cal_fail):
    from daplaneclock.benches import model as bench
    from model.runs import ColdStart

    start = ColdStart(lock_s, 0, cal_fail, [None] * cycles, [], None, None)
    bench.report_cold_start(start, PERIOD)
    text = capsys.readouterr().out
    print(text)
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    notes = [line for line in text.splitlines() if line.startswith("#")]
    return {name: float(value) for name, value in figures.items()}, notes


def test_cold_start_without_lock_reports_the_whole_limit(capsys):
    from daplaneclock.benches.model import COLD_START_LIMIT

    # cal_fail after 700 cycles, 28 us, inside the 30 us row
    figures, notes = cold_start_report(capsys, None, 700, True)
    assert figures["cal_fail"] == 1
    assert figures["cold_start_us"] == pytest.approx(COLD_START_LIMIT * PERIOD * 1e6)
    assert figures["cold_start_us"] > 30
    assert any("no lock reached" in note and "lower bound" in note for note in notes)


def test_cold_start_with_lock_reports_the_lock_time(capsys):
    figures, notes = cold_start_report(capsys, 9.56e-6, 239, False)
    assert figures == {"cold_start_band": 0, "cal_fail": 0, "cold_start_us": 9.56}
    assert notes == []
