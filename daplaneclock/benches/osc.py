"""Oscillator bench: tuning table, band overlap, gain, pushing and divider counts"""

import time

import numpy as np

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import read_table, run as run_deck
from .common import (BIAS_SETTLE, COMPLIANCE_MARGIN, EDGE_GAP, PUSHING_BANDS, PUSHING_SUPPLIES,
                     RESET_HOLD, STEPS_PER_CYCLE, WINDOW, _in_parallel, band_frequencies, finish,
                     progress, report)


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

    # tuning curves at the compliance ends
    progress(f"osc at {corner.name}: 16 bands at vctrl {low:.2f} and {high:.2f} V")
    frequencies = np.array(_in_parallel(
        lambda v, tag: band_frequencies(corner, range(16), v, tag, behavioural=behavioural),
        [(low, "tune_low"), (high, "tune_high")])).T / 1e6
    for band in range(16):
        report(f"f_b{band:02d}_low_mhz", frequencies[band, 0])
        report(f"f_b{band:02d}_high_mhz", frequencies[band, 1])
        report(f"kvco_b{band:02d}_mhz_per_v",
               (frequencies[band, 1] - frequencies[band, 0]) / (high - low))
    bands = np.sort(frequencies, axis=1)
    report("f_min_mhz", float(frequencies.min()))
    report("f_max_mhz", float(frequencies.max()))
    report("overlap_min_pct", float(measure.band_overlaps(bands).min()))

    # pushing at fixed vctrl
    progress("osc: pushing at 1.71, 1.80 and 1.89 V in bands 0, 8 and 15")
    vmid = 0.9
    pushed = np.array(_in_parallel(
        lambda supply: band_frequencies(corner, PUSHING_BANDS, vmid, f"push_{supply:.2f}",
                                        vdd=supply, behavioural=behavioural),
        [(supply,) for supply in PUSHING_SUPPLIES])).T / 1e6
    slopes = []
    for row, band in enumerate(PUSHING_BANDS):
        value = measure.slope(PUSHING_SUPPLIES, pushed[row])
        slopes.append(value)
        report(f"pushing_b{band:02d}_mhz_per_v", value)
    report("pushing_mhz_per_v", measure.worst_by_magnitude(slopes))

    # divider at the ring's top frequency, every setting
    progress("osc: divider at band 15, vctrl at VDD, N = 20 to 30")
    top_hz = band_frequencies(corner, [15], vdd, "top", behavioural=behavioural)[0]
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
