"""Phase spacing tests"""

import numpy as np
import pytest

from daplaneclock import measure
from daplaneclock.benches import phases
from daplaneclock.measure import MeasurementError

from test_measure import square

PERIOD = 1 / 625e6


def phase_edges(offsets_ps, cycles=8, start=1e-9):
    """Rising edges of five phases at the given offsets from ph0, in picoseconds."""
    base = start + np.arange(cycles) * PERIOD
    return [base + offset * 1e-12 for offset in offsets_ps]


def test_even_phases_are_72_degrees_apart():
    print("phases: evenly spaced edges")
    spacings = phases.phase_spacings(phase_edges([0, 320, 640, 960, 1280]), 6)
    assert spacings == pytest.approx([72] * 5, abs=1e-9)
    assert phases.spacing_error(spacings) == pytest.approx(0, abs=1e-9)


def test_a_late_phase_shows_in_both_of_its_spacings():
    print("phases: ph2 late by 8.9 ps, 2 degrees")
    spacings = phases.phase_spacings(phase_edges([0, 320, 648.9, 960, 1280]), 6)
    assert spacings == pytest.approx([72, 74.0, 70.0, 72, 72], abs=0.01)
    assert phases.spacing_error(spacings) == pytest.approx(2.0, abs=0.01)


def test_the_wrap_to_the_next_ph0_edge_is_a_spacing():
    print("phases: ph4 early, which widens the spacing back to ph0")
    spacings = phases.phase_spacings(phase_edges([0, 320, 640, 960, 1262.2]), 6)
    assert spacings[3] == pytest.approx(72 - 4.0, abs=0.01)
    assert spacings[4] == pytest.approx(72 + 4.0, abs=0.01)


def test_swapped_phases_are_caught():
    print("phases: ph1 and ph2 swapped")
    spacings = phases.phase_spacings(phase_edges([0, 640, 320, 960, 1280]), 6)
    assert spacings[1] == pytest.approx(-72, abs=0.01)
    assert phases.spacing_error(spacings) == pytest.approx(144, abs=0.01)


def test_ring_order_is_not_time_order():
    print("phases: taps in ring order 0, 1, 2, 3, 4 rather than 0, 2, 4, 1, 3")
    # tap k of a five-stage ring lags tap 0 by k stage delays of a tenth of a period
    ring_order = [0, 1, 2, 3, 4]
    offsets = [(tap * 160) % 1600 if tap % 2 == 0 else (tap * 160 + 800) % 1600
               for tap in ring_order]
    spacings = phases.phase_spacings(phase_edges(offsets), 6)
    assert phases.spacing_error(spacings) > 100


def test_the_worst_spacing_is_found_in_either_order():
    print("phases: worst spacing first and last")
    first = phases.spacing_error([75.0, 71.0, 72.0, 71.0, 71.0])
    last = phases.spacing_error([71.0, 71.0, 72.0, 71.0, 75.0])
    assert first == pytest.approx(3.0)
    assert last == pytest.approx(3.0)
    assert phases.spacing_error([69.5, 73.0]) == pytest.approx(2.5)
    assert phases.spacing_error([73.0, 69.5]) == pytest.approx(2.5)


def test_spacings_average_over_the_last_cycles():
    print("phases: a ph3 edge that moves once, before the cycles measured")
    edges = phase_edges([0, 320, 640, 960, 1280], cycles=10)
    edges[3] = edges[3].copy()
    edges[3][:3] += 50e-12
    spacings = phases.phase_spacings(edges, 6)
    assert phases.spacing_error(spacings) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasurementError):
        phases.phase_spacings(edges, 10)


def test_spacings_from_waveforms():
    print("phases: crossings of five trapezoidal clocks, one 10 ps late")
    delays = [0.3e-9 + k * PERIOD / 5 for k in range(5)]
    delays[3] += 10e-12
    waves = [square(625e6, delay, 20e-9, points_per_period=400) for delay in delays]
    edges = [measure.crossings(time, value, 0.9) for time, value in waves]
    spacings = phases.phase_spacings(edges, 8)
    step = 10e-12 * 625e6 * 360
    assert spacings == pytest.approx([72, 72, 72 + step, 72 - step, 72], abs=0.05)


def test_missing_or_garbled_phases_fail():
    print("phases: missing and garbled edges")
    good = phase_edges([0, 320, 640, 960, 1280])
    with pytest.raises(MeasurementError):
        phases.phase_spacings(good[:4], 6)
    with pytest.raises(MeasurementError):
        phases.phase_spacings(good[:4] + [np.array([])], 6)
    with pytest.raises(MeasurementError):
        phases.phase_spacings(good, 8)
    garbled = [times.copy() for times in good]
    garbled[2][4] = np.nan
    with pytest.raises(MeasurementError):
        phases.phase_spacings(garbled, 6)
    unordered = [times.copy() for times in good]
    unordered[1][[2, 3]] = unordered[1][[3, 2]]
    with pytest.raises(MeasurementError):
        phases.phase_spacings(unordered, 6)
    with pytest.raises(MeasurementError):
        phases.spacing_error([])
    with pytest.raises(MeasurementError):
        phases.spacing_error([72.0, np.nan])


def test_feed_skew_of_a_slower_divider_feed():
    print("phases: divider feed 3 ps slower than its four replicas")
    taps = phase_edges([0, 960, 320, 1280, 640], cycles=6)
    delays = [33e-12, 30e-12, 30e-12, 30e-12, 30e-12]
    feeds = [times + delay for times, delay in zip(taps, delays)]
    assert phases.feed_skew(taps, feeds, 0.0) == pytest.approx(3e-12, abs=1e-15)
    feeds_fast = [times + delay for times, delay in zip(taps, reversed(delays))]
    assert phases.feed_skew(taps, feeds_fast, 0.0) == pytest.approx(-0.75e-12, abs=1e-15)


def test_feed_skew_needs_edges():
    print("phases: feed skew with a tap that never switches")
    taps = phase_edges([0, 960, 320, 1280, 640], cycles=6)
    feeds = [times + 30e-12 for times in taps]
    with pytest.raises(MeasurementError):
        phases.feed_skew(taps[:1] + [np.array([])] + taps[2:], feeds, 0.0)
    with pytest.raises(MeasurementError):
        phases.feed_skew(taps, feeds[:2] + [np.array([])] + feeds[3:], 0.0)


def test_duty_cycle_of_a_known_clock():
    print("phases: 40 % and 60 % duty cycles")
    rises = 1e-9 + np.arange(8) * PERIOD
    assert phases.duty_cycle(rises, rises + 0.4 * PERIOD) == pytest.approx(40.0)
    assert phases.duty_cycle(rises, rises + 0.6 * PERIOD) == pytest.approx(60.0)
    assert phases.duty_cycle(rises, rises - 0.4 * PERIOD) == pytest.approx(60.0)


def test_duty_cycle_needs_one_fall_a_period():
    print("phases: duty cycle with a missing, doubled or garbled falling edge")
    rises = 1e-9 + np.arange(8) * PERIOD
    falls = rises + 0.5 * PERIOD
    with pytest.raises(MeasurementError):
        phases.duty_cycle(rises, np.delete(falls, 3))
    with pytest.raises(MeasurementError):
        phases.duty_cycle(rises, np.sort(np.append(falls, falls[2] + 10e-12)))
    with pytest.raises(MeasurementError):
        phases.duty_cycle(rises[:1], falls)
    garbled = falls.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        phases.duty_cycle(rises, garbled)
