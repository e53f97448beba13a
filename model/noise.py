"""Phase noise by source"""

import fnmatch
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import linear
from .parameters import ModelError

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 100e6)
TABLE_NAME = "phase_noise.dat"
LABEL = "model estimate from simulated sensitivities and device noise"
GRID_POINTS = 1024


def offset_grid(start=BAND_HZ[0], stop=BAND_HZ[1], per_decade=40):
    """Offsets spaced evenly on a log scale, both ends included."""
    decades = math.log10(stop / start)
    return np.geomspace(start, stop, int(round(decades * per_decade)) + 1)


def _array(name, values, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != ndim or array.size == 0:
        raise ModelError(f"{name} must be a non-empty array of {ndim} dimension(s)")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


@dataclass(frozen=True)
class Spectrum:
    """Single-sided density white + flicker / f, in the source's unit squared per Hz."""

    white: float
    flicker: float = 0.0

    def __post_init__(self):
        for name in ("white", "flicker"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise ModelError(f"spectrum {name} = {value!r} is not a density of 0 or more")

    def density(self, frequency_hz):
        return self.white + self.flicker / np.asarray(frequency_hz, dtype=float)

    def __add__(self, other):
        if not isinstance(other, Spectrum):
            return NotImplemented
        return Spectrum(self.white + other.white, self.flicker + other.flicker)


@dataclass(frozen=True)
class TableSpectrum:
    """Single-sided density sampled at rising frequencies, straight lines between on log-log axes."""

    frequency_hz: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        frequency = _array("frequency_hz", self.frequency_hz)
        values = _array("values", self.values)
        if frequency.shape != values.shape or frequency.size < 2:
            raise ModelError("a tabulated spectrum needs two or more frequencies and values")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError("a tabulated spectrum's frequencies must be positive and rising")
        if np.any(values <= 0):
            raise ModelError("a tabulated spectrum's densities must be positive")
        object.__setattr__(self, "frequency_hz", frequency)
        object.__setattr__(self, "values", values)

    def density(self, frequency_hz):
        frequency = np.asarray(frequency_hz, dtype=float)
        if np.any(frequency < self.frequency_hz[0]) or np.any(frequency > self.frequency_hz[-1]):
            raise ModelError("an offset lies outside the tabulated spectrum")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency_hz),
                                np.log(self.values)))


def resistor_spectrum(r_ohm, temperature_c):
    """Thermal noise voltage of a resistor, 4 k T R (V^2/Hz)."""
    kelvin = temperature_c + 273.15
    if not (r_ohm > 0 and kelvin > 0):
        raise ModelError("a resistor needs a positive value and temperature")
    return Spectrum(4 * BOLTZMANN * kelvin * r_ohm)


def switching_timing(current, current_a, slope_v_per_s, swing_v, rate_hz):
    """Timing noise (s^2/Hz) of a node's edges from the current noise of the devices on it.

    The node crosses swing / 2 at slope, carried by current_a, so its charge
    has built up over tau = swing / (2 slope). A noise current moves the
    charge by q and the crossing by q / I. White current noise S_w gives
    each edge var(q) = S_w tau / 2, independent from edge to edge, so the
    edges at rate_hz spread it as 2 var(q) / (I^2 rate) over 0 to rate / 2.
    Flicker k / f is slow against an edge, so q = i tau and the timing
    density is k tau^2 / (I^2 f). In voltage terms both are the node's
    noise voltage q / C over its slope I / C.
    """
    if not isinstance(current, Spectrum):
        raise ModelError("the node's current noise must be a Spectrum in A^2/Hz")
    for name, value in (("current_a", current_a), ("slope_v_per_s", slope_v_per_s),
                        ("swing_v", swing_v), ("rate_hz", rate_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} is not a positive number")
    tau = swing_v / (2 * slope_v_per_s)
    charge_white = current.white * tau / 2
    white = 2 * charge_white / (current_a ** 2 * rate_hz)
    flicker = current.flicker * tau ** 2 / current_a ** 2
    return Spectrum(float(white), float(flicker))


def _periodic(phases, values, grid):
    """Values at cycle fractions, interpolated on straight lines around the cycle."""
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


@dataclass(frozen=True)
class RingNoise:
    """What the ring's phase noise is made from.

    isf_phase holds the cycle fraction (0 to 1) of each charge kick and
    isf_s_per_c the shift of the ring's later edges per unit of kicked
    charge, so that Gamma / q_max = 2 pi f0 x isf_s_per_c. bias_phase holds
    the cycle fraction of each bias point at which the node's current noise
    was found, and white_a2_per_hz and flicker_a2 its density white +
    flicker / f there (A^2/Hz), with one row for each independent source
    (for example the NMOS and the PMOS of a stage) or a single row. Every
    one of the ring's nodes is taken to carry the same sensitivity and
    noise.
    """

    frequency_hz: float
    isf_phase: np.ndarray
    isf_s_per_c: np.ndarray
    bias_phase: np.ndarray
    white_a2_per_hz: np.ndarray
    flicker_a2: np.ndarray
    nodes: int = 5

    def __post_init__(self):
        if not (isinstance(self.frequency_hz, (int, float)) and math.isfinite(self.frequency_hz)
                and self.frequency_hz > 0):
            raise ModelError(f"ring frequency {self.frequency_hz!r} is not a positive frequency")
        kicks = _array("isf_phase", self.isf_phase)
        sensitivity = _array("isf_s_per_c", self.isf_s_per_c)
        bias = _array("bias_phase", self.bias_phase)
        if kicks.size < 8 or sensitivity.shape != kicks.shape:
            raise ModelError("the ISF needs at least 8 kicks, each with its sensitivity")
        for name, phases in (("isf_phase", kicks), ("bias_phase", bias)):
            if np.any(phases < 0) or np.any(phases >= 1) or np.unique(phases).size != phases.size:
                raise ModelError(f"{name} must hold distinct cycle fractions from 0 to 1")
        white = np.atleast_2d(_array("white_a2_per_hz", self.white_a2_per_hz,
                                     max(1, np.ndim(self.white_a2_per_hz))))
        flicker = np.atleast_2d(_array("flicker_a2", self.flicker_a2,
                                       max(1, np.ndim(self.flicker_a2))))
        if white.ndim != 2 or white.shape != flicker.shape or white.shape[1] != bias.size:
            raise ModelError("white_a2_per_hz and flicker_a2 need one value for each bias point")
        if np.any(white < 0) or np.any(flicker < 0):
            raise ModelError("a noise density is negative")
        if isinstance(self.nodes, bool) or not isinstance(self.nodes, int) or self.nodes < 1:
            raise ModelError(f"nodes = {self.nodes!r} is not a count")
        for name, value in (("isf_phase", kicks), ("isf_s_per_c", sensitivity),
                            ("bias_phase", bias), ("white_a2_per_hz", white),
                            ("flicker_a2", flicker)):
            object.__setattr__(self, name, value)

    def coefficients(self):
        """Per-node coefficients of the ring's phase noise.

        With g = Gamma / q_max (rad/C) and each source's densities w(x) and
        k(x) / f over the cycle x, white noise reaches the phase through
        every harmonic of g, which gives mean(g^2 w), and flicker only
        through its DC part, which gives mean(g sqrt(k))^2. Returns both,
        summed over the sources, in rad^2/s^2/Hz and rad^2/s^2.
        """
        grid = (np.arange(GRID_POINTS) + 0.5) / GRID_POINTS
        g = 2 * np.pi * self.frequency_hz * _periodic(self.isf_phase, self.isf_s_per_c, grid)
        white = np.array([_periodic(self.bias_phase, row, grid) for row in self.white_a2_per_hz])
        flicker = np.array([_periodic(self.bias_phase, row, grid) for row in self.flicker_a2])
        white_part = float(np.sum(np.mean(g ** 2 * white, axis=1)))
        flicker_part = float(np.sum(np.mean(g * np.sqrt(flicker), axis=1) ** 2))
        return white_part, flicker_part

    def free_running(self, offsets_hz):
        """Single-sided phase noise of the open ring, S_phi(f) (rad^2/Hz).

        S_phi = nodes x (mean(g^2 w) + mean(g sqrt(k))^2 / f) / (2 pi f)^2,
        the impulse-sensitivity-function method with flicker up-converted
        by the ISF's DC value.
        """
        offsets = np.asarray(offsets_hz, dtype=float)
        white_part, flicker_part = self.coefficients()
        return self.nodes * (white_part + flicker_part / offsets) / (2 * np.pi * offsets) ** 2

    def select(self, rows):
        """The same ring with only the given source rows."""
        rows = list(rows)
        if not rows:
            raise ModelError("a ring needs at least one source row")
        return RingNoise(self.frequency_hz, self.isf_phase, self.isf_s_per_c, self.bias_phase,
                         self.white_a2_per_hz[rows], self.flicker_a2[rows], self.nodes)

    def flicker_corner_hz(self):
        """Offset below which up-converted flicker dominates the ring (the 1/f^3 corner)."""
        white_part, flicker_part = self.coefficients()
        return flicker_part / white_part if white_part > 0 else math.inf


def _timing_density(jitter, rate_hz, offsets):
    """Timing noise (s^2/Hz) of a per-edge rms jitter or a Spectrum in s^2/Hz.

    Independent errors of sigma at rate f spread 2 sigma^2 / f over 0 to f/2.
    """
    if isinstance(jitter, Spectrum):
        return jitter.density(offsets)
    if isinstance(jitter, bool) or not isinstance(jitter, (int, float)) \
            or not math.isfinite(jitter) or jitter < 0:
        raise ModelError(f"jitter {jitter!r} is not an rms time of 0 or more")
    return np.full(offsets.shape, 2 * jitter ** 2 / rate_hz)


@dataclass
class PhaseNoise:
    """Single-sided output phase noise S_phi (rad^2/Hz) of each source on an offset grid."""

    frequency_hz: np.ndarray
    carrier_hz: float
    sources: dict = field(default_factory=dict)

    @property
    def total(self):
        return np.sum(list(self.sources.values()), axis=0)

    def dbc(self, name="total"):
        """L(f) = S_phi / 2 in dBc/Hz."""
        density = self.total if name == "total" else self.sources[name]
        return 10 * np.log10(density / 2)

    def jitter_s(self, name="total", start=BAND_HZ[0], stop=BAND_HZ[1]):
        """rms jitter in seconds of one source, or of all, over an offset band."""
        density = self.total if name == "total" else self.sources[name]
        phase = math.sqrt(integrate(self.frequency_hz, density, start, stop))
        return phase / (2 * np.pi * self.carrier_hz)


def phase_noise(parameters, ring=None, pump=None, pump_duty=None, resistor=None,
                ring_supply=None, divider=0.0, detector=0.0, reference_buffer=0.0,
                phase_buffer=0.0, offsets_hz=None):
    """Output phase noise by source in the locked loop, a model estimate.

    ring is a RingNoise, shaped by 1 / (1 + G). pump is the pump's output
    current noise with both sources on (Spectrum, A^2/Hz), scaled by
    pump_duty, the share of the cycle that it conducts in lock (the reset
    pulse over the reference period unless given), and reaches the output
    through (2 pi N / Icp)^2 |G / (1 + G)|^2. resistor is the filter
    resistor's voltage noise (Spectrum, V^2/Hz), which reaches vctrl through
    C1 / ((C1 + C2)(1 + s tp)) and the output through 2 pi Kvco / s and
    1 / (1 + G). ring_supply is a pair of the ring supply's output noise
    (Spectrum or TableSpectrum, V^2/Hz at the rail) and the ring's pushing
    against its rail (Hz/V), which reaches the output through
    2 pi pushing / s and 1 / (1 + G). divider, detector and reference_buffer are timing noise at
    the detector (rms seconds a reference edge, or a Spectrum in s^2/Hz),
    which reaches the output as the reference's would, through
    N^2 (2 pi fref)^2 |G / (1 + G)|^2. phase_buffer is the buffers' own
    timing noise at the output (rms seconds an output edge, or a Spectrum),
    which the loop does not shape. The reference is noiseless.
    """
    offsets = offset_grid() if offsets_hz is None else _array("offsets_hz", offsets_hz)
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ModelError("offsets must be positive and rising")
    carrier = parameters.target_hz
    omega = 2 * np.pi * offsets
    gain = linear.open_loop_gain(parameters, offsets)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    result = PhaseNoise(offsets, carrier)

    # oscillator
    if ring is not None:
        if not isinstance(ring, RingNoise):
            raise ModelError("ring must be a RingNoise")
        result.sources["ring"] = ring.free_running(offsets) * high_pass

    # pump and filter resistor
    if pump is not None:
        if pump_duty is None:
            pump_duty = parameters.reset_delay_s * parameters.reference_hz
        if not isinstance(pump, Spectrum) or not 0 < pump_duty <= 1:
            raise ModelError("pump needs a Spectrum and a duty from 0 to 1")
        scale = (2 * np.pi * parameters.modulus / parameters.icp_a) ** 2
        result.sources["pump"] = pump_duty * pump.density(offsets) * scale * low_pass
    if resistor is not None:
        if not isinstance(resistor, Spectrum):
            raise ModelError("resistor must be a Spectrum")
        c1, c2 = parameters.c1_f, parameters.c2_f
        pole = parameters.r_ohm * c1 * c2 / (c1 + c2)
        to_vctrl = (c1 / (c1 + c2)) ** 2 / (1 + (omega * pole) ** 2)
        to_phase = (2 * np.pi * parameters.kvco_hz_per_v / omega) ** 2
        result.sources["resistor"] = resistor.density(offsets) * to_vctrl * to_phase * high_pass

    if ring_supply is not None:
        try:
            rail, pushing = ring_supply
        except (TypeError, ValueError):
            raise ModelError("ring_supply must be a pair of a spectrum and a pushing") from None
        if not isinstance(rail, (Spectrum, TableSpectrum)):
            raise ModelError("the ring supply's noise must be a Spectrum or a TableSpectrum")
        if isinstance(pushing, bool) or not isinstance(pushing, (int, float)) \
                or not math.isfinite(pushing):
            raise ModelError(f"the ring's pushing {pushing!r} is not a number of Hz/V")
        to_phase = (2 * np.pi * pushing / omega) ** 2
        result.sources["ring_supply"] = rail.density(offsets) * to_phase * high_pass

    # timing noise at the detector, as the reference's: N^2 (2 pi fref)^2 S_t |G / (1 + G)|^2
    modulus, reference = parameters.modulus, parameters.reference_hz
    for name, jitter in (("divider", divider), ("detector", detector),
                         ("reference_buffer", reference_buffer)):
        timing = _timing_density(jitter, reference, offsets)
        if np.any(timing > 0):
            result.sources[name] = modulus ** 2 * (2 * np.pi * reference) ** 2 * timing * low_pass

    # timing noise at the output, outside the loop: (2 pi f0)^2 S_t
    timing = _timing_density(phase_buffer, carrier, offsets)
    if np.any(timing > 0):
        result.sources["phase_buffer"] = (2 * np.pi * carrier) ** 2 * timing

    if not result.sources:
        raise ModelError("no noise source was given")
    return result


# groups of sources

@dataclass(frozen=True)
class Group:
    """Noise rows that are reported together, matched by name with shell-style patterns."""

    name: str
    label: str
    patterns: tuple


def group_of(name, groups):
    """The name of the one group whose patterns match a row's name."""
    found = [group.name for group in groups
             if any(fnmatch.fnmatchcase(name.lower(), pattern) for pattern in group.patterns)]
    if len(found) != 1:
        where = "no group" if not found else "the groups " + ", ".join(found)
        raise ModelError(f"noise row {name} matches {where}; every row needs exactly one")
    return found[0]


def by_group(parameters, phase, groups, ring=None, names=()):
    """The output phase noise of each group, as a PhaseNoise whose sources are the groups.

    phase is the loop's noise by source. ring holds the ring's rows, named
    by names, and each group takes the ring noise of its own rows alone,
    through the same loop. Every other source of phase is a row of its own,
    named as the source. The groups must add up to phase's total.
    """
    names = list(names)
    offsets = phase.frequency_hz
    result = PhaseNoise(offsets, phase.carrier_hz,
                        {group.name: np.zeros(offsets.size) for group in groups})
    if ring is not None:
        if "ring" not in phase.sources or len(names) != ring.white_a2_per_hz.shape[0]:
            raise ModelError("the ring's rows need one name each and a ring source in the noise")
        rows = {}
        for index, name in enumerate(names):
            rows.setdefault(group_of(name, groups), []).append(index)
        for group, indices in rows.items():
            part = phase_noise(parameters, ring=ring.select(indices), offsets_hz=offsets)
            result.sources[group] += part.sources["ring"]
    elif names or "ring" in phase.sources:
        raise ModelError("the ring's noise needs its rows and their names")
    for name, density in phase.sources.items():
        if name != "ring":
            result.sources[group_of(name, groups)] += density
    if not np.allclose(result.total, phase.total, rtol=1e-9, atol=0):
        raise ModelError("the groups do not add up to the total noise")
    return result


def integrate(frequency_hz, density, start=BAND_HZ[0], stop=BAND_HZ[1]):
    """Integral of a single-sided density over start to stop.

    Each interval between grid points is taken as a power law through its
    end values, which is exact for the straight lines of a log-log plot.
    """
    frequency = _array("frequency_hz", frequency_hz)
    density = _array("density", density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("frequency and density must be arrays of the same length, 2 or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise ModelError("frequency must be positive and rising, and density not negative")
    covered = frequency[0] <= start * (1 + 1e-9) and stop <= frequency[-1] * (1 + 1e-9)
    if not (covered and start < stop):
        raise ModelError(f"the grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{start:g} to {stop:g} Hz")

    # interpolate the band ends on the power law
    log_f = np.log(frequency)
    inside = (frequency > start) & (frequency < stop)
    ends = np.log([start, stop])
    positive = np.maximum(density, 1e-300)
    end_values = np.exp(np.interp(ends, log_f, np.log(positive)))
    f = np.concatenate([[start], frequency[inside], [stop]])
    s = np.concatenate([[end_values[0]], density[inside], [end_values[1]]])

    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter_s(frequency_hz, dbc_per_hz, carrier_hz, start=BAND_HZ[0], stop=BAND_HZ[1]):
    """rms jitter in seconds of a phase-noise curve L(f) in dBc/Hz."""
    density = 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)
    return math.sqrt(integrate(frequency_hz, density, start, stop)) / (2 * np.pi * carrier_hz)


# phase-noise table

@dataclass
class NoiseTable:
    """A phase-noise table read back: L(f) in dBc/Hz of each source or group and the total."""

    frequency_hz: np.ndarray
    dbc: dict
    corner: str
    carrier_hz: float
    kind: str = "source"
    labels: dict = field(default_factory=dict)

    def jitter_s(self, name="total", start=BAND_HZ[0], stop=BAND_HZ[1]):
        return rms_jitter_s(self.frequency_hz, self.dbc[name], self.carrier_hz, start, stop)

    def label(self, name):
        return self.labels.get(name, name.replace("_", " "))


def write_table(folder, noise, corner, kind="source", labels=None):
    """Write the phase-noise table into a run folder, and return its path.

    kind names what the columns are (source or group), and labels gives a
    readable name for some of them. A column that carries no noise at all
    is left out.
    """
    if not isinstance(noise, PhaseNoise):
        raise ModelError("write_table needs a PhaseNoise")
    if not re.fullmatch(r"\w+", kind):
        raise ModelError(f"kind {kind!r} is not one word")
    path = Path(folder) / TABLE_NAME
    names = [name for name, density in noise.sources.items() if np.any(density > 0)] + ["total"]
    columns = [noise.frequency_hz] + [noise.dbc(name) for name in names]
    lines = [f"# phase noise by {kind} in dBc/Hz, {LABEL}, written by model.noise.write_table",
             f"# corner = {corner}",
             f"# carrier_hz = {noise.carrier_hz:.9g}",
             f"# rms_jitter_ps = {noise.jitter_s() * 1e12:.6g} "
             f"from {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz",
             "# the reference is noiseless"]
    lines += [f"# label {name} = {text}" for name, text in (labels or {}).items()
              if name in names]
    lines.append(" ".join(["frequency_hz"] + names))
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path):
    """Read a phase-noise table written by write_table (a run folder or the file itself)."""
    path = Path(path)
    if path.is_dir():
        path = path / TABLE_NAME
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the phase-noise table: {error}") from None
    settings, labels = {}, {}
    body = []
    for line in lines:
        if line.startswith("#"):
            if " = " in line:
                key, value = line[1:].split(" = ", 1)
                if key.strip().startswith("label "):
                    labels[key.strip()[len("label "):]] = value.strip()
                else:
                    settings[key.strip()] = value.split()[0] if value.split() else ""
        elif line.strip():
            body.append(line.split())
    kind = re.match(r"# phase noise by (\w+)", lines[0]) if lines else None
    if not body or body[0][0] != "frequency_hz" or "total" not in body[0][1:]:
        raise ModelError(f"{path}: no header with frequency_hz and total")
    if "corner" not in settings or "carrier_hz" not in settings:
        raise ModelError(f"{path}: corner or carrier_hz is missing")
    names = body[0]
    try:
        rows = np.array([[float(value) for value in row] for row in body[1:]])
        carrier = float(settings["carrier_hz"])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)) or not (math.isfinite(carrier) and carrier > 0):
        raise ModelError(f"{path}: a value is not finite")
    frequency = rows[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and rising")
    dbc = {name: rows[:, index] for index, name in enumerate(names) if index}
    parts = [10 ** (values / 10) for name, values in dbc.items() if name != "total"]
    if parts and np.max(np.abs(10 * np.log10(np.sum(parts, axis=0)) - dbc["total"])) > 0.01:
        raise ModelError(f"{path}: the total is not the sum of the sources")
    return NoiseTable(frequency, dbc, settings["corner"], carrier,
                      kind.group(1) if kind else "source", labels)
