"""Event-driven loop, one reference period at a time"""

import copy
import math
from dataclasses import dataclass

import numpy as np

from .parameters import BANDS, MODULUS_RANGE, ModelError

# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(4)
GAUSS = tuple(zip(((_NODES + 1) / 2).tolist(), (_WEIGHTS / 2).tolist()))
NEWTON_STEPS = 5
FIRST_EDGE_STEPS = 8
START_BAND = 8
PUMP_SIGN = {"none": 1.0, "dead": 0.0, "reversed": -1.0}


def _flag(name, value):
    if value in (0, 1):
        return bool(value)
    raise ModelError(f"{name} = {value!r} is not 0 or 1")


def _small_integer(name, value, low, high):
    if (isinstance(value, bool) or not isinstance(value, (int, np.integer))
            or not low <= value <= high):
        raise ModelError(f"{name} = {value!r} is not an integer from {low} to {high}")
    return int(value)


@dataclass(frozen=True)
class Controls:
    """The controller's outputs, held through one reference period.

    program and swallow set N = 4P + S; left as None, the loop runs at the
    parameters' modulus. pump_code scales the measured pump currents by
    (1 + code) / (1 + the measured code); left as None, the measured currents
    are used.
    """

    band: int = 8
    program: int = None
    swallow: int = None
    pump_code: int = None
    standby: bool = False
    preset: bool = False
    divider_reset: bool = False

    def __post_init__(self):
        object.__setattr__(self, "band", _small_integer("band", self.band, 0, BANDS - 1))
        for name in ("standby", "preset", "divider_reset"):
            object.__setattr__(self, name, _flag(name, getattr(self, name)))
        if self.pump_code is not None:
            object.__setattr__(self, "pump_code",
                               _small_integer("pump_code", self.pump_code, 0, 3))
        if (self.program is None) != (self.swallow is None):
            raise ModelError("program and swallow must be given together")
        if self.program is not None:
            program = _small_integer("program", self.program, 0, 7)
            swallow = _small_integer("swallow", self.swallow, 0, 3)
            low, high = MODULUS_RANGE
            if swallow >= program or not low <= 4 * program + swallow <= high:
                raise ModelError(f"P = {program}, S = {swallow} is not a divider setting")
            object.__setattr__(self, "program", program)
            object.__setattr__(self, "swallow", swallow)

    def modulus(self, parameters):
        if self.program is None:
            return parameters.modulus
        return 4 * self.program + self.swallow


@dataclass(frozen=True)
class Cycle:
    """What one reference period gave.

    divided_edges are times from the period's reference edge, and
    phase_error_s is the first of them against its nearest reference edge
    (positive late). pflag is what the controller reads at the next
    reference edge. vctrl_v and frequency_hz are the state at the period's
    end, and charge_c the pump's charge into the filter in the period.
    """

    divided_edges: tuple
    pflag: bool
    phase_error_s: float
    vctrl_v: float
    start_s: float
    frequency_hz: float
    charge_c: float


class Loop:
    """Detector, pump, filter, oscillator and divider, stepped a reference period at a time.

    The oscillator follows the band table, or, with bands = None, a straight
    line of slope kvco_hz_per_v through frequency_hz at the starting vctrl.
    vctrl and the filter's zero node are held within the supply rails, which
    stands in for the pump's compliance. parameters and bands may be replaced
    between periods.
    """

    def __init__(self, parameters, bands=None, vctrl=None, frequency_hz=None):
        self.parameters = parameters
        self.bands = bands
        vctrl = parameters.preset_v if vctrl is None else float(vctrl)
        if not 0 <= vctrl <= parameters.vdd:
            raise ModelError(f"vctrl = {vctrl:g} is outside the supply")
        self.vctrl_v = vctrl
        self.zero_v = vctrl
        frequency_hz = parameters.target_hz if frequency_hz is None else float(frequency_hz)
        if not (math.isfinite(frequency_hz) and frequency_hz > 0):
            raise ModelError(f"frequency_hz = {frequency_hz} is not a positive frequency")
        self._line = (vctrl, frequency_hz)
        self.time_s = 0.0
        self._ring_phase = 0.0
        self._remaining = None
        self._release_at = None
        self._up = False
        self._down = False
        self._reset_at = None
        self._samples = []
        self._detector_held = True

    @classmethod
    def from_state(cls, parameters, phase_error_s, frequency_hz, vctrl_v, zero_v=None):
        """A loop just released, whose first divided edge lands phase_error_s from a reference edge.

        frequency_hz is the ring's frequency at vctrl_v, and the oscillator is
        the straight line of slope kvco_hz_per_v through it. zero_v is the
        filter's zero node (C1), vctrl_v unless given. The first
        period returned by reference_cycle starts at the released reference
        edge, which the detector does not see, so the first divided edge is
        compared with the next one.
        """
        period = parameters.period_s
        if not -period / 2 < phase_error_s < period / 2:
            raise ModelError(f"phase_error_s = {phase_error_s:g} is not within half a period")
        loop = cls(parameters, None, vctrl_v, frequency_hz)
        if zero_v is not None:
            if not 0 <= zero_v <= parameters.vdd:
                raise ModelError(f"zero_v = {zero_v:g} is outside the supply")
            loop.zero_v = float(zero_v)
        loop._remaining = loop._phase_ahead(period + phase_error_s)

        # place the first edge exactly by the secant method, because a late
        # edge lets the pump act on the ring from the reference edge until it comes
        previous = None
        for _ in range(FIRST_EDGE_STEPS):
            trial = loop._copy()
            first = None
            for _ in range(4):
                first = trial.reference_cycle(Controls()).phase_error_s
                if first is not None:
                    break
            if first is None:
                raise ModelError("no divided edge within four periods of the release")
            miss = first - phase_error_s
            if abs(miss) < 1e-16:
                break
            slope = 1 / frequency_hz
            if previous is not None and miss != previous[1]:
                slope = (miss - previous[1]) / (loop._remaining - previous[0])
            previous = (loop._remaining, miss)
            loop._remaining -= miss / slope
        return loop

    def _copy(self):
        twin = copy.copy(self)
        twin._samples = list(self._samples)
        return twin

    # oscillator

    def frequency(self, band, vctrl):
        vctrl = min(max(vctrl, 0.0), self.parameters.vdd)
        if self.bands is not None:
            return self.bands.frequency(band, vctrl)
        origin, frequency = self._line
        return max(frequency + self.parameters.kvco_hz_per_v * (vctrl - origin), 0.05 * frequency)

    # filter

    def _segment(self, current):
        """Closed form of the filter under a constant current into vctrl.

        vm, the charge over C1 + C2, ramps at I / (C1 + C2), and u = vctrl -
        zero relaxes to I R C1 / (C1 + C2) with tp = R C1 C2 / (C1 + C2), so
        vctrl(t) = vm + C1 / (C1 + C2) x u.
        """
        p = self.parameters
        total = p.c1_f + p.c2_f
        share = p.c1_f / total
        tau = p.r_ohm * p.c1_f * p.c2_f / total
        mean = (p.c1_f * self.zero_v + p.c2_f * self.vctrl_v) / total
        final = current * p.r_ohm * share
        start = self.vctrl_v - self.zero_v
        return mean, current / total, share, final, start - final, tau

    @staticmethod
    def _voltages(segment, t):
        mean, slope, share, final, decay, tau = segment
        u = final + decay * math.exp(-t / tau)
        vm = mean + slope * t
        return vm + share * u, vm - (1 - share) * u

    def _integral(self, segment, band, start, stop):
        """Ring cycles between two times of a segment, by four-point Gauss-Legendre."""
        width = stop - start
        total = 0.0
        for node, weight in GAUSS:
            total += weight * self.frequency(band, self._voltages(segment, start + node * width)[0])
        return total * width

    def _phase_ahead(self, duration, band=START_BAND):
        """Ring cycles over a duration from the present state with no pump current."""
        segment = self._segment(0.0)
        pieces = max(1, math.ceil(duration / self._longest_piece()))
        width = duration / pieces
        return sum(self._integral(segment, band, k * width, (k + 1) * width)
                   for k in range(pieces))

    def _longest_piece(self):
        p = self.parameters
        tau = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        return min(0.5 * tau, p.period_s / 8)

    def _advance(self, duration, current, band, running):
        """Move the state on by duration, or to the divided edge if it falls first.

        Returns the time of that edge from the start, or None.
        """
        segment = self._segment(current)
        pieces = max(1, math.ceil(duration / self._longest_piece()))
        width = duration / pieces
        counted = 0.0
        hit = None
        if running:
            for k in range(pieces):
                start = k * width
                piece = self._integral(segment, band, start, start + width)
                if self._remaining is not None and counted + piece >= self._remaining:
                    hit = self._solve_edge(segment, band, start, width, counted, piece)
                    break
                counted += piece
            if hit is not None:
                duration = hit
                counted = self._remaining
                self._remaining = None
            elif self._remaining is not None:
                self._remaining -= counted
            self._ring_phase = (self._ring_phase + counted) % 1.0
        vctrl, zero = self._voltages(segment, duration)
        vdd = self.parameters.vdd
        self.vctrl_v = min(max(vctrl, 0.0), vdd)
        self.zero_v = min(max(zero, 0.0), vdd)
        return hit

    def _solve_edge(self, segment, band, start, width, counted, piece):
        """Time within one piece at which the counted cycles reach the divider's count."""
        needed = self._remaining - counted
        low, high = start, start + width
        t = start + width * needed / piece
        for _ in range(NEWTON_STEPS):
            excess = self._integral(segment, band, start, t) - needed
            if excess > 0:
                high = t
            else:
                low = t
            slope = self.frequency(band, self._voltages(segment, t)[0])
            t -= excess / slope
            if not low <= t <= high:
                t = (low + high) / 2
        return t

    # detector

    def _edge_up(self, time):
        self._up = True
        self._samples.append(time + self.parameters.pflag_window_s)
        if self._down and self._reset_at is None:
            self._reset_at = time + self.parameters.reset_delay_s

    def _edge_down(self, time):
        self._down = True
        self._samples.append(time + self.parameters.pflag_window_s)
        if self._up and self._reset_at is None:
            self._reset_at = time + self.parameters.reset_delay_s

    def reference_cycle(self, controls):
        """Run one reference period with the controls held, and return what it gave."""
        if not isinstance(controls, Controls):
            raise ModelError("reference_cycle needs a Controls")
        p = self.parameters
        period = p.period_s
        start = self.time_s
        stop = start + period
        modulus = controls.modulus(p)
        running = not controls.standby
        connected = not (controls.standby or controls.preset)
        up_current, down_current = p.pump_currents(controls.pump_code)
        sign = PUMP_SIGN[p.pump_fault]

        # apply preset and the divider reset
        if controls.preset:
            self.vctrl_v = self.zero_v = p.preset_v
        if controls.divider_reset:
            self._remaining = None
            self._release_at = None
            self._up = self._down = False
            self._reset_at = None
            self._samples = []
        else:
            if self._remaining is None and self._release_at is None:
                self._release_at = start + p.release_delay_s
            if not self._detector_held:
                self._edge_up(start)
        self._detector_held = controls.divider_reset

        # run the events of the period in time order
        edges = []
        pflag = False
        charge = 0.0
        time = start
        while True:
            fixed = min([stop, *self._samples,
                         math.inf if self._reset_at is None else self._reset_at,
                         math.inf if self._release_at is None else self._release_at])
            if connected:
                current = sign * ((up_current if self._up else 0.0)
                                  - (down_current if self._down else 0.0))
            else:
                current = -p.leakage_a if controls.standby else 0.0
            hit = self._advance(fixed - time, current, controls.band, running)
            if hit is not None:
                time += hit
                charge += current * hit
                edges.append(time - start)
                self._remaining = float(modulus)
                self._edge_down(time)
                continue
            charge += current * (fixed - time)
            time = fixed
            if time >= stop:
                break
            if self._reset_at is not None and self._reset_at <= time:
                self._up = self._down = False
                self._reset_at = None
                if connected and sign:
                    self.vctrl_v = min(max(self.vctrl_v + p.net_charge_c / p.c2_f, 0.0), p.vdd)
                    charge += p.net_charge_c
            if self._release_at is not None and self._release_at <= time:
                self._release_at = None
                self._remaining = modulus - self._ring_phase
            due = [sample for sample in self._samples if sample <= time]
            if due:
                pflag = pflag or self._up or self._down
                self._samples = [sample for sample in self._samples if sample > time]
        self.time_s = stop

        error = None
        if edges:
            error = edges[0] if edges[0] <= period / 2 else edges[0] - period
        frequency = self.frequency(controls.band, self.vctrl_v) if running else 0.0
        return Cycle(tuple(edges), pflag, error, self.vctrl_v, start, frequency, charge)

    def trace(self, cycles, controls=None):
        """Cycles of a run with the same controls throughout."""
        controls = Controls() if controls is None else controls
        return [self.reference_cycle(controls) for _ in range(int(cycles))]

    def run(self, cycles, controls=None):
        """Phase error at every divided edge of a run (s, positive late)."""
        period = self.parameters.period_s
        errors = []
        for cycle in self.trace(cycles, controls):
            errors.extend(edge if edge <= period / 2 else edge - period
                          for edge in cycle.divided_edges)
        return np.array(errors)
