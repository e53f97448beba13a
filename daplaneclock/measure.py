"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasurementError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time, value = _check_trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    share = (level - v0) / (v1 - v0)
    return t0 + share * (t1 - t0)


def frequency(edges, minimum_periods=3):
    """Mean frequency from a run of edge times, by a straight-line fit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < minimum_periods + 1:
        raise MeasurementError(
            f"{edges.size} edges found, {minimum_periods + 1} needed for a frequency")
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    if period <= 0:
        raise MeasurementError("edge times do not increase")
    return 1.0 / period


def settled_frequency(edges, minimum_periods=6, tolerance=0.01):
    """Mean frequency of a run of edges that must already be steady.

    The mean periods of the first and second halves of the run must agree
    within tolerance, so that a ring still settling is never read as one
    frequency.
    """
    edges = np.asarray(edges, dtype=float)
    value = frequency(edges, minimum_periods)
    periods = np.diff(edges)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[-half:].mean()
    if abs(second - first) > tolerance * min(first, second):
        raise MeasurementError(f"period moved from {first * 1e12:.1f} to {second * 1e12:.1f} ps "
                               "within the run: the oscillator has not settled")
    return value


def phase_errors(reference_edges, divided_edges):
    """Signed error of each divided edge against its nearest reference edge.

    Positive means the divided clock is late.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    divided_edges = np.asarray(divided_edges, dtype=float)
    if reference_edges.size == 0 or divided_edges.size == 0:
        raise MeasurementError("no edges to compare")
    position = np.searchsorted(reference_edges, divided_edges)
    before = reference_edges[np.clip(position - 1, 0, reference_edges.size - 1)]
    after = reference_edges[np.clip(position, 0, reference_edges.size - 1)]
    error_before = divided_edges - before
    error_after = divided_edges - after
    return np.where(np.abs(error_before) <= np.abs(error_after), error_before, error_after)


def lock_window(errors, cycles=16, limit=250e-12):
    """Lock flag and mean error over the last cycles of a phase-error record."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} phase errors, {cycles} needed")
    window = errors[-cycles:]
    locked = bool(np.all(np.abs(window) <= limit))
    return locked, float(np.mean(window))


def has_settled(errors, cycles=16, limit=250e-12, wander=10e-12):
    """True once the last cycles of a phase-error record hold lock and their mean has stopped moving.

    Lock is every error of the last cycles within limit; the mean of those
    cycles must lie within wander of the mean of the cycles before them.
    """
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors hold NaN or infinite values")
    if errors.size < 2 * cycles:
        return False
    locked, mean = lock_window(errors, cycles, limit)
    return bool(locked and abs(mean - errors[-2 * cycles:-cycles].mean()) <= wander)


def band_overlaps(bands):
    """Overlap of each pair of neighbouring bands, as a share of the narrower span.

    bands is a sequence of (f_low, f_high), band 0 first.  A gap gives a
    negative overlap.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasurementError("need at least two bands of (f_low, f_high)")
    if not np.all(np.isfinite(bands)):
        raise MeasurementError("band table holds NaN or infinite values")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(high <= low):
        raise MeasurementError("a band's high end is not above its low end")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * shared / narrower


def worst_by_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasurementError("a slope needs two or more distinct points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("slope input holds NaN or infinite values")
    return float(np.polyfit(x, y, 1)[0])


def average_power(time, supply_current, supply_voltage, start, stop):
    """Mean power drawn from a supply between start and stop.

    supply_current is the current into the circuit from the supply, in amperes.
    """
    time, supply_current = _check_trace(time, supply_current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window lies outside the trace")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    current = np.interp(grid, time, supply_current)
    return supply_voltage * np.trapezoid(current, grid) / (stop - start)


def cycles_between(clock_edges, divided_edges):
    """Number of clock edges in each interval between successive divided edges."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    divided_edges = np.sort(np.asarray(divided_edges, dtype=float))
    if divided_edges.size < 2:
        return np.array([], dtype=int)
    counts = np.searchsorted(clock_edges, divided_edges)
    return np.diff(counts)


def divider_error_count(counts, modulus, intervals=2):
    """Wrong or missing divided cycles of one divider setting."""
    counts = np.asarray(counts, dtype=int)
    wrong = int(np.count_nonzero(counts != modulus))
    missing = max(0, intervals - counts.size)
    return wrong + missing


def high_share(time, value, sample_times, threshold):
    """Share of the sample times at which value lies above threshold."""
    time, value = _check_trace(time, value)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0:
        raise MeasurementError("no sample times")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasurementError("sample times lie outside the trace")
    return float(np.mean(np.interp(sample_times, time, value) > threshold))


def tone_amplitude(time, value, frequency_hz, start, stop, points_per_period=64):
    """Amplitude of the part of value that is a sine at frequency_hz between start and stop.

    The trace is resampled on an even grid and fitted by least squares with
    a straight line beside the sine, so a slow drift does not read as tone.
    The window must hold whole periods, so that a faster ripple (the ring's
    own switching) averages out.
    """
    time, value = _check_trace(time, value)
    if not frequency_hz > 0:
        raise MeasurementError("the tone's frequency must be positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("tone window lies outside the trace")
    periods = (stop - start) * frequency_hz
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasurementError(f"the tone window holds {periods:.3f} periods, not a whole number")
    grid = np.linspace(start, stop, int(round(periods)) * points_per_period, endpoint=False)
    sampled = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency_hz * grid
    columns = np.column_stack([np.ones_like(grid), grid - start, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(columns, sampled, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def rejection_db(supply_amplitude, rail_amplitude):
    """Attenuation in dB of a ripple from the supply to a regulated rail."""
    supply_amplitude, rail_amplitude = float(supply_amplitude), float(rail_amplitude)
    if not (np.isfinite(supply_amplitude) and np.isfinite(rail_amplitude)):
        raise MeasurementError("ripple amplitudes must be finite")
    if supply_amplitude <= 0 or rail_amplitude <= 0:
        raise MeasurementError("ripple amplitudes must be positive")
    return float(20 * np.log10(supply_amplitude / rail_amplitude))
