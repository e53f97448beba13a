"""Oscillator bench: tuning table, band overlap, gain, pushing and divider counts"""

import time

import numpy as np

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import read_table, run as run_deck
from .common import (BIAS_SETTLE, COMPLIANCE_MARGIN, EDGE_GAP, PUSHING_SUPPLIES, RESET_HOLD,
                     STEPS_PER_CYCLE, WINDOW, band_frequencies, cpu_seconds, finish, progress,
                     report, step_guess)

BANDS = range(16)
PUSHING_LEVEL = 0.9
# Band 15 at the bottom of the compliance range runs at up to 0.92 of its speed
# at the top (ss), so the low sweep's step is set from this share of the fastest
# band, and a sweep that still runs faster is run again.
LOW_SHARE = 0.96
# The step guess for band 15 at VDD falls 2 % short at ff, so the top run is
# given this much headroom to avoid running it twice.
TOP_HEADROOM = 1.1


def sweep(corner, bands, vctrl, tag, ceiling, vdd=None, behavioural=(), temp=None):
    """Frequencies in Hz of the bands at one vctrl, at a fiftieth of the ceiling's cycle.

    band_frequencies runs the sweep again in longer windows if a band was too
    slow for its window, and at a fiftieth of the fastest band's cycle, less
    a tenth, if some band ran above the ceiling.
    """
    return band_frequencies(corner, bands, vctrl, tag, vdd, temp, behavioural,
                            step=1 / (STEPS_PER_CYCLE * ceiling))


def relative_pushing(supplies, frequencies):
    """Slope of frequency against supply, as a share of the mean frequency, per volt."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(frequencies > 0):
        raise MeasurementError("pushing needs positive frequencies")
    return measure.slope(supplies, frequencies) / float(frequencies.mean())


def divided_counts(corner, band, vctrl, moduli, frequency_hint, tag, behavioural=()):
    """Every divider setting in one run, reloaded through div_rst in turn.

    Each setting runs 3.6 N cycles of the hinted frequency after its release,
    at least two whole divided cycles after the first edge. Returns, for each,
    the input cycles between fdiv edges and the first edge's latency beyond
    N cycles, and the input frequency.
    """
    vdd = corner.vdd
    segments, time = [], 0.0
    for index, modulus in enumerate(moduli):
        release = time + (BIAS_SETTLE if index == 0 else RESET_HOLD)
        stop = release + 3.6 * modulus / frequency_hint + RESET_HOLD
        segments.append(decks.Segment(band, time, stop, modulus, release))
        time = stop + EDGE_GAP
    step = 1 / (1.1 * STEPS_PER_CYCLE * frequency_hint)
    folder = corner.folder / tag
    run_deck(decks.oscillator_deck(corner, segments, vctrl, vdd, step, behavioural=behavioural),
        folder, "osc")
    wave = read_table(folder / "osc.dat", ["time", "v(dclk)", "v(fdiv)"])
    clock = measure.crossings(wave["time"], wave["v(dclk)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    frequency = measure.settled_frequency(clock[(clock > BIAS_SETTLE - WINDOW)
                                                & (clock <= BIAS_SETTLE)])
    if frequency * step * STEPS_PER_CYCLE > 1:
        raise MeasurementError(f"{tag}: the divider input ran faster than {STEPS_PER_CYCLE} "
                               "steps a cycle")
    results = []
    for segment in segments:
        inside = clock[(clock > segment.release) & (clock <= segment.stop)]
        edges = divided[(divided > segment.release) & (divided <= segment.stop)]
        counts = measure.cycles_between(inside, edges)
        latency = edges[0] - segment.release - segment.modulus / frequency if edges.size else None
        results.append((counts, latency, frequency))
    return results


def run(corner, behavioural=()):
    """Tuning table, band overlap, gain, pushing and divider counts."""
    vdd = corner.vdd
    low, high = COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN
    started = time.time()

    # find the ring's top frequency
    progress(f"osc at {corner.name}: band 15 with vctrl at VDD")
    guess = 1 / (STEPS_PER_CYCLE * step_guess(15, vdd, vdd))
    top_hz = sweep(corner, [15], vdd, "top", TOP_HEADROOM * guess, behavioural=behavioural)[0]
    report("f_top_mhz", top_hz / 1e6)
    progress(f"osc: top found, {cpu_seconds():.0f} s CPU")

    # sweep the tuning curves at the compliance ends
    progress(f"osc: 16 bands at vctrl {high:.2f} and {low:.2f} V")
    upper = sweep(corner, BANDS, high, "tune_high", top_hz, behavioural=behavioural)
    lower = sweep(corner, BANDS, low, "tune_low", LOW_SHARE * upper.max(),
                  behavioural=behavioural)
    frequencies = np.column_stack([lower, upper]) / 1e6
    for band in BANDS:
        report(f"f_b{band:02d}_low_mhz", frequencies[band, 0])
        report(f"f_b{band:02d}_high_mhz", frequencies[band, 1])
        report(f"kvco_b{band:02d}_mhz_per_v",
               (frequencies[band, 1] - frequencies[band, 0]) / (high - low))
    bands = np.sort(frequencies, axis=1)
    report("f_min_mhz", float(frequencies.min()))
    report("f_max_mhz", float(frequencies.max()))
    report("overlap_min_pct", float(measure.band_overlaps(bands).min()))
    progress(f"osc: tuning curves done, {cpu_seconds():.0f} s CPU")

    # measure pushing in every band at the supply ends
    # The least-squares slope through three equally spaced supplies does not
    # depend on the middle point, so only the two ends are run.
    supplies = (min(PUSHING_SUPPLIES), max(PUSHING_SUPPLIES))
    progress(f"osc: pushing at {supplies[0]:.2f} and {supplies[1]:.2f} V, vctrl "
             f"{PUSHING_LEVEL:.2f} V, every band")
    pushed = np.column_stack([sweep(corner, BANDS, PUSHING_LEVEL, f"push_{supply:.2f}",
                                    upper.max(), vdd=supply, behavioural=behavioural)
                              for supply in supplies])
    absolute, relative = [], []
    for band in BANDS:
        absolute.append(measure.slope(supplies, pushed[band]) / 1e6)
        relative.append(relative_pushing(supplies, pushed[band]))
        report(f"pushing_b{band:02d}_mhz_per_v", absolute[-1])
        report(f"pushing_b{band:02d}_per_v", relative[-1])
    report("pushing_mhz_per_v", measure.worst_by_magnitude(absolute))
    report("pushing_worst_per_v", measure.worst_by_magnitude(relative))
    report("pushing_worst_band", int(np.argmax(np.abs(relative))))
    progress(f"osc: pushing done, {cpu_seconds():.0f} s CPU")

    # count every divider setting at the ring's top frequency
    progress("osc: divider at band 15, vctrl at VDD, N = 20 to 30")
    errors = 0
    moduli = range(20, 31)
    for modulus, (counts, latency, frequency) in zip(
            moduli, divided_counts(corner, 15, vdd, moduli, top_hz, "divide", behavioural)):
        wrong = measure.divider_error_count(counts, modulus)
        errors += wrong
        report(f"divider_n{modulus}_errors", wrong)
    report("divider_top_mhz", frequency / 1e6)
    report("divider_errors", errors)
    finish("osc", started)
