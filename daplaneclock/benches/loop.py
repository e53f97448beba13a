"""Loop bench"""

import math
import time
from dataclasses import dataclass

import numpy as np

from model import Loop, LoopParameters, largest_gap_pct

from .. import decks, measure, ngspice, shared
from ..characterise import filter as characterise_filter
from ..characterise import pump as characterise_pump
from ..characterise import ring as characterise_ring
from ..measure import MeasurementError
from ..ngspice import SimulationError, read_table
from .common import (ATTEMPTS, BAND_SETTLE, BIAS_SETTLE, EDGE_GAP, ERROR_TOLERANCE,
                     STEPS_PER_CYCLE, WINDOW, cpu_seconds, finish, preset_level, progress, report,
                     search_band, write_table)

VECTORS = ["time", "v(ref)", "v(fdiv)", "v(xpll.dclk)", "v(xpll.vctrl)",
           "v(xpll.xfilter.zero)", "i(vdd)"] + list(decks.SUPPLY_VECTORS.values())
# the blocks' supply currents must add up to the supply's own within this share
POWER_SUM_TOLERANCE = 1e-3
START_BAND = 8
# the controller moves preset and div_rst this long after a reference edge
CLOCK_TO_OUT = 1e-9
# div_rst must fall at least this long after the reference edge before the first
# divided edge, so that the detector's reset has let go of that edge
RELEASE_GAP = 0.5e-9
# the ring is read after preset falls, and the release is planned this long
# before the reference edge that precedes it, while the reference is still low
PLAN_AHEAD = 12e-9
PRESET_CYCLES = 8
# The controller holds each trial band for 8 reference cycles before it counts, and the
# final band through its count window, so the ring has left its band step behind at the
# release; the ring supply's rail takes about 0.3 us to settle from such a step.
SEARCH_WAIT_CYCLES = 8
# C1 is read this long before each divided edge, after the last pump pulse has
# spread through the zero resistor
LEVEL_LEAD = 5e-9
# the static error is fitted over at least this many windows of eight cycles,
# and the run stops once its standard error is within the spread
FIT_WINDOWS = 5
FIT_SPREAD = 5e-12
# vctrl at lock is its mean over this many reference periods at the run's end
LOCK_CYCLES = 16
PULSE_CYCLES = 6


class LoopRun:
    """The whole PLL in one transient, with its held levels stepped as it runs."""

    def __init__(self, deck, folder, vdd, band, reference_delay):
        self.transient = shared.Transient(deck, folder, "loop")
        self.vdd = vdd
        self.levels = {"preset": vdd, "rst": vdd}
        for index, bit in enumerate(decks.bits(band, 4)):
            self.levels[f"band{index}"] = vdd if bit else 0.0
        self.band = band
        self.band_since = None
        self.reference_delay = reference_delay
        self.wave = None
        self.now = 0.0

    def run_to(self, moment):
        self.transient.run_to(moment)
        self.wave = self.transient.table(VECTORS)
        self.now = float(self.wave["time"][-1])

    def step(self, name, level, moment):
        """Move a held level to level with a real edge starting at moment."""
        if moment <= self.now:
            raise SimulationError(f"{name} stepped at {moment:g} s, which has passed")
        before = self.levels[name]
        edge = decks.EDGE_SECONDS
        self.transient.command(f"alter @v{name}[pulse] = [ {before:.12g} {level:.12g} "
                               f"{moment:.12g} {edge:g} {edge:g} 1 2 ]")
        self.levels[name] = level

    def set_band(self, band, moment):
        for index, bit in enumerate(decks.bits(band, 4)):
            level = self.vdd if bit else 0.0
            if level != self.levels[f"band{index}"]:
                self.step(f"band{index}", level, moment)
        self.band = band
        self.band_since = moment

    def shift_reference(self, shift):
        """Move every later reference edge by shift; call it only while the reference is low."""
        period = 1 / decks.REFERENCE_HZ
        high = period / 2 - decks.EDGE_SECONDS
        self.reference_delay += shift
        edge = decks.EDGE_SECONDS
        self.transient.command(f"alter @vref[pulse] = [ 0 {self.vdd:g} "
                               f"{self.reference_delay:.12g} {edge:g} {edge:g} {high:.12g} "
                               f"{period:.12g} ]")

    def edges(self, vector, start=0.0, stop=math.inf):
        found = measure.crossings(self.wave["time"], self.wave[vector], self.vdd / 2)
        return found[(found > start) & (found <= stop)]

    def next_reference(self, after):
        """The first reference edge after a time, from the reference's own phase."""
        period = 1 / decks.REFERENCE_HZ
        seen = self.edges("v(ref)")
        if seen.size == 0:
            raise MeasurementError("no reference edge yet")
        return seen[-1] + period * max(1, math.ceil((after - seen[-1]) / period))

    def ring(self, start, stop):
        """Period of the divider clock and its last edge between start and stop."""
        self.run_to(stop)
        found = self.edges("v(xpll.dclk)", start, stop)
        return 1 / measure.settled_frequency(found), float(found[-1])

    def band_frequency(self, band):
        """Ring frequency in a band at the preset vctrl, divider held, as the search reads it."""
        settle = BIAS_SETTLE if self.band_since is None else BAND_SETTLE
        if band != self.band:
            self.set_band(band, self.now + EDGE_GAP)
        elif self.band_since is None:
            self.band_since = 0.0
        start = max(self.band_since + settle, self.now)
        self.run_to(start + WINDOW)
        return measure.settled_frequency(self.edges("v(xpll.dclk)", start, start + WINDOW))

    def first_divided_edge(self, release, latency_guess, ring_period):
        """Run until the first divided edge after release, a few ring cycles past the guess."""
        for extra in (4, 12):
            self.run_to(release + latency_guess + extra * ring_period)
            found = self.edges("v(fdiv)", release)
            if found.size:
                return float(found[0])
        raise SimulationError(f"no divided edge within {latency_guess * 1e9 + 12 * ring_period * 1e9:.1f} ns "
                              "of the release")

    def trial_release(self, modulus, initial_error):
        """Divider latency from a release mid-way between clock edges, with preset still asserted.

        The controller's search runs the divider with preset asserted in the
        same way. The release follows a reference edge as the loop's own
        release will, because a reference edge before the first divided edge
        turns the pump on, and the pump's current through the preset switch
        moves vctrl enough to pull that edge in by 0.6 ns.
        """
        start = max(self.band_since + BAND_SETTLE, self.now)
        period, last = self.ring(start, start + WINDOW)
        gap = max(RELEASE_GAP, 1 / decks.REFERENCE_HZ + initial_error - modulus * period)
        wanted = self.next_reference(self.now + EDGE_GAP) + gap
        release = last + (math.ceil((wanted - last) / period - 0.5) + 0.5) * period
        self.step("rst", 0.0, release)
        first = self.first_divided_edge(release, modulus * period, period)
        self.step("rst", self.vdd, self.now + EDGE_GAP)
        return first - release, period

    def release(self, latency, latency_period, initial_error):
        """Drop preset on a reference edge, and release div_rst a cycle later on the next one.

        The release falls mid-way between divider clock edges, and the
        reference is moved by less than half a ring cycle so that the first
        divided edge lands initial_error after its reference edge.
        """
        period = 1 / decks.REFERENCE_HZ
        preset_edge = self.next_reference(self.now + 2 * EDGE_GAP)
        preset_fall = preset_edge + CLOCK_TO_OUT
        self.step("preset", 0.0, preset_fall)
        release_edge = preset_edge + period
        ring_period, last = self.ring(preset_fall + BAND_SETTLE, release_edge - PLAN_AHEAD)
        expected = latency * ring_period / latency_period
        release, shift = release_plan(last, ring_period, expected, release_edge, initial_error,
                                      period)
        self.shift_reference(shift)
        self.step("rst", 0.0, release)
        first = self.first_divided_edge(release, expected, ring_period)
        error = measure.phase_errors(self.edges("v(ref)"), [first])[0]
        return release, first, error, ring_period

    def preset_again(self):
        """Assert preset and div_rst again and hold them while vctrl returns to its preset level."""
        self.step("rst", self.vdd, self.now + EDGE_GAP)
        self.step("preset", self.vdd, self.now + EDGE_GAP)
        self.run_to(self.now + PRESET_CYCLES / decks.REFERENCE_HZ)


def release_plan(last_edge, ring_period, latency, reference_edge, initial_error,
                 reference_period):
    """Release time and reference shift that put the first divided edge initial_error late.

    last_edge is a divider clock edge and ring_period its period; the release
    is placed half a ring cycle after one of its later edges, and latency is
    the time from such a release to the first divided edge. reference_edge is
    the reference edge that precedes the release; it and every later edge move
    by the shift returned, which is at most half a ring cycle.
    """
    if not (ring_period > 0 and latency > 0 and reference_period > 0):
        raise MeasurementError("ring period, latency and reference period must be positive")
    gap = reference_period + initial_error - latency
    if gap < RELEASE_GAP:
        raise MeasurementError(f"the divider's {latency * 1e9:.2f} ns latency leaves "
                               f"{gap * 1e9:.2f} ns between the reference edge and the release")
    wanted = reference_edge + gap
    cycles = round((wanted - last_edge) / ring_period - 0.5)
    if cycles < 0:
        raise MeasurementError("the release would fall before the last divider clock edge")
    release = last_edge + (cycles + 0.5) * ring_period
    return release, release - wanted


def detector_edges(wave, vdd, release):
    """Reference edges, and divided edges after release, of a loop run's waveforms."""
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    return reference, divided[divided > release]


def filter_levels(wave, divided):
    """C1's voltage just before each divided edge, while the pump is off."""
    return np.interp(np.asarray(divided) - LEVEL_LEAD, wave["time"], wave["v(xpll.xfilter.zero)"])


def static_error(errors, levels, window=8, limit=0.5e-9, minimum=FIT_WINDOWS):
    """The phase error at which the pump would move no net charge, with its standard error.

    Each cycle's net pump charge lands on the filter and is proportional to
    that cycle's phase error less the static one, so the mean error of a
    window of cycles lies on a straight line in C1's voltage change per cycle.
    The line's value at no change is the static error, which this finds
    while a slow tail still moves C1. Only the trailing windows whose mean
    error lies within limit are fitted, where the charge is linear in the
    error. levels[k] is C1's voltage just before divided edge k. Returns
    (static error, standard error, windows), or None with fewer than minimum.
    """
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if errors.ndim != 1 or errors.shape != levels.shape:
        raise MeasurementError("errors and filter levels must be 1-D and of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(levels))):
        raise MeasurementError("errors or filter levels hold NaN or infinite values")
    means, slopes = [], []
    start = errors.size - 1 - window
    while start >= 0:
        mean = errors[start:start + window].mean()
        if abs(mean) > limit:
            break
        means.append(mean)
        slopes.append((levels[start + window] - levels[start]) / window)
        start -= window
    count = len(means)
    if count < max(minimum, 3):
        return None
    means, slopes = np.array(means), np.array(slopes)
    if np.ptp(slopes) == 0:
        return float(means.mean()), float(means.std(ddof=1) / np.sqrt(count)), count
    design = np.column_stack([np.ones(count), slopes])
    coefficients = np.linalg.lstsq(design, means, rcond=None)[0]
    residuals = means - design @ coefficients
    variance = residuals @ residuals / (count - 2)
    spread = np.sqrt(variance * np.linalg.inv(design.T @ design)[0, 0])
    return float(coefficients[0]), float(spread), count


def has_settled(errors, levels, cycles=16):
    """True once the last cycles hold lock and the static error is known to within its spread."""
    if errors.size < cycles:
        return False
    fit = static_error(errors, levels)
    return measure.lock_window(errors, cycles)[0] and fit is not None and fit[1] <= FIT_SPREAD


def loop_figures(wave, vdd, release, cycles=16):
    """Lock, static phase error and power from a loop run's waveforms."""
    period = 1 / decks.REFERENCE_HZ
    reference, divided = detector_edges(wave, vdd, release)
    errors = measure.phase_errors(reference, divided)
    locked, mean_error = measure.lock_window(errors, cycles)
    fit = static_error(errors, filter_levels(wave, divided))
    stop = wave["time"][-1]
    power = measure.average_power(wave["time"], -wave["i(vdd)"], vdd, stop - cycles * period, stop)
    figures = {
        "locked": int(locked),
        "static_phase_error_ps": abs(fit[0] if fit else mean_error) * 1e12,
        "last_cycles_error_ps": mean_error * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "vctrl_final_v": float(wave["v(xpll.vctrl)"][-1]),
        "power_mw": power * 1e3,
    }
    if fit:
        figures["static_error_spread_ps"] = fit[1] * 1e12
        figures["static_error_windows"] = fit[2]
    outside = np.nonzero(np.abs(errors) > 250e-12)[0]
    if locked:
        last = outside[-1] + 1 if outside.size else 0
        figures["settle_us"] = (divided[last] - release) * 1e6
    return figures


# sensed rails, with the block that feeds each from vdd and the block it feeds
RAIL_CARRIERS = {"ring_rail": ("ring_supply", "ring")}


def power_breakdown(wave, vdd, total_mw, cycles=16):
    """Each block's power over the last cycles, from its sense source's current, in mW.

    Fails when a block's current is missing or the blocks do not add up to
    total_mw within POWER_SUM_TOLERANCE, because then a branch of the supply
    is not sensed.
    """
    missing = [vector for vector in decks.SUPPLY_VECTORS.values() if vector not in wave]
    if missing:
        raise MeasurementError("no supply current for " + ", ".join(missing))
    stop = wave["time"][-1]
    start = stop - cycles / decks.REFERENCE_HZ
    drawn = {block: measure.average_power(wave["time"], wave[vector], vdd, start, stop) * 1e3
             for block, vector in decks.SUPPLY_VECTORS.items()}

    # the ring's rail current is drawn from vdd through the ring supply, so it
    # counts to the ring, and the ring supply keeps only its own share
    for rail, (source, load) in RAIL_CARRIERS.items():
        share = drawn.pop(rail)
        drawn[source] -= share
        drawn[load] += share
    figures = {f"power_{block}_mw": value for block, value in drawn.items()}
    total = sum(figures.values())
    if not abs(total - total_mw) <= POWER_SUM_TOLERANCE * abs(total_mw):
        raise MeasurementError(f"the blocks draw {total:.4f} mW and the supply {total_mw:.4f} mW")
    return figures


@dataclass(frozen=True)
class ReleaseState:
    """What the transistor loop held at release, for the model to start from.

    frequency_hz is the ring's mean frequency over the divided period that
    the release starts, up to the reference edge before its first divided
    edge, so before the pump has acted. vctrl_v and zero_v are the means of
    vctrl and C1 over the same stretch, and phase_error_s the first divided
    edge's error.
    """
    phase_error_s: float
    frequency_hz: float
    vctrl_v: float
    zero_v: float


def release_state(wave, vdd, release):
    """The ring, vctrl and first error of a loop run at its release."""
    reference, divided = detector_edges(wave, vdd, release)
    if divided.size == 0:
        raise MeasurementError("no divided edge after the release")
    first_error = measure.phase_errors(reference, divided[:1])[0]
    end = divided[0] - first_error if first_error > 0 else divided[0]
    clock = measure.crossings(wave["time"], wave["v(xpll.dclk)"], vdd / 2)
    frequency = measure.frequency(clock[(clock > release) & (clock <= end)])
    time = wave["time"]
    inside = (time >= release) & (time <= end)
    return ReleaseState(phase_error_s=float(first_error), frequency_hz=frequency,
                        vctrl_v=float(wave["v(xpll.vctrl)"][inside].mean()),
                        zero_v=float(wave["v(xpll.xfilter.zero)"][inside].mean()))


def lock_vctrl(wave, cycles=LOCK_CYCLES):
    """Mean vctrl over the last cycles of a run."""
    time = wave["time"]
    inside = time >= time[-1] - cycles / decks.REFERENCE_HZ
    return float(wave["v(xpll.vctrl)"][inside].mean())


def pulsed_currents(corner, vctrl, pump_code, width):
    """Up and down currents that pulses of width leave on vctrl, less the reset pulse's charge.

    A pulse delivers 10 to 14 % less than the static current (ss), so the
    model takes its currents from detector and pump runs with fdiv in phase,
    width late and width early.
    """
    period = 1 / decks.REFERENCE_HZ
    charges = {}
    for name, offset in (("aligned", 0.0), ("late", width), ("early", -width)):
        folder = corner.folder / f"model_pulse_{name}"
        ngspice.run(characterise_pump.charge_deck(corner, vctrl, pump_code, PULSE_CYCLES,
                                                  offset=offset), folder, "charge")
        wave = read_table(folder / "charge.dat", ["time", "i(vsense)"])
        charges[name] = characterise_pump.charge_per_cycle(wave["time"], wave["i(vsense)"],
                                                           period, PULSE_CYCLES // 2)[0]
    return ((charges["late"] - charges["aligned"]) / width,
            (charges["aligned"] - charges["early"]) / width)


def measured_parameters(corner, band, vctrl, modulus, pump_code, preset, width=2e-9):
    """Loop parameters from short runs at the corner: Kvco of the band, pulsed pump, filter.

    Kvco is read from the settled ring: the run starts off frequency (6.4 %
    fast at ff), and the frequency error that Kvco sets over the first
    cycles dominates the response.
    """
    kvco = characterise_ring.kvco_settled(corner, band, vctrl, tag="model_kvco")
    up, down = pulsed_currents(corner, vctrl, pump_code, width)
    values = characterise_filter.filter_values(corner, vctrl, tag="model_filter")
    return LoopParameters(modulus=modulus, kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down,
                          r_ohm=values.r_ohm, c1_f=values.c1_f, c2_f=values.c2_f,
                          pump_code=pump_code, preset_v=preset, vdd=corner.vdd)


def model_errors(parameters, state, count):
    """The model's phase error at its first count divided edges, started from a release state."""
    model = Loop.from_state(parameters, state.phase_error_s, state.frequency_hz, state.vctrl_v,
                            state.zero_v)
    errors = model.run(count + 4)
    if errors.size < count:
        raise MeasurementError(f"the model gave {errors.size} divided edges, {count} needed")
    return errors[:count]


def model_error_pct(parameters, state, transistor_errors):
    """Largest gap between model and transistors over the run, in % of the first error."""
    errors = np.asarray(transistor_errors, dtype=float)
    return largest_gap_pct(errors, model_errors(parameters, state, errors.size),
                           state.phase_error_s)


def charge_ratio(wave, vdd, release, parameters, smallest=0.2e-9):
    """Charge that reached the filter in each cycle over the pump current times the phase error.

    The filter's charge is read LEVEL_LEAD before the earlier of each
    cycle's two edges, with C1 and C2 from the parameters, and the median is
    taken over the cycles whose error is at least smallest.
    """
    reference, divided = detector_edges(wave, vdd, release)
    errors = measure.phase_errors(reference, divided)
    before = divided - np.maximum(errors, 0) - LEVEL_LEAD
    charge = (parameters.c1_f * np.interp(before, wave["time"], wave["v(xpll.xfilter.zero)"])
              + parameters.c2_f * np.interp(before, wave["time"], wave["v(xpll.vctrl)"]))
    expected = parameters.icp_a * errors[:-1]
    used = np.abs(errors[:-1]) >= smallest
    if not np.any(used):
        raise MeasurementError(f"no cycle with a phase error of {smallest * 1e9:g} ns or more")
    return float(np.median(np.diff(charge)[used] / expected[used]))


def compare_with_model(corner, wave, release, band, modulus, pump_code, preset):
    """Model figures for a finished loop run, from its release state and short extra runs."""
    state = release_state(wave, corner.vdd, release)
    reference, divided = detector_edges(wave, corner.vdd, release)
    errors = measure.phase_errors(reference, divided)
    locked_at = lock_vctrl(wave)
    progress(f"loop: model from {state.frequency_hz / 1e6:.3f} MHz at {state.vctrl_v:.4f} V, "
             f"parameters at {locked_at:.4f} V ({cpu_seconds():.0f} s CPU)")
    static = characterise_pump.pump_currents(corner, locked_at, pump_code, tag="model_pump")
    parameters = measured_parameters(corner, band, locked_at, modulus, pump_code, preset)
    figures = {
        "release_mhz": state.frequency_hz / 1e6,
        "release_vctrl_v": state.vctrl_v,
        "kvco_mhz_per_v": parameters.kvco_hz_per_v / 1e6,
        "icp_up_ua": parameters.icp_up_a * 1e6,
        "icp_down_ua": parameters.icp_down_a * 1e6,
        "icp_static_up_ua": static.up_a * 1e6,
        "icp_static_down_ua": static.down_a * 1e6,
        "r_kohm": parameters.r_ohm / 1e3,
        "c1_pf": parameters.c1_f * 1e12,
        "c2_pf": parameters.c2_f * 1e12,
        "pump_charge_ratio": charge_ratio(wave, corner.vdd, release, parameters),
        "model_cycles": errors.size,
        "model_error_pct": model_error_pct(parameters, state, errors),
    }
    return figures, parameters, state


def run(corner, shortest=2.0e-6, longest=6.0e-6, initial_error=2e-9, modulus=25, pump_code=1,
        behavioural=()):
    """Whole PLL from preset band and vctrl with a phase error, then lock figures."""
    started = time.time()
    period = 1 / decks.REFERENCE_HZ
    target = modulus * decks.REFERENCE_HZ
    step = 1 / (STEPS_PER_CYCLE * target)
    progress(f"loop at {corner.name}: N = {modulus}, target {target / 1e6:g} MHz")
    preset = preset_level(corner)
    report("preset_v", preset)

    # the deck's end lies past any release that the search and the tries can reach
    stop = 2e-6 + longest
    deck = decks.loop_deck(corner, corner.vdd, stop, step, band=START_BAND, modulus=modulus,
                           pump_code=pump_code, behavioural=behavioural)
    loop = LoopRun(deck, corner.folder / "loop", corner.vdd, START_BAND, 20e-9)

    # search the band in the loop's own transient, preset and div_rst asserted
    def frequency_of(band):
        found = loop.band_frequency(band)
        progress(f"loop: band {band} at {found / 1e6:.2f} MHz ({loop.now * 1e9:.0f} ns, "
                 f"{cpu_seconds():.0f} s CPU)")
        return found
    band, found = search_band(frequency_of, target)
    if band != loop.band:
        loop.set_band(band, loop.now + EDGE_GAP)
    loop.run_to(max(loop.now, loop.band_since + SEARCH_WAIT_CYCLES / decks.REFERENCE_HZ))
    report("band", band)
    report("preset_mhz", found[band] / 1e6)
    report("search_bands", len(found))

    latency, latency_period = loop.trial_release(modulus, initial_error)
    report("divider_latency_ns", (latency - modulus * latency_period) * 1e9)
    progress(f"loop: trial release gives {latency * 1e9:.3f} ns to the first divided edge "
             f"({loop.now * 1e9:.0f} ns, {cpu_seconds():.0f} s CPU)")

    # release on a reference edge; a first edge that misses presets the loop again
    for attempt in range(1, ATTEMPTS + 1):
        release, first, first_error, ring_period = loop.release(latency, latency_period,
                                                                initial_error)
        progress(f"loop: release at {release * 1e9:.3f} ns, first divided edge "
                 f"{first_error * 1e9:.3f} ns late (try {attempt}, {cpu_seconds():.0f} s CPU)")
        if abs(first_error - initial_error) <= ERROR_TOLERANCE:
            break
        latency, latency_period = first - release, ring_period
        loop.preset_again()
    else:
        raise SimulationError(f"the first divided edge missed its {initial_error * 1e9:g} ns "
                              f"error in {ATTEMPTS} tries")
    report("tries", attempt)
    report("release_ns", release * 1e9)

    # run on in stretches of eight reference cycles, from the shortest time in
    # which the PLL could lock, until its phase error has settled
    check = release + shortest
    while True:
        loop.run_to(min(check, release + longest))
        reference, divided = detector_edges(loop.wave, corner.vdd, release)
        errors = measure.phase_errors(reference, divided)
        settled = has_settled(errors, filter_levels(loop.wave, divided))
        progress(f"loop: {(loop.now - release) * 1e6:.2f} us after release, "
                 f"{'settled' if settled else 'not settled'} ({cpu_seconds():.0f} s CPU)")
        if settled or check >= release + longest:
            break
        check += 8 * period
    wave = loop.wave
    write_table(corner.folder / "loop" / "loop.dat", wave)
    figures = loop_figures(wave, corner.vdd, release)
    figures.update(power_breakdown(wave, corner.vdd, figures["power_mw"]))
    figures["settled"] = int(settled)
    figures["run_us"] = (wave["time"][-1] - release) * 1e6
    for name, value in figures.items():
        report(name, value)

    # start the model from the run's own state at release
    model_figures = compare_with_model(corner, wave, release, band, modulus, pump_code,
                                       preset)[0]
    for name, value in model_figures.items():
        report(name, value)
    figures.update(model_figures)
    finish("loop", started)
    return figures, wave
