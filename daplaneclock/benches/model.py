"""Model bench"""

import time

import numpy as np

from model import linear, noise, runs
from model.parameters import BandTable, LoopParameters, ModelError

from .. import decks
from ..characterise import filter as characterise_filter
from ..characterise import pump as characterise_pump
from ..characterise import ring as characterise_ring
from ..characterise import ring_supply as characterise_supply
from ..measure import MeasurementError
from .common import cpu_seconds, finish, preset_level, progress, report
from .loop import pulsed_currents

MODULUS = 25
PUMP_CODE = 1
COLD_START_LIMIT = 4000
ESTIMATE = "model estimate from simulated sensitivities and device noise"
LEADING_DEVICES = 5
PULSE_WIDTH = 2e-9


def loop_parameters(point, pump, values, charge, vdd, leakage=0.0):
    return LoopParameters(
        modulus=MODULUS, kvco_hz_per_v=point.kvco_hz_per_v, icp_up_a=pump.up_a,
        icp_down_a=pump.down_a, r_ohm=values.r_ohm, c1_f=values.c1_f, c2_f=values.c2_f,
        pump_code=PUMP_CODE, net_charge_c=charge.switching_c(pump),
        reset_delay_s=charge.reset_delay_s, leakage_a=leakage, preset_v=point.preset_v,
        vdd=vdd)


def device_jitter(parameters, sensitivity, ring, names):
    """Each device's share of the ring's jitter in the loop, largest first."""
    shares = []
    for name in sorted(set(names)):
        rows = [index for index, row in enumerate(names) if row == name]
        single = noise.RingNoise(ring.frequency_hz, ring.isf_phase, ring.isf_s_per_c,
                                 ring.bias_phase, ring.white_a2_per_hz[rows],
                                 ring.flicker_a2[rows], ring.nodes)
        shares.append((noise.phase_noise(parameters, ring=single).jitter_s("ring"), name))
    return sorted(shares, reverse=True)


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
    ring, names = characterise_ring.ring_rows(sensitivity, devices)

    # check the bias lines' path against the measured gain
    predicted = characterise_ring.kvco_through_isf(sensitivity, devices)
    report("kvco_isf_mhz_per_v", predicted / 1e6)
    report("kvco_isf_gap_pct", (predicted / point.kvco_hz_per_v - 1) * 100)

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

    # phase noise by source
    progress(f"model: phase noise by source, a {ESTIMATE}; the divider, detector and "
             "buffers are left out")
    try:
        phase = noise.phase_noise(parameters, ring=ring, pump=pump_noise, resistor=resistor,
                                  ring_supply=ring_supply)
    except ModelError as error:
        raise MeasurementError(f"the model refused the measured noise: {error}") from None
    table = noise.write_table(corner.folder, phase, corner.name)
    progress(f"model: phase-noise table (an estimate) in {table}")
    report("ring_flicker_corner_khz", ring.flicker_corner_hz() / 1e3)
    for offset in (1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(phase.frequency_hz - offset)))
        report(f"ring_free_dbc_at_{offset / 1e6:g}mhz",
               10 * np.log10(ring.free_running([offset])[0] / 2))
        report(f"total_dbc_at_{offset / 1e6:g}mhz", float(phase.dbc()[index]))
    for source in phase.sources:
        report(f"rj_{source}_ps", phase.jitter_s(source) * 1e12)
    shares = device_jitter(parameters, sensitivity, ring, names)
    for jitter, name in shares[:LEADING_DEVICES]:
        progress(f"model: ring jitter from {name} alone {jitter * 1e12:.3g} ps (estimate)")
    progress(f"model: rj_rms_ps is a {ESTIMATE}, not a transient jitter")
    report("rj_rms_ps", phase.jitter_s() * 1e12)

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
