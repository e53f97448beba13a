"""Model bench"""

import time

import numpy as np

from model import linear, noise, runs
from model.noise import Group
from model.parameters import BandTable, LoopParameters, ModelError

from .. import decks, measure
from ..characterise import filter as characterise_filter
from ..characterise import pump as characterise_pump
from ..characterise import ring as characterise_ring
from ..characterise import ring_supply as characterise_supply
from ..characterise import switching
from ..measure import MeasurementError
from .common import (BIAS_SETTLE, STEPS_PER_CYCLE, cpu_seconds, finish, preset_level, progress,
                     report)
from .loop import LoopRun, power_breakdown, pulsed_currents

MODULUS = 25
PUMP_CODE = 1
COLD_START_LIMIT = 4000
ESTIMATE = "model estimate from simulated sensitivities and device noise"
PULSE_WIDTH = 2e-9

# Every noise row, each of the ring's devices by its instance and each of the
# model's other sources by name, must match exactly one group.
RING = "xoscillator.xring."
VTOI = "xoscillator.xvtoi."
NOISE_GROUPS = (
    Group("nmos_chain", "stage tails and common NMOS chain",
          (RING + "xnt*", VTOI + "xnd", RING + "xnd", RING + "xnl*", RING + "xnw*")),
    Group("pmos_legs", "PMOS legs and diodes",
          (VTOI + "xpd", VTOI + "xpm", RING + "xpd", RING + "xpt*", RING + "xpl*",
           RING + "xpw*")),
    Group("floor_path", "floor path",
          ("xbias.*",) + tuple(VTOI + name for name in (
              "xpfd", "xpfm", "xnfd", "xnfo", "xrf", "xcf", "xnfb", "xpfb", "xnfs", "xpfp"))),
    Group("inverters_input", "stage inverters and V-to-I input",
          (RING + "xpi*", RING + "xni*") + tuple(VTOI + name for name in (
              "xnv", "xrv", "xnvs", "xrs", "xnrs", "xps", "xns", "xpsb", "xnsb", "xpu", "xnp"))
          + tuple(RING + name for name in ("xpb*", "xnb*", "xps", "xns", "xpp*", "xnp*"))),
    Group("ring_supply", "ring supply", ("ring_supply", "xoscillator.xsupply.*")),
    Group("pump", "charge pump", ("pump",)),
    Group("resistor", "filter resistor", ("resistor",)),
    Group("divider_buffers", "divider, detector and buffers",
          ("divider", "detector", "reference_buffer", "phase_buffer", "xoscillator.xbuffer*",
           "xoscillator.xfeed*", "xoscillator.xdummy*")),
    Group("bench_loads", "testbench loads",
          ("xpumpdiode", "xdclkload*", "rband*", "rstby", "rsettle")),
    # Extraction leaves the outer finger of each starving row with every terminal but
    # its bulk on the bias line, so it carries no current; the bench checks each one.
    Group("dummies", "dummy fingers of the drawn ring", (RING + "x[0-9]*",)),
)
DUMMIES = "dummies"
# Each group's spectrum is integrated on its own power-law steps, so the powers
# add up to the total's within this share and not exactly.
GROUP_SUM_TOLERANCE = 1e-4
POWER_CYCLES = 2
# the first divided edge after the power run's release lands this late, which
# leaves the release clear of the reference edge for a ring up to 6 % slow
POWER_ERROR = 3e-9


def loop_parameters(point, pump, values, charge, vdd, leakage=0.0):
    return LoopParameters(
        modulus=MODULUS, kvco_hz_per_v=point.kvco_hz_per_v, icp_up_a=pump.up_a,
        icp_down_a=pump.down_a, r_ohm=values.r_ohm, c1_f=values.c1_f, c2_f=values.c2_f,
        pump_code=PUMP_CODE, net_charge_c=charge.switching_c(pump),
        reset_delay_s=charge.reset_delay_s, leakage_a=leakage, preset_v=point.preset_v,
        vdd=vdd)


def shorted_devices(netlist):
    """Devices of the ring whose drain, gate and source share one net, by instance."""
    cells = switching.subcircuits([netlist])
    if "ring" not in cells:
        raise MeasurementError("the netlist holds no ring")
    return {RING + name for name, nets, cell in cells["ring"][1]
            if cell and "fet" in cell and nets[0] == nets[1] == nets[2]}


def group_jitter(parameters, phase, ring, names, shorted):
    """Each group's share of the loop's jitter, with the check that they add up to the whole."""
    for name in names:
        if noise.group_of(name, NOISE_GROUPS) == DUMMIES and name not in shorted:
            raise MeasurementError(f"{name} is named like an extraction dummy but carries "
                                   "current; give it a group of its own")
    grouped = noise.by_group(parameters, phase, NOISE_GROUPS, ring, names)
    return grouped, {group: grouped.jitter_s(group) if np.any(density > 0) else 0.0
                     for group, density in grouped.sources.items()}


def pll_power(corner, point):
    """Supply power of the whole PLL just after release in the lock band, and each block's.

    The loop is released from the preset level as the loop bench releases
    it, and the power is the mean over the POWER_CYCLES reference periods
    that follow the first divided edge, with the blocks read through their
    supply sense sources. The first edge must come after BIAS_SETTLE.
    """
    period = 1 / decks.REFERENCE_HZ
    step = 1 / (STEPS_PER_CYCLE * decks.TARGET_HZ)
    deck = decks.loop_deck(corner, corner.vdd, 1e-6, step, band=point.band, modulus=MODULUS,
                           pump_code=PUMP_CODE)
    loop = LoopRun(deck, corner.folder / "power", corner.vdd, point.band, 20e-9)

    # release a cycle early; the power is read after the bias has settled
    loop.run_to(BIAS_SETTLE - 2 * period)
    ring = point.preset_hz[point.band]
    _, first, error, _ = loop.release(MODULUS / ring, 1 / ring, POWER_ERROR)
    if first < BIAS_SETTLE:
        raise MeasurementError(f"the first divided edge came at {first * 1e9:.1f} ns, before "
                               "the bias had settled")
    loop.run_to(first + POWER_CYCLES * period)
    wave = loop.wave
    stop = float(wave["time"][-1])
    total = measure.average_power(wave["time"], -wave["i(vdd)"], corner.vdd,
                                  stop - POWER_CYCLES * period, stop) * 1e3
    return total, power_breakdown(wave, corner.vdd, total, POWER_CYCLES), error


def figure_of_merit_db(jitter_s, power_w):
    """10 log10((jitter / 1 s)^2 x power / 1 mW)."""
    if not (jitter_s > 0 and power_w > 0):
        raise MeasurementError("the figure of merit needs a positive jitter and power")
    return 10 * np.log10(jitter_s ** 2 * power_w / 1e-3)


def run(corner, behavioural=()):
    """Block measurements at the corner, then the model's loop, noise and cold start."""
    if behavioural:
        raise MeasurementError("the model bench takes its parameters from transistors only")
    started = time.time()
    target = decks.TARGET_HZ

    # oscillator: band search, lock level and gain
    progress(f"model at {corner.name}: band search, lock level and gain of the ring")
    vmid = preset_level(corner)
    point = characterise_ring.lock_point(corner, vmid, target)
    report("preset_v", vmid)
    report("band", point.band)
    report("lock_v", point.lock_v)
    report("kvco_mhz_per_v", point.kvco_hz_per_v / 1e6)
    report("rail_v", point.rail_v)
    report("rail_ma", point.rail_a * 1e3)
    for band, frequency in enumerate(point.preset_hz):
        report(f"f_b{band:02d}_preset_mhz", frequency / 1e6)
    progress(f"model: band {point.band} locks at {point.lock_v:.4f} V ({cpu_seconds():.0f} s CPU)")

    # pump and filter at the lock level; the model takes the charge that pulses deliver
    static = characterise_pump.pump_currents(corner, point.lock_v, PUMP_CODE, tag="pump")
    up, down = pulsed_currents(corner, point.lock_v, PUMP_CODE, PULSE_WIDTH)
    pump = characterise_pump.PumpCurrents(up_a=up, down_a=down, leakage_a=static.leakage_a)
    values = characterise_filter.filter_values(corner, point.lock_v, tag="filter")
    charge = characterise_pump.net_charge(corner, point.lock_v, PUMP_CODE, tag="charge")
    leakage = characterise_pump.standby_leakage(corner, point.lock_v, PUMP_CODE, tag="standby")
    report("icp_static_up_ua", static.up_a * 1e6)
    report("icp_static_down_ua", static.down_a * 1e6)
    report("icp_up_ua", pump.up_a * 1e6)
    report("icp_down_ua", pump.down_a * 1e6)
    report("icp_mismatch_pct", pump.mismatch * 100)
    report("r_kohm", values.r_ohm / 1e3)
    report("c1_pf", values.c1_f * 1e12)
    report("c2_pf", values.c2_f * 1e12)
    report("net_charge_fc", charge.charge_c * 1e15)
    report("switching_charge_fc", charge.switching_c(pump) * 1e15)
    report("reset_pulse_ps", charge.reset_delay_s * 1e12)
    report("standby_leakage_na", leakage * 1e9)
    progress("model: pump, filter, net charge and standby leakage measured "
             f"({cpu_seconds():.0f} s CPU)")

    # linear loop
    try:
        parameters = loop_parameters(point, pump, values, charge, corner.vdd, leakage)
        report("crossover_mhz", linear.crossover_hz(parameters) / 1e6)
        report("phase_margin_deg", linear.phase_margin_deg(parameters))
        report("bandwidth_mhz", linear.bandwidth_hz(parameters) / 1e6)
        report("peaking_db", linear.peaking_db(parameters))
    except ModelError as error:
        raise MeasurementError(f"the model refused the measured loop: {error}") from None

    # ring sensitivity and device noise
    progress(f"model: ISF of the ring from {characterise_ring.KICKS} charge kicks at "
             f"{point.lock_v:.4f} V")
    ring_run = characterise_ring.ring_sensitivity(corner, point.band, point.lock_v, target)
    sensitivity = ring_run.sensitivity
    report("isf_frequency_mhz", sensitivity.frequency_hz / 1e6)
    report("isf_peak_ps_per_fc", float(np.max(np.abs(sensitivity.s_per_c))) * 1e-3)
    report("isf_mean_ps_per_fc", float(np.mean(sensitivity.s_per_c)) * 1e-3)
    progress(f"model: .noise of the ring at its bias points ({cpu_seconds():.0f} s CPU)")
    devices = characterise_ring.ring_device_noise(corner, point.band, point.lock_v, ring_run,
                                                  rail=point.rail_v)
    report("noise_bias_points", devices.bias_phase.size)

    # bring the bias lines' path onto the measured gain
    predicted = characterise_ring.kvco_through_isf(sensitivity, devices)
    report("kvco_isf_mhz_per_v", predicted / 1e6)
    report("kvco_isf_gap_pct", (predicted / point.kvco_hz_per_v - 1) * 100)
    path_gain = characterise_ring.bias_path_gain(point.kvco_hz_per_v, predicted)
    report("bias_path_correction_db", 10 * np.log10(path_gain))
    ring, names = characterise_ring.ring_rows(sensitivity, devices, path_gain=path_gain)

    # pump and resistor noise
    progress("model: .noise of the pump and the filter resistor")
    pump_noise, _ = characterise_pump.pump_noise(corner, point.lock_v, PUMP_CODE,
                                                 tag="pump_noise")
    resistor = characterise_filter.resistor_noise(corner, point.lock_v, values.r_ohm)

    # ring supply noise and the ring's pushing against its rail
    progress(f"model: .noise of the ring supply at {point.rail_a * 1e3:.3f} mA, and the ring's "
             f"pushing against its rail ({cpu_seconds():.0f} s CPU)")
    rail_noise = characterise_supply.rail_noise(corner, point.rail_a)
    for name, offset in characterise_supply.NOISE_HZ.items():
        density = characterise_supply.at_frequency(rail_noise.frequency_hz, rail_noise.density,
                                                    offset)
        report(f"rail_noise_{name}_nv", np.sqrt(density) * 1e9)
    pushing = characterise_supply.rail_pushing(corner, point.band, point.lock_v, point.rail_v,
                                               target)
    report("rail_pushing_mhz_per_v", pushing / 1e6)
    report("rail_pushing_per_v", pushing / target)
    ring_supply = (characterise_supply.rail_spectrum(rail_noise), pushing)

    # divider, detector and buffers at their switching points
    progress(f"model: .noise of the divider, detector and a phase buffer at each switching "
             f"node's crossing ({cpu_seconds():.0f} s CPU)")
    grid = np.arange(switching.TAP_POINTS) / switching.TAP_POINTS
    edges, timing = switching.switching_noise(corner, ring_run.levels(grid)[:, 0],
                                              sensitivity.frequency_hz, MODULUS)
    for source, spectrum in timing.items():
        count = sum(1 for edge in edges if edge.edge.source == source)
        progress(f"model: {source}, {count} switching nodes, white {spectrum.white:.3g} s^2/Hz "
                 f"and flicker {spectrum.flicker:.3g} s^2 / f of timing noise")

    # phase noise by source and by group
    progress(f"model: phase noise by source, a {ESTIMATE}")
    try:
        phase = noise.phase_noise(parameters, ring=ring, pump=pump_noise, resistor=resistor,
                                  ring_supply=ring_supply, **timing)
        grouped, shares = group_jitter(parameters, phase, ring, names,
                                       shorted_devices(corner.netlist.read_text()))
    except ModelError as error:
        raise MeasurementError(f"the model refused the measured noise: {error}") from None
    table = noise.write_table(corner.folder, grouped, corner.name, kind="group",
                              labels={group.name: group.label for group in NOISE_GROUPS})
    progress(f"model: phase-noise table by group (an estimate) in {table}")
    report("ring_flicker_corner_khz", ring.flicker_corner_hz() / 1e3)
    for offset in (1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(phase.frequency_hz - offset)))
        report(f"ring_free_dbc_at_{offset / 1e6:g}mhz",
               10 * np.log10(ring.free_running([offset])[0] / 2))
        report(f"total_dbc_at_{offset / 1e6:g}mhz", float(phase.dbc()[index]))
    for source in phase.sources:
        report(f"rj_{source}_ps", phase.jitter_s(source) * 1e12)
    for group, jitter in shares.items():
        report(f"rj_group_{group}_ps", jitter * 1e12)
    total = phase.jitter_s()
    summed = sum(jitter ** 2 for jitter in shares.values())
    gap = summed / total ** 2 - 1
    progress(f"model: the groups' powers add up to {summed * 1e24:.6g} ps^2 against "
             f"{total ** 2 * 1e24:.6g} ps^2 for rj_rms_ps, {gap * 100:+.4f} %")
    if abs(gap) > GROUP_SUM_TOLERANCE:
        raise MeasurementError("the groups' jitter does not add up to the total")
    progress(f"model: rj_rms_ps is a {ESTIMATE}, not a transient jitter")
    report("rj_rms_ps", total * 1e12)

    # figure of merit with the whole PLL's own power
    if corner.name == "ss":
        progress(f"model: power of the whole PLL over {POWER_CYCLES} reference cycles after "
                 f"its release in band {point.band} ({cpu_seconds():.0f} s CPU)")
        power_mw, blocks, first_error = pll_power(corner, point)
        progress("model: power by block " + ", ".join(
            f"{name[len('power_'):-len('_mw')]} {value:.3f}" for name, value in blocks.items())
            + f" mW, first divided edge {first_error * 1e9:.2f} ns late")
        report("power_mw", power_mw)
        report("fom_db", figure_of_merit_db(total, power_mw * 1e-3))

    # cold start with the controller's rules
    progress(f"model: cold start at N = {MODULUS} ({cpu_seconds():.0f} s CPU)")
    levels, rows = characterise_ring.band_table_points(point, corner.vdd)
    start = runs.cold_start(parameters, BandTable(levels, rows), limit=COLD_START_LIMIT)
    report_cold_start(start, parameters.period_s)
    finish("model", started)


def report_cold_start(start, period_s, limit=COLD_START_LIMIT):
    """Band, cal_fail and cold_start_us of a cold start.

    A run that never locks may stop early on cal_fail, so its length says
    nothing about the time to lock. It reports the whole limit instead, a
    lower bound that fails the row.
    """
    report("cold_start_band", start.band)
    report("cal_fail", int(start.cal_fail))
    if start.lock_s is not None:
        report("cold_start_us", start.lock_s * 1e6)
        return
    stop = "cal_fail" if start.cal_fail else "the limit"
    progress(f"model: no lock reached, the run stopped on {stop} after {len(start.cycles)} "
             f"reference cycles; cold_start_us is the limit of {limit} cycles, a lower bound")
    report("cold_start_us", limit * period_s * 1e6)
