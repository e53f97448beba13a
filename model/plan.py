"""The plan's starting values"""

import numpy as np

from .linear import filter_for_crossover
from .parameters import BandTable, LoopParameters

KVCO_HZ_PER_V = 200e6
ICP_A = 50e-6
CROSSOVER_HZ = 1.0e6
RATIO = 21
PRESET_V = 0.84
BAND_STEP = 1.085
CENTRE_BAND = 6
# vctrl points: bottom of compliance, end of the flat floor, preset, top of compliance
BAND_POINTS_V = (0.45, 0.67, 0.84, 1.35)
BAND_SHAPE = (0.93, 0.946, 1.0, 1.163)


def plan_parameters(modulus=25, **changes):
    """Loop parameters from the plan's starting values, not from a simulation.

    The filter is sized as circuits/filter.spice sizes it: Kvco of 200 MHz/V,
    50 uA, N = 25, a 1.0 MHz crossover and C1/C2 = 20.
    """
    r, c1, c2 = filter_for_crossover(KVCO_HZ_PER_V, ICP_A, 25, CROSSOVER_HZ, RATIO)
    values = dict(modulus=modulus, kvco_hz_per_v=KVCO_HZ_PER_V, icp_up_a=ICP_A,
                  icp_down_a=ICP_A, r_ohm=r, c1_f=c1, c2_f=c2, pump_code=1,
                  preset_v=PRESET_V)
    values.update(changes)
    return LoopParameters(**values)


def plan_bands(scale=1.0):
    """A made-up table of 16 bands in steps of 8.5 %, band 6 at 625 MHz at the preset level.

    Each band is flat below 0.67 V and rises at 200 MHz/V near 625 MHz, as
    the first ring does at tt; the steps follow the plan's range budget.
    """
    centres = 625e6 * scale * BAND_STEP ** (np.arange(16) - CENTRE_BAND)
    return BandTable(BAND_POINTS_V, np.outer(centres, BAND_SHAPE))
