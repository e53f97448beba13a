"""Loop parameters and band table"""

import bisect
import math
from dataclasses import dataclass, fields, replace

import numpy as np

REFERENCE_HZ = 25e6
PUMP_STEP_A = 25e-6
MODULUS_RANGE = (20, 30)
BANDS = 16
PUMP_FAULTS = ("none", "dead", "reversed")


class ModelError(ValueError):
    """A parameter set, input or run that the model cannot use."""


def _number(name, value):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


def _positive(name, value, high=math.inf):
    value = _number(name, value)
    if not 0 < value <= high:
        raise ModelError(f"{name} = {value:g} is outside 0 to {high:g}")
    return value


def _integer(name, value, low, high):
    value = _number(name, value)
    if value != int(value) or not low <= value <= high:
        raise ModelError(f"{name} = {value:g} is not an integer from {low} to {high}")
    return int(value)


@dataclass(frozen=True, kw_only=True)
class LoopParameters:
    """Measured quantities of one corner that the loop equations need.

    kvco_hz_per_v is the local gain of the band in use at its operating vctrl,
    icp_up_a and icp_down_a the pump's current magnitudes at pump_code, and
    r_ohm, c1_f and c2_f the filter (R in series with C1, C2 across both).
    net_charge_c is the charge that the pump's switching leaves on vctrl each
    cycle (positive raises vctrl), reset_delay_s the width of the detector's
    reset pulse, pflag_window_s the delay after an edge at which pflag samples
    UP and DN, and leakage_a the current drawn from vctrl while the hold
    switch is open in standby (positive lowers vctrl). pump_fault models a
    dead pump or one with its up and down outputs swapped.
    """

    reference_hz: float = REFERENCE_HZ
    modulus: int = None
    kvco_hz_per_v: float = None
    icp_up_a: float = None
    icp_down_a: float = None
    r_ohm: float = None
    c1_f: float = None
    c2_f: float = None
    pump_code: int = 1
    net_charge_c: float = 0.0
    reset_delay_s: float = 0.3e-9
    pflag_window_s: float = 1e-9
    release_delay_s: float = 0.0
    leakage_a: float = 0.0
    preset_v: float = 0.9
    vdd: float = 1.8
    pump_fault: str = "none"

    def __post_init__(self):
        checked = {
            "reference_hz": _positive("reference_hz", self.reference_hz, 1e9),
            "modulus": _integer("modulus", self.modulus, *MODULUS_RANGE),
            "kvco_hz_per_v": _positive("kvco_hz_per_v", self.kvco_hz_per_v, 1e11),
            "icp_up_a": _positive("icp_up_a", self.icp_up_a, 10e-3),
            "icp_down_a": _positive("icp_down_a", self.icp_down_a, 10e-3),
            "r_ohm": _positive("r_ohm", self.r_ohm, 1e9),
            "c1_f": _positive("c1_f", self.c1_f, 1e-6),
            "c2_f": _positive("c2_f", self.c2_f, 1e-6),
            "pump_code": _integer("pump_code", self.pump_code, 0, 3),
            "net_charge_c": _number("net_charge_c", self.net_charge_c),
            "reset_delay_s": _number("reset_delay_s", self.reset_delay_s),
            "pflag_window_s": _positive("pflag_window_s", self.pflag_window_s),
            "release_delay_s": _number("release_delay_s", self.release_delay_s),
            "leakage_a": _number("leakage_a", self.leakage_a),
            "preset_v": _positive("preset_v", self.preset_v),
            "vdd": _positive("vdd", self.vdd, 2.5),
        }
        for name, value in checked.items():
            object.__setattr__(self, name, value)

        # check the timing and level relations
        period = 1 / self.reference_hz
        if not 0 <= self.reset_delay_s < self.pflag_window_s:
            raise ModelError(f"reset_delay_s = {self.reset_delay_s:g} must lie from 0 to "
                             f"pflag_window_s = {self.pflag_window_s:g}")
        if self.pflag_window_s >= period / 2:
            raise ModelError(f"pflag_window_s = {self.pflag_window_s:g} is not below half "
                             "a reference period")
        if not 0 <= self.release_delay_s < period / 2:
            raise ModelError(f"release_delay_s = {self.release_delay_s:g} is outside 0 to "
                             "half a reference period")
        if not 1.0 <= self.vdd <= 2.5:
            raise ModelError(f"vdd = {self.vdd:g} is outside 1.0 to 2.5 V")
        if not self.preset_v < self.vdd:
            raise ModelError(f"preset_v = {self.preset_v:g} is not below vdd")
        if abs(self.net_charge_c) > self.icp_a * period:
            raise ModelError(f"net_charge_c = {self.net_charge_c:g} exceeds a whole period "
                             "of pump current")
        if self.pump_fault not in PUMP_FAULTS:
            raise ModelError(f"pump_fault = {self.pump_fault!r} is not one of "
                             + ", ".join(PUMP_FAULTS))

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a dict, refusing unknown names."""
        known = {field.name for field in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ModelError("unknown parameters: " + ", ".join(sorted(unknown)))
        return cls(**values)

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def icp_a(self):
        """Mean of the up and down currents."""
        return (self.icp_up_a + self.icp_down_a) / 2

    @property
    def mismatch(self):
        """Up less down current, as a share of their mean."""
        return (self.icp_up_a - self.icp_down_a) / self.icp_a

    @property
    def target_hz(self):
        return self.modulus * self.reference_hz

    def pump_currents(self, pump_code=None):
        """Up and down currents at a pump code, scaled from the measured code.

        Icp = 25 uA x (1 + code) sets the ratio between codes; the measured
        currents stand for their own code exactly.
        """
        if pump_code is None:
            return self.icp_up_a, self.icp_down_a
        scale = (1 + pump_code) / (1 + self.pump_code)
        return self.icp_up_a * scale, self.icp_down_a * scale

    def with_changes(self, **changes):
        """A copy with some fields changed, validated again."""
        return replace(self, **changes)


class BandTable:
    """Frequency of each oscillator band at a few vctrl points.

    vctrl_v holds the points in increasing order, and frequencies_hz one row
    a band with the frequency at each point. Between points the frequency is
    interpolated on a straight line, and outside them it is held at the end
    value.
    """

    def __init__(self, vctrl_v, frequencies_hz):
        try:
            points = np.asarray(vctrl_v, dtype=float)
            table = np.asarray(frequencies_hz, dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"band table is not numeric: {error}") from None
        if points.ndim != 1 or points.size < 2:
            raise ModelError("a band table needs at least two vctrl points")
        if table.ndim != 2 or table.shape[1] != points.size or table.shape[0] < 1:
            raise ModelError(f"band table of shape {table.shape} does not match "
                             f"{points.size} vctrl points")
        if not (np.all(np.isfinite(points)) and np.all(np.isfinite(table))):
            raise ModelError("band table holds a value that is not finite")
        if np.any(np.diff(points) <= 0) or points[0] < 0:
            raise ModelError("band table vctrl points must rise from 0 V or above")
        if np.any(table <= 0):
            raise ModelError("band table holds a frequency that is not positive")
        if np.any(np.diff(table, axis=1) < 0):
            raise ModelError("a band's frequency falls as vctrl rises")
        self.vctrl_v = points
        self.frequencies_hz = table
        self._points = points.tolist()
        self._rows = table.tolist()

    @property
    def bands(self):
        return self.frequencies_hz.shape[0]

    def _row(self, band):
        if (isinstance(band, bool) or not isinstance(band, (int, np.integer))
                or not 0 <= band < self.bands):
            raise ModelError(f"band {band!r} is not a band from 0 to {self.bands - 1}")
        return self._rows[band]

    def frequency(self, band, vctrl):
        """Frequency of a band at vctrl (a number or an array), clipped at the ends."""
        row = self._row(band)
        if not np.isscalar(vctrl):
            return np.interp(np.asarray(vctrl, dtype=float), self.vctrl_v, row)
        points = self._points
        if vctrl <= points[0]:
            return row[0]
        if vctrl >= points[-1]:
            return row[-1]
        index = bisect.bisect_right(points, vctrl)
        low, high = points[index - 1], points[index]
        return row[index - 1] + (row[index] - row[index - 1]) * (vctrl - low) / (high - low)

    def kvco(self, band, vctrl, step=25e-3):
        """Slope of a band's curve from two points step either side of vctrl."""
        above = self.frequency(band, vctrl + step)
        return (above - self.frequency(band, vctrl - step)) / (2 * step)

    def vctrl_for(self, band, frequency_hz):
        """vctrl at which a band runs at a frequency, on its rising part."""
        row = np.asarray(self._row(band))
        if not row[0] <= frequency_hz <= row[-1]:
            raise ModelError(f"band {band} does not reach {frequency_hz / 1e6:.1f} MHz")
        rising = np.nonzero(np.diff(row) > 0)[0]
        index = rising[np.searchsorted(row[rising + 1], frequency_hz)]
        low, high = row[index], row[index + 1]
        points = self.vctrl_v
        return float(points[index] + (points[index + 1] - points[index])
                     * (frequency_hz - low) / (high - low))

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor (a drift)."""
        return BandTable(self.vctrl_v, self.frequencies_hz * _positive("factor", factor))
