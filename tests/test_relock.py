"""Relock bench tests"""

import math

import numpy as np
import pytest

from daplaneclock.benches import relock
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner
from model.parameters import ModelError
from model.plan import plan_parameters
from model.runs import relock as model_runs_relock

PERIOD = 40e-9
VDD = 1.8


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 110\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("tt", 1.8, 110.0, header, netlist, tmp_path, "1")


# standby length

def test_standby_length_defaults_to_100_us_and_reads_the_variable():
    print("# standby length from the environment")
    assert relock.standby_seconds({}) == pytest.approx(100e-6)
    assert relock.standby_seconds({relock.STANDBY_VARIABLE: " 50 "}) == pytest.approx(50e-6)
    assert relock.standby_seconds({relock.STANDBY_VARIABLE: "250"}) == pytest.approx(250e-6)


@pytest.mark.parametrize("text", ["abc", "0", "-100", "nan", "inf", "1e6", "100us"])
def test_standby_length_refuses_garbled_values(text):
    with pytest.raises(MeasurementError):
        relock.standby_seconds({relock.STANDBY_VARIABLE: text})


# timeline and deck

def test_timeline_releases_one_period_after_exit_on_reference_edges():
    timeline = relock.Timeline(100e-6)
    assert timeline.exit == pytest.approx(relock.ENTRY + 100e-6)
    # stby and div_rst fall a clock-to-out after consecutive reference edges
    assert timeline.exit - relock.CLOCK_TO_OUT == pytest.approx(timeline.release_edge - PERIOD)
    assert timeline.release - timeline.release_edge == pytest.approx(relock.CLOCK_TO_OUT)
    assert timeline.reference_start == pytest.approx(timeline.release_edge - 2 * PERIOD)
    assert timeline.edge(3) == pytest.approx(timeline.release_edge + 3 * PERIOD)
    assert timeline.stop > timeline.edge(relock.LONGEST_HANDOFF + 1)


def test_restart_deck_enters_and_leaves_standby_from_the_lock_level(tmp_path):
    timeline = relock.Timeline(20e-6)
    text = relock.restart_deck(fake_corner(tmp_path), 13, 0.8123, timeline, 29e-12)
    lines = text.splitlines()
    stby = next(line for line in lines if line.startswith("Vstby "))
    rst = next(line for line in lines if line.startswith("Vrst "))
    ref = next(line for line in lines if line.startswith("Vref "))
    assert f"{timeline.entry:.12g} 0 " in stby
    assert f"{timeline.exit:.12g} 1.8 " in stby
    assert f"{timeline.release:.12g} 1.8 " in rst
    assert f"PULSE(0 1.8 {timeline.reference_start:g} " in ref
    assert ".ic v(xpll.vctrl)=0.8123 v(xpll.xfilter.zero)=0.8123" in lines
    # band 13 = 1101, least significant bit first
    assert [next(line for line in lines if line.startswith(f"Vband{index} ")).split()[-1]
            for index in range(4)] == ["1.8", "0", "1.8", "1.8"]
    # the transient has no maximum step of its own
    tran = next(line for line in lines if line.startswith(".tran"))
    assert tran.split() == [".tran", "2.9e-11", f"{timeline.stop:g}"]
    assert "preset_source 0 0" in text
    # settle is high for the operating point and falls 20 ns in
    settle = next(line for line in lines if line.startswith("Vsettle "))
    assert settle.endswith("PWL(0 1.8 2e-08 1.8 2.01e-08 0)")
    assert relock.RAIL.replace("v(", "").rstrip(")") in text.split(".save")[-1]


def rail_wave(timeline, standby=1.60, running=1.50, dip=0.12, tau=80e-9):
    """A rail held in standby that dips at exit and recovers on an exponential."""
    time = np.linspace(0, timeline.exit + 3e-6, 400001)
    after = np.clip(time - timeline.exit, 0, None)
    rail = np.where(time < timeline.exit, standby, running - dip * np.exp(-after / tau))
    return {"time": time, relock.RAIL: rail}


def test_rail_figures_of_a_dip_and_its_recovery():
    timeline = relock.Timeline(2e-6)
    figures = relock.rail_figures(rail_wave(timeline), timeline)
    assert figures["rail_standby_v"] == pytest.approx(1.60)
    assert figures["rail_lowest_after_exit_v"] == pytest.approx(1.38, abs=1e-3)
    assert figures["rail_final_v"] == pytest.approx(1.50, abs=1e-4)
    # back within 1 % (15 mV) of 1.50 V once 0.12 exp(-t / tau) < 0.015
    expected = 80e-9 * math.log(0.12 / 0.015)
    assert figures["rail_recovery_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    slower = relock.rail_figures(rail_wave(timeline, tau=160e-9), timeline)
    assert slower["rail_recovery_ns"] == pytest.approx(2 * expected * 1e9, rel=0.01)


def test_rail_figures_refuse_a_run_without_standby_samples_or_a_missing_rail():
    timeline = relock.Timeline(2e-6)
    wave = rail_wave(timeline)
    with pytest.raises(MeasurementError):
        relock.rail_figures({"time": wave["time"][-10:], relock.RAIL: wave[relock.RAIL][-10:]},
                            timeline)
    with pytest.raises(MeasurementError):
        relock.rail_figures({"time": wave["time"]}, timeline)


# recovery, droop and settling

def test_recovery_time_of_an_exponential_and_of_its_mirror():
    time = np.linspace(0, 2e-6, 20001)
    tau = 50e-9
    start = 0.2e-6
    rising = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    expected = tau * math.log(1 / 0.02)
    assert relock.recovery_time(time, rising, start, 0.02, 0.3e-6) == pytest.approx(expected,
                                                                                     rel=1e-3)
    # a fall from 2 to 1 settles to the same share of its final value
    assert relock.recovery_time(time, 2 - rising, start, 0.02, 0.3e-6) == pytest.approx(
        expected, rel=1e-3)
    slower = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / (2 * tau)))
    assert relock.recovery_time(time, slower, start, 0.02, 0.3e-6) == pytest.approx(
        2 * expected, rel=1e-3)


def test_recovery_time_refuses_a_trace_still_moving_or_garbled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        relock.recovery_time(time, time * 1e6, 0.1e-6, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        relock.recovery_time(time, np.full(time.size, np.nan), 0.1e-6, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        relock.recovery_time(time, np.ones(time.size), 0.9e-6, 0.02, 0.2e-6)


def test_standby_drift_of_a_falling_and_a_rising_vctrl():
    entry, stop = 2e-9, 100e-6
    time = np.concatenate(([0.0, entry], np.linspace(entry + 1e-9, stop, 200)))
    capacitance = 40e-12
    leakage = 2e-9
    falling = 0.8 - leakage / capacitance * np.clip(time - entry, 0, None)
    droop, found = relock.standby_drift(time, falling, entry, stop, capacitance)
    assert droop == pytest.approx(leakage / capacitance * (stop - entry), rel=1e-6)
    assert found == pytest.approx(leakage, rel=1e-6)
    rising = 1.6 - falling
    droop, found = relock.standby_drift(time, rising, entry, stop, capacitance)
    assert droop == pytest.approx(-leakage / capacitance * (stop - entry), rel=1e-6)
    assert found == pytest.approx(-leakage, rel=1e-6)


def test_standby_drift_leaves_the_entry_step_out_of_the_leakage():
    entry, stop = 2e-9, 100e-6
    time = np.concatenate(([0.0, entry], np.linspace(entry + 1e-9, stop, 200)))
    vctrl = np.where(time > entry, 0.801, 0.8)
    droop, leakage = relock.standby_drift(time, vctrl, entry, stop, 40e-12)
    assert droop == pytest.approx(-1e-3)
    assert leakage == pytest.approx(0.0, abs=1e-15)


def test_standby_drift_refuses_a_run_that_misses_the_exit():
    time = np.linspace(0, 50e-6, 100)
    with pytest.raises(MeasurementError):
        relock.standby_drift(time, np.full(100, 0.8), 2e-9, 100e-6, 40e-12)
    with pytest.raises(MeasurementError):
        relock.standby_drift(time, np.full(100, 0.8), 2e-9, 40e-6, 0.0)


def test_settled_index_waits_for_every_line():
    print("# pump line settling")
    moving = [0.0, 0.1, 0.15, 0.17, 0.1705, 0.1706, 0.1706, 0.1706]
    still = [0.5] * len(moving)
    table = np.column_stack([moving, still])
    # moves of 0.5 mV and 0.1 mV come after the period ending at sample 4
    assert relock.settled_index(table) == 5
    assert relock.settled_index(table[:, ::-1]) == 5
    assert relock.settled_index(table[:5]) is None
    assert relock.settled_index(np.column_stack([still, still])) == 2
    with pytest.raises(MeasurementError):
        relock.settled_index(np.column_stack([moving, [np.nan] * len(moving)]))
    with pytest.raises(MeasurementError):
        relock.settled_index(moving)


def test_fewest_steps_picks_the_shortest_period():
    edges = np.cumsum([0, 1.6e-9, 1.5e-9, 1.6e-9])
    assert relock.fewest_steps(edges, 30e-12) == pytest.approx(50.0)
    assert relock.fewest_steps(edges, 15e-12) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        relock.fewest_steps(edges[::-1], 30e-12)
    with pytest.raises(MeasurementError):
        relock.fewest_steps([1e-9], 30e-12)


# restart state from synthetic waveforms

def clock(time, frequency, delay, edge=50e-12):
    """A trapezoidal clock whose rising edges cross VDD/2 at delay + k/frequency."""
    phase = ((time - delay) * frequency) % 1.0
    ramp = edge * frequency
    high = np.clip(0.5 + phase / ramp, 0, 1) * (phase < 0.25) \
        + (phase >= 0.25) * (phase < 0.75) * np.clip(0.5 - (phase - 0.5) / ramp, 0, 1) \
        + (phase >= 0.75) * np.clip(0.5 + (phase - 1) / ramp, 0, 1)
    return VDD * high


def restart_wave(timeline, divided_delay, ring_hz=625e6, vctrl=0.8):
    """Reference, a divided clock divided_delay late and a ring that fits 25 cycles to it."""
    time = np.arange(timeline.reference_start - 5e-9, timeline.edge(4), 4e-12)
    first = timeline.edge(1) + divided_delay
    reference = clock(time, 25e6, timeline.reference_start)
    divided = np.where(time > first - 15e-9, clock(time, ring_hz / 25, first), 0.0)
    ring = np.where(time > timeline.exit + 5e-9, clock(time, ring_hz, first), 0.0)
    low = np.zeros(time.size)
    return {"time": time, "v(ref)": reference, "v(fdiv)": divided, "v(xpll.dclk)": ring,
            "v(pflag)": low, "v(xpll.up)": low, "v(xpll.dn)": low,
            "v(xpll.vctrl)": np.full(time.size, vctrl),
            "v(xpll.xfilter.zero)": np.full(time.size, vctrl - 1e-3)}


@pytest.mark.parametrize("delay", [1.3e-9, -0.7e-9])
def test_restart_state_of_a_late_and_an_early_divided_clock(delay):
    timeline = relock.Timeline(10e-6)
    state = relock.restart_state(restart_wave(timeline, delay), VDD, timeline, 200e6, 2)
    assert state.first_error_s == pytest.approx(delay, abs=2e-12)
    assert state.phase_error_s == pytest.approx(delay, abs=2e-12)
    assert state.frequency_hz == pytest.approx(625e6, rel=1e-4)
    assert state.restart_hz == pytest.approx(625e6, rel=1e-4)
    # ring edges from release up to and with the first divided edge, which one of them meets
    first = timeline.edge(1) + delay
    assert state.first_count == math.floor((first - timeline.release) * 625e6) + 1
    assert set(state.counts) == {25}
    assert state.vctrl_v == pytest.approx(0.8)
    assert state.zero_v == pytest.approx(0.799)
    assert state.ring_start_s == pytest.approx(5e-9, abs=1.6e-9)
    assert state.pflags == (False, False)
    assert len(state.errors_s) == 2
    assert state.errors_s == pytest.approx([delay, delay], abs=2e-12)


def test_restart_state_of_a_fast_ring_drifting_early():
    timeline = relock.Timeline(10e-6)
    state = relock.restart_state(restart_wave(timeline, 0.0, ring_hz=630e6), VDD, timeline,
                                 200e6, 2)
    assert state.restart_hz == pytest.approx(630e6, rel=1e-4)
    # each divided period is 25 / 630 MHz, 0.317 ns short of the reference period
    short = PERIOD - 25 / 630e6
    assert state.errors_s[1] - state.errors_s[0] == pytest.approx(-short, abs=5e-12)


def test_restart_state_refuses_a_ring_that_never_restarts_and_a_busy_pump():
    timeline = relock.Timeline(10e-6)
    wave = restart_wave(timeline, 1e-9)
    dead = dict(wave, **{"v(xpll.dclk)": np.zeros(wave["time"].size)})
    with pytest.raises(MeasurementError):
        relock.restart_state(dead, VDD, timeline, 200e6, 2)
    busy = dict(wave, **{"v(xpll.up)": np.full(wave["time"].size, VDD)})
    with pytest.raises(MeasurementError):
        relock.restart_state(busy, VDD, timeline, 200e6, 2)
    with pytest.raises(MeasurementError):
        relock.restart_state(wave, VDD, timeline, 200e6, 5)


# the model from the restart

def state(error, frequency=625e6, vctrl=0.84, start_index=0, pflags=(), errors=(), times=()):
    return relock.Restart(
        ring_start_s=5e-9, cycles_before_release=22, first_count=25, counts=(), first_error_s=error,
        restart_hz=frequency, start_index=start_index, phase_error_s=error,
        frequency_hz=frequency, vctrl_v=vctrl, zero_v=vctrl, errors_s=np.array(errors),
        error_times_s=np.array(times), pflags=tuple(pflags))


def test_model_relock_from_the_release_matches_the_model_run():
    print("# model relock against model.runs.relock")
    parameters = plan_parameters()
    offset = PERIOD - relock.CLOCK_TO_OUT
    found = relock.model_relock(parameters, state(2e-9), offset)
    reference = model_runs_relock(parameters, 2e-9, 625e6, 0.84, 0.84, exit_to_release_s=offset)
    assert found.relock_s == pytest.approx(reference.relock_s, rel=1e-9)
    assert found.lock_s == pytest.approx(reference.lock_s, rel=1e-9)
    assert 0.3e-6 < found.relock_s < 4e-6


def test_model_relock_takes_longer_from_a_larger_error_and_a_frequency_step():
    parameters = plan_parameters()
    offset = PERIOD - relock.CLOCK_TO_OUT
    small = relock.model_relock(parameters, state(0.5e-9), offset)
    large = relock.model_relock(parameters, state(8e-9), offset)
    fast = relock.model_relock(parameters, state(0.5e-9, frequency=640e6), offset)
    slow = relock.model_relock(parameters, state(0.5e-9, frequency=610e6), offset)
    assert large.relock_s > small.relock_s
    assert fast.relock_s > small.relock_s
    assert slow.relock_s > small.relock_s
    # a fast ring runs early, a slow one late
    assert np.min(fast.errors_s) < -1e-9
    assert np.max(slow.errors_s) > 1e-9


def test_model_relock_counts_the_transistor_cycles_before_the_hand_off():
    parameters = plan_parameters()
    offset = PERIOD - relock.CLOCK_TO_OUT
    times = offset + PERIOD * np.arange(1, 8)

    def handed_over(pflags):
        return relock.model_relock(parameters, state(0.2e-9, start_index=8, pflags=pflags,
                                                     errors=[0.2e-9] * 7, times=times), offset)
    clean = handed_over([False] * 8)
    flagged = handed_over([False] * 7 + [True])
    # 32 clean periods and a good count window, counted from the release, or from the flag in
    # the last one
    assert clean.lock_s == pytest.approx(offset + 40 * PERIOD)
    assert flagged.lock_s == pytest.approx(offset + 43 * PERIOD)
    # the model's edges follow the seven transistor edges
    assert clean.times_s[:7] == pytest.approx(times)
    assert clean.times_s[7] == pytest.approx(offset + 9 * PERIOD + 0.2e-9, abs=1e-12)


def test_model_relock_of_a_dead_pump_never_settles_and_does_not_fail():
    parameters = plan_parameters(pump_fault="dead")
    found = relock.model_relock(parameters, state(1e-9, frequency=626e6),
                                PERIOD - relock.CLOCK_TO_OUT, cycles=100, longest=300)
    assert found.relock_s is None
    assert found.lock_s is None
    assert found.times_s[-1] > 11e-6


def test_model_relock_refuses_a_start_outside_the_release():
    with pytest.raises(ModelError):
        relock.model_relock(plan_parameters(), state(1e-9), -1e-9)


def test_a_rail_still_moving_at_the_end_gives_a_lower_bound():
    print("# a rail that still falls at the run's end reports the run's length after exit")
    timeline = relock.Timeline(2e-6)
    wave = rail_wave(timeline)
    after = np.clip(wave["time"] - timeline.exit, 0, None)
    wave[relock.RAIL] = wave[relock.RAIL] - 0.3e6 * after
    figures = relock.rail_figures(wave, timeline)
    assert figures["rail_recovery_ns"] == pytest.approx((wave["time"][-1] - timeline.exit) * 1e9)
