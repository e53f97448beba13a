"""pflag bench"""

import time

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import read_table, run as run_deck
from .common import _in_parallel, finish, progress, report


def flag_share(time, reference, flag, vdd, period=1 / decks.REFERENCE_HZ):
    """Share of the last four whole reference cycles in which pflag was high at mid-cycle."""
    edges = measure.crossings(time, reference, vdd / 2)
    if edges.size < 6:
        raise MeasurementError(f"{edges.size} reference edges in the pflag run, 6 needed")
    samples = edges[-5:-1] + period / 2
    return measure.high_share(time, flag, samples, vdd / 2)


def pflag_level(corner, offset, tag):
    folder = corner.folder / tag
    run_deck(decks.pflag_deck(corner, offset), folder, "pflag")
    wave = read_table(folder / "pflag.dat", ["time", "v(ref)", "v(pflag)"])
    return flag_share(wave["time"], wave["v(ref)"], wave["v(pflag)"], corner.vdd)


def run(corner, behavioural=()):
    """pflag for a divided clock 2 ns late, 2 ns early and in phase."""
    started = time.time()
    progress(f"pflag at {corner.name}: fdiv 2 ns late, 2 ns early and in phase")
    jobs = [(corner, offset, tag) for offset, tag in
            ((2e-9, "late"), (-2e-9, "early"), (0.0, "in_phase"))]
    late, early, in_phase = _in_parallel(pflag_level, jobs)
    report("pflag_late", late)
    report("pflag_early", early)
    report("pflag_in_phase", in_phase)
    finish("pflag", started)
