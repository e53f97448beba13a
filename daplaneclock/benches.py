"""Oscillator and loop benches"""

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure
from .measure import MeasurementError
from .ngspice import SimulationError, measured, read_table, run

COMPLIANCE_MARGIN = 0.45
PUSHING_SUPPLIES = (1.71, 1.80, 1.89)
PUSHING_BANDS = (0, 8, 15)
SETTLE_SECONDS = 15e-9
TUNE_STOP = 40e-9
TUNE_STEP = 12e-12
WORKERS = int(os.environ.get("DAPLANECLOCK_WORKERS", "4"))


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


def oscillator_frequency(corner, band, vctrl, vdd, tag, behavioural=(), temp=None):
    """Frequency of ph0 in Hz, divider held in reset."""
    folder = corner.folder / tag
    deck = decks.oscillator_deck(corner, band, vctrl, vdd, TUNE_STOP, TUNE_STEP,
                                 behavioural=behavioural, temp=temp)
    run(deck, folder, "osc")
    wave = read_table(folder / "osc.dat", ["time", "v(ph0)"])
    edges = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2)
    edges = edges[edges > SETTLE_SECONDS]
    return measure.frequency(edges, minimum_periods=5)


def divided_counts(corner, band, vctrl, modulus, frequency_hint, tag, behavioural=()):
    """Input cycles between fdiv edges, and the first edge's latency beyond N cycles."""
    vdd = corner.vdd
    release = SETTLE_SECONDS + 5e-9
    stop = release + 3.6 * modulus / frequency_hint + 10e-9
    step = min(TUNE_STEP, 1 / (50 * frequency_hint))
    folder = corner.folder / tag
    deck = decks.oscillator_deck(corner, band, vctrl, vdd, stop, step, modulus=modulus,
                                 release=release, behavioural=behavioural)
    run(deck, folder, "osc")
    wave = read_table(folder / "osc.dat", ["time", "v(dclk)", "v(fdiv)"])
    clock = measure.crossings(wave["time"], wave["v(dclk)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    divided = divided[divided > release]
    counts = measure.cycles_between(clock, divided)
    clock_after = clock[clock > SETTLE_SECONDS]
    frequency = measure.frequency(clock_after, minimum_periods=5)
    latency = None
    if divided.size:
        latency = divided[0] - release - modulus / frequency
    return counts, latency, frequency


def osc(corner, behavioural=()):
    """Tuning table, band overlap, gain, pushing and divider counts."""
    vdd = corner.vdd
    low, high = COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN
    started = time.time()

    # tuning curves at the compliance ends
    progress(f"osc at {corner.name}: 16 bands at vctrl {low:.2f} and {high:.2f} V")
    jobs = [(corner, band, v, vdd, f"tune_b{band:02d}_{index}", behavioural)
            for band in range(16) for index, v in enumerate((low, high))]
    frequencies = np.array(_in_parallel(oscillator_frequency, jobs)).reshape(16, 2) / 1e6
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
    jobs = [(corner, band, vmid, supply, f"push_b{band:02d}_{supply:.2f}", behavioural)
            for band in PUSHING_BANDS for supply in PUSHING_SUPPLIES]
    pushed = np.array(_in_parallel(oscillator_frequency, jobs)).reshape(len(PUSHING_BANDS), -1) / 1e6
    slopes = []
    for row, band in enumerate(PUSHING_BANDS):
        value = measure.slope(PUSHING_SUPPLIES, pushed[row])
        slopes.append(value)
        report(f"pushing_b{band:02d}_mhz_per_v", value)
    report("pushing_mhz_per_v", measure.worst_by_magnitude(slopes))

    # divider at the ring's top frequency, every setting
    progress("osc: divider at band 15, vctrl at VDD, N = 20 to 30")
    top_hint = frequencies[15].max() * 1e6
    jobs = [(corner, 15, vdd, modulus, top_hint, f"divide_n{modulus}", behavioural)
            for modulus in range(20, 31)]
    errors = 0
    for modulus, (counts, latency, frequency) in zip(range(20, 31),
                                                      _in_parallel(divided_counts, jobs)):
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
    jobs = [(corner, band, vctrl, corner.vdd, f"band_b{band:02d}", behavioural)
            for band in range(16)]
    frequencies = np.array(_in_parallel(oscillator_frequency, jobs))
    band = int(np.argmin(np.abs(frequencies - target)))
    return band, frequencies[band]


def loop(corner, settle=5.0e-6, initial_error=2e-9, modulus=25, pump_code=1, behavioural=()):
    """Whole PLL from preset band and vctrl with a phase error, then lock figures."""
    started = time.time()
    period = 1 / decks.REFERENCE_HZ
    progress(f"loop at {corner.name}: preset level and band")
    vmid = preset_level(corner)
    band, preset_hz = choose_band(corner, vmid, behavioural=behavioural)
    report("preset_v", vmid)
    report("band", band)
    report("preset_mhz", preset_hz / 1e6)

    progress("loop: divider latency at the preset frequency")
    _, latency, _ = divided_counts(corner, band, vmid, modulus, preset_hz,
                                   "latency", behavioural)
    if latency is None:
        raise SimulationError("divider gave no edge after release")
    report("divider_latency_ns", latency * 1e9)

    # release div_rst after a reference edge so that the first divided edge is late
    # by about initial_error; the controller releases it from a reference flop
    reference_delay = 20e-9
    first_edge = reference_delay + 3 * period
    drift = modulus / preset_hz - period
    offset = max(0.5e-9, initial_error - latency - drift)
    release = first_edge + offset
    step = 1 / (50 * decks.TARGET_HZ)
    folder = corner.folder / "loop"

    # probe the first divided edge, then move the reference to give the set error
    # The divider can start up to one ring cycle late, depending on the ring's
    # phase at release, so the latency alone cannot place the first edge.
    progress("loop: probe of the first divided edge")
    probe_stop = release + modulus / preset_hz + 10e-9
    deck = decks.loop_deck(corner, band, corner.vdd, release, reference_delay, probe_stop, step,
                           modulus=modulus, pump_code=pump_code, save="probe.dat",
                           behavioural=behavioural)
    run(deck, folder, "probe")
    wave = read_table(folder / "probe.dat", ["time", "v(ref)", "v(fdiv)"])
    reference = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], corner.vdd / 2)
    divided = divided[divided > release]
    if divided.size == 0:
        raise SimulationError("no divided edge in the probe run")
    shift = measure.phase_errors(reference, divided[:1])[0] - initial_error
    reference_delay += shift
    if release - (first_edge + shift) < 0.3e-9:
        raise SimulationError("the reference edge before release would fall too close to it")

    stop = release + settle
    progress(f"loop: whole PLL, band {band}, release at {release * 1e9:.2f} ns, "
             f"{stop * 1e6:.2f} us")
    deck = decks.loop_deck(corner, band, corner.vdd, release, reference_delay, stop, step,
                           modulus=modulus, pump_code=pump_code, behavioural=behavioural)
    run(deck, folder, "loop")
    wave = read_table(folder / "loop.dat", ["time", "v(ref)", "v(fdiv)", "v(xpll.vctrl)",
                                            "i(vdd)"])
    figures = loop_figures(wave, corner.vdd, release)
    for name, value in figures.items():
        report(name, value)
    finish("loop", started)
    return figures, wave


def loop_figures(wave, vdd, release, cycles=16):
    """Lock, static phase error and power from a loop run's waveforms."""
    period = 1 / decks.REFERENCE_HZ
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    divided = divided[divided > release]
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
        jobs = [(corner, band, vmid, pick_vdd, f"{pick}_b{band:02d}", behavioural, pick_temp)
                for band in range(16)]
        candidates = search_candidates(_in_parallel(oscillator_frequency, jobs))
        jobs = [(corner, band, v, hold_vdd, f"{pick}_hold_b{band:02d}_{index}", behavioural,
                 hold_temp)
                for band in candidates
                for index, v in enumerate((COMPLIANCE_MARGIN, hold_vdd - COMPLIANCE_MARGIN))]
        ends = np.array(_in_parallel(oscillator_frequency, jobs)).reshape(-1, 2)
        margins = [band_margin_pct(*sorted(pair)) for pair in ends]
        for band, margin in zip(candidates, margins):
            report(f"drift_{pick}_to_{hold}_b{band:02d}_pct", margin)
        worst.append(min(margins))
        report(f"drift_{pick}_to_{hold}_pct", min(margins))
    report("drift_margin_pct", min(worst))
    finish("drift", started)
