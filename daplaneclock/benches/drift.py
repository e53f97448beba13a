"""Drift bench: a band picked at one temperature and supply extreme, held at the other"""

import multiprocessing
import time

import numpy as np

from .. import decks
from ..measure import MeasurementError
from ..ngspice import SimulationError
from .common import (COMPLIANCE_MARGIN, STEPS_PER_CYCLE, cpu_seconds, finish, preset_level,
                     progress, report, search_band, step_guess)
from .tuning import TuningRun, at_fine_step

DRIFT_EXTREMES = {"cold": (-40.0, 1.89), "hot": (110.0, 1.71)}
COUNT_WINDOW = 32
# bands read beside the search's pick, so that every band a count error could
# choose has been measured
NEIGHBOURS = 2
# A candidate ran at most 1.16 times its preset frequency at the top of the
# compliance range at the other extreme (tt, ss and ff), so the hold run's step
# is a fiftieth of a cycle at this multiple of the fastest candidate.
HOLD_HEADROOM = 1.5


def search_candidates(frequencies, target=decks.TARGET_HZ, window=COUNT_WINDOW):
    """Bands that a count search of the given window could pick for the target.

    A count is within one of its true value, so every band whose mid-range
    frequency lies within target/window of the best band's error may be chosen.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("no band frequencies to search")
    error = np.abs(frequencies - target)
    return [int(band) for band in np.nonzero(error <= error.min() + target / window)[0]]


def candidates_of(found, target=decks.TARGET_HZ, window=COUNT_WINDOW):
    """search_candidates over a {band: frequency} map of the bands that were read."""
    bands = sorted(found)
    return [bands[index] for index in
            search_candidates([found[band] for band in bands], target, window)]


def band_margin_pct(low, high, target=decks.TARGET_HZ):
    """Distance of the target inside a band's range, as a share of the target; negative outside."""
    if not high > low:
        raise MeasurementError("a band's high end is not above its low end")
    return 100.0 * min(target - low, high - target) / target


def in_own_process(function, *args):
    """function(*args) in a forked process, which is waited for so that its CPU time counts.

    ngspice's shared library holds one circuit a process, and the bench runs
    four tuning transients.
    """
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)

    def work():
        try:
            sender.send((True, function(*args)))
        except Exception as error:  # noqa: BLE001 - handed back to the parent
            sender.send((False, error))

    process = context.Process(target=work)
    process.start()
    sender.close()
    try:
        done, value = receiver.recv()
    except EOFError:
        process.join()
        raise SimulationError(f"the tuning process ended with code {process.exitcode}")
    process.join()
    if not done:
        raise value
    return value


def pick(corner, vmid, vdd, temp, folder, target=decks.TARGET_HZ):
    """Frequencies at vmid of the bands that the search reads, and of the pick's neighbours."""
    run = TuningRun(corner, vmid, step_guess(15, vmid, vdd), folder, vdd=vdd, temp=temp)

    def read(run):
        run.settle_bias()
        band, found = search_band(lambda code: run.frequency(code, vmid), target)
        for neighbour in range(max(band - NEIGHBOURS, 0), min(band + NEIGHBOURS, 15) + 1):
            found[neighbour] = run.frequency(neighbour, vmid)
        return band, found

    return at_fine_step(run, read)


def hold(corner, bands, ceiling, vdd, temp, folder):
    """Frequencies of the bands at both ends of the compliance range, from one transient."""
    low, high = COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN
    run = TuningRun(corner, low, 1 / (STEPS_PER_CYCLE * ceiling), folder, vdd=vdd, temp=temp)
    run.set(band=bands[0])
    run.settle_bias()
    lows = [run.frequency(band, low) for band in bands]

    # step vctrl, then wait for the V-to-I and the ring's bias to settle again
    run.set(vctrl=high)
    run.settle_bias()
    highs = [run.frequency(band, high) for band in reversed(bands)][::-1]
    return np.column_stack([lows, highs])


def run(corner, behavioural=()):
    """Band picked at one temperature and supply extreme, held at the other."""
    if behavioural:
        raise MeasurementError("the drift bench runs on transistors only")
    started = time.time()
    worst = []
    for picked, held in (("cold", "hot"), ("hot", "cold")):
        pick_temp, pick_vdd = DRIFT_EXTREMES[picked]
        hold_temp, hold_vdd = DRIFT_EXTREMES[held]
        progress(f"drift at {corner.name}: band picked {picked} ({pick_temp:g} C, "
                 f"{pick_vdd:g} V), held {held} ({hold_temp:g} C, {hold_vdd:g} V)")

        # search at the preset level
        vmid = preset_level(corner, pick_vdd, pick_temp, f"preset_{picked}")
        report(f"drift_{picked}_vmid_v", vmid)
        band, found = in_own_process(pick, corner, vmid, pick_vdd, pick_temp,
                                     corner.folder / f"pick_{picked}")
        candidates = candidates_of(found)
        report(f"drift_{picked}_band", band)
        for code in candidates:
            report(f"drift_{picked}_b{code:02d}_mhz", found[code] / 1e6)
        progress(f"drift: picked band {band}, candidates {candidates}, {cpu_seconds():.0f} s CPU")

        # range of each candidate at the other extreme
        ceiling = HOLD_HEADROOM * max(found[code] for code in candidates)
        ends = in_own_process(hold, corner, candidates, ceiling, hold_vdd, hold_temp,
                              corner.folder / f"hold_{picked}")
        margins = []
        for code, (low, high) in zip(candidates, ends):
            margins.append(band_margin_pct(low, high))
            report(f"drift_{picked}_to_{held}_b{code:02d}_low_mhz", low / 1e6)
            report(f"drift_{picked}_to_{held}_b{code:02d}_high_mhz", high / 1e6)
            report(f"drift_{picked}_to_{held}_b{code:02d}_pct", margins[-1])
        worst.append(min(margins))
        report(f"drift_{picked}_to_{held}_pct", min(margins))
        progress(f"drift: {picked} to {held} done, {cpu_seconds():.0f} s CPU")
    report("drift_margin_pct", min(worst))
    finish("drift", started)
