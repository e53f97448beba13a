"""Cold start and relock runs"""

from dataclasses import dataclass

import numpy as np

from .acquisition import Loop
from .controller import Controller, LockDetector
from .parameters import ModelError

RELOCK_TOLERANCE_S = 100e-12
FINAL_CYCLES = 16


@dataclass
class ColdStart:
    """A cold start from reset release: the time and band of lock, or cal_fail."""

    lock_s: float
    band: int
    cal_fail: bool
    cycles: list
    states: list
    loop: Loop
    controller: Controller


def cold_start(parameters, bands, program=None, swallow=None, pump_code=None, limit=4000):
    """Run the loop and the controller's rules from the start write until lock or cal_fail.

    lock_s is the time of the reference edge at which lock is asserted,
    counted from the edge that takes the start write, or None.
    """
    if program is None:
        program, swallow = divmod(parameters.modulus, 4)
    pump_code = parameters.pump_code if pump_code is None else pump_code
    loop = Loop(parameters, bands)
    controller = Controller(program, swallow, pump_code)
    controls = controller.controls()
    cycles, states = [], []
    for _ in range(limit):
        states.append(controller.state)
        cycle = loop.reference_cycle(controls)
        cycles.append(cycle)
        controls = controller.step(cycle)
        if controller.locked or controller.cal_fail:
            break
    lock_s = controller.lock_cycle * parameters.period_s if controller.locked else None
    return ColdStart(lock_s, controller.band, controller.cal_fail, cycles, states, loop, controller)


@dataclass
class Relock:
    """A relock from standby exit.

    relock_s is the time from standby exit until the phase error stays
    within 100 ps of its final value, and lock_s the time at which the
    controller's lock rule asserts lock (None if it does not within the
    run). errors_s and times_s are the phase error at each divided edge and
    its time from standby exit.
    """

    relock_s: float
    lock_s: float
    errors_s: np.ndarray
    times_s: np.ndarray


def settling_time(times_s, errors_s, tolerance_s=RELOCK_TOLERANCE_S, final_cycles=FINAL_CYCLES):
    """Time of the first edge after which every error stays within tolerance of the final value.

    The final value is the mean error of the last final_cycles edges, which
    must themselves lie within the tolerance of it.
    """
    times = np.asarray(times_s, dtype=float)
    errors = np.asarray(errors_s, dtype=float)
    if times.shape != errors.shape or errors.ndim != 1 or errors.size < 2 * final_cycles:
        raise ModelError(f"settling needs at least {2 * final_cycles} edges with their times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("a time or phase error is not finite")
    final = np.mean(errors[-final_cycles:])
    outside = np.nonzero(np.abs(errors - final) > tolerance_s)[0]
    if outside.size and outside[-1] >= errors.size - final_cycles:
        raise ModelError("the phase error has not settled by the end of the run")
    return float(times[outside[-1] + 1]) if outside.size else float(times[0])


def relock(parameters, phase_error_s, frequency_hz, vctrl_v, zero_v=None, exit_to_release_s=None,
           cycles=400):
    """Relock from a measured restart.

    The loop starts at the release of div_rst with the first divided edge
    phase_error_s from its reference edge, the ring at frequency_hz and
    vctrl at vctrl_v (after the droop in standby), and exit_to_release_s
    (one reference period unless given) after standby exit. Only the
    controller's lock rule is applied, so the loop runs on in its band.
    """
    period = parameters.period_s
    offset = period if exit_to_release_s is None else float(exit_to_release_s)
    if not 0 <= offset < 1e-3:
        raise ModelError(f"exit_to_release_s = {offset:g} is not a time from exit to release")
    loop = Loop.from_state(parameters, phase_error_s, frequency_hz, vctrl_v, zero_v)
    detector = LockDetector()
    errors, times = [], []
    lock_s = None
    for cycle in loop.trace(cycles):
        for edge in cycle.divided_edges:
            errors.append(edge if edge <= period / 2 else edge - period)
            times.append(offset + cycle.start_s + edge)
        if detector.step(cycle) and lock_s is None:
            lock_s = offset + cycle.start_s + period
    errors = np.array(errors)
    times = np.array(times)
    return Relock(settling_time(times, errors), lock_s, errors, times)


def relock_after_standby(parameters, bands, standby_s=100e-6, settle_cycles=400, limit=4000):
    """Cold start to lock, standby with the hold switch open, then relock, all in the model.

    Returns the cold start and a Relock whose times count from standby exit.
    """
    period = parameters.period_s
    start = cold_start(parameters, bands, limit=limit)
    if start.lock_s is None:
        raise ModelError("the cold start did not lock")
    loop, controller = start.loop, start.controller
    controls = controller.controls()

    # standby, then exit and relock
    controller.standby_request = True
    for _ in range(int(round(standby_s / period))):
        controls = controller.step(loop.reference_cycle(controls))
    controller.standby_request = False
    while controller.state == "standby":
        controls = controller.step(loop.reference_cycle(controls))
    exit_s = loop.time_s
    errors, times = [], []
    lock_s = None
    for _ in range(settle_cycles):
        cycle = loop.reference_cycle(controls)
        controls = controller.step(cycle)
        for edge in cycle.divided_edges:
            errors.append(edge if edge <= period / 2 else edge - period)
            times.append(cycle.start_s + edge - exit_s)
        if controller.locked and lock_s is None:
            lock_s = loop.time_s - exit_s
    errors = np.array(errors)
    times = np.array(times)
    return start, Relock(settling_time(times, errors), lock_s, errors, times)
