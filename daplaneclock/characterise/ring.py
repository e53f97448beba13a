"""Ring tuning, gain, sensitivity and noise"""

from dataclasses import dataclass

import numpy as np

from model import noise as model_noise

from .. import decks, measure
from ..benches import tuning
from ..benches.common import BIAS_SETTLE, STEPS_PER_CYCLE, progress, search_band
from ..measure import MeasurementError
from ..ngspice import measured, read_table, run
from .common import (NOISE_SWEEP, RING_FIT, RING_FLICKER_FIT, _noise_command, _static,
                     bench_netlist, device_noise, noise_table, quiet_netlist, white_and_flicker)

COMPLIANCE_MARGIN = 0.45
KVCO_STEP = 25e-3
# the tuning run's step is a fiftieth of a cycle of this multiple of the target,
# which covers the fastest band at the preset level at tt and ss; at ff band 15
# runs at about 2.06 times the target there, and the run starts again on a
# finer step (tuning.at_fine_step)
TUNING_HEADROOM = 2.0

# Bypass skips a device whose terminals moved little, and in a free-running ring
# it leaves a slow phase wander of several ps, larger than the kicks' shifts.
ISF_OPTIONS = ".option klu"
TAPS = 5
KICKS = 40
KICK_SPACING = 5
KICK_WIDTH = 20e-12
KICK_CHARGE = 2e-15
ISF_STEPS_PER_CYCLE = 100
REFERENCE_CYCLES = 12
KICK_SETTLE_CYCLES = 2.0
# The kicks' phases must cover the whole cycle, or the ISF between them is only
# an interpolation. A widest gap over this many cycles fails the measurement.
MAX_PHASE_GAP = 0.1


class UnsampledCycle(MeasurementError):
    """The kicks left part of the cycle unsampled; period_s is the run's own, where read."""
    period_s = None


TAP_VECTORS = [f"v(xoscillator.tap{index})" for index in range(TAPS)]

STAGE_DEVICES = ("xoscillator.xring.xpt4", "xoscillator.xring.xpi4",
                 "xoscillator.xring.xnt4", "xoscillator.xring.xni4")
P_STARVING = "@m.xoscillator.xring.xpt4.msky130_fd_pr__pfet_01v8_lvt[id]"
N_STARVING = "@m.xoscillator.xring.xnt4.msky130_fd_pr__nfet_01v8[id]"


def _oscillator_lines(settle):
    return settle + [decks.bias_instance(), decks.diode_load("pumpdiode", "ipump"),
                     decks.oscillator_instance()] + [
        f"Cspine{phase} ph{phase} 0 {decks.SPINE_FARAD:g}" for phase in range(5)]


# oscillator gain

# After settle falls the ring creeps by about 0.8 % over 150 ns at ff while the
# ring supply's rail and the bias settle, and after a 50 mV vctrl step it
# overshoots by 0.04 % and settles within 80 ns (band 3 at ff). The settled gain
# reads the first level this long after the start and the second this long
# after its step.
SETTLED_START = 250e-9
SETTLED_STEP = 100e-9


def kvco_settled(corner, band, vctrl, delta=KVCO_STEP, tag="kvco_settled"):
    """Local gain of one band in Hz/V, read in one tuning run once the ring has settled.

    Two sweeps that each start from the operating point read the ring 120 ns
    after it, before the ring supply's rail and the bias have settled: at ff
    band 3 they gave 314 MHz/V where the settled ring gives 357 MHz/V.
    """
    if not delta > 0:
        raise MeasurementError("the gain needs a positive vctrl step")
    low, high = vctrl - delta, vctrl + delta
    step = 1 / (STEPS_PER_CYCLE * TUNING_HEADROOM * decks.TARGET_HZ)
    oscillator = tuning.TuningRun(corner, low, step, corner.folder / tag)

    def read(oscillator):
        oscillator.set(band=band)
        oscillator.advance(SETTLED_START)
        below = oscillator.frequency(band, low)
        above = oscillator.frequency(band, high, settle=SETTLED_STEP)
        return (above - below) / (high - low)

    return tuning.at_fine_step(oscillator, read)


@dataclass(frozen=True)
class LockPoint:
    """The band that the search picks, its lock level and gain, and every band at the preset level."""
    preset_v: float
    band: int
    lock_v: float
    kvco_hz_per_v: float
    preset_hz: np.ndarray
    points_v: np.ndarray
    points_hz: np.ndarray
    rail_v: float
    rail_a: float


# the ring's rail and its current from it, kept in the lock point's run
RAIL = "v(xoscillator.vring)"


def lock_point(corner, vmid, target=decks.TARGET_HZ, tag="tuning"):
    """Every band at the preset level, the search's band, and its level and gain at the target.

    One oscillator transient reads the sixteen bands at vmid, takes the
    secant to the target in the band that the search picks, and reads two
    points KVCO_STEP either side of the level found; the gain and the lock
    level come from a line through the three.
    """
    step = 1 / (STEPS_PER_CYCLE * TUNING_HEADROOM * target)
    oscillator = tuning.TuningRun(corner, vmid, step, corner.folder / tag,
                                  vectors=("v(ph0)", RAIL, decks.RAIL_CURRENT), sense_rail=True)

    def read(oscillator):
        oscillator.settle_bias()
        preset_hz = np.array([oscillator.frequency(band, vmid) for band in range(16)])
        band, _ = search_band(lambda code: preset_hz[code], target)
        level, _ = oscillator.lock_level(band, target, vmid)
        lock, kvco, points, found = local_gain(oscillator, band, level, target)
        rail_v = oscillator.mean(RAIL, band, level)
        rail_a = oscillator.mean(decks.RAIL_CURRENT, band, level)
        return LockPoint(float(vmid), int(band), lock, kvco, preset_hz, points, found, rail_v,
                         rail_a)

    return tuning.at_fine_step(oscillator, read)


def local_gain(oscillator, band, level, target):
    """Lock level and Kvco from a line through level and KVCO_STEP either side of it."""
    points = np.array([level - KVCO_STEP, level, level + KVCO_STEP])
    found = np.array([oscillator.frequency(band, point) for point in points])
    kvco, offset = np.polyfit(points, found, 1)
    if not kvco > 0:
        raise MeasurementError(f"band {band} does not rise with vctrl near {level:.3f} V")
    lock = (target - offset) / kvco
    if abs(lock - level) > KVCO_STEP:
        raise MeasurementError(f"the lock level {lock:.4f} V lies outside the points read")
    return float(lock), float(kvco), points, found


@dataclass(frozen=True)
class SearchPoint:
    """The band that the search picks, its lock level and gain, and the ring's rail there."""
    band: int
    lock_v: float
    kvco_hz_per_v: float
    rail_v: float


def search_point(corner, vmid, target=decks.TARGET_HZ, tag="tuning"):
    """The search's band, and its lock level and settled gain at the target, in one transient.

    Only the bands that the binary search visits are read at the preset
    level. The gain and the lock level come from two points KVCO_STEP either
    side of the level found, each read SETTLED_STEP after its step, as
    kvco_settled reads them.
    """
    step = 1 / (STEPS_PER_CYCLE * TUNING_HEADROOM * target)
    oscillator = tuning.TuningRun(corner, vmid, step, corner.folder / tag,
                                  vectors=("v(ph0)", RAIL))

    def read(oscillator):
        oscillator.settle_bias()
        band = oscillator.search(target, vmid)
        level, _ = oscillator.lock_level(band, target, vmid)
        low, high = level - KVCO_STEP, level + KVCO_STEP
        below = oscillator.frequency(band, low, settle=SETTLED_STEP)
        above = oscillator.frequency(band, high, settle=SETTLED_STEP)
        kvco = (above - below) / (high - low)
        if not kvco > 0:
            raise MeasurementError(f"band {band} does not rise with vctrl near {level:.3f} V")
        lock = low + (target - below) / kvco
        if abs(lock - level) > KVCO_STEP:
            raise MeasurementError(f"the lock level {lock:.4f} V lies outside the points read")
        rail = (oscillator.mean(RAIL, band, low) + oscillator.mean(RAIL, band, high)) / 2
        return SearchPoint(int(band), float(lock), float(kvco), rail)

    return tuning.at_fine_step(oscillator, read)


def band_table_points(point, vdd):
    """vctrl points and band rows for the model's band table.

    The band in use is measured at the preset level and about its lock
    level, and runs on the line through its lock points out to the
    compliance ends. Every other band is measured at the preset level only
    and takes the shape of the band in use, scaled to its own frequency there.
    """
    low, high = COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN
    slope, offset = np.polyfit(point.points_v, point.points_hz, 1)
    levels = sorted({round(float(v), 4) for v in (low, high, point.preset_v,
                                                   *point.points_v)})
    shape = []
    for level in levels:
        if abs(level - point.preset_v) < 1e-4:
            shape.append(point.preset_hz[point.band])
        else:
            shape.append(slope * level + offset)
    shape = np.maximum.accumulate(np.array(shape))
    if not np.all(shape > 0):
        raise MeasurementError("the band in use reaches zero frequency inside compliance")
    rows = np.outer(point.preset_hz / point.preset_hz[point.band], shape)
    return np.array(levels), rows


# ring sensitivity

@dataclass(frozen=True)
class KickPlan:
    """Charge kicks into tap0, each a triangle of KICK_WIDTH, and the run's stop time."""
    times: np.ndarray
    charges: np.ndarray
    stop: float


def _van_der_corput(count):
    """The first count points of the base-2 van der Corput sequence, 0, 1/2, 1/4, 3/4, ..."""
    points = np.zeros(count)
    for index in range(count):
        value, scale, rest = 0.0, 0.5, index
        while rest:
            value += scale * (rest & 1)
            rest >>= 1
            scale /= 2
        points[index] = value
    return points


def kick_plan(period, kicks=KICKS, spacing=KICK_SPACING, charge=KICK_CHARGE,
              settle=BIAS_SETTLE, reference_cycles=REFERENCE_CYCLES):
    """Kicks about spacing cycles apart, each at its own fraction of a cycle.

    Kick n sits n x spacing cycles after the first plus the n-th point of a
    van der Corput sequence, so every few kicks spread over the cycle. A ring
    that runs off the period planned here adds a slow walk to the phases.
    Within about 0.2 % of it (the creep left after settle falls) they stay
    spread; further off they can bunch (0.5 % slow, as at ss on the target's
    period, leaves 0.11 of the cycle unsampled), which isf_from_edges refuses
    and ring_sensitivity meets by planning again on the measured period. The
    signs alternate, so that a drift common to the run cannot pass for
    sensitivity.
    """
    first = settle + reference_cycles * period
    times = first + (np.arange(kicks) * spacing + _van_der_corput(kicks)) * period
    charges = charge * np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)
    return KickPlan(times, charges, times[-1] + spacing * period)


def _kick_source(plan):
    points = ["0 0"]
    for time, charge in zip(plan.times, plan.charges):
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {peak:.6e} "
                      f"{time + KICK_WIDTH / 2:.6e} 0")
    return f"Iisf 0 xoscillator.tap0 PWL({' '.join(points)})"


def ring_isf_deck(corner, band, vctrl, plan, step, save="isf.dat"):
    """Bias, oscillator and its loads, divider held in reset, with charge kicks into tap0."""
    vdd = corner.vdd
    program, swallow = decks.divider_setting(25)
    lines = [f"* daplaneclock ring sensitivity, band {band}, vctrl {vctrl:.4f} V, "
             f"{plan.times.size} kicks", bench_netlist(corner, ISF_OPTIONS), "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl_source 0 {vctrl:g}", f"Rctrl vctrl_source vctrl {decks.SOURCE_OHM}"]
    lines += decks._code_sources("band", band, 4, vdd)
    lines += decks._code_sources("p", program, 3, vdd) + decks._code_sources("s", swallow, 2, vdd)
    lines += _static("rst", "div_rst", vdd) + _static("stby", "stby", 0)

    # start the ring as the oscillator bench does, then kick it
    lines += [f"Ikick xoscillator.tap0 0 PULSE(0 {decks.KICK_AMPS:g} 0.2n 50p 50p 200p 1)",
              _kick_source(plan)]

    lines += _oscillator_lines(decks.settle_source(vdd))
    lines += ["Xdivider vdd 0 dclk p0 p1 p2 s0 s1 div_rst fdiv divider"]
    lines += decks._load_inverter("fdivload", "fdiv")
    lines += decks._transient(step, plan.stop, save, " ".join(TAP_VECTORS))
    return "\n".join(lines) + "\n"


def tap_edges(time, taps, vdd):
    """Crossings of vdd/2 by each tap, rising then falling: ten classes, tap0 rising first."""
    classes = []
    for edge in ("rise", "fall"):
        for wave in taps:
            classes.append(measure.crossings(time, wave, vdd / 2, edge))
    return classes


@dataclass(frozen=True)
class Sensitivity:
    """Shift of the ring's later edges per coulomb kicked into a tap, at each kick's phase.

    phase is the cycle fraction after the tap's rising crossing, and s_per_c
    is positive when a positive charge makes the later edges late. origin_s
    and period_s place the undisturbed cycles before the first kick.
    """
    frequency_hz: float
    phase: np.ndarray
    s_per_c: np.ndarray
    shift_s: np.ndarray
    origin_s: float
    period_s: float


def widest_gap(fractions):
    """The widest gap between cycle fractions, counted round the cycle."""
    ordered = np.sort(np.asarray(fractions, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def _circular_mean(fractions):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(fractions))))
    return (angle / (2 * np.pi)) % 1.0


def isf_from_edges(classes, kick_times, kick_charges, settle_cycles=KICK_SETTLE_CYCLES,
                   reference_cycles=REFERENCE_CYCLES - 2, guard=KICK_WIDTH):
    """Edge shift per coulomb at each kick, from line fits to the edges between kicks.

    classes holds the edge times of each tap and direction, the kicked tap's
    rising edges first. Every class is placed on one cycle count with its
    own offset, taken from the undisturbed cycles before the first kick. The
    edges between two kicks, less the first settle_cycles after a kick, are
    fitted with a line of their own, and each kick's shift is the gap
    between the lines after and before it at the kick.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    kick_charges = np.asarray(kick_charges, dtype=float)
    if kick_times.ndim != 1 or kick_times.size < 2 or kick_charges.shape != kick_times.shape:
        raise MeasurementError("the kicks need two or more times, each with its charge")
    if np.any(np.diff(kick_times) <= 0) or np.any(kick_charges == 0):
        raise MeasurementError("kick times must rise and every kick must carry charge")
    if len(classes) < 1 or any(np.asarray(edges).ndim != 1 for edges in classes):
        raise MeasurementError("no edge classes to fit")
    classes = [np.asarray(edges, dtype=float) for edges in classes]

    # reference cycles before the first kick
    reference = classes[0][classes[0] < kick_times[0] - guard][-reference_cycles:]
    if reference.size < reference_cycles:
        raise MeasurementError(f"{reference.size} undisturbed cycles before the first kick, "
                               f"{reference_cycles} needed")
    period, origin = np.polyfit(np.arange(reference.size), reference, 1)
    if not period > 0:
        raise MeasurementError("the reference edges do not rise")
    span = reference[0] - period / 2
    offsets = []
    for edges in classes:
        early = edges[(edges > span) & (edges < kick_times[0] - guard)]
        if early.size < 3:
            raise MeasurementError("an edge class has fewer than 3 undisturbed edges")
        offsets.append(_circular_mean((early - origin) / period))
    offsets[0] = 0.0

    # every edge on one cycle count
    times = np.concatenate(classes)
    positions = np.concatenate([np.round((edges - origin) / period - offset) + offset
                                for edges, offset in zip(classes, offsets)])

    # one line between each pair of kicks
    bounds = np.concatenate(([span], kick_times, [np.inf]))
    lines = []
    for index in range(bounds.size - 1):
        begin = bounds[index] + (settle_cycles * period if index else 0.0)
        end = bounds[index + 1] - guard
        inside = (times > begin) & (times < end)
        if np.count_nonzero(inside) < 6:
            raise MeasurementError(f"{np.count_nonzero(inside)} edges between kicks "
                                   f"{index - 1} and {index}, 6 needed")
        lines.append(np.polyfit(positions[inside], times[inside], 1))
    shifts, phases = [], []
    for index, time in enumerate(kick_times):
        before, after = lines[index], lines[index + 1]
        position = (time - before[1]) / before[0]
        shifts.append(np.polyval(after, position) - time)
        phases.append(position % 1.0)
    shifts = np.array(shifts)
    gap = widest_gap(phases)
    if gap > MAX_PHASE_GAP:
        raise UnsampledCycle(f"the kicks leave {gap:.3f} of the cycle unsampled, "
                               f"{MAX_PHASE_GAP} allowed")
    return Sensitivity(frequency_hz=float(1 / period), phase=np.array(phases),
                       s_per_c=shifts / kick_charges, shift_s=shifts, origin_s=float(origin),
                       period_s=float(period))


@dataclass(frozen=True)
class RingRun:
    """The kicked ring's sensitivity and its tap waveforms."""
    sensitivity: Sensitivity
    time: np.ndarray
    taps: list

    def levels(self, phases, cycles=REFERENCE_CYCLES - 4):
        """Tap levels at cycle fractions, averaged over undisturbed cycles before the kicks."""
        return tap_levels(self.time, self.taps, self.sensitivity.origin_s,
                          self.sensitivity.period_s, phases, cycles)


def ring_sensitivity(corner, band, vctrl, frequency_hz, tag="isf"):
    """The ring's ISF at tap0 from charge kicks in one transient at a vctrl near the target.

    The kicks are planned on the target's period. Where the ring runs far
    enough off it that they leave part of the cycle unsampled (0.5 % slow at
    ss after settle falls), the run is made once more with the kicks planned
    on the period the first run measured over its kicks.
    """
    period = 1 / frequency_hz
    try:
        return _kicked_run(corner, band, vctrl, period, corner.folder / tag)
    except UnsampledCycle as error:
        progress(f"ISF: {error}; kicks planned again on {error.period_s * 1e12:.2f} ps")
        return _kicked_run(corner, band, vctrl, error.period_s, corner.folder / f"{tag}_replanned")


def _kicked_run(corner, band, vctrl, period, folder):
    plan = kick_plan(period)
    run(ring_isf_deck(corner, band, vctrl, plan, period / ISF_STEPS_PER_CYCLE), folder, "isf")
    wave = read_table(folder / "isf.dat", ["time"] + TAP_VECTORS)
    taps = [wave[vector] for vector in TAP_VECTORS]
    classes = tap_edges(wave["time"], taps, corner.vdd)
    try:
        sensitivity = isf_from_edges(classes, plan.times, plan.charges)
    except UnsampledCycle as error:
        rising = classes[0][(classes[0] > plan.times[0]) & (classes[0] < plan.times[-1])]
        if rising.size < 2:
            raise MeasurementError("no tap0 edges between the kicks") from None
        error.period_s = float((rising[-1] - rising[0]) / (rising.size - 1))
        raise
    return RingRun(sensitivity, wave["time"], taps)


def tap_levels(time, taps, origin, period, phases, cycles):
    """Mean level of each tap at each cycle fraction over the cycles from origin."""
    time = np.asarray(time, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if cycles < 1 or origin < time[0] or origin + (cycles + 1) * period > time[-1]:
        raise MeasurementError("the tap levels lie outside the run")
    instants = origin + (np.arange(cycles)[:, None] + phases[None, :]) * period
    return np.array([np.interp(instants, time, wave).mean(axis=0) for wave in taps]).T


def bias_phases(tap0, vdd, uniform=16, switching=24):
    """Cycle fractions for the noise bias points, some spread evenly, the rest while tap0 switches.

    tap0 holds the tap's level on an even grid of cycle fractions from 0.
    """
    tap0 = np.asarray(tap0, dtype=float)
    grid = np.arange(tap0.size) / tap0.size
    moving = grid[(tap0 > 0.05 * vdd) & (tap0 < 0.95 * vdd)]
    if moving.size < 2:
        raise MeasurementError("tap0 never switches in the reference cycles")
    chosen = moving[np.linspace(0, moving.size - 1, min(switching, moving.size)).round().astype(int)]
    return np.unique(np.round(np.concatenate([np.arange(uniform) / uniform, chosen]), 4))


# ring noise

def ring_noise_deck(corner, band, vctrl, points, rail=None):
    """The oscillator with its five taps held at each bias point in turn, and .noise of tap0's current.

    points holds the five tap levels of each bias point. A unity
    transresistance turns the current into tap0's source into the noise
    output, so the tables are in A^2/Hz.
    """
    vdd = corner.vdd
    lines = [f"* daplaneclock ring noise, band {band}, vctrl {vctrl:.4f} V, "
             f"{len(points)} bias points", quiet_netlist(corner, rail=rail), "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 DC {vctrl:g} AC 1"]
    lines += decks._code_sources("band", band, 4, vdd) + _static("stby", "stby", 0)
    lines += _oscillator_lines(decks.settle_low()) + decks._load_inverter("dclkload", "dclk")
    for tap, level in enumerate(points[0]):
        lines.append(f"Vtap{tap} xoscillator.tap{tap} 0 DC {level:g}")
    lines.append("Hsense sense 0 Vtap0 1")

    # Every noise analysis leaves a spectrum plot and a total plot, so the
    # spectrum of the n-th analysis is plot noise(2n - 1).
    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for index, levels in enumerate(points):
        lines += [f"alter vtap{tap} dc = {level:g}" for tap, level in enumerate(levels)]
        lines += ["op", f"let p_{index}_a = {P_STARVING}", f"let n_{index}_a = {N_STARVING}",
                  f"print p_{index}_a n_{index}_a"]
        lines += [_noise_command("v(sense)", "vctrl"), f"setplot noise{2 * index + 1}",
                  f"wrdata ring_noise_{index}.dat all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class RingDeviceNoise:
    """Each device's white level and flicker at tap0 at each bias point, and which half conducts.

    p_side is true where the PMOS starving device carries more current than
    the NMOS one. vctrl_gain is the size of tap0's current change per volt on
    vctrl at the lowest offset (A/V), or None where it was not read.
    """
    bias_phase: np.ndarray
    p_side: np.ndarray
    white: dict
    flicker: dict
    vctrl_gain: np.ndarray = None


def ring_device_noise(corner, band, vctrl, ring, rail=None, tag="ring_noise"):
    """.noise of tap0's current at bias points taken from the kicked run's undisturbed cycles.

    With rail given the ring sits on a bench source at that level, so the
    ring supply's own noise stays out of the table; the model adds it apart,
    through the ring's pushing against its rail.
    """
    grid = np.arange(400) / 400
    phases = bias_phases(ring.levels(grid)[:, 0], corner.vdd)
    folder = corner.folder / tag
    log = run(ring_noise_deck(corner, band, vctrl, ring.levels(phases), rail), folder,
              "ring_noise")
    p_current = np.array([measured(log, f"p_{index}_a") for index in range(phases.size)])
    n_current = np.array([measured(log, f"n_{index}_a") for index in range(phases.size)])
    white, flicker = {}, {}
    gain = np.zeros(phases.size)
    for index in range(phases.size):
        columns = noise_table(folder / f"ring_noise_{index}.dat")
        gain[index] = vctrl_gain(columns)
        devices = device_noise(columns)
        for name in devices.thermal:
            level, k = white_and_flicker(devices.frequency_hz, devices.thermal[name],
                                         devices.flicker[name], RING_FIT, RING_FLICKER_FIT)
            white.setdefault(name, np.zeros(phases.size))[index] = level
            flicker.setdefault(name, np.zeros(phases.size))[index] = k
    return RingDeviceNoise(phases, np.abs(p_current) >= np.abs(n_current), white, flicker, gain)


def vctrl_gain(columns):
    """Size of the noise output's change per unit of the input source, at the lowest offset."""
    if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
        raise MeasurementError("the noise table has no input or output spectrum")
    index = int(np.argmin(np.asarray(columns["frequency"], dtype=float)))
    output = float(columns["onoise_spectrum"][index])
    referred = float(columns["inoise_spectrum"][index])
    if not (np.isfinite(output) and np.isfinite(referred)) or output < 0 or referred <= 0:
        raise MeasurementError("the noise table gives no gain from its input")
    return float(np.sqrt(output / referred))


def kvco_through_isf(sensitivity, devices, nodes=TAPS):
    """The gain of vctrl to frequency that the ISF and the bias points predict, in Hz/V.

    vctrl moves every stage's current as a noisy bias line does, and by the
    same coherent sum over nodes and halves, so its agreement with the
    measured Kvco checks the path that the bias devices' noise takes.
    """
    if devices.vctrl_gain is None:
        raise MeasurementError("the ring noise run holds no vctrl gain")
    zero = np.zeros(devices.bias_phase.size)
    total = 0.0
    for mask in (devices.p_side, ~devices.p_side):
        part = np.where(mask, np.asarray(devices.vctrl_gain) ** 2, 0.0)
        total += np.sqrt(_coefficients(sensitivity, devices.bias_phase, zero, part)[1])
    return float(nodes * total / (2 * np.pi))


def _coefficients(sensitivity, phases, white, flicker):
    ring = model_noise.RingNoise(float(sensitivity.frequency_hz), sensitivity.phase,
                                 sensitivity.s_per_c, phases, np.atleast_2d(white),
                                 np.atleast_2d(flicker))
    return ring.coefficients()


# The held-tap bias points overstate the gain from a bias line to the stages by
# 2.6 dB at ss: in the running ring the inner node between starving device and
# inverter is still near its rail as an edge starts, so the starving device sits
# in triode and hardly follows its gate where the ISF peaks. vctrl moves the
# stages through the same gates, so the measured Kvco corrects that path.
PATH_GAIN_RANGE = (0.25, 4.0)


def bias_path_gain(kvco_hz_per_v, predicted_hz_per_v):
    """Power factor that brings the bias lines' path through the ISF onto the measured Kvco."""
    if not (kvco_hz_per_v > 0 and predicted_hz_per_v > 0):
        raise MeasurementError("no Kvco to correct the bias lines' path with")
    gain = (kvco_hz_per_v / predicted_hz_per_v) ** 2
    if not PATH_GAIN_RANGE[0] <= gain <= PATH_GAIN_RANGE[1]:
        raise MeasurementError(f"the bias lines' path through the ISF is {10 * np.log10(1 / gain):+.1f} dB "
                               "off the measured Kvco, beyond a correction")
    return gain


def ring_rows(sensitivity, devices, nodes=TAPS, path_gain=1.0):
    """Rows of the model's ring noise, a name for each, from the devices' noise at tap0.

    A device of the stage that drives tap0 is a node's own source, and each
    node has its own copy, which the model adds in power. Every other device
    sits in the bias lines that feed all nodes at once, and reaches the
    PMOS and NMOS halves of each stage with the same sign. Such a device
    gives two rows, its noise where each half conducts, both scaled so that
    the model's sum over nodes and rows comes out as the coherent sum over
    nodes and halves: at DC of the ISF for its flicker, and for its white
    part too, because the bias lines filter it off before the ring's
    harmonics.
    
    path_gain scales the bias lines' rows, both parts, onto the measured
    Kvco (bias_path_gain); the stage's own devices keep the ISF's figures.
    """
    phases = devices.bias_phase
    white_rows, flicker_rows, names = [], [], []
    for name in sorted(devices.white):
        white, flicker = devices.white[name], devices.flicker[name]
        if name in STAGE_DEVICES:
            white_rows.append(white)
            flicker_rows.append(flicker)
            names.append(name)
            continue
        halves = [(np.where(mask, white, 0.0), np.where(mask, flicker, 0.0))
                  for mask in (devices.p_side, ~devices.p_side)]
        zero = np.zeros(phases.size)
        flicker_dc = [np.sqrt(_coefficients(sensitivity, phases, zero, part)[1])
                      for _, part in halves]
        white_dc = [np.sqrt(_coefficients(sensitivity, phases, zero, part)[1])
                    for part, _ in halves]
        white_all = sum(_coefficients(sensitivity, phases, part, zero)[0] for part, _ in halves)
        flicker_power = flicker_dc[0] ** 2 + flicker_dc[1] ** 2
        flicker_scale = nodes * sum(flicker_dc) ** 2 / flicker_power if flicker_power > 0 else 0
        white_scale = nodes * sum(white_dc) ** 2 / white_all if white_all > 0 else 0
        flicker_scale *= path_gain
        white_scale *= path_gain
        for part_white, part_flicker in halves:
            white_rows.append(part_white * white_scale)
            flicker_rows.append(part_flicker * flicker_scale)
            names.append(name)
    ring = model_noise.RingNoise(float(sensitivity.frequency_hz), sensitivity.phase,
                                 sensitivity.s_per_c, phases, np.array(white_rows),
                                 np.array(flicker_rows), nodes)
    return ring, names


# bias-line injection

def ring_injection_deck(corner, band, vctrl, node, amplitude, frequency_hz, step, stop,
                        rail=None, save="inject.dat"):
    """Bias and free-running oscillator with the tuning run's loads, and a sine current into node.

    The current flows into node from ground and starts at zero at time 0.
    With rail given the ring sits on a bench source at that level.
    """
    vdd = corner.vdd
    lines = [f"* daplaneclock bias-line injection, band {band}, vctrl {vctrl:.4f} V, "
             f"{amplitude * 1e9:.4g} nA at {frequency_hz / 1e6:g} MHz into {node}",
             bench_netlist(corner, ISF_OPTIONS, rail=rail), "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl_source 0 {vctrl:g}", f"Rctrl vctrl_source vctrl {decks.SOURCE_OHM}"]
    lines += decks._code_sources("band", band, 4, vdd) + _static("stby", "stby", 0)
    lines += [f"Iinject 0 {node} SIN(0 {amplitude:.6e} {frequency_hz:g} 0 0)"]
    lines += tuning.oscillator_lines(vdd)
    lines += decks._transient(step, stop, save, " ".join(TAP_VECTORS))
    return "\n".join(lines) + "\n"


# lowest offset of the ring noise deck's sweep, where its vctrl gain is read
VCTRL_GAIN_HZ = NOISE_SWEEP[0]


def ring_gain_deck(corner, band, vctrl, points, node, frequency_hz, rail=None):
    """The oscillator with its taps held at each bias point, and .ac of tap0's current.

    At each bias point one .ac at VCTRL_GAIN_HZ reads tap0's current per
    volt on vctrl, and one at frequency_hz per ampere into node from ground,
    both as the real and imaginary parts of the current into tap0's source.
    """
    vdd = corner.vdd
    lines = [f"* daplaneclock ring gains, band {band}, vctrl {vctrl:.4f} V, "
             f"{len(points)} bias points, {node} at {frequency_hz / 1e6:g} MHz",
             quiet_netlist(corner, rail=rail), "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 DC {vctrl:g} AC 1", f"Iinject 0 {node} DC 0 AC 0"]
    lines += decks._code_sources("band", band, 4, vdd) + _static("stby", "stby", 0)
    lines += _oscillator_lines(decks.settle_low()) + decks._load_inverter("dclkload", "dclk")
    for tap, level in enumerate(points[0]):
        lines.append(f"Vtap{tap} xoscillator.tap{tap} 0 DC {level:g}")
    lines.append("Hsense sense 0 Vtap0 1")

    lines += [".control"]
    for index, levels in enumerate(points):
        lines += [f"alter vtap{tap} dc = {level:g}" for tap, level in enumerate(levels)]
        lines += ["op", f"let p_{index}_a = {P_STARVING}", f"let n_{index}_a = {N_STARVING}",
                  f"print p_{index}_a n_{index}_a"]
        for name, source, other, frequency in (("vctrl", "vctrl", "iinject", VCTRL_GAIN_HZ),
                                               ("inject", "iinject", "vctrl", frequency_hz)):
            lines += [f"alter @{source}[acmag] = 1", f"alter @{other}[acmag] = 0",
                      f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let {name}_{index}_re = real(v(sense))",
                      f"let {name}_{index}_im = imag(v(sense))",
                      f"print {name}_{index}_re {name}_{index}_im"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class RingGains:
    """tap0's current per unit of vctrl and of the injected current at each bias point.

    Both gains are complex, the current into tap0's source per volt on
    vctrl (A/V) and per ampere into the injection node (A/A). p_side is as
    in RingDeviceNoise.
    """
    bias_phase: np.ndarray
    p_side: np.ndarray
    vctrl: np.ndarray
    injection: np.ndarray
    frequency_hz: float


def ring_gains(corner, band, vctrl, ring, node, frequency_hz, rail=None, tag="ring_gains"):
    """.ac gains of tap0's current at the bias points that ring_device_noise takes."""
    grid = np.arange(400) / 400
    phases = bias_phases(ring.levels(grid)[:, 0], corner.vdd)
    folder = corner.folder / tag
    log = run(ring_gain_deck(corner, band, vctrl, ring.levels(phases), node, frequency_hz, rail),
              folder, "ring_gains")
    return gains_from_log(log, phases, frequency_hz)


def gains_from_log(log, phases, frequency_hz):
    """RingGains from the printed currents and gains of ring_gain_deck."""
    count = np.asarray(phases).size

    def values(name, part):
        found = np.array([measured(log, f"{name}_{index}_{part}") for index in range(count)])
        if not np.all(np.isfinite(found)):
            raise MeasurementError(f"the ring gain run printed a {name} that is not finite")
        return found

    gains = {name: values(name, "re") + 1j * values(name, "im") for name in ("vctrl", "inject")}
    if np.all(gains["inject"] == 0) or np.all(gains["vctrl"] == 0):
        raise MeasurementError("tap0's current does not move with vctrl or the injection")
    p_side = np.abs(values("p", "a")) >= np.abs(values("n", "a"))
    return RingGains(np.asarray(phases, dtype=float), p_side, gains["vctrl"], gains["inject"],
                     float(frequency_hz))


def gain_through_isf(sensitivity, phases, p_side, gain, nodes=TAPS):
    """Frequency change per unit of a bias-line input, the model's way (kvco_through_isf).

    gain holds tap0's current per unit of the input at each bias point; its
    size alone counts, and the halves add coherently.
    """
    devices = RingDeviceNoise(np.asarray(phases, dtype=float), np.asarray(p_side, dtype=bool),
                              {}, {}, np.abs(np.asarray(gain)))
    return kvco_through_isf(sensitivity, devices, nodes)


def signed_gain_through_isf(sensitivity, phases, gain, nodes=TAPS,
                            points=model_noise.GRID_POINTS):
    """Frequency change per unit of a bias-line input, as a phasor, from the complex gain.

    A current i into tap0 at cycle fraction x delays the later edges by
    s(x) i per second, so the ring's frequency moves by -f0 x mean(s i) a
    node. Phases and signs of the gain are kept, where the model keeps sizes.
    """
    grid = (np.arange(points) + 0.5) / points
    sensitivity_grid = _periodic(sensitivity.phase, sensitivity.s_per_c, grid)
    gain = np.asarray(gain)
    gain_grid = (_periodic(phases, gain.real, grid)
                 + 1j * _periodic(phases, gain.imag, grid))
    return complex(-nodes * sensitivity.frequency_hz * np.mean(sensitivity_grid * gain_grid))


def _periodic(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=1.0)
