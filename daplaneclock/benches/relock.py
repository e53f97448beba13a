"""Relock bench"""

import math
import os
import time
from dataclasses import dataclass

import numpy as np

from model.acquisition import Cycle, Loop
from model.controller import LockDetector
from model.parameters import LoopParameters, ModelError
from model.runs import settling_time

from .. import decks, measure
from ..characterise import filter as characterise_filter
from ..characterise import pump as characterise_pump
from ..characterise import ring as characterise_ring
from ..measure import MeasurementError
from . import tuning
from .common import (STEPS_PER_CYCLE, cpu_seconds, finish, preset_level, progress, report,
                     search_band, step_guess, write_table)

STANDBY_VARIABLE = "DAPLANECLOCK_STANDBY_US"
STANDBY_US = 100.0
MODULUS = 25
PUMP_CODE = 1
# the controller moves stby and div_rst this long after a reference edge
CLOCK_TO_OUT = 1e-9
# The ring runs this long before standby, so the ring supply enters standby
# holding the ring's running current, as it does when standby follows lock;
# its servo settles in about 200 ns.
ENTRY = 300e-9
# steps stay fine from this long before exit; the reference's two edges
# before it fall in the long steps of standby
FINE_BEFORE_EXIT = 2e-9
# the restart runs at 50 steps a cycle of a ring up to this share fast
RESTART_HEADROOM = 1.1
# standby droop is read as a slope over its second half, clear of the entry
SLOPE_SHARE = 0.5

# The pump's bias lines are read this long before each reference edge, and the
# model takes over once they have moved less than LINE_TOLERANCE over each of
# SETTLED_PERIODS periods in a row.
LINE_SAMPLE = 2e-9
LINE_TOLERANCE = 2e-3
SETTLED_PERIODS = 2
LONGEST_HANDOFF = 20
PUMP_LINES = ["v(xpll.xpump.vbp)", "v(xpll.xpump.vbn)", "v(xpll.xpump.vcn)"]
# the filter state is read this long after the reference edge that starts the
# model, once the pump pulse of that edge has ended
STATE_DELAY = 3e-9
RING_GAP = 0.5e-9
BIAS_TOLERANCE = 0.02
# drains of the bias's output mirrors, under their cascodes
BIAS_NODES = ["v(xpll.xbias.pumpmid)", "v(xpll.xbias.vcomid)"]
# the ring's rail, which the ring supply holds through standby on its bleed
RAIL = "v(xpll.xoscillator.vring)"
RAIL_TOLERANCE = 0.01
# pflag is read this long before the reference edge at which the controller samples it
PFLAG_SAMPLE = 0.5e-9

# the model runs in stretches of MODEL_CYCLES until the error has settled
MODEL_CYCLES = 400
MODEL_LONGEST = 2000

RESTART_VECTORS = (["time", "v(ref)", "v(fdiv)", "v(xpll.dclk)", "v(pflag)", "v(xpll.up)",
                    "v(xpll.dn)", "v(xpll.vctrl)", "v(xpll.xfilter.zero)", "v(xpll.pump_out)"]
                   + PUMP_LINES + BIAS_NODES + [RAIL])


def standby_seconds(environment=None):
    """Standby length from DAPLANECLOCK_STANDBY_US, 100 us when it is unset."""
    environment = os.environ if environment is None else environment
    text = environment.get(STANDBY_VARIABLE, "").strip()
    if not text:
        return STANDBY_US * 1e-6
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{STANDBY_VARIABLE} = {text!r} is not a number of microseconds") \
            from None
    if not (math.isfinite(value) and 1 <= value <= 10000):
        raise MeasurementError(f"{STANDBY_VARIABLE} = {text} is outside 1 to 10000 us")
    return value * 1e-6


@dataclass(frozen=True)
class Timeline:
    """Entry, exit and release of one standby run.

    The controller drops stby a clock-to-out after reference edge E0 and
    releases div_rst the same time after the next edge, E1, on which the
    model's time starts.
    """
    standby: float
    period: float = 1 / decks.REFERENCE_HZ

    @property
    def entry(self):
        return ENTRY

    @property
    def exit(self):
        return ENTRY + self.standby

    @property
    def release_edge(self):
        return self.exit - CLOCK_TO_OUT + self.period

    @property
    def release(self):
        return self.release_edge + CLOCK_TO_OUT

    @property
    def reference_start(self):
        """The reference's first edge, one period before E0; it is quiet through standby."""
        return self.release_edge - 2 * self.period

    def edge(self, index):
        """Reference edge index periods after the release edge."""
        return self.release_edge + index * self.period

    @property
    def stop(self):
        return self.edge(LONGEST_HANDOFF + 2)


def _steps(name, node, points, vdd):
    """A control level stepped at each (time, level) with the bench's edges and impedance."""
    values = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for moment, next_level in points[1:]:
        values.append(f"{moment:.12g} {level:g} {moment + decks.EDGE_SECONDS:.12g} {next_level:g}")
        level = next_level
    return [f"V{name} {node}_source 0 PWL({' '.join(values)})",
            f"R{name} {node}_source {node} {decks.CODE_OHM}"]


def restart_deck(corner, band, vctrl, timeline, step):
    """The whole PLL from lock into standby and out of it, for a run in stretches.

    The run starts from the operating point with both filter nodes at the
    lock level and div_rst asserted, lets the ring run until ENTRY, enters
    standby and leaves it as the controller does. The pump stays off before
    entry, so the standby starts from the held level rather than from a
    locked loop's ripple. The reference is quiet
    through standby and starts one period before exit, because div_rst holds
    the detector through standby, and a reference edge every 40 ns would
    hold the standby to short steps. The transient has no maximum step: the
    bench lifts the step limit for standby and sets it back before exit.
    """
    vdd = corner.vdd
    program, swallow = decks.divider_setting(MODULUS)
    lines = [f"* daplaneclock standby and restart, band {band}, vctrl {vctrl:.4f} V, "
             f"standby {timeline.standby * 1e6:g} us", decks.netlist(corner, vdd),
             "Vdd vdd 0 {vdd}"]
    lines += decks._clock_source("ref", "ref", timeline.reference_start, vdd)
    lines += decks._code_sources("band", band, 4, vdd)
    lines += decks._code_sources("p", program, 3, vdd)
    lines += decks._code_sources("s", swallow, 2, vdd)
    lines += decks._code_sources("icp", PUMP_CODE, 2, vdd)
    lines += _steps("stby", "stby", [(0, 0.0), (timeline.entry, vdd), (timeline.exit, 0.0)], vdd)
    lines += _steps("rst", "div_rst", [(0, vdd), (timeline.release, 0.0)], vdd)
    lines += ["Vpreset preset_source 0 0", f"Rpreset preset_source preset {decks.CODE_OHM}"]
    lines += decks.settle_source(vdd)
    lines.append(decks.pll_instance())
    for phase in range(5):
        lines.append(f"Cspine{phase} ph{phase} 0 {decks.SPINE_FARAD:g}")
    lines += decks._load_inverter("fdivload", "fdiv")
    lines += decks._load_inverter("pflagload", "pflag")

    # start both filter nodes at the lock level
    lines.append(f".ic v(xpll.vctrl)={vctrl:.6g} v(xpll.xfilter.zero)={vctrl:.6g}")
    lines += [".save " + " ".join(RESTART_VECTORS[1:]), f".tran {step:g} {timeline.stop:g}", ".end"]
    return "\n".join(lines) + "\n"


def recovery_time(time_s, value, start, tolerance, settled_span):
    """Time from start until value enters and stays within tolerance of its final value.

    tolerance is a share of the final value. The final value is the mean of
    the last settled_span, which must itself lie within half the tolerance.
    """
    time_s, value = measure._check_trace(time_s, value)
    if not time_s[0] <= start < time_s[-1] - settled_span:
        raise MeasurementError("the trace does not run settled_span past its start")
    tail = time_s >= time_s[-1] - settled_span
    final = float(np.mean(value[tail]))
    if final == 0 or not tolerance > 0:
        raise MeasurementError("recovery needs a final value and a tolerance")
    if np.max(np.abs(value[tail] - final)) > tolerance / 2 * abs(final):
        raise MeasurementError("the trace has not settled by its end")
    outside = np.nonzero((time_s >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    return float(time_s[outside[-1] + 1] - start)


def standby_drift(time_s, vctrl, entry, exit_time, capacitance):
    """Droop of vctrl over a standby and the leakage that its slope implies.

    The droop is vctrl at entry less vctrl at exit (positive when vctrl
    fell). The leakage, positive when it draws charge from vctrl, is the
    slope over the second half of the standby times the filter capacitance,
    so the entry's charge injection is left out of it.
    """
    time_s, vctrl = measure._check_trace(time_s, vctrl)
    if not (time_s[0] <= entry < exit_time <= time_s[-1]) or not capacitance > 0:
        raise MeasurementError("the standby run does not cover entry and exit")
    middle = exit_time - SLOPE_SHARE * (exit_time - entry)
    window = (time_s >= middle) & (time_s <= exit_time)
    if np.count_nonzero(window) < 3:
        raise MeasurementError("too few points in the second half of the standby")
    before = float(np.interp(entry, time_s, vctrl))
    after = float(np.interp(exit_time, time_s, vctrl))
    slope = measure.slope(time_s[window], vctrl[window])
    return before - after, -slope * capacitance


def fewest_steps(edges, step):
    """Time steps in the shortest period of a run of edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)) or not step > 0:
        raise MeasurementError("steps a cycle need two or more finite edges and a step")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasurementError("edge times do not increase")
    return float(periods.min() / step)


def settled_index(samples, tolerance=LINE_TOLERANCE, periods=SETTLED_PERIODS):
    """First sample after which every line has moved less than tolerance for periods in a row.

    samples holds one row a reference period and one column a line.
    Returns None while the lines are still moving.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] == 0:
        raise MeasurementError("line samples must be a table of periods by lines")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("line samples hold NaN or infinite values")
    still = np.all(np.abs(np.diff(samples, axis=0)) < tolerance, axis=1)
    run = 0
    for index, quiet in enumerate(still):
        run = run + 1 if quiet else 0
        if run >= periods:
            return index + 1
    return None


@dataclass(frozen=True)
class Restart:
    """Restart figures, and the state at the reference edge where the model takes over.

    frequency_hz is the ring's frequency at vctrl_v, and phase_error_s the
    error of the first divided edge after that reference edge.
    """
    ring_start_s: float
    cycles_before_release: int
    first_count: int
    counts: tuple
    first_error_s: float
    restart_hz: float
    start_index: int
    phase_error_s: float
    frequency_hz: float
    vctrl_v: float
    zero_v: float
    errors_s: np.ndarray
    error_times_s: np.ndarray
    pflags: tuple


def pump_idle(wave, moment, vdd):
    """True when neither up nor dn is asserted at moment."""
    return all(np.interp(moment, wave["time"], wave[vector]) < vdd / 2
               for vector in ("v(xpll.up)", "v(xpll.dn)"))


def _edges(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2)


def restart_state(wave, vdd, timeline, kvco, start_index):
    """Ring start, divider counts and the state at reference edge start_index after release.

    The ring's frequency is read from the filter state's time up to the
    first of the next reference edge and divided edge, where the pump is
    idle, and moved to the state's vctrl on the local gain. pflags is the
    level of pflag that the controller reads at each reference edge from the
    release edge to the start edge.
    """
    if start_index < 0:
        raise MeasurementError("the model cannot start before the release edge")
    times = wave["time"]
    reference = _edges(wave, "v(ref)", vdd)
    divided = _edges(wave, "v(fdiv)", vdd)
    ring = _edges(wave, "v(xpll.dclk)", vdd)
    divided = divided[divided > timeline.release]
    ring = ring[ring > timeline.exit]
    if ring.size == 0:
        raise MeasurementError("the ring did not restart after standby")
    start = timeline.edge(start_index)
    sample = start + STATE_DELAY
    following = divided[divided > sample]
    if divided.size == 0 or following.size == 0:
        raise MeasurementError("no divided edge after the model's start")
    quiet_until = min(start + timeline.period, following[0]) - RING_GAP
    if times[-1] < following[0]:
        raise MeasurementError("the run ends before the divided edge after the model's start")
    if not pump_idle(wave, sample, vdd):
        raise MeasurementError("the pump is still pulsing when the filter state is read")

    # first divided edge and the divider's counts
    first = float(divided[0])
    first_error = float(measure.phase_errors(reference, [first])[0])
    first_window = ring[(ring >= timeline.release) & (ring <= first)]
    counts = measure.cycles_between(ring, divided[divided <= following[0]])

    # state where the model takes over
    window = ring[(ring >= sample) & (ring <= quiet_until)]
    ring_hz = measure.frequency(window)
    inside = (times >= window[0]) & (times <= window[-1])
    mean_vctrl = float(np.mean(wave["v(xpll.vctrl)"][inside]))
    vctrl = float(np.interp(sample, times, wave["v(xpll.vctrl)"]))
    zero = float(np.interp(sample, times, wave["v(xpll.xfilter.zero)"]))
    before = divided[divided < sample]
    pflags = tuple(bool(np.interp(timeline.edge(index) - PFLAG_SAMPLE, times, wave["v(pflag)"])
                        > vdd / 2) for index in range(1, start_index + 1))
    return Restart(
        ring_start_s=float(ring[0] - timeline.exit),
        cycles_before_release=int(np.count_nonzero(ring <= timeline.release)),
        first_count=int(np.count_nonzero((ring > timeline.release) & (ring <= first))),
        counts=tuple(int(count) for count in counts),
        first_error_s=first_error,
        restart_hz=measure.settled_frequency(first_window[first_window >= timeline.release
                                                          + STATE_DELAY]),
        start_index=start_index,
        phase_error_s=float(measure.phase_errors(reference, following[:1])[0]),
        frequency_hz=ring_hz + kvco * (vctrl - mean_vctrl), vctrl_v=vctrl, zero_v=zero,
        errors_s=measure.phase_errors(reference, before) if before.size else np.array([]),
        error_times_s=before - timeline.exit, pflags=pflags)


@dataclass
class Relock:
    """Relock from standby exit; relock_s is None when the error had not settled by the end."""
    relock_s: float
    lock_s: float
    errors_s: np.ndarray
    times_s: np.ndarray


def model_relock(parameters, restart, exit_to_release_edge, cycles=MODEL_CYCLES,
                 longest=MODEL_LONGEST):
    """Relock from standby exit: the transistor run up to its hand-off, then the model.

    The model starts at reference edge restart.start_index after the release
    edge, which lies exit_to_release_edge after standby exit, with the next
    divided edge at the measured error. The lock detector takes the
    transistor run's pflag and divided edges first, so its count windows
    start at the release. Times count from standby exit.
    """
    period = parameters.period_s
    if not 0 <= exit_to_release_edge < 10 * period:
        raise ModelError(f"exit_to_release_edge = {exit_to_release_edge:g} s is not a time "
                         "from exit to release")
    detector = LockDetector()
    lock_s = None
    release_edge = exit_to_release_edge
    for index, pflag in enumerate(restart.pflags):
        start = release_edge + index * period
        edges = [edge for edge in restart.error_times_s if start <= edge < start + period]
        cycle = Cycle(tuple(edges), pflag, None, restart.vctrl_v, start, restart.frequency_hz, 0.0)
        if detector.step(cycle) and lock_s is None:
            lock_s = start + period

    loop = Loop.from_state(parameters, restart.phase_error_s, restart.frequency_hz,
                           restart.vctrl_v, restart.zero_v)
    offset = release_edge + restart.start_index * period
    errors, times = list(restart.errors_s), list(restart.error_times_s)
    relock_s = None
    for _ in range(max(1, longest // cycles)):
        for cycle in loop.trace(cycles):
            for edge in cycle.divided_edges:
                errors.append(edge if edge <= period / 2 else edge - period)
                times.append(offset + cycle.start_s + edge)
            if detector.step(cycle) and lock_s is None:
                lock_s = offset + cycle.start_s + period
        try:
            relock_s = settling_time(times, errors)
            break
        except ModelError as error:
            if "not settled" not in str(error):
                raise
    return Relock(relock_s, lock_s, np.array(errors), np.array(times))


def lock_point(corner, folder, target):
    """Band that the search picks at the preset level, and its lock level and local gain.

    One oscillator transient runs the search, the secant to the target and
    the two points 25 mV either side of the level found; the lock level
    then comes from a line through the three points.
    """
    vmid = preset_level(corner)
    step = step_guess(15, vmid, corner.vdd)
    oscillator = tuning.TuningRun(corner, vmid, step, folder)

    def read(oscillator):
        oscillator.settle_bias()
        band, _ = search_band(lambda band: oscillator.frequency(band, vmid), target)
        level, _ = oscillator.lock_level(band, target, vmid)
        return (band, level) + characterise_ring.local_gain(oscillator, band, level, target)[:2]

    band, _, lock, kvco = tuning.at_fine_step(oscillator, read)
    return vmid, band, lock, kvco, oscillator


def rail_figures(wave, timeline):
    """The ring's rail in standby, its lowest after exit, and when it is back within 1 %."""
    if RAIL not in wave:
        raise MeasurementError(f"the restart run holds no {RAIL}")
    time_s, rail = measure._check_trace(wave["time"], wave[RAIL])
    held = (time_s >= timeline.entry + SLOPE_SHARE * timeline.standby) & (time_s <= timeline.exit)
    after = time_s >= timeline.exit
    if not held.any() or not after.any():
        raise MeasurementError("the run holds no rail samples in standby or after exit")
    try:
        recovery = recovery_time(time_s, rail, timeline.exit, RAIL_TOLERANCE, timeline.period)
    except MeasurementError as error:
        # The run stops once the pump's lines settle, which the rail may not
        # have done; no row bounds the rail, so its recovery is a lower bound.
        if "not settled" not in str(error):
            raise
        recovery = time_s[-1] - timeline.exit
        progress(f"relock: the rail had not settled within {RAIL_TOLERANCE / 2:.1%} by the run's "
                 f"end; rail_recovery_ns is the run's {recovery * 1e9:.0f} ns after exit, a lower bound")
    return {"rail_standby_v": float(np.mean(rail[held])),
            "rail_lowest_after_exit_v": float(np.min(rail[after])),
            "rail_final_v": float(np.mean(rail[time_s >= time_s[-1] - timeline.period])),
            "rail_recovery_ns": recovery * 1e9}


def run_restart(transient, timeline, vdd):
    """Standby in long steps, then the restart in stretches until the pump's lines settle.

    Returns the waveforms and the index of the reference edge after release
    at which the model takes over.
    """
    transient.command("set nostepsizelimit")
    transient.run_to(timeline.exit - FINE_BEFORE_EXIT)
    progress(f"relock: standby run to exit ({cpu_seconds():.0f} s CPU)")
    transient.command("unset nostepsizelimit")
    samples = []
    for index in range(LONGEST_HANDOFF + 1):
        transient.run_to(timeline.edge(index + 1) + STATE_DELAY)
        wave = transient.table(RESTART_VECTORS)
        samples.append([np.interp(timeline.edge(index) - LINE_SAMPLE, wave["time"], wave[line])
                        for line in PUMP_LINES])
        settled = settled_index(samples)
        if settled is not None:
            break
    else:
        raise MeasurementError(f"the pump's bias lines still moved {LONGEST_HANDOFF} reference "
                               "periods after release")
    progress(f"relock: pump lines settled at reference edge {settled} after release "
             f"({cpu_seconds():.0f} s CPU)")

    # start the model on the first edge after it whose pump pulse has ended
    for start in range(settled, LONGEST_HANDOFF + 1):
        transient.run_to(timeline.edge(start + 1) + timeline.period / 2)
        wave = transient.table(RESTART_VECTORS)
        if pump_idle(wave, timeline.edge(start) + STATE_DELAY, vdd):
            return wave, start
    raise MeasurementError(f"the pump was still pulsing {STATE_DELAY * 1e9:g} ns after every "
                           f"reference edge up to edge {LONGEST_HANDOFF}")


def run(corner, behavioural=()):
    """Standby on transistors, its exit, then relock in the model from the measured restart."""
    started = time.time()
    if behavioural:
        raise MeasurementError("the relock bench runs on transistors only")
    target = MODULUS * decks.REFERENCE_HZ
    timeline = Timeline(standby_seconds())
    progress(f"relock at {corner.name}, {corner.temp:g} C: {timeline.standby * 1e6:g} us "
             "of standby")
    report("standby_us", timeline.standby * 1e6)

    # band, lock level and local gain at the corner
    vmid, band, lock, kvco, oscillator = lock_point(corner, corner.folder / "tuning", target)
    report("preset_v", vmid)
    report("band", band)
    report("lock_v", lock)
    report("kvco_mhz_per_v", kvco / 1e6)
    progress(f"relock: band {band} locks at {lock:.4f} V ({cpu_seconds():.0f} s CPU)")

    # filter and pump at the lock level
    filter_values = characterise_filter.filter_values(corner, lock, tag="filter")
    pump = characterise_pump.pump_currents(corner, lock, PUMP_CODE, tag="pump")
    report("r_kohm", filter_values.r_ohm / 1e3)
    report("c1_pf", filter_values.c1_f * 1e12)
    report("c2_pf", filter_values.c2_f * 1e12)
    report("icp_up_ua", pump.up_a * 1e6)
    report("icp_down_ua", pump.down_a * 1e6)

    # standby and restart of the whole PLL in the same shared transient
    step = 1 / (STEPS_PER_CYCLE * RESTART_HEADROOM * target)
    folder = corner.folder / "restart"
    folder.mkdir(parents=True, exist_ok=True)
    transient = oscillator.transient
    transient.log_path = folder / "restart.log"
    for attempt in (1, 2):
        transient.load(restart_deck(corner, band, lock, timeline, step))
        wave, start_index = run_restart(transient, timeline, corner.vdd)
        ring = _edges(wave, "v(xpll.dclk)", corner.vdd)
        ring = ring[ring > timeline.exit]
        fewest = fewest_steps(ring, step)
        if fewest >= STEPS_PER_CYCLE:
            break
        step *= fewest / (STEPS_PER_CYCLE * RESTART_HEADROOM)
        progress(f"relock: a ring cycle had {fewest:.1f} steps; running the standby again "
                 f"at {step * 1e12:.1f} ps")
    else:
        raise MeasurementError(f"the restart ran faster than {STEPS_PER_CYCLE} steps a cycle "
                               "twice")
    report("restart_step_ps", step * 1e12)
    write_table(folder / "restart.dat", wave)

    # standby droop and restart figures
    droop, leakage = standby_drift(wave["time"], wave["v(xpll.vctrl)"], timeline.entry,
                                   timeline.exit, filter_values.c1_f + filter_values.c2_f)
    restart = restart_state(wave, corner.vdd, timeline, kvco, start_index)
    report("vctrl_droop_mv", droop * 1e3)
    report("leakage_na", leakage * 1e9)
    report("pump_side_at_exit_v", float(np.interp(timeline.exit, wave["time"],
                                                  wave["v(xpll.pump_out)"])))
    bias = [recovery_time(wave["time"], wave[vector], timeline.exit, BIAS_TOLERANCE,
                          timeline.period) for vector in BIAS_NODES]
    report("bias_recovery_ns", max(bias) * 1e9)
    rail = rail_figures(wave, timeline)
    for name, value in rail.items():
        report(name, value)
    report("ring_start_ns", restart.ring_start_s * 1e9)
    report("ring_cycles_before_release", restart.cycles_before_release)
    report("first_count", restart.first_count)
    wrong = sum(count != MODULUS for count in restart.counts)
    report("divider_count_errors", wrong)
    report("restart_frequency_error_pct", (restart.restart_hz / target - 1) * 100)
    report("first_error_ns", restart.first_error_s * 1e9)
    report("handoff_us", (timeline.edge(start_index) - timeline.exit) * 1e6)
    report("handoff_error_ns", restart.phase_error_s * 1e9)
    report("handoff_vctrl_v", restart.vctrl_v)

    # the model from the hand-off
    parameters = LoopParameters(
        modulus=MODULUS, kvco_hz_per_v=kvco, icp_up_a=pump.up_a, icp_down_a=pump.down_a,
        r_ohm=filter_values.r_ohm, c1_f=filter_values.c1_f, c2_f=filter_values.c2_f,
        pump_code=PUMP_CODE, leakage_a=leakage, preset_v=vmid, vdd=corner.vdd)
    relock = model_relock(parameters, restart, timeline.release_edge - timeline.exit)
    if relock.relock_s is None:
        # a run that never settles gives its own length, which fails the row
        last = float(relock.times_s[-1])
        progress(f"relock: the phase error had not settled {last * 1e6:.1f} us after exit")
        report("relock_us", last * 1e6)
    else:
        report("relock_us", relock.relock_s * 1e6)
    if relock.lock_s is None:
        progress(f"relock: lock was not asserted {float(relock.times_s[-1]) * 1e6:.1f} us "
                 "after exit")
    else:
        report("lock_bit_us", relock.lock_s * 1e6)
    finish("relock", started)
    return relock
