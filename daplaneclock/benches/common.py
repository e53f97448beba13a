"""Bench plumbing and the oscillator sweeps that several benches share"""

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import measured, read_table, run

COMPLIANCE_MARGIN = 0.45
PUSHING_SUPPLIES = (1.71, 1.80, 1.89)
PUSHING_BANDS = (0, 8, 15)
# The bias leaves its operating point and settles in up to 100 ns (ff, -40 C, vctrl
# at the bottom of its range, where the V-to-I current is least); a band step
# settles within a ring cycle.
BIAS_SETTLE = 120e-9
BAND_SETTLE = 5e-9
WINDOW = 20e-9
# a band too slow to leave enough edges in WINDOW is measured again in this one
LONG_WINDOW = 4 * WINDOW
RESET_HOLD = 5e-9
EDGE_GAP = 1e-9
STEPS_PER_CYCLE = 50
# the loop bench's first divided edge must land within this of its set error
ERROR_TOLERANCE = 0.25e-9
ATTEMPTS = 4
# signoff hands each command one core and runs as many commands at once as the
# machine has cores, so a bench runs its simulations one after another unless
# told otherwise while designing
WORKERS = max(1, int(os.environ.get("DAPLANECLOCK_WORKERS", "1")))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    """CPU time of this process and of the simulations it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def finish(bench, started):
    """Close a bench with its wall and CPU time, in the form tools/bench_times.py reads."""
    progress(f"{bench} done in {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s CPU")


def _in_parallel(function, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def step_guess(band, vctrl, vdd):
    """A fiftieth of a cycle at a first guess of the ring's frequency.

    The guess, 650 MHz plus 40 MHz a band at the top of the compliance range,
    a quarter less at its bottom and half as much again for each compliance
    span above its top, lies above the tuning curves at tt and ss. At ff the
    top bands outrun it (band 15 at 1473 MHz at the top of the range against
    1250 MHz), and a sweep or tuning run that runs faster than its step
    allows is run again at a finer one.
    """
    span = max((vctrl - COMPLIANCE_MARGIN) / (vdd - 2 * COMPLIANCE_MARGIN), 0.0)
    guess = (650e6 + 40e6 * band) * (0.75 + 0.25 * min(span, 1.0) + 0.5 * max(span - 1.0, 0.0))
    return 1 / (STEPS_PER_CYCLE * guess)


def sweep_plan(bands, window=WINDOW):
    """Segments of a band sweep, and the window in which each band is measured.

    The first band waits for the bias to settle from its operating point;
    each later band needs only a few ring cycles.
    """
    segments, windows = [], []
    time = 0.0
    for index, band in enumerate(bands):
        settle = BIAS_SETTLE if index == 0 else BAND_SETTLE
        stop = time + settle + window
        segments.append(decks.Segment(band, time, stop))
        windows.append((time + settle, stop))
        time = stop
    return segments, windows


def _run_sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural, window):
    segments, windows = sweep_plan(bands, window)
    folder = corner.folder / tag
    run(decks.oscillator_deck(corner, segments, vctrl, vdd, step, behavioural=behavioural,
                              temp=temp), folder, "osc")
    wave = read_table(folder / "osc.dat", ["time", "v(ph0)"])
    edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2)
    return [measure.settled_frequency(edges[(edges > begin) & (edges <= end)])
            for begin, end in windows]


def _sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural):
    """Frequencies of the bands from one sweep, or from a second in longer windows.

    A band too slow for its window leaves too few edges in it, and the whole
    sweep is then run again with every window LONG_WINDOW long.
    """
    try:
        return _run_sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural, WINDOW)
    except MeasurementError as error:
        progress(f"sweep {tag}: {error}; again with {LONG_WINDOW * 1e9:.0f} ns windows")
        return _run_sweep(corner, bands, vctrl, vdd, temp, step, f"{tag}_long", behavioural,
                          LONG_WINDOW)


def band_frequencies(corner, bands, vctrl, tag, vdd=None, temp=None, behavioural=(), step=None):
    """Frequencies of ph0 in Hz for the bands at one vctrl, divider held, from one sweep.

    The step is the one given, or else the finest step_guess of the bands. A
    sweep in which a band was too slow for its window is run again with
    windows four times as long. Every figure comes from a run of at least 50
    steps a cycle: a sweep in which some band ran faster than its step
    allows is run again at a fiftieth of a cycle of the fastest band, less a
    tenth.
    """
    vdd = corner.vdd if vdd is None else vdd
    bands = list(bands)
    if step is None:
        step = min(step_guess(band, vctrl, vdd) for band in bands)
    found = _sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural)
    if max(found) * step * STEPS_PER_CYCLE > 1:
        step = 1 / (1.1 * STEPS_PER_CYCLE * max(found))
        found = _sweep(corner, bands, vctrl, vdd, temp, step, f"{tag}_again", behavioural)
        if max(found) * step * STEPS_PER_CYCLE > 1:
            raise MeasurementError(f"{tag}: a band ran faster than {STEPS_PER_CYCLE} steps "
                                   "a cycle twice")
    return np.array(found)


def preset_level(corner, vdd=None, temp=None, tag="preset"):
    """vctrl with preset asserted, from the filter's own divider."""
    vdd = corner.vdd if vdd is None else vdd
    log = run(decks.preset_deck(corner, vdd, temp), corner.folder / tag, "preset")
    return measured(log, "preset_v")


def search_band(frequency_of, target, start=8, bands=16):
    """The band that the controller's search picks, and the frequencies it read on the way.

    frequency_of(band) gives a band's frequency at the preset vctrl. Binary
    steps from the start band move down from a band above the target and up
    from one below it, and the last band is then compared with its neighbour
    on the target's side; the nearer of the two is picked.
    """
    found = {}

    def read(band):
        if band not in found:
            found[band] = float(frequency_of(band))
            if not (np.isfinite(found[band]) and found[band] > 0):
                raise MeasurementError(f"band {band} read {found[band]} Hz")
        return found[band]

    band, stride = start, start // 2
    while stride:
        band += -stride if read(band) > target else stride
        stride //= 2
    neighbour = band - 1 if read(band) > target else band + 1
    if 0 <= neighbour < bands and abs(read(neighbour) - target) < abs(found[band] - target):
        band = neighbour
    return band, found


def write_table(path, wave):
    """Columns in the form of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments="")
