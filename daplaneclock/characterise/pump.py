"""Pump currents, standby leakage, noise and net charge"""

from dataclasses import dataclass

import numpy as np

from model import noise as model_noise

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import measured, read_table, run
from .common import (PUMP_FIT, _noise_command, _pump_bias, _pump_lines, _static, device_noise,
                     noise_table, quiet_netlist, white_and_flicker)

CHARGE_CYCLES = 6
CHARGE_STEP = 10e-12
# With bypass the operating point can stop on a false solution, with the logic
# near mid-rail and the filter's preset path half on, which leaves C1 about
# 0.2 V from vctrl (ff). Its recharge through R then reads as switching charge.
CHARGE_OPTIONS = ".option bypass=0"
# largest departure of one kept cycle's charge from their mean
CHARGE_SPREAD = 0.1e-15


@dataclass(frozen=True)
class PumpCurrents:
    """Static pump currents at one vctrl, each positive for a pump of the right sign.

    up_a flows into vctrl with up asserted, down_a out of it with dn asserted,
    and leakage_a into it with both off.
    """
    up_a: float
    down_a: float
    leakage_a: float

    @property
    def mismatch(self):
        """(up - down) over their mean."""
        return pump_mismatch(self.up_a, self.down_a)


def pump_mismatch(up, down):
    mean = (up + down) / 2
    if not (np.isfinite(up) and np.isfinite(down)) or mean <= 0:
        raise MeasurementError(f"no mismatch from up {up:g} A and down {down:g} A")
    return (up - down) / mean


PUMP_STATES = {"up": (1, 0), "down": (0, 1), "off": (0, 0), "both": (1, 1)}


def pump_current_deck(corner, vctrl, pump_code):
    """Bias, pump and filter with the hold switch closed and vctrl held by the bench."""
    vdd = corner.vdd
    lines = [f"* daplaneclock pump currents, vctrl {vctrl:.3f} V, code {pump_code}",
             quiet_netlist(corner)] + _pump_lines(corner, pump_code, 0, 0)
    lines.append(f"Vsense vctrl 0 {vctrl:g}")

    # one operating point for each switch state; the sense source takes what
    # the pump pushes into vctrl
    lines.append(".control")
    for state, (up, down) in PUMP_STATES.items():
        if state == "both":
            continue
        lines += [f"alter vup dc = {vdd * up:g}", f"alter vupb dc = {vdd * (1 - up):g}",
                  f"alter vdn dc = {vdd * down:g}", f"alter vdnb dc = {vdd * (1 - down):g}",
                  "op", f"let {state}_a = i(vsense)", f"print {state}_a"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(corner, vctrl, pump_code, tag=None):
    """Up, down and leakage currents of the pump at a vctrl, through the filter's hold switch."""
    if not 0 <= pump_code <= 3:
        raise MeasurementError(f"pump code {pump_code} is outside 0 to 3")
    tag = tag or f"pump_{vctrl * 1e3:.0f}mv_code{pump_code}"
    log = run(pump_current_deck(corner, vctrl, pump_code), corner.folder / tag, "pump")
    return pump_currents_from_log(log)


def pump_currents_from_log(log):
    """PumpCurrents from the printed operating points of pump_current_deck."""
    into = {state: measured(log, f"{state}_a") for state in ("up", "down", "off")}
    return PumpCurrents(up_a=into["up"] - into["off"], down_a=into["off"] - into["down"],
                        leakage_a=into["off"])


def standby_leakage_deck(corner, vctrl, pump_code, temp=None):
    """Bias, pump, filter and V-to-I in standby, with vctrl held by the bench."""
    lines = [f"* daplaneclock standby leakage, vctrl {vctrl:.3f} V, code {pump_code}",
             quiet_netlist(corner, temp=temp)]
    lines += _pump_lines(corner, pump_code, 0, 0, standby=True)
    lines += ["Xvtoi vdd 0 vctrl ivco 0 stby vbp vbn vtoi", f"Vsense vctrl 0 {vctrl:g}",
              ".control", "op", "let standby_a = i(vsense)", "print standby_a",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def standby_leakage(corner, vctrl, pump_code, temp=None, tag=None):
    """Current drawn from vctrl in standby, hold switch open, positive when it lowers vctrl."""
    tag = tag or f"standby_{vctrl * 1e3:.0f}mv_code{pump_code}"
    log = run(standby_leakage_deck(corner, vctrl, pump_code, temp), corner.folder / tag, "standby")
    return -measured(log, "standby_a")


def pump_noise_deck(corner, vctrl, pump_code):
    """The pump with up and dn both asserted, as in the reset pulse, and .noise of its current."""
    lines = [f"* daplaneclock pump noise, vctrl {vctrl:.3f} V, code {pump_code}",
             quiet_netlist(corner)] + _pump_lines(corner, pump_code, 1, 1, noise_input=True)
    lines += [f"Vsense vctrl 0 {vctrl:g}", "Hsense sense 0 Vsense 1",
              ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
              _noise_command("v(sense)", "vstby"), "setplot noise1",
              "wrdata pump_noise.dat all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(corner, vctrl, pump_code, tag=None, span=PUMP_FIT):
    """The pump's output current noise with both sources on, as a Spectrum in A^2/Hz."""
    tag = tag or f"pump_noise_{vctrl * 1e3:.0f}mv_code{pump_code}"
    folder = corner.folder / tag
    run(pump_noise_deck(corner, vctrl, pump_code), folder, "pump_noise")
    devices = device_noise(noise_table(folder / "pump_noise.dat"))
    white, flicker = white_and_flicker(devices.frequency_hz, sum(devices.thermal.values()),
                                       sum(devices.flicker.values()), span, span)
    return model_noise.Spectrum(white, flicker), devices


# switching charge

@dataclass(frozen=True)
class NetCharge:
    """Charge into vctrl a reference cycle with the detector inputs in phase, and the pulse widths."""
    charge_c: float
    up_width_s: float
    down_width_s: float

    @property
    def reset_delay_s(self):
        return (self.up_width_s + self.down_width_s) / 2

    def switching_c(self, pump):
        """The charge left once the static up and down currents over the pulse are taken off."""
        return self.charge_c - (pump.up_a - pump.down_a) * self.reset_delay_s


def charge_deck(corner, vctrl, pump_code, cycles=CHARGE_CYCLES, save="charge.dat", offset=0.0):
    """Detector and pump on the filter with vctrl held, fdiv offset from ref (late is positive)."""
    vdd = corner.vdd
    start = 20e-9
    lines = [f"* daplaneclock pump net charge, fdiv offset {offset * 1e9:+.2f} ns, "
             f"vctrl {vctrl:.3f} V, code {pump_code}",
             decks.netlist(corner), CHARGE_OPTIONS, "Vdd vdd 0 {vdd}"]
    lines += decks._clock_source("ref", "ref", start, vdd)
    lines += decks._clock_source("fdiv", "fdiv", start + offset, vdd)
    lines += [f"Vrst rst_source 0 PWL(0 {vdd:g} 10n {vdd:g} {10e-9 + decks.EDGE_SECONDS:g} 0)",
              f"Rrst rst_source div_rst {decks.CODE_OHM}"]
    lines += decks._code_sources("icp", pump_code, 2, vdd)
    lines += _static("stby", "stby", 0) + _static("preset", "preset", 0)
    lines += _pump_bias()
    lines += ["Xpfd vdd 0 ref fdiv div_rst up upb dn dnb pflag pfd",
              "Xpump vdd 0 ipump up upb dn dnb icp0 icp1 stby pump_out pump",
              "Xfilter vdd 0 pump_out vctrl stby preset filter",
              f"Vsense vctrl 0 {vctrl:g}"]
    lines += decks._load_inverter("pflagload", "pflag")
    stop = start + cycles / decks.REFERENCE_HZ
    lines += decks._transient(CHARGE_STEP, stop, save, "i(vsense) v(up) v(dn)",
                              max_step=2 * CHARGE_STEP)
    return "\n".join(lines) + "\n"


def charge_per_cycle(time, current, period, cycles):
    """Mean charge a period over the last cycles of a current trace, with its spread.

    Returns the mean and the largest departure of one cycle from it.
    """
    time, current = measure._check_trace(time, current)
    stop = time[-1]
    start = stop - cycles * period
    if cycles < 2 or start < time[0]:
        raise MeasurementError(f"the trace is shorter than {cycles} periods")
    charges = []
    for index in range(cycles):
        begin = start + index * period
        grid = np.concatenate(([begin], time[(time > begin) & (time < begin + period)],
                               [begin + period]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    charges = np.array(charges)
    return float(charges.mean()), float(np.max(np.abs(charges - charges.mean())))


def pulse_width(time, value, level, after):
    """Mean width of the high pulses that start after a time."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises > after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise MeasurementError(f"{len(widths)} whole pulses after {after * 1e9:.1f} ns, 2 needed")
    return float(np.mean(widths))


def net_charge(corner, vctrl, pump_code, tag=None, cycles=CHARGE_CYCLES):
    """NetCharge with the detector inputs in phase; the first half of the run is left to settle.

    The kept cycles must agree within CHARGE_SPREAD, so that a filter still
    recharging from its start fails rather than passing for switching charge.
    """
    tag = tag or f"charge_{vctrl * 1e3:.0f}mv_code{pump_code}"
    folder = corner.folder / tag
    run(charge_deck(corner, vctrl, pump_code, cycles), folder, "charge")
    wave = read_table(folder / "charge.dat", ["time", "i(vsense)", "v(up)", "v(dn)"])
    period = 1 / decks.REFERENCE_HZ
    kept = cycles // 2
    charge, spread = charge_per_cycle(wave["time"], wave["i(vsense)"], period, kept)
    if spread > CHARGE_SPREAD:
        raise MeasurementError(f"the net charge of one of the last {kept} cycles departs "
                               f"{spread * 1e15:.2f} fC from their mean")
    after = wave["time"][-1] - kept * period
    return NetCharge(charge, pulse_width(wave["time"], wave["v(up)"], corner.vdd / 2, after),
                     pulse_width(wave["time"], wave["v(dn)"], corner.vdd / 2, after))
