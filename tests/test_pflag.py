"""pflag bench tests"""

import numpy as np
import pytest

from daplaneclock.benches import pflag
from daplaneclock.measure import MeasurementError

PERIOD = 40e-9
VDD = 1.8
START = 20e-9
CYCLES = 8


def reference_clock(step=10e-12):
    time = np.arange(0, START + (CYCLES - 0.1) * PERIOD, step)
    phase = (time - START) % PERIOD
    value = np.where((time >= START) & (phase < PERIOD / 2), VDD, 0.0)
    return time, value


def flag_in_cycles(time, cycles, begin=5e-9, end=35e-9):
    """pflag high from begin to end after the reference edge of each listed cycle."""
    value = np.zeros_like(time)
    for cycle in cycles:
        edge = START + cycle * PERIOD
        value[(time >= edge + begin) & (time < edge + end)] = VDD
    return value


# share of flagged cycles

@pytest.mark.parametrize("cycles, share", [
    ((3, 4, 5, 6), 1.0), ((3,), 0.25), ((4, 5, 6), 0.75), ((), 0.0)])
def test_flag_share_counts_the_last_four_whole_cycles(cycles, share):
    print(f"pflag: high in cycles {cycles}, expect {share}")
    time, reference = reference_clock()
    found = pflag.flag_share(time, reference, flag_in_cycles(time, cycles), VDD, PERIOD)
    assert found == pytest.approx(share)


def test_flag_share_ignores_cycles_before_the_window_and_the_unfinished_last():
    time, reference = reference_clock()
    early = flag_in_cycles(time, (0, 1, 2))
    assert pflag.flag_share(time, reference, early, VDD, PERIOD) == 0.0
    last = flag_in_cycles(time, (7,))
    assert pflag.flag_share(time, reference, last, VDD, PERIOD) == 0.0


def test_flag_share_samples_at_mid_cycle():
    print("pflag: high only in the second half of each cycle")
    time, reference = reference_clock()
    late_half = flag_in_cycles(time, range(CYCLES), begin=25e-9, end=39e-9)
    assert pflag.flag_share(time, reference, late_half, VDD, PERIOD) == 0.0
    first_half = flag_in_cycles(time, range(CYCLES), begin=1e-9, end=15e-9)
    assert pflag.flag_share(time, reference, first_half, VDD, PERIOD) == 0.0


# missing or garbled runs

def test_flag_share_refuses_short_or_garbled_runs():
    time, reference = reference_clock()
    flag = flag_in_cycles(time, (3, 4))
    short = time < START + 4.5 * PERIOD
    with pytest.raises(MeasurementError):
        pflag.flag_share(time[short], reference[short], flag[short], VDD, PERIOD)
    with pytest.raises(MeasurementError):
        pflag.flag_share(time, reference, flag[:-1], VDD, PERIOD)
    broken = flag.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasurementError):
        pflag.flag_share(time, reference, broken, VDD, PERIOD)
    with pytest.raises(MeasurementError):
        pflag.flag_share(time, np.zeros_like(time), flag, VDD, PERIOD)
