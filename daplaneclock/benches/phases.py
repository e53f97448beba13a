"""Phase spacing bench"""

import time

import numpy as np

from .. import decks, measure
from ..measure import MeasurementError
from .common import finish, preset_level, progress, report
from .tuning import BAND_SETTLE, TuningRun, at_fine_step

PHASES = 5
IDEAL_DEGREES = 360.0 / PHASES
TAP_ORDER = (0, 2, 4, 1, 3)
STEPS_PER_CYCLE = 100
CYCLES = 8
EDGES = ("rise", "fall")


def phase_spacings(edges, cycles):
    """Mean spacing in degrees from each phase to the next in time order, over the last cycles.

    edges holds the edge times of ph0 to ph4, one array a phase, in the order
    that the outputs are meant to follow. For each of the last cycles of ph0,
    every other phase is placed by its first edge after the ph0 edge, as a
    share of that ph0 period, so a phase out of order gives a spacing far from
    72 degrees or a negative one.
    """
    if len(edges) != PHASES:
        raise MeasurementError(f"{len(edges)} phases given, {PHASES} expected")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for index, times in enumerate(edges):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasurementError(f"ph{index} edges are not a finite 1-D array")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"ph{index} edges do not increase")
    reference = edges[0]
    if reference.size < cycles + 1:
        raise MeasurementError(f"{reference.size} ph0 edges, {cycles + 1} needed")

    # place every phase within each of the last ph0 periods
    spacings = []
    for start, stop in zip(reference[-cycles - 1:-1], reference[-cycles:]):
        positions = [0.0]
        for index, times in enumerate(edges[1:], start=1):
            following = times[times > start]
            if following.size == 0 or following[0] >= stop:
                raise MeasurementError(f"ph{index} has no edge within the ph0 period "
                                       f"from {start * 1e9:.3f} ns")
            positions.append(360.0 * (following[0] - start) / (stop - start))
        positions.append(360.0)
        spacings.append(np.diff(positions))
    return np.mean(spacings, axis=0)


def spacing_error(spacings):
    """Worst distance from 72 degrees of a set of spacings."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0 or not np.all(np.isfinite(spacings)):
        raise MeasurementError("no finite spacings")
    return float(np.max(np.abs(spacings - IDEAL_DEGREES)))


def duty_cycle(rises, falls):
    """Mean share of each period, in percent, from a rising edge to the next falling one."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasurementError("a duty cycle needs two finite rising edges or more")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from "
                                   f"{start * 1e9:.3f} ns")
        shares.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(shares))


def feed_skew(tap_edges, feed_edges, begin):
    """Delay of the divider feed less the mean delay of the four dummy feeds.

    tap_edges and feed_edges hold, for taps 0 to 4, the edges of a tap and
    the opposite edges of its feed inverter's output; tap 0 feeds the
    prescaler and the others feed its replicas.
    """
    delays = []
    for tap, (inputs, outputs) in enumerate(zip(tap_edges, feed_edges)):
        inputs = np.asarray(inputs, dtype=float)
        inputs = inputs[inputs > begin]
        outputs = np.asarray(outputs, dtype=float)
        if inputs.size == 0:
            raise MeasurementError(f"tap {tap} has no edge after {begin * 1e9:.3f} ns")
        position = np.searchsorted(outputs, inputs)
        paired = position < outputs.size
        if not np.any(paired):
            raise MeasurementError(f"feed {tap} has no edge after its tap's")
        delays.append(np.mean(outputs[position[paired]] - inputs[paired]))
    return float(delays[0] - np.mean(delays[1:]))


def run(corner):
    """Phase spacing at 625 MHz in the band the search picks, started from DC."""
    started = time.time()
    vdd = corner.vdd
    target = decks.TARGET_HZ
    progress(f"phases at {corner.name}: preset level")
    vmid = preset_level(corner)
    report("preset_v", vmid)

    # search, lock level and spacing in one transient
    taps = [f"v(xoscillator.tap{tap})" for tap in range(PHASES)]
    feeds = ["v(dclk)"] + [f"v(xoscillator.feed{tap})" for tap in range(1, PHASES)]
    outputs = [f"v(ph{phase})" for phase in range(PHASES)]
    tuning = TuningRun(corner, vmid, 1 / (STEPS_PER_CYCLE * target), corner.folder / "phases",
                       vectors=outputs + taps + feeds, prescaler=True)
    progress("phases: bias, band search and lock level")

    def search(tuning):
        tuning.settle_bias()
        band = tuning.search(target, vmid)
        return (band,) + tuning.lock_level(band, target, vmid)

    band, level, found = at_fine_step(tuning, search)
    report("band", band)
    report("vctrl_v", level)

    # run on at the lock level; the search may have left the ring in a neighbouring band
    progress(f"phases: {CYCLES} cycles in band {band} at vctrl {level:.4f} V")
    tuning.set(band, level)
    begin = tuning.now
    tuning.advance(BAND_SETTLE + (CYCLES + 2) / found)
    wave = tuning.table()

    def crossings(node, edge):
        times = measure.crossings(wave["time"], wave[node], vdd / 2, edge)
        return times[times > begin + BAND_SETTLE]

    report("frequency_mhz", measure.frequency(crossings("v(ph0)", "rise")) / 1e6)

    # spacings of the outputs, and of the taps behind them
    worst = []
    for edge in EDGES:
        output = phase_spacings([crossings(node, edge) for node in outputs], CYCLES)
        ring = phase_spacings([crossings(taps[tap], edge) for tap in TAP_ORDER], CYCLES)
        for index, value in enumerate(output):
            report(f"spacing_{edge}_{index}_deg", value)
        report(f"spacing_{edge}_error_deg", spacing_error(output))
        report(f"tap_spacing_{edge}_error_deg", spacing_error(ring))
        worst.append(spacing_error(output))

    # duty cycle of the outputs
    duties = [duty_cycle(crossings(node, "rise"), crossings(node, "fall")) for node in outputs]
    report("duty_min_pct", min(duties))
    report("duty_max_pct", max(duties))

    # prescaler load against its replicas, as the feed inverters see them
    for edge, opposite in zip(EDGES, reversed(EDGES)):
        skew = feed_skew([crossings(node, edge) for node in taps],
                         [crossings(node, opposite) for node in feeds], begin + BAND_SETTLE)
        report(f"feed_skew_{edge}_ps", skew * 1e12)

    report("spacing_error_deg", max(worst))
    finish("phases", started)
