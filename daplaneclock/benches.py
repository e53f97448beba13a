"""Oscillator and loop benches"""

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure, shared
from .measure import MeasurementError
from .ngspice import SimulationError, measured, read_table, run

COMPLIANCE_MARGIN = 0.45
PUSHING_SUPPLIES = (1.71, 1.80, 1.89)
PUSHING_BANDS = (0, 8, 15)
# The bias leaves its operating point and settles in up to 100 ns (ff, -40 C, vctrl
# at the bottom of its range, where the V-to-I current is least); a band step
# settles within a ring cycle.
BIAS_SETTLE = 120e-9
BAND_SETTLE = 5e-9
WINDOW = 20e-9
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
    span above its top, lies above the tuning curves at every corner; a sweep
    that still runs faster is run again at a finer step.
    """
    span = max((vctrl - COMPLIANCE_MARGIN) / (vdd - 2 * COMPLIANCE_MARGIN), 0.0)
    guess = (650e6 + 40e6 * band) * (0.75 + 0.25 * min(span, 1.0) + 0.5 * max(span - 1.0, 0.0))
    return 1 / (STEPS_PER_CYCLE * guess)


def sweep_plan(bands):
    """Segments of a band sweep, and the window in which each band is measured.

    The first band waits for the bias to settle from its operating point;
    each later band needs only a few ring cycles.
    """
    segments, windows = [], []
    time = 0.0
    for index, band in enumerate(bands):
        settle = BIAS_SETTLE if index == 0 else BAND_SETTLE
        stop = time + settle + WINDOW
        segments.append(decks.Segment(band, time, stop))
        windows.append((time + settle, stop))
        time = stop
    return segments, windows


def _sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural):
    segments, windows = sweep_plan(bands)
    folder = corner.folder / tag
    run(decks.oscillator_deck(corner, segments, vctrl, vdd, step, behavioural=behavioural,
                              temp=temp), folder, "osc")
    wave = read_table(folder / "osc.dat", ["time", "v(ph0)"])
    edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2)
    return [measure.settled_frequency(edges[(edges > begin) & (edges <= end)])
            for begin, end in windows]


def band_frequencies(corner, bands, vctrl, tag, vdd=None, temp=None, behavioural=()):
    """Frequencies of ph0 in Hz for the bands at one vctrl, divider held, from one sweep.

    Every figure comes from a run of at least 50 steps a cycle: a sweep in
    which some band ran faster than its step allows is run again at a
    fiftieth of a cycle of the fastest band, less a tenth.
    """
    vdd = corner.vdd if vdd is None else vdd
    bands = list(bands)
    step = min(step_guess(band, vctrl, vdd) for band in bands)
    found = _sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural)
    if max(found) * step * STEPS_PER_CYCLE > 1:
        step = 1 / (1.1 * STEPS_PER_CYCLE * max(found))
        found = _sweep(corner, bands, vctrl, vdd, temp, step, f"{tag}_again", behavioural)
        if max(found) * step * STEPS_PER_CYCLE > 1:
            raise MeasurementError(f"{tag}: a band ran faster than {STEPS_PER_CYCLE} steps "
                                   "a cycle twice")
    return np.array(found)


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
    run(decks.oscillator_deck(corner, segments, vctrl, vdd, step, behavioural=behavioural),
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


def osc(corner, behavioural=()):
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


def preset_level(corner, vdd=None, temp=None, tag="preset"):
    """vctrl with preset asserted, from the filter's own divider."""
    vdd = corner.vdd if vdd is None else vdd
    log = run(decks.preset_deck(corner, vdd, temp), corner.folder / tag, "preset")
    return measured(log, "preset_v")


def choose_band(corner, vctrl, target=decks.TARGET_HZ, behavioural=()):
    """The band whose frequency at the preset vctrl lies nearest the target, as the search picks."""
    found = band_frequencies(corner, range(16), vctrl, "band", behavioural=behavioural)
    band = int(np.argmin(np.abs(found - target)))
    return band, found[band]


def loop(corner, shortest=2.0e-6, longest=6.0e-6, initial_error=2e-9, modulus=25, pump_code=1,
         behavioural=()):
    """Whole PLL from preset band and vctrl with a phase error, then lock figures."""
    started = time.time()
    period = 1 / decks.REFERENCE_HZ
    progress(f"loop at {corner.name}: preset level and band")
    vmid = preset_level(corner)
    band, preset_hz = choose_band(corner, vmid, behavioural=behavioural)
    report("preset_v", vmid)
    report("band", band)
    report("preset_mhz", preset_hz / 1e6)

    # release div_rst after a reference edge so that the first divided edge is late
    # by about initial_error; the controller releases it from a reference flop
    reference_delay = 20e-9
    first_edge = reference_delay + 3 * period
    drift = modulus / preset_hz - period
    offset = max(0.5e-9, initial_error - drift)
    release = first_edge + offset
    step = 1 / (STEPS_PER_CYCLE * decks.TARGET_HZ)
    folder = corner.folder / "loop"

    # The divider's latency and the ring's phase at release place the first
    # divided edge, and the reference's own edges before release nudge that
    # phase through the pump and the preset filter, so no earlier run can
    # place it. Each try runs the whole PLL to its first divided edge; a try
    # whose error misses the set one moves the reference by the difference and
    # starts again, and the try that hits it runs on.
    stop = release + longest
    names = ["time", "v(ref)", "v(fdiv)", "v(xpll.vctrl)", "i(vdd)"]
    transient = None
    for attempt in range(1, ATTEMPTS + 1):
        progress(f"loop: whole PLL, band {band}, release at {release * 1e9:.2f} ns, "
                 f"reference delay {reference_delay * 1e9:.3f} ns (try {attempt})")
        deck = decks.loop_deck(corner, band, corner.vdd, release, reference_delay, stop, step,
                               modulus=modulus, pump_code=pump_code, save=None,
                               behavioural=behavioural)
        if transient is None:
            transient = shared.Transient(deck, folder, "loop")
        else:
            transient.load(deck)
        transient.run_to(release + modulus / preset_hz + 10e-9)
        reference, divided = detector_edges(transient.table(names), corner.vdd, release)
        if divided.size == 0:
            raise SimulationError("no divided edge after release")
        first_error = measure.phase_errors(reference, divided[:1])[0]
        if attempt == 1:
            report("divider_latency_ns", (first_error - offset - drift) * 1e9)
        if abs(first_error - initial_error) <= ERROR_TOLERANCE:
            break
        shift = first_error - initial_error
        reference_delay += shift
        first_edge += shift
        if release - first_edge < 0.3e-9:
            raise SimulationError("the reference edge before release would fall too close to it")
    else:
        raise SimulationError(f"the first divided edge missed its {initial_error * 1e9:g} ns "
                              f"error in {ATTEMPTS} tries")
    report("tries", attempt)

    # run on in stretches of eight reference cycles, from the shortest time in
    # which the PLL could lock, until its phase error has settled
    check = release + shortest
    while True:
        transient.run_to(min(check, stop))
        wave = transient.table(names)
        settled = measure.has_settled(measure.phase_errors(*detector_edges(wave, corner.vdd,
                                                                           release)))
        if settled or check >= stop:
            break
        check += 8 * period
    write_table(folder / "loop.dat", wave)
    figures = loop_figures(wave, corner.vdd, release)
    figures["settled"] = int(settled)
    figures["run_us"] = (wave["time"][-1] - release) * 1e6
    for name, value in figures.items():
        report(name, value)
    finish("loop", started)
    return figures, wave


def write_table(path, wave):
    """Columns in the form of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments="")


def detector_edges(wave, vdd, release):
    """Reference edges, and divided edges after release, of a loop run's waveforms."""
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    return reference, divided[divided > release]


def loop_figures(wave, vdd, release, cycles=16):
    """Lock, static phase error and power from a loop run's waveforms."""
    period = 1 / decks.REFERENCE_HZ
    reference, divided = detector_edges(wave, vdd, release)
    errors = measure.phase_errors(reference, divided)
    locked, mean_error = measure.lock_window(errors, cycles)
    stop = wave["time"][-1]
    power = measure.average_power(wave["time"], -wave["i(vdd)"], vdd, stop - cycles * period, stop)
    figures = {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean_error) * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "vctrl_final_v": float(wave["v(xpll.vctrl)"][-1]),
        "power_mw": power * 1e3,
    }
    outside = np.nonzero(np.abs(errors) > 250e-12)[0]
    if locked:
        last = outside[-1] + 1 if outside.size else 0
        figures["settle_us"] = (divided[last] - release) * 1e6
    return figures


def pflag_level(corner, offset, tag):
    """Share of the last four reference cycles in which pflag was high at mid-cycle."""
    folder = corner.folder / tag
    run(decks.pflag_deck(corner, offset), folder, "pflag")
    wave = read_table(folder / "pflag.dat", ["time", "v(ref)", "v(pflag)"])
    edges = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    if edges.size < 6:
        raise MeasurementError(f"{edges.size} reference edges in the pflag run, 6 needed")
    samples = edges[-5:-1] + 0.5 / decks.REFERENCE_HZ
    return measure.high_share(wave["time"], wave["v(pflag)"], samples, corner.vdd / 2)


def pflag(corner, behavioural=()):
    """pflag for a divided clock 2 ns late, 2 ns early and in phase."""
    started = time.time()
    progress(f"pflag at {corner.name}: fdiv 2 ns late, 2 ns early and in phase")
    jobs = [(corner, offset, tag) for offset, tag in
            ((2e-9, "late"), (-2e-9, "early"), (0.0, "in_phase"))]
    late, early, in_phase = _in_parallel(pflag_level, jobs)
    report("pflag_late", late)
    report("pflag_early", early)
    report("pflag_in_phase", in_phase)
    finish("pflag", started)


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


def drift(corner, behavioural=()):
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
