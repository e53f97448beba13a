"""Supply jitter measurement tests"""

import numpy as np
import pytest

from daplaneclock.benches import supply
from daplaneclock.measure import MeasurementError

FREQUENCY = 625e6
RIPPLE = 20e6
WINDOW = supply.WINDOW_PERIODS / RIPPLE


def edges(sine_pp=20e-12, walk=0.3e-12, drift=100e-12, settle=150e-9, seed=1,
          harmonic=1, frequency=FREQUENCY, start=200e-9):
    """Rising edges of an open ring: a periodic error at the ripple, a random walk and a drift.

    The walk takes one normal step of the given rms a cycle, and the drift is
    the tail of an exponential settling that started before the window.
    """
    generator = np.random.default_rng(seed)
    ideal = start + np.arange(int(WINDOW * frequency)) / frequency
    error = np.cumsum(generator.normal(0.0, walk, ideal.size))
    error += drift * np.exp(-ideal / settle)
    error += sine_pp / 2 * np.sin(2 * np.pi * harmonic * RIPPLE * ideal + 0.7)
    return ideal + error


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_a_20_ps_ripple_error_beside_walk_and_drift(seed):
    print(f"supply: 20 ps at 20 MHz, random walk and drift, seed {seed}")
    train = edges(seed=seed)
    assert supply.line_error_pp(train) > 25e-12
    assert supply.periodic_error_pp(train) == pytest.approx(20e-12, rel=0.05)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_walk_and_drift_alone_stay_under_5_ps(seed):
    print(f"supply: random walk and drift without a ripple error, seed {seed}")
    assert supply.periodic_error_pp(edges(sine_pp=0.0, seed=seed)) < 5e-12


def test_a_factor_of_two_is_caught():
    print("supply: 40 ps and 10 ps against 20 ps")
    assert supply.periodic_error_pp(edges(sine_pp=40e-12)) == pytest.approx(40e-12, rel=0.05)
    assert supply.periodic_error_pp(edges(sine_pp=10e-12)) == pytest.approx(10e-12, rel=0.1)


def test_the_second_harmonic_counts():
    print("supply: 20 ps at 40 MHz")
    train = edges(sine_pp=20e-12, harmonic=2, walk=0.0, drift=0.0)
    assert supply.periodic_error_pp(train) == pytest.approx(20e-12, rel=0.01)


def test_clean_ring_at_500_and_750_mhz():
    print("supply: 30 ps at 500 MHz and 750 MHz with nothing else")
    for frequency in (500e6, 750e6):
        train = edges(sine_pp=30e-12, walk=0.0, drift=0.0, frequency=frequency)
        assert supply.periodic_error_pp(train) == pytest.approx(30e-12, rel=0.01)
        assert supply.line_error_pp(train) == pytest.approx(30e-12, rel=0.05)


def test_a_growing_ripple_error_is_not_steady():
    print("supply: ripple error that doubles across the window")
    steady = edges(walk=0.0, drift=0.0)
    assert supply.steady_ripple(steady) == pytest.approx(20e-12, rel=0.01)
    ideal = 200e-9 + np.arange(steady.size) / FREQUENCY
    growing = ideal + (ideal - ideal[0]) / WINDOW * 20e-12 * np.sin(2 * np.pi * RIPPLE * ideal)
    assert supply.steady_ripple(growing) is None


def test_missing_or_garbled_edges_fail():
    print("supply: short, empty, unordered, gapped and NaN edge trains")
    good = edges()
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp(good[:good.size // 2])
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp([])
    with pytest.raises(MeasurementError):
        supply.line_error_pp(good[:3])
    gapped = np.delete(good, 100)
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp(gapped)
    unordered = good.copy()
    unordered[[50, 51]] = unordered[[51, 50]]
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp(unordered)
    garbled = good.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp(garbled)
    with pytest.raises(MeasurementError):
        supply.line_error_pp(garbled)
    with pytest.raises(MeasurementError):
        supply.periodic_error_pp(good, ripple_hz=0.0)
