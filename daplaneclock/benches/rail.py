"""Ring supply bench: rejection, loop margin, level and power-up on a replica load"""

import time

import numpy as np

from .. import decks
from ..characterise import ring_supply
from ..measure import MeasurementError
from .common import COMPLIANCE_MARGIN, finish, progress, report, step_guess
from .tuning import TuningRun, at_fine_step

RAIL = "v(xoscillator.vring)"
TOP_BAND = 15
# the controller's wait after a band change, 8 reference cycles, which also
# lets the rail take up the ring's new load before the window
BAND_WAIT = 8 / decks.REFERENCE_HZ


def ring_currents(corner):
    """The ring's current from its rail in band 0 at the bottom of vctrl and band 15 at the top.

    Both run with the ring supply in place; they span the loads that the
    ring puts on its rail while it runs.
    """
    low, high = COMPLIANCE_MARGIN, corner.vdd - COMPLIANCE_MARGIN
    oscillator = TuningRun(corner, high, step_guess(TOP_BAND, high, corner.vdd),
                           corner.folder / "tuning", vectors=("v(ph0)", decks.RAIL_CURRENT, RAIL),
                           sense_rail=True)

    def read(oscillator):
        oscillator.settle_bias()
        figures = {}
        for name, band, vctrl in (("top", TOP_BAND, high), ("low", 0, low)):
            frequency = oscillator.frequency(band, vctrl, settle=BAND_WAIT)
            current = oscillator.mean(decks.RAIL_CURRENT, band, vctrl)
            if not current > 0:
                raise MeasurementError(f"the ring drew {current:g} A from its rail in band {band}")
            figures[name] = (frequency, current, oscillator.mean(RAIL, band, vctrl))
        return figures

    return at_fine_step(oscillator, read)


def run(corner):
    """The ring supply from its bleed alone to the ring's top current."""
    started = time.time()
    progress(f"rail at {corner.name}: the ring's rail current in band 0 and band {TOP_BAND}")
    currents = ring_currents(corner)
    for name, (frequency, current, rail) in currents.items():
        report(f"ring_{name}_mhz", frequency / 1e6)
        report(f"ring_{name}_ma", current * 1e3)
        report(f"ring_{name}_rail_v", rail)
    low, top = currents["low"][1], currents["top"][1]
    loads = [0.0, low, (low + top) / 2, top]

    # rejection and loop gain at each load on the replica
    worst = [np.inf] * len(ring_supply.REJECTION_HZ)
    margin = np.inf
    points = []
    for index, load in enumerate(loads):
        progress(f"rail: replica load {load * 1e3:.3f} mA")
        point = ring_supply.replica_point(corner, load, f"load{index}")
        points.append(point)
        tag = f"load{index}"
        report(f"{tag}_ma", load * 1e3)
        report(f"{tag}_rail_v", point.rail_v)
        report(f"{tag}_supply_ua", point.supply_a * 1e6)
        for target, value in zip(ring_supply.REJECTION_HZ, point.rejection_db):
            report(f"{tag}_rejection_{target / 1e6:g}mhz_db", value)
        report(f"{tag}_loop_gain_db", point.loop.dc_gain_db)
        if point.loop.crossover_hz is None:
            # a loop that never reaches 0 dB does not regulate, so it has no
            # margin to give and fails the row
            progress(f"rail: the loop gain stays below 0 dB at {load * 1e3:.3f} mA; its phase "
                     "margin is printed as 0")
            margin = 0.0
        else:
            report(f"{tag}_crossover_mhz", point.loop.crossover_hz / 1e6)
            report(f"{tag}_phase_margin_deg", point.loop.phase_margin_deg)
            margin = min(margin, point.loop.phase_margin_deg)
        # standby runs on the bleed alone, where the ring takes no ripple
        if load > 0:
            worst = [min(before, value) for before, value in zip(worst, point.rejection_db)]
    for target, value in zip(ring_supply.REJECTION_HZ, worst):
        report(f"rejection_{target / 1e6:g}mhz_db", value)
    report("phase_margin_deg", margin)
    top_point = points[-1]
    report("rail_top_v", top_point.rail_v)
    report("dropout_v", corner.vdd - top_point.rail_v)
    report("bleed_alone_ua", points[0].supply_a * 1e6)
    report("own_current_ua", (top_point.supply_a - top) * 1e6)

    # output noise at the middle load
    progress("rail: output noise at the middle load")
    rail_noise = ring_supply.rail_noise(corner, loads[2])
    for name, offset in ring_supply.NOISE_HZ.items():
        density = ring_supply.at_frequency(rail_noise.frequency_hz, rail_noise.density, offset)
        report(f"noise_{name}_nv", np.sqrt(density) * 1e9)
    for density, name in rail_noise.leading:
        progress(f"rail: {name} gives {np.sqrt(density) * 1e9:.3g} nV/sqrt(Hz) at 1 MHz")

    # power-up with settle falling as the controller drops it
    progress("rail: power-up on a resistive replica of the top current")
    error = ring_supply.power_up(corner, top_point.rail_v / top)
    report("settle_error_pct", error * 100)
    finish("rail", started)
