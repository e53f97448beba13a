"""Measurement tests"""

import numpy as np
import pytest

from daplaneclock import measure
from daplaneclock.measure import MeasurementError


def square(frequency, delay, stop, vdd=1.8, points_per_period=200, edge=50e-12):
    """A trapezoidal clock whose rising edges cross vdd/2 at delay + k/frequency."""
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    phase = ((time - delay) * frequency) % 1.0
    ramp = edge * frequency
    value = np.where(phase < ramp / 2, 0.5 + phase / ramp,
                     np.where(phase < 0.5 - ramp / 2, 1.0,
                              np.where(phase < 0.5 + ramp / 2, 0.5 - (phase - 0.5) / ramp,
                                       np.where(phase < 1 - ramp / 2, 0.0,
                                                0.5 + (phase - 1) / ramp))))
    return time, vdd * value


def test_crossings_find_rising_and_falling_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.9, "rise")
    falling = measure.crossings(time, value, 0.9, "fall")
    assert rising == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-13)
    assert falling == pytest.approx(np.arange(0, 10) * 1e-9 + 0.5e-9, abs=1e-13)


def test_crossings_refuse_garbled_traces():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_a_625_mhz_clock():
    time, value = square(625e6, 0.3e-9, 40e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(625e6, rel=1e-6)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9, 2e-9])


def test_settled_frequency_of_a_steady_ring():
    edges = 3e-9 + np.arange(12) / 500e6
    assert measure.settled_frequency(edges) == pytest.approx(500e6)


def test_settled_frequency_refuses_a_ring_still_settling_in_both_directions():
    periods = np.linspace(1.0, 1.03, 11) * 2e-9
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(MeasurementError):
        measure.settled_frequency(edges)
    edges = np.concatenate([[0.0], np.cumsum(periods[::-1])])
    with pytest.raises(MeasurementError):
        measure.settled_frequency(edges)
    # a half-percent drift is within its tolerance
    periods = np.linspace(1.0, 1.005, 11) * 2e-9
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.settled_frequency(edges) == pytest.approx(1 / periods.mean(), rel=1e-3)


def test_settled_frequency_needs_enough_edges():
    with pytest.raises(MeasurementError):
        measure.settled_frequency(np.arange(6) * 2e-9)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 40e-9
    late = reference + 120e-12
    early = reference - 80e-12
    assert measure.phase_errors(reference, late) == pytest.approx(np.full(10, 120e-12))
    assert measure.phase_errors(reference, early) == pytest.approx(np.full(10, -80e-12))


def test_phase_error_refuses_empty_input():
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [1e-9])


def test_lock_window_in_both_orders():
    settled = np.concatenate((np.full(20, 3e-9), np.full(16, 40e-12)))
    assert measure.lock_window(settled) == (True, pytest.approx(40e-12))
    late_slip = np.concatenate((np.full(20, 40e-12), np.full(15, 40e-12), [300e-12]))
    assert measure.lock_window(late_slip)[0] is False
    early_slip = np.concatenate(([300e-12], np.full(35, 40e-12)))
    assert measure.lock_window(early_slip)[0] is True
    with pytest.raises(MeasurementError):
        measure.lock_window(np.zeros(15))


def test_has_settled_needs_lock_and_a_still_mean():
    still = np.concatenate([np.full(16, 20e-12), np.full(16, 25e-12)])
    assert measure.has_settled(still)
    # a mean still moving by 30 ps, in either direction, has not settled
    moving = np.concatenate([np.full(16, 50e-12), np.full(16, 20e-12)])
    assert not measure.has_settled(moving)
    assert not measure.has_settled(moving[::-1])
    # one error beyond 250 ps in the last cycles is out of lock
    slipped = still.copy()
    slipped[-3] = -300e-12
    assert not measure.has_settled(slipped)
    assert not measure.has_settled(still[:31])
    with pytest.raises(MeasurementError):
        measure.has_settled(np.concatenate([still, [np.nan]]))


def test_band_overlap_of_known_bands():
    bands = [(100, 200), (150, 260), (240, 400)]
    overlaps = measure.band_overlaps(bands)
    assert overlaps == pytest.approx([50.0, 20 / 110 * 100])
    assert measure.band_overlaps(bands[::-1]) == pytest.approx([20 / 110 * 100, 50.0])


def test_band_overlap_gap_is_negative():
    assert measure.band_overlaps([(100, 200), (220, 300)]) == pytest.approx([-25.0])


def test_band_overlap_refuses_garbled_tables():
    with pytest.raises(MeasurementError):
        measure.band_overlaps([(100, 200)])
    with pytest.raises(MeasurementError):
        measure.band_overlaps([(200, 100), (150, 300)])
    with pytest.raises(MeasurementError):
        measure.band_overlaps([(100, np.nan), (150, 300)])


def test_worst_by_magnitude_in_both_orders():
    assert measure.worst_by_magnitude([-50.0, 30.0]) == -50.0
    assert measure.worst_by_magnitude([30.0, -50.0]) == -50.0
    assert measure.worst_by_magnitude([50.0, -30.0]) == 50.0
    with pytest.raises(MeasurementError):
        measure.worst_by_magnitude([])


def test_slope_of_a_pushing_line():
    supplies = [1.71, 1.80, 1.89]
    frequencies = [625 - 0.09 * 80, 625, 625 + 0.09 * 80]
    assert measure.slope(supplies, frequencies) == pytest.approx(80.0)
    with pytest.raises(MeasurementError):
        measure.slope([1.8, 1.8], [1, 2])


def test_average_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 1e-3, 3e-3)
    assert measure.average_power(time, current, 1.8, 0, 40e-9) == pytest.approx(1.8e-3)
    assert measure.average_power(time, current, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.average_power(time, current, 1.8, 50e-9, 200e-9)


def test_divider_counts_and_errors():
    clock = np.arange(200) * 1.6e-9 + 0.1e-9
    divided = clock[[10, 35, 60, 85]] + 0.5e-9
    counts = measure.cycles_between(clock, divided)
    assert list(counts) == [25, 25, 25]
    assert measure.divider_error_count(counts, 25) == 0
    assert measure.divider_error_count(counts, 24) == 3
    short = measure.cycles_between(clock, clock[[10, 34, 59]] + 0.5e-9)
    assert list(short) == [24, 25]
    assert measure.divider_error_count(short, 25) == 1
    assert measure.divider_error_count(measure.cycles_between(clock, divided[:1]), 25) == 2


def test_high_share_counts_samples_above_threshold():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    samples = [10e-9, 30e-9, 50e-9, 70e-9]
    assert measure.high_share(time, value, samples, 0.9) == 0.5
    assert measure.high_share(time, 1.8 - value, samples, 0.9) == 0.5
    assert measure.high_share(time, value, samples[1:3], 0.9) == 1.0
    with pytest.raises(MeasurementError):
        measure.high_share(time, value, [150e-9], 0.9)
    with pytest.raises(MeasurementError):
        measure.high_share(time, value, [], 0.9)


def test_tone_amplitude_reads_a_sine_beside_a_drift_and_a_fast_ripple():
    time = np.linspace(0, 1e-6, 200001)
    value = (1.5 + 2e3 * time + 4e-3 * np.sin(2 * np.pi * 20e6 * time + 0.3)
             + 10e-3 * np.sin(2 * np.pi * 625e6 * time))
    amplitude = measure.tone_amplitude(time, value, 20e6, 0.1e-6, 0.9e-6)
    assert amplitude == pytest.approx(4e-3, rel=0.01)
    assert measure.tone_amplitude(time, 2 * value, 20e6, 0.1e-6, 0.9e-6) \
        == pytest.approx(8e-3, rel=0.01)


def test_tone_amplitude_refuses_part_periods_and_windows_outside_the_trace():
    time = np.linspace(0, 1e-6, 20001)
    value = np.sin(2 * np.pi * 20e6 * time)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, 20e6, 0.1e-6, 0.925e-6)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, 20e6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value[:-1], 20e6, 0.1e-6, 0.9e-6)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, value, 0, 0.1e-6, 0.9e-6)


def test_rejection_is_supply_over_rail_in_db_and_refuses_a_zero():
    assert measure.rejection_db(10e-3, 2.5e-3) == pytest.approx(12.04, abs=0.01)
    assert measure.rejection_db(2.5e-3, 10e-3) == pytest.approx(-12.04, abs=0.01)
    with pytest.raises(MeasurementError):
        measure.rejection_db(10e-3, 0)
    with pytest.raises(MeasurementError):
        measure.rejection_db(float("nan"), 1e-3)
