"""Pump bench"""

import math
import time

import numpy as np

from .. import decks, measure, shared
from ..measure import MeasurementError
from .common import (BAND_SETTLE, COMPLIANCE_MARGIN, STEPS_PER_CYCLE, WINDOW, finish,
                     progress, report, search_band)

PERIOD = 1 / decks.REFERENCE_HZ
RELEASE = 10e-9
FIRST_EDGE = 20e-9
BANDS = 16
PUMP_CODE = 1

# oscillator part
KVCO_SPAN = 25e-3
KVCO_GUESS = 250e6
KVCO_SETTLE = 10e-9
KVCO_WINDOW = 30e-9
VCTRL_TOLERANCE = 5e-3
BIAS_WINDOWS = 8
BIAS_TOLERANCE = 0.002
KVCO_TRIES = 4
# the search's bands far from the target are only compared with it, so the
# ring's step is set for the bands near the target
FASTEST_NEAR_TARGET = 1.1 * decks.TARGET_HZ

# detector part
# A net charge of a fraction of a femtocoulomb is the difference of two 20 fC
# pulses. At tt and the default reltol it moved by 0.2 fC when the time step was
# halved, against 0.01 fC at reltol 1e-4, so the detector decks tighten it.
DETECTOR_OPTIONS = ".option reltol=1e-4"
DETECTOR_STEP = 10e-12
DETECTOR_MAX_STEP = 200e-12
SETTLE_CYCLES = 2
OFFSET_STEP = 50e-12
TURN_ON_OFFSET = 2e-9
OFFSET_TOLERANCE = 2e-12
CHARGE_TOLERANCE = 0.1e-15
RIPPLE_TOLERANCE = 0.05
OFFSET_TRIES = 3
HELD_CYCLES = 8

DETECTOR_VECTORS = ("v(ref) v(fdiv) v(vctrl) i(vcharge) v(upb) v(dn) "
                    "v(xpump.xleg0.sup) v(xpump.xleg0.sdn)")


# measurements

def spur_dbc(kvco, amplitude, reference_hz=decks.REFERENCE_HZ):
    """Reference spur in dBc from a sinusoidal vctrl ripple of amplitude volts at the reference.

    A ripple of amplitude A1 moves the frequency by Kvco A1 peak, so the
    narrowband FM sidebands sit at 20 log10(Kvco A1 / (2 fref)).
    """
    try:
        values = np.array([kvco, amplitude, reference_hz], dtype=float)
    except (TypeError, ValueError):
        values = np.array([np.nan])
    if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"spur needs positive Kvco, ripple and reference, not "
                               f"{kvco!r}, {amplitude!r}, {reference_hz!r}")
    return 20 * math.log10(kvco * amplitude / (2 * reference_hz))


def cycle_charges(time, current, edges, period=PERIOD):
    """Charge of current over each cycle, from half a period before each edge to half after."""
    time, current = measure._check_trace(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no cycles to integrate")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"cycle at {edge * 1e9:.2f} ns lies outside the trace")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def zero_charge_offset(offsets, charges):
    """Offset at which the line through (offset, charge) crosses zero, and its slope.

    More charge must come with a later divided clock, so a slope that is not
    positive means a reversed pump or detector and fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.ptp(offsets) == 0:
        raise MeasurementError("a zero-charge offset needs two or more distinct offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold NaN or infinite values")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"net charge falls as fdiv comes later ({slope:.3g} C/s): "
                               "the pump or detector is reversed")
    return -intercept / slope, slope


def ripple_amplitude(time, value, start, cycles, period=PERIOD):
    """Amplitude of the reference-frequency part of a ripple over whole cycles from start.

    The straight line between the window's end values is taken off first, so
    that a slow drift of vctrl is not read as ripple.
    """
    time, value = measure._check_trace(time, value)
    if cycles < 1:
        raise MeasurementError("a ripple needs at least one whole cycle")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("ripple window lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    ripple = np.interp(grid, time, value)
    ripple = ripple - (ripple[0] + (ripple[-1] - ripple[0]) * (grid - start) / (stop - start))
    phasor = 2 / (stop - start) * np.trapezoid(ripple * np.exp(-2j * np.pi * grid / period), grid)
    return float(abs(phasor))


def _first_crossing(time, value, level, edge, after, before):
    found = measure.crossings(time, value, level, edge)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        raise MeasurementError(f"no {edge} through {level:.3g} V between {after * 1e9:.2f} and "
                               f"{before * 1e9:.2f} ns")
    return float(found[0])


def pulse_width(time, value, level, active, after, before):
    """Width of the first pulse between after and before, active "high" or "low"."""
    if active not in ("high", "low"):
        raise MeasurementError(f"a pulse is active high or low, not {active!r}")
    opening, closing = ("rise", "fall") if active == "high" else ("fall", "rise")
    begin = _first_crossing(time, value, level, opening, after, before)
    return _first_crossing(time, value, level, closing, begin, before) - begin


def switch_turn_on(time, gate, node, level, active, after, before, lead=100e-12):
    """Time from the switch gate crossing level to the source node's 63 % point.

    The node swings from its value a lead before the gate edge to its value
    a lead before the gate turns the switch off again.
    """
    if active not in ("high", "low"):
        raise MeasurementError(f"a switch gate is active high or low, not {active!r}")
    time, node = measure._check_trace(time, node)
    opening, closing = ("rise", "fall") if active == "high" else ("fall", "rise")
    begin = _first_crossing(time, gate, level, opening, after, before)
    end = _first_crossing(time, gate, level, closing, begin, before)
    off, on = np.interp([begin - lead, end - lead], time, node)
    if abs(on - off) < 0.1:
        raise MeasurementError(f"the source node moved {abs(on - off) * 1e3:.0f} mV, "
                               "so the switch did not turn on")
    target = off + 0.632 * (on - off)
    direction = "rise" if on > off else "fall"
    return _first_crossing(time, node, target, direction, begin - lead, end) - begin


def secant_vctrl(low, high, frequency_low, frequency_high, target=decks.TARGET_HZ):
    """vctrl for the target on the line through two tuning points, and its slope."""
    values = np.array([low, high, frequency_low, frequency_high], dtype=float)
    if not np.all(np.isfinite(values)) or high <= low:
        raise MeasurementError("two distinct finite tuning points are needed")
    slope = (frequency_high - frequency_low) / (high - low)
    if slope <= 0:
        raise MeasurementError(f"frequency does not rise with vctrl ({slope / 1e6:.1f} MHz/V)")
    return low + (target - frequency_low) / slope, slope


# decks

def _clock_edges(name, node, edges, vdd):
    """A clock with its rising edges at the given times, real edges and 50 % duty cycle."""
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.9g} 0 {edge + decks.EDGE_SECONDS:.9g} {vdd:g} "
                      f"{edge + PERIOD / 2:.9g} {vdd:g} "
                      f"{edge + PERIOD / 2 + decks.EDGE_SECONDS:.9g} 0")
    return [f"V{name} {node}_source 0 PWL({' '.join(points)})",
            f"R{name} {node}_source {node} {decks.SOURCE_OHM}"]


def _held(name, node, level, ohm=decks.CODE_OHM):
    return [f"V{name} {node}_source 0 {level:g}", f"R{name} {node}_source {node} {ohm}"]


def _oscillator_blocks(filter_node):
    """Bias, oscillator with its loads, and filter, the blocks that both parts carry.

    A mismatch sample draws its device offsets in instance order, so these
    come first in both parts, in the same order, and the detector's blocks after them.
    """
    lines = [decks.bias_instance(), decks.oscillator_instance("osc_stby"),
             "Xdclkload vdd 0 dclk feed_dummy"]
    lines += [f"Cspine{phase} ph{phase} 0 {decks.SPINE_FARAD:g}" for phase in range(5)]
    lines += [f"Xfilter vdd 0 filter_in {filter_node} stby preset filter"]
    return lines


def _detector_blocks():
    lines = ["Xpfd vdd 0 ref fdiv div_rst up upb dn dnb pflag pfd",
             "Xpump vdd 0 ipump up upb dn dnb icp0 icp1 stby pump_out pump",
             "Vcharge pump_out filter_in 0"]
    return lines + decks._load_inverter("fdivload", "fdiv") + decks._load_inverter("pflagload",
                                                                                  "pflag")


def oscillator_part_deck(corner, vctrl, band, stop, step, behavioural=()):
    """Ring running from a bench vctrl, beside the filter in preset.

    The filter's own output carries the preset level. The divider is not
    needed, so dclk drives the prescaler's clock load replica.
    """
    vdd = corner.vdd
    lines = [f"* daplaneclock pump bench, oscillator part, band {band}",
             decks.netlist(corner, vdd, behavioural), "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl_source 0 PWL(0 {vctrl:g})",
             f"Rctrl vctrl_source vctrl {decks.SOURCE_OHM}"]
    lines += decks._code_steps("band", 4, [(0.0, band)], vdd)
    lines += _held("preset", "preset", vdd) + _held("stby", "stby", 0)
    lines += _held("oscstby", "osc_stby", 0) + decks.settle_source(vdd)
    lines += [f"Ikick xoscillator.tap0 0 PULSE(0 {decks.KICK_AMPS:g} 0.2n 50p 50p 200p 1)"]
    lines += _oscillator_blocks("preset_level")
    lines += decks._transient(step, stop, None, "v(ph0) v(preset_level)")
    return decks._swap_to_behavioural("\n".join(lines) + "\n", set(behavioural))


def detector_deck(corner, band, vctrl, offsets, behavioural=()):
    """Detector, pump and filter from vctrl, with the divided clock offset in each cycle.

    The ring is stopped, so its V-to-I input still loads vctrl and the time
    step follows the detector's edges alone. A positive offset is a late fdiv.
    """
    vdd = corner.vdd
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(offsets))]
    lines = [f"* daplaneclock pump bench, detector part, vctrl {vctrl:.3f} V",
             decks.netlist(corner, vdd, behavioural), DETECTOR_OPTIONS, "Vdd vdd 0 {vdd}"]
    lines += _clock_edges("ref", "ref", edges, vdd)
    lines += _clock_edges("fdiv", "fdiv", [edge + offset for edge, offset in zip(edges, offsets)],
                          vdd)
    lines += [f"Vrst rst_source 0 PWL(0 {vdd:g} {RELEASE:g} {vdd:g} "
              f"{RELEASE + decks.EDGE_SECONDS:g} 0)", f"Rrst rst_source div_rst {decks.CODE_OHM}"]
    lines += decks._code_sources("band", band, 4, vdd)
    lines += _held("preset", "preset", 0) + _held("stby", "stby", 0)
    lines += _held("oscstby", "osc_stby", vdd) + decks.settle_source(vdd)
    lines += decks._code_sources("icp", PUMP_CODE, 2, vdd)
    lines += _oscillator_blocks("vctrl") + _detector_blocks()
    lines += [f".ic v(vctrl)={vctrl:g} v(xfilter.zero)={vctrl:g}"]
    stop = edges[-1] + PERIOD / 2 + 1e-9
    lines += decks._transient(DETECTOR_STEP, stop, None, DETECTOR_VECTORS,
                              max_step=DETECTOR_MAX_STEP)
    return decks._swap_to_behavioural("\n".join(lines) + "\n", set(behavioural))


# oscillator part

class Session:
    """The bench's one shared ngspice, which each part loads with its own deck."""

    def __init__(self, folder):
        self.folder = folder
        self.transient = None

    def load(self, deck):
        if self.transient is None:
            self.transient = shared.Transient(deck, self.folder, "pump")
        else:
            self.transient.load(deck)
        return self.transient


class Oscillator:
    """The ring in one transient, its band and vctrl stepped between stretches."""

    def __init__(self, transient, corner, band, vctrl):
        self.transient = transient
        self.vdd = corner.vdd
        self.time = 0.0
        self.band_points = [[(0.0, self._bit(band, index))] for index in range(4)]
        self.vctrl_points = [(0.0, vctrl)]
        self.band = band
        self.vctrl = vctrl

    def _bit(self, band, index):
        return self.vdd if (band >> index) & 1 else 0.0

    @staticmethod
    def _pwl(points):
        return " ".join(f"{time:.9g} {level:g}" for time, level in points)

    def _step(self, points, level):
        """Add a real edge to level just after the present time."""
        begin = self.time + 0.1e-9
        points += [(begin, points[-1][1]), (begin + decks.EDGE_SECONDS, level)]

    def set_band(self, band):
        for index, points in enumerate(self.band_points):
            level = self._bit(band, index)
            if level != points[-1][1]:
                self._step(points, level)
                self.transient.command(f"alter @vband{index}[pwl] = [ {self._pwl(points)} ]")
        self.band = band

    def set_vctrl(self, vctrl):
        self._step(self.vctrl_points, vctrl)
        self.transient.command(f"alter @vctrl[pwl] = [ {self._pwl(self.vctrl_points)} ]")
        self.vctrl = vctrl

    def run(self, stop):
        self.transient.run_to(stop)
        self.time = float(self.transient.vector("time")[-1])

    def edges(self, settle, window):
        """Rising edges of ph0 over a window after settling, at the present band and vctrl."""
        begin = self.time + settle
        self.run(begin + window)
        wave = self.transient.table(["time", "v(ph0)"])
        edges = measure.crossings(wave["time"], wave["v(ph0)"], self.vdd / 2)
        return edges[(edges > begin) & (edges <= self.time)]

    def frequency(self, settle, window):
        return measure.settled_frequency(self.edges(settle, window))

    def settled_frequency(self):
        """Frequency once two windows in a row agree, while the bias leaves its operating point."""
        before = measure.frequency(self.edges(BAND_SETTLE, WINDOW))
        for _ in range(BIAS_WINDOWS):
            edges = self.edges(0.0, WINDOW)
            now = measure.frequency(edges)
            if abs(now - before) <= BIAS_TOLERANCE * now:
                return measure.settled_frequency(edges)
            before = now
        raise MeasurementError(f"the ring had not settled within {BIAS_TOLERANCE:.1%} after "
                               f"{self.time * 1e9:.0f} ns")

    def preset_level(self):
        self.run(0.5e-9)
        return float(self.transient.vector("v(preset_level)")[0])


def oscillator_part(session, corner, behavioural=()):
    """Band as the search picks it at the preset level, then vctrl and Kvco at 625 MHz."""
    vdd = corner.vdd
    low, high = COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN
    step = 1 / (STEPS_PER_CYCLE * FASTEST_NEAR_TARGET)
    start_band = BANDS // 2
    stop = 4e-6
    transient = session.load(oscillator_part_deck(corner, (low + high) / 2, start_band, stop, step,
                                                  behavioural))
    ring = Oscillator(transient, corner, start_band, (low + high) / 2)

    # preset level from the filter's own divider, then the ring at that level
    preset = ring.preset_level()
    ring.set_vctrl(preset)
    progress(f"pump: preset level {preset:.4f} V, band search from band {start_band}")

    # the first band waits for the bias to settle from its operating point
    read = []

    def band_frequency(band):
        ring.set_band(band)
        value = ring.frequency(BAND_SETTLE, WINDOW) if read else ring.settled_frequency()
        read.append(band)
        progress(f"pump: band {band} at {value / 1e6:.1f} MHz")
        return value

    band, found = search_band(band_frequency, decks.TARGET_HZ, start_band, BANDS)
    preset_hz = found[band]
    if abs(preset_hz / decks.TARGET_HZ - 1) > FASTEST_NEAR_TARGET / decks.TARGET_HZ - 1:
        raise MeasurementError(f"the nearest band, {band}, runs at {preset_hz / 1e6:.1f} MHz "
                               "at the preset level, over 10 % from the target")
    ring.set_band(band)

    # two points 25 mV either side of the 625 MHz level, moved until centred
    centre = preset + (decks.TARGET_HZ - preset_hz) / KVCO_GUESS
    for attempt in range(1, KVCO_TRIES + 1):
        if not low <= centre <= high:
            raise MeasurementError(f"band {band} reaches 625 MHz at {centre:.3f} V, outside "
                                   f"the compliance range {low:.2f} to {high:.2f} V")
        points = []
        for level in (centre - KVCO_SPAN, centre + KVCO_SPAN):
            ring.set_vctrl(level)
            points.append(ring.frequency(KVCO_SETTLE, KVCO_WINDOW))
        found_level, kvco = secant_vctrl(centre - KVCO_SPAN, centre + KVCO_SPAN, *points)
        progress(f"pump: band {band}, {points[0] / 1e6:.2f} and {points[1] / 1e6:.2f} MHz "
                 f"about {centre:.4f} V (try {attempt})")
        if abs(found_level - centre) <= VCTRL_TOLERANCE:
            break
        centre = found_level
    else:
        raise MeasurementError(f"vctrl for 625 MHz did not settle within {VCTRL_TOLERANCE * 1e3:g} "
                               f"mV in {KVCO_TRIES} tries")
    return {"preset_v": preset, "band": band, "preset_mhz": preset_hz / 1e6,
            "vctrl_625_v": found_level, "kvco_mhz_per_v": kvco / 1e6}


# detector part

class Detector:
    """One detector deck in the shared transient, run cycle by cycle."""

    def __init__(self, session, corner, band, vctrl, offsets, behavioural=()):
        self.vdd = corner.vdd
        self.offsets = list(offsets)
        self.edges = FIRST_EDGE + PERIOD * np.arange(len(self.offsets))
        self.transient = session.load(detector_deck(corner, band, vctrl, self.offsets,
                                                    behavioural))

    def run_through(self, cycle):
        """Run to the end of a cycle and return the waveforms so far."""
        self.transient.run_to(self.edges[cycle] + PERIOD / 2 + 0.1e-9)
        return self.transient.table(["time"] + DETECTOR_VECTORS.split())

    def charges(self, wave, cycles):
        return cycle_charges(wave["time"], wave["i(vcharge)"], self.edges[list(cycles)])

    def window(self, cycle):
        return self.edges[cycle] - PERIOD / 2, self.edges[cycle] + PERIOD / 2


def settled_charge(detector, first, last):
    """Charge of the first cycle from first on that agrees with the cycle before it."""
    for cycle in range(first, last + 1):
        wave = detector.run_through(cycle)
        before, now = detector.charges(wave, (cycle - 1, cycle))
        if abs(now - before) <= CHARGE_TOLERANCE:
            return now, cycle, wave
    raise MeasurementError(f"net charge still moved by {abs(now - before) * 1e15:.2f} fC "
                           f"a cycle after {last + 1} cycles")


def offset_sweep(session, corner, band, vctrl, turn_on, behavioural=()):
    """Net charge at three offsets about zero, then long pulses for the switch turn-on."""
    aim = [0.0] * (SETTLE_CYCLES + 1) + [OFFSET_STEP, -OFFSET_STEP]
    measured = list(range(SETTLE_CYCLES, SETTLE_CYCLES + 3))
    if turn_on:
        aim += [TURN_ON_OFFSET, 0.0, -TURN_ON_OFFSET]
    detector = Detector(session, corner, band, vctrl, aim, behavioural)
    wave = detector.run_through(len(aim) - 1)
    charges = detector.charges(wave, measured)
    results = {"offsets": [aim[cycle] for cycle in measured], "charges": charges}

    # pulse widths with the inputs in phase
    begin, end = detector.window(SETTLE_CYCLES)
    level = corner.vdd / 2
    results["pulse_up_ps"] = pulse_width(wave["time"], wave["v(upb)"], level, "low",
                                         begin, end) * 1e12
    results["pulse_dn_ps"] = pulse_width(wave["time"], wave["v(dn)"], level, "high",
                                         begin, end) * 1e12
    if turn_on:
        late, early = len(aim) - 3, len(aim) - 1
        results["switch_tau_up_ps"] = switch_turn_on(
            wave["time"], wave["v(upb)"], wave["v(xpump.xleg0.sup)"], level, "low",
            *detector.window(late)) * 1e12
        results["switch_tau_dn_ps"] = switch_turn_on(
            wave["time"], wave["v(dn)"], wave["v(xpump.xleg0.sdn)"], level, "high",
            *detector.window(early)) * 1e12
    return results


def locked_ripple(session, corner, band, vctrl, offset, behavioural=()):
    """Net charge and vctrl ripple with fdiv held at one offset on the free filter.

    Runs until the charge and the ripple of a cycle agree with the cycle before.
    """
    detector = Detector(session, corner, band, vctrl, [offset] * HELD_CYCLES, behavioural)
    previous = None
    for cycle in range(SETTLE_CYCLES, HELD_CYCLES):
        wave = detector.run_through(cycle)
        charge = detector.charges(wave, (cycle,))[0]
        ripple = ripple_amplitude(wave["time"], wave["v(vctrl)"], detector.window(cycle)[0], 1)
        if previous is not None:
            charge_before, ripple_before = previous
            if (abs(charge - charge_before) <= CHARGE_TOLERANCE
                    and abs(ripple - ripple_before) <= RIPPLE_TOLERANCE * ripple):
                return charge, ripple
        previous = charge, ripple
    raise MeasurementError(f"charge or ripple at {offset * 1e12:.1f} ps still moved after "
                           f"{HELD_CYCLES} cycles")


def detector_part(session, corner, band, vctrl, turn_on, behavioural=()):
    """Zero-charge offset at vctrl, checked on the free filter, and the ripple there."""
    sweep = offset_sweep(session, corner, band, vctrl, turn_on, behavioural)
    offset, slope = zero_charge_offset(sweep["offsets"], sweep["charges"])
    progress("pump: net charge " + ", ".join(
        f"{charge * 1e15:+.2f} fC at {aim * 1e12:+.0f} ps"
        for aim, charge in zip(sweep["offsets"], sweep["charges"])))
    for attempt in range(1, OFFSET_TRIES + 1):
        charge, ripple = locked_ripple(session, corner, band, vctrl, offset, behavioural)
        progress(f"pump: {charge * 1e15:+.3f} fC and {ripple * 1e6:.1f} uV ripple at "
                 f"{offset * 1e12:+.2f} ps (try {attempt})")
        if abs(charge) <= slope * OFFSET_TOLERANCE:
            break
        offset -= charge / slope
    else:
        raise MeasurementError(f"no offset within {OFFSET_TOLERANCE * 1e12:g} ps of zero charge "
                               f"in {OFFSET_TRIES} tries")
    results = {key: value for key, value in sweep.items() if key not in ("offsets", "charges")}
    results.update({"static_offset_ps": offset * 1e12, "static_phase_error_ps": abs(offset) * 1e12,
                    "charge_at_offset_fc": charge * 1e15, "pump_gain_ua": slope * 1e6,
                    "ripple_a1_uv": ripple * 1e6, "ripple": ripple})
    return results


def in_phase_charge(session, corner, band, vctrl, behavioural=()):
    """Net charge a cycle with the inputs in phase on the free filter from vctrl."""
    detector = Detector(session, corner, band, vctrl, [0.0] * HELD_CYCLES, behavioural)
    charge, _, _ = settled_charge(detector, SETTLE_CYCLES, HELD_CYCLES - 1)
    return charge


def run(corner, behavioural=()):
    """Detector, pump, filter and ring figures; a mismatch sample measures only its rows' figures."""
    started = time.time()
    sample = bool(corner.seed)
    kind = f"mismatch sample {corner.seed}" if sample else "corner run"
    progress(f"pump at {corner.name}, {kind}: band search, Kvco, offset and ripple")
    session = Session(corner.folder / "pump")
    figures = oscillator_part(session, corner, behavioural)
    for name in ("preset_v", "band", "preset_mhz", "vctrl_625_v", "kvco_mhz_per_v"):
        report(name, figures[name])
    band, vctrl = figures["band"], figures["vctrl_625_v"]

    detector = detector_part(session, corner, band, vctrl, not sample, behavioural)
    spur = spur_dbc(figures["kvco_mhz_per_v"] * 1e6, detector.pop("ripple"))
    for name in ("static_offset_ps", "static_phase_error_ps", "charge_at_offset_fc",
                 "pump_gain_ua", "pulse_up_ps", "pulse_dn_ps", "ripple_a1_uv"):
        report(name, detector[name])
    report("ref_spur_dbc", spur)

    # compliance ends and turn-on, which no mismatch row reads
    if not sample:
        slower = max(detector["switch_tau_up_ps"], detector["switch_tau_dn_ps"])
        report("switch_tau_up_ps", detector["switch_tau_up_ps"])
        report("switch_tau_dn_ps", detector["switch_tau_dn_ps"])
        report("reset_to_turn_on", min(detector["pulse_up_ps"], detector["pulse_dn_ps"]) / slower)
        for name, level in (("low", COMPLIANCE_MARGIN), ("high", corner.vdd - COMPLIANCE_MARGIN)):
            progress(f"pump: inputs in phase at vctrl {level:.2f} V")
            report(f"net_charge_{name}_fc",
                   in_phase_charge(session, corner, band, level, behavioural) * 1e15)
    finish("pump", started)
