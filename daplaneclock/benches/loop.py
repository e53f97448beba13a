"""Loop bench: the whole transistor PLL from preset band and vctrl with a phase error"""

import time

import numpy as np

from .. import decks, measure, shared
from ..ngspice import SimulationError
from .common import (ATTEMPTS, ERROR_TOLERANCE, STEPS_PER_CYCLE, choose_band, finish,
                     preset_level, progress, report, write_table)


def run(corner, shortest=2.0e-6, longest=6.0e-6, initial_error=2e-9, modulus=25, pump_code=1,
         behavioural=()):
    """Whole PLL from preset band and vctrl with a phase error, then lock figures."""
    started = time.time()
    period = 1 / decks.REFERENCE_HZ
    progress(f"loop at {corner.name}: preset level and band")
    vmid = preset_level(corner)
    band, preset_hz = choose_band(corner, vmid, behavioural=behavioural)
    report("preset_v", vmid)
    report("band", band)
    report("preset_mhz", preset_hz / 1e6)

    # release div_rst after a reference edge so that the first divided edge is late
    # by about initial_error; the controller releases it from a reference flop
    reference_delay = 20e-9
    first_edge = reference_delay + 3 * period
    drift = modulus / preset_hz - period
    offset = max(0.5e-9, initial_error - drift)
    release = first_edge + offset
    step = 1 / (STEPS_PER_CYCLE * decks.TARGET_HZ)
    folder = corner.folder / "loop"

    # The divider's latency and the ring's phase at release place the first
    # divided edge, and the reference's own edges before release nudge that
    # phase through the pump and the preset filter, so no earlier run can
    # place it. Each try runs the whole PLL to its first divided edge; a try
    # whose error misses the set one moves the reference by the difference and
    # starts again, and the try that hits it runs on.
    stop = release + longest
    names = ["time", "v(ref)", "v(fdiv)", "v(xpll.vctrl)", "i(vdd)"]
    transient = None
    for attempt in range(1, ATTEMPTS + 1):
        progress(f"loop: whole PLL, band {band}, release at {release * 1e9:.2f} ns, "
                 f"reference delay {reference_delay * 1e9:.3f} ns (try {attempt})")
        deck = decks.loop_deck(corner, band, corner.vdd, release, reference_delay, stop, step,
                               modulus=modulus, pump_code=pump_code, save=None,
                               behavioural=behavioural)
        if transient is None:
            transient = shared.Transient(deck, folder, "loop")
        else:
            transient.load(deck)
        transient.run_to(release + modulus / preset_hz + 10e-9)
        reference, divided = detector_edges(transient.table(names), corner.vdd, release)
        if divided.size == 0:
            raise SimulationError("no divided edge after release")
        first_error = measure.phase_errors(reference, divided[:1])[0]
        if attempt == 1:
            report("divider_latency_ns", (first_error - offset - drift) * 1e9)
        if abs(first_error - initial_error) <= ERROR_TOLERANCE:
            break
        shift = first_error - initial_error
        reference_delay += shift
        first_edge += shift
        if release - first_edge < 0.3e-9:
            raise SimulationError("the reference edge before release would fall too close to it")
    else:
        raise SimulationError(f"the first divided edge missed its {initial_error * 1e9:g} ns "
                              f"error in {ATTEMPTS} tries")
    report("tries", attempt)

    # run on in stretches of eight reference cycles, from the shortest time in
    # which the PLL could lock, until its phase error has settled
    check = release + shortest
    while True:
        transient.run_to(min(check, stop))
        wave = transient.table(names)
        settled = measure.has_settled(measure.phase_errors(*detector_edges(wave, corner.vdd,
                                                                           release)))
        if settled or check >= stop:
            break
        check += 8 * period
    write_table(folder / "loop.dat", wave)
    figures = loop_figures(wave, corner.vdd, release)
    figures["settled"] = int(settled)
    figures["run_us"] = (wave["time"][-1] - release) * 1e6
    for name, value in figures.items():
        report(name, value)
    finish("loop", started)
    return figures, wave


def detector_edges(wave, vdd, release):
    """Reference edges, and divided edges after release, of a loop run's waveforms."""
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    return reference, divided[divided > release]


def loop_figures(wave, vdd, release, cycles=16):
    """Lock, static phase error and power from a loop run's waveforms."""
    period = 1 / decks.REFERENCE_HZ
    reference, divided = detector_edges(wave, vdd, release)
    errors = measure.phase_errors(reference, divided)
    locked, mean_error = measure.lock_window(errors, cycles)
    stop = wave["time"][-1]
    power = measure.average_power(wave["time"], -wave["i(vdd)"], vdd, stop - cycles * period, stop)
    figures = {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean_error) * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12,
        "vctrl_final_v": float(wave["v(xpll.vctrl)"][-1]),
        "power_mw": power * 1e3,
    }
    outside = np.nonzero(np.abs(errors) > 250e-12)[0]
    if locked:
        last = outside[-1] + 1 if outside.size else 0
        figures["settle_us"] = (divided[last] - release) * 1e6
    return figures
