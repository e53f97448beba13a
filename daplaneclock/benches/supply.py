"""Supply ripple bench"""

import time

import numpy as np

from .. import decks, measure
from ..measure import MeasurementError
from .common import finish, preset_level, progress, report, step_guess
from .tuning import EXACT_OPTIONS, LONGEST, TuningRun, at_fine_step, oscillator_lines

RIPPLE_VOLT = 10e-3
RIPPLE_HZ = 20e6
HOLD_OHM = 1e6
PHASES = 5
# ph0's tap, to tell the ring's share from the buffer's
TAP = "v(xoscillator.tap0)"
# the ring's rail, whose ripple against VDD's gives the ring supply's rejection
RAIL = "v(xoscillator.vring)"
SUPPLY = "v(vdd)"
HARMONICS = 3
TREND_DEGREE = 3
MINIMUM_RIPPLE_PERIODS = 10
MODULI = (20, 25, 30)
STEPS_PER_CYCLE = 200
WINDOW_PERIODS = 10.5
SETTLE_TOLERANCE = 1e-3
# The bias starts from its operating point and the ripple's onset moves it
# for longer than the ring takes to settle, so the window opens no earlier
# than this many ripple periods into the run.
SETTLE_MINIMUM_PERIODS = 4
SETTLE_PERIODS = 10
STEADY_TOLERANCE = 0.1
STEADY_FLOOR = 0.5e-12
STEADY_TRIES = 6
# The lock level is found a few ns after each setting, while the ring supply's
# rail still takes up the new load, so the ring can settle a little faster.
STEP_HEADROOM = 1.03


def _check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * (TREND_DEGREE + 1 + 2 * HARMONICS):
        raise MeasurementError("too few edges for a time interval error")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times hold NaN or infinite values")
    periods = np.diff(edges)
    median = np.median(periods)
    if median <= 0 or np.any(periods < 0.5 * median) or np.any(periods > 1.5 * median):
        raise MeasurementError("edge times are not one steady clock (a missing, doubled or "
                               "unordered edge)")
    return edges


def line_error_pp(edges):
    """Peak-to-peak time interval error of an edge train against its fitted straight line."""
    edges = _check_edges(edges)
    count = np.arange(edges.size)
    return float(np.ptp(edges - np.polyval(np.polyfit(count, edges, 1), count)))


def periodic_error_pp(edges, ripple_hz=RIPPLE_HZ, harmonics=HARMONICS,
                      trend_degree=TREND_DEGREE, minimum_periods=MINIMUM_RIPPLE_PERIODS):
    """Peak-to-peak of the part of an edge train's time interval error periodic at ripple_hz.

    The edge times are fitted by least squares with a slow trend, a polynomial
    in the edge count, beside the first harmonics of the ripple. The trend
    takes up the drift and the wander that an open ring integrates, which the
    loop would remove, and the periodic part is evaluated over one ripple period.
    """
    edges = _check_edges(edges)
    if not ripple_hz > 0:
        raise MeasurementError("the ripple frequency must be positive")
    if (edges[-1] - edges[0]) * ripple_hz < minimum_periods:
        raise MeasurementError(f"the edges span {(edges[-1] - edges[0]) * ripple_hz:.1f} ripple "
                               f"periods, {minimum_periods} needed")

    # fit the trend and the harmonics together
    count = np.linspace(-1.0, 1.0, edges.size)
    columns = [np.polynomial.legendre.Legendre.basis(degree)(count)
               for degree in range(trend_degree + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * edges
        columns += [np.cos(angle), np.sin(angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)[0]

    # evaluate the periodic part over one ripple period
    grid = np.linspace(0.0, 1.0 / ripple_hz, 1000, endpoint=False)
    periodic = np.zeros_like(grid)
    for harmonic in range(1, harmonics + 1):
        cosine, sine = coefficients[trend_degree + 2 * harmonic - 1:trend_degree + 2 * harmonic + 1]
        angle = 2 * np.pi * harmonic * ripple_hz * grid
        periodic += cosine * np.cos(angle) + sine * np.sin(angle)
    return float(np.ptp(periodic))


def supply_deck(corner, band, vctrl, step):
    """Bias, oscillator and loads with vctrl held on the filter and a sine on VDD from the start."""
    vdd = corner.vdd
    lines = [f"* daplaneclock supply ripple, band {band}, vctrl {vctrl:.4f} V",
             decks.netlist(corner, vdd), EXACT_OPTIONS,
             f"Vdd vdd 0 SIN({vdd:g} {RIPPLE_VOLT:g} {RIPPLE_HZ:g} 0 0)"]
    lines += decks._code_sources("band", band, 4, vdd)
    lines += ["Vstby stby_source 0 0", f"Rstby stby_source stby {decks.CODE_OHM}",
              "Vpreset preset_source 0 0", f"Rpreset preset_source preset {decks.CODE_OHM}"]

    # The pump is off in lock, so a bench source holds the filter through a
    # resistance far above the filter's impedance at the ripple frequency.
    lines += [f"Vhold hold_source 0 {vctrl:g}", f"Rhold hold_source pump_out {HOLD_OHM:g}",
              "Xfilter vdd 0 pump_out vctrl stby preset filter"]
    lines += oscillator_lines(vdd)
    vectors = " ".join([f"v(ph{phase})" for phase in range(PHASES)] + [TAP, RAIL, SUPPLY])
    lines += decks._transient(step, LONGEST, None, vectors)
    return "\n".join(lines) + "\n"


def steady_ripple(edges):
    """Periodic error of a window, which must match that of each of its halves."""
    whole = periodic_error_pp(edges)
    half = edges.size // 2
    for part in (edges[:half + 1], edges[half:]):
        value = periodic_error_pp(part, minimum_periods=MINIMUM_RIPPLE_PERIODS / 2)
        if abs(value - whole) > STEADY_TOLERANCE * whole + STEADY_FLOOR:
            return None
    return whole


def ripple_figures(transient, corner, setting, band, vctrl, frequency):
    """Settle the bias under the ripple, then the time interval error of every phase."""
    ripple_period = 1 / RIPPLE_HZ
    step = 1 / (STEPS_PER_CYCLE * STEP_HEADROOM * frequency)
    transient.load(supply_deck(corner, band, vctrl, step))
    names = ["time", TAP, RAIL, SUPPLY] + [f"v(ph{phase})" for phase in range(PHASES)]

    def edges(wave, phase, begin, end):
        node = phase if phase == TAP else f"v(ph{phase})"
        times = measure.crossings(wave["time"], wave[node], corner.vdd / 2)
        return times[(times > begin) & (times <= end)]

    # run whole ripple periods until two in a row agree in frequency
    now, before = 0.0, None
    for count in range(1, SETTLE_PERIODS + 1):
        now += ripple_period
        transient.run_to(now)
        found = measure.frequency(edges(transient.table(["time", "v(ph0)"]), 0,
                                        now - ripple_period, now))
        settled = before is not None and abs(found - before) <= SETTLE_TOLERANCE * before
        if settled and count >= SETTLE_MINIMUM_PERIODS:
            break
        before = found
    else:
        raise MeasurementError(f"{setting}: the ring had not settled after {SETTLE_PERIODS} "
                               "ripple periods")

    # slide the window on by a ripple period until its periodic error is steady
    begin = now
    now += WINDOW_PERIODS * ripple_period
    transient.run_to(now)
    for _ in range(STEADY_TRIES):
        wave = transient.table(names)
        trains = [edges(wave, phase, begin, now) for phase in range(PHASES)]
        periodic = [steady_ripple(train) for train in trains]
        if all(value is not None for value in periodic):
            break
        begin += ripple_period
        now += ripple_period
        transient.run_to(now)
    else:
        raise MeasurementError(f"{setting}: the periodic error was not steady after "
                               f"{STEADY_TRIES} more ripple periods")

    # ripple on VDD and on the rail over the window's whole ripple periods
    last = begin + np.floor((now - begin) * RIPPLE_HZ) / RIPPLE_HZ
    supply_ripple = measure.tone_amplitude(wave["time"], wave[SUPPLY], RIPPLE_HZ, begin, last)
    rail_ripple = measure.tone_amplitude(wave["time"], wave[RAIL], RIPPLE_HZ, begin, last)

    window_hz = measure.frequency(trains[0])
    if window_hz * step * STEPS_PER_CYCLE > 1:
        raise MeasurementError(f"{setting}: the ring ran faster than {STEPS_PER_CYCLE} steps "
                               "a cycle")
    return {"band": band, "vctrl_v": vctrl, "frequency_mhz": window_hz / 1e6,
            "window_start_ns": begin * 1e9,
            "tap_jitter_pp_ps": periodic_error_pp(edges(wave, TAP, begin, now)) * 1e12,
            "jitter_pp_ps": max(periodic) * 1e12,
            "line_pp_ps": max(line_error_pp(train) for train in trains) * 1e12,
            "rail_v": float(np.mean(wave[RAIL][(wave["time"] > begin) & (wave["time"] <= now)])),
            "rail_ripple_mv": rail_ripple * 1e3,
            "rejection_db": measure.rejection_db(supply_ripple, rail_ripple)}


def run(corner):
    """Supply-induced jitter at N = 20, 25 and 30 in the bands the search picks."""
    started = time.time()
    progress(f"supply at {corner.name}: preset level and band search")
    vmid = preset_level(corner)
    report("preset_v", vmid)
    tuning = TuningRun(corner, vmid, step_guess(15, vmid, corner.vdd), corner.folder / "tuning")

    def search(tuning):
        tuning.settle_bias()
        settings = []
        for modulus in MODULI:
            target = modulus * decks.REFERENCE_HZ
            band = tuning.search(target, vmid)
            level, found = tuning.lock_level(band, target, vmid)
            progress(f"supply: N = {modulus} in band {band}, {found / 1e6:.1f} MHz at "
                     f"vctrl {level:.4f} V")
            settings.append((modulus, band, level, found))
        return settings

    settings = at_fine_step(tuning, search)

    worst, worst_line, rejection = 0.0, 0.0, np.inf
    for modulus, band, level, found in settings:
        setting = f"n{modulus}"
        progress(f"supply: ripple at N = {modulus}, band {band}, vctrl {level:.4f} V")
        figures = ripple_figures(tuning.transient, corner, setting, band, level, found)
        for name, value in figures.items():
            report(f"{setting}_{name}", value)
        worst = max(worst, figures["jitter_pp_ps"])
        worst_line = max(worst_line, figures["line_pp_ps"])
        rejection = min(rejection, figures["rejection_db"])
    report("line_pp_ps", worst_line)
    report("rejection_db", rejection)
    report("jitter_pp_ps", worst)
    finish("supply", started)
