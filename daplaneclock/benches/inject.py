"""Bias-line injection bench"""

import time
from dataclasses import dataclass

import numpy as np

from .. import decks
from ..characterise import ring as characterise_ring
from ..measure import MeasurementError
from ..ngspice import read_table, run as run_deck
from .common import cpu_seconds, finish, preset_level, progress, report

# the V-to-I's PMOS diode, which sets every band leg's and stage's current
NODE = "xoscillator.vbp"
MODULATION_HZ = 5e6
# Peak frequency deviation that the injection aims at, as a share of the
# carrier. At ss the ring's response held within 0.6 % from half to twice it.
DEVIATION = 2e-3
# Settle falls 20 ns in and the ring creeps for about 150 ns after it while
# the ring supply's rail and the bias settle, so the window opens one
# modulation period in and holds whole periods after it.
RING_CREEP = 150e-9
WINDOW_START_PERIODS = 1
WINDOW_PERIODS = 2
STEPS_PER_CYCLE = 100
TREND_DEGREE = 3
MINIMUM_EDGES = 40


@dataclass(frozen=True)
class Modulation:
    """A ring's frequency modulation at one modulation frequency, from its edge times.

    deviation_hz is the phasor of the frequency deviation against
    exp(j 2 pi fm t), with t the simulation time, so that the deviation is
    Re(deviation_hz exp(j 2 pi fm t)). residual_s is the rms edge time that
    the fit leaves.
    """
    carrier_hz: float
    modulation_hz: float
    deviation_hz: complex
    residual_s: float
    edges: int

    @property
    def beta(self):
        return abs(self.deviation_hz) / self.modulation_hz

    @property
    def sideband_dbc(self):
        return sideband_dbc(self.beta)


def sideband_dbc(beta):
    """Each first FM sideband against the carrier for a small modulation index."""
    if not (np.isfinite(beta) and beta > 0):
        raise MeasurementError(f"modulation index {beta!r} is not a positive number")
    return float(20 * np.log10(beta / 2))


def _check_class(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MINIMUM_EDGES:
        raise MeasurementError(f"an edge class holds {edges.size} edges, {MINIMUM_EDGES} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times hold NaN or infinite values")
    periods = np.diff(edges)
    median = np.median(periods)
    if median <= 0 or np.any(periods < 0.5 * median) or np.any(periods > 1.5 * median):
        raise MeasurementError("edge times are not one steady clock (a missing, doubled or "
                               "unordered edge)")
    return edges


def frequency_modulation(classes, modulation_hz, trend_degree=TREND_DEGREE, periods=WINDOW_PERIODS):
    """The frequency modulation that a sine at modulation_hz puts on a ring, from its edge classes.

    Every class is one tap's rising or falling edges in the same window, the
    first class the reference. Each edge is placed on one cycle count, and
    all edges are fitted together by least squares with an offset for each
    class, a slow trend (a polynomial in the cycle count) and a sine and
    cosine of the simulation time at modulation_hz. The sine's part is the
    time error, whose phase deviation is 2 pi f0 times it.
    """
    if not (np.isfinite(modulation_hz) and modulation_hz > 0):
        raise MeasurementError("the modulation frequency must be positive")
    if len(classes) < 1:
        raise MeasurementError("no edge classes to fit")
    classes = [_check_class(edges) for edges in classes]
    reference = classes[0]
    span = (reference[-1] - reference[0]) * modulation_hz
    if span < periods - 0.05:
        raise MeasurementError(f"the edges span {span:.2f} modulation periods, {periods} needed")

    # every class on the reference's cycle count
    period, origin = np.polyfit(np.arange(reference.size), reference, 1)
    times = np.concatenate(classes)
    positions = np.concatenate([np.arange(edges.size) + (edges[0] - origin) / period
                                for edges in classes])
    labels = np.concatenate([np.full(edges.size, index) for index, edges in enumerate(classes)])

    # offsets, trend and the modulation together
    scaled = 2 * (positions - positions.min()) / np.ptp(positions) - 1
    columns = [(labels == index).astype(float) for index in range(len(classes))]
    columns += [np.polynomial.legendre.Legendre.basis(degree)(scaled)
                for degree in range(1, trend_degree + 1)]
    angle = 2 * np.pi * modulation_hz * times
    columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    coefficients = np.linalg.lstsq(matrix, times, rcond=None)[0]
    cosine, sine = coefficients[-2:]
    residual = float(np.sqrt(np.mean((times - matrix @ coefficients) ** 2)))

    # The time error is cosine cos + sine sin, and the frequency deviation
    # -f0 times its slope.
    carrier = 1 / period
    deviation = -carrier * 2 * np.pi * modulation_hz * (sine + 1j * cosine)
    return Modulation(float(carrier), float(modulation_hz), complex(deviation), residual,
                      int(times.size))


def window(periods=WINDOW_PERIODS, start_periods=WINDOW_START_PERIODS,
           modulation_hz=MODULATION_HZ):
    """Start and stop of the fitted window, whole modulation periods after the settle."""
    begin = start_periods / modulation_hz
    if begin < decks.SETTLE_FALL + RING_CREEP:
        raise MeasurementError("the window opens before the ring has settled")
    return begin, begin + periods / modulation_hz


def injection_run(corner, band, vctrl, amplitude, rail=None, frequency_hz=decks.TARGET_HZ,
                  tag="inject"):
    """The free-running ring's modulation with a sine of amplitude into NODE, in one transient."""
    begin, end = window()
    step = 1 / (STEPS_PER_CYCLE * frequency_hz)
    folder = corner.folder / tag
    run_deck(characterise_ring.ring_injection_deck(corner, band, vctrl, NODE, amplitude,
                                                   MODULATION_HZ, step, end, rail),
             folder, "inject")
    vectors = characterise_ring.TAP_VECTORS
    wave = read_table(folder / "inject.dat", ["time"] + vectors)
    classes = characterise_ring.tap_edges(wave["time"], [wave[vector] for vector in vectors],
                                          corner.vdd)
    inside = [edges[(edges >= begin) & (edges <= end)] for edges in classes]
    return frequency_modulation(inside, MODULATION_HZ)


def injected_phasor(amplitude):
    """The source's current A sin(2 pi fm t) as a phasor against exp(j 2 pi fm t)."""
    return -1j * amplitude


def run(corner):
    """Measured and predicted FM sideband of a sine into the common bias line."""
    started = time.time()
    target = decks.TARGET_HZ

    # band, lock level and gain as the model bench finds them
    progress(f"inject at {corner.name}: band search, lock level and gain of the ring")
    vmid = preset_level(corner)
    point = characterise_ring.search_point(corner, vmid, target)
    report("band", point.band)
    report("lock_v", point.lock_v)
    report("rail_v", point.rail_v)
    report("kvco_mhz_per_v", point.kvco_hz_per_v / 1e6)
    progress(f"inject: band {point.band} locks at {point.lock_v:.4f} V "
             f"({cpu_seconds():.0f} s CPU)")

    # prediction through the ISF's DC part
    progress(f"inject: ISF from {characterise_ring.KICKS} charge kicks, and .ac of tap0's "
             f"current at the bias points from vctrl and from {NODE}")
    ring_run = characterise_ring.ring_sensitivity(corner, point.band, point.lock_v, target)
    sensitivity = ring_run.sensitivity
    gains = characterise_ring.ring_gains(corner, point.band, point.lock_v, ring_run, NODE,
                                         MODULATION_HZ, rail=point.rail_v)
    per_amp = characterise_ring.gain_through_isf(sensitivity, gains.bias_phase, gains.p_side,
                                                 gains.injection)
    signed = characterise_ring.signed_gain_through_isf(sensitivity, gains.bias_phase,
                                                       gains.injection)
    kvco_isf = characterise_ring.gain_through_isf(sensitivity, gains.bias_phase, gains.p_side,
                                                  gains.vctrl)
    report("isf_frequency_mhz", sensitivity.frequency_hz / 1e6)
    report("bias_points", gains.bias_phase.size)
    report("kvco_isf_mhz_per_v", kvco_isf / 1e6)
    report("kvco_isf_gap_pct", (kvco_isf / point.kvco_hz_per_v - 1) * 100)
    report("isf_mhz_per_ua", per_amp / 1e12)

    # the model's path, corrected onto the measured Kvco
    path_gain = characterise_ring.bias_path_gain(point.kvco_hz_per_v, kvco_isf)
    report("bias_path_correction_db", 10 * np.log10(path_gain))
    raw = per_amp
    per_amp = raw * np.sqrt(path_gain)
    report("predicted_mhz_per_ua", per_amp / 1e12)
    report("signed_mhz_per_ua", abs(signed) / 1e12)
    report("signed_phase_deg", np.degrees(np.angle(signed)))

    # injection sized for DEVIATION of the carrier on the prediction
    amplitude = float(f"{DEVIATION * target / per_amp:.2g}")
    predicted = sideband_dbc(amplitude * per_amp / MODULATION_HZ)
    report("injection_na", amplitude * 1e9)
    report("predicted_deviation_khz", amplitude * per_amp / 1e3)
    report("predicted_sideband_dbc", predicted)
    progress(f"inject: {amplitude * 1e9:.3g} nA at {MODULATION_HZ / 1e6:g} MHz into {NODE} "
             f"({cpu_seconds():.0f} s CPU)")

    # measured modulation of the free-running ring
    found = injection_run(corner, point.band, point.lock_v, amplitude)
    transfer = found.deviation_hz / injected_phasor(amplitude)
    report("carrier_mhz", found.carrier_hz / 1e6)
    report("measured_deviation_khz", abs(found.deviation_hz) / 1e3)
    report("measured_phase_deg", np.degrees(np.angle(transfer)))
    report("residual_ps", found.residual_s * 1e12)
    report("beta_mrad", found.beta * 1e3)
    report("measured_sideband_dbc", found.sideband_dbc)
    gap = found.sideband_dbc - predicted
    report("isf_sideband_dbc", sideband_dbc(amplitude * raw / MODULATION_HZ))
    report("isf_gap_db", found.sideband_dbc - sideband_dbc(amplitude * raw / MODULATION_HZ))
    report("gap_db", gap)
    report("gap_size_db", abs(gap))
    finish("inject", started)
