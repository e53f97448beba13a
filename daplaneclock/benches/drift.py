"""Drift bench: a band picked at one temperature and supply extreme, held at the other"""

import time

import numpy as np

from .. import decks
from ..measure import MeasurementError
from .common import COMPLIANCE_MARGIN, band_frequencies, finish, preset_level, progress, report


DRIFT_EXTREMES = {"cold": (-40.0, 1.89), "hot": (110.0, 1.71)}


def search_candidates(frequencies, target=decks.TARGET_HZ, window=32):
    """Bands that a count search of the given window could pick for the target.

    A count is within one of its true value, so every band whose mid-range
    frequency lies within target/window of the best band's error may be chosen.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("no band frequencies to search")
    error = np.abs(frequencies - target)
    return [int(band) for band in np.nonzero(error <= error.min() + target / window)[0]]


def band_margin_pct(low, high, target=decks.TARGET_HZ):
    """Distance of the target inside a band's range, as a share of the target; negative outside."""
    if not high > low:
        raise MeasurementError("a band's high end is not above its low end")
    return 100.0 * min(target - low, high - target) / target


def run(corner, behavioural=()):
    """Band picked at one temperature and supply extreme, held at the other."""
    started = time.time()
    worst = []
    for pick, hold in (("cold", "hot"), ("hot", "cold")):
        pick_temp, pick_vdd = DRIFT_EXTREMES[pick]
        hold_temp, hold_vdd = DRIFT_EXTREMES[hold]
        progress(f"drift at {corner.name}: band picked {pick} ({pick_temp:g} C, {pick_vdd:g} V), "
                 f"held {hold} ({hold_temp:g} C, {hold_vdd:g} V)")
        vmid = preset_level(corner, pick_vdd, pick_temp, f"preset_{pick}")
        candidates = search_candidates(band_frequencies(corner, range(16), vmid, pick, pick_vdd,
                                                        pick_temp, behavioural))
        ends = np.array([band_frequencies(corner, candidates, v, f"{pick}_hold_{index}",
                                          hold_vdd, hold_temp, behavioural)
                         for index, v in enumerate((COMPLIANCE_MARGIN,
                                                    hold_vdd - COMPLIANCE_MARGIN))]).T
        margins = [band_margin_pct(*sorted(pair)) for pair in ends]
        for band, margin in zip(candidates, margins):
            report(f"drift_{pick}_to_{hold}_b{band:02d}_pct", margin)
        worst.append(min(margins))
        report(f"drift_{pick}_to_{hold}_pct", min(margins))
    report("drift_margin_pct", min(worst))
    finish("drift", started)
