"""Ring supply characterisation"""

import re
from dataclasses import dataclass

import numpy as np

from model import noise as model_noise

from .. import decks
from ..benches.tuning import TuningRun, at_fine_step
from ..benches.common import STEPS_PER_CYCLE
from ..measure import MeasurementError
from ..ngspice import measured, read_table, run
from .common import noise_table, quiet_netlist

# the amplifier device whose gate senses the rail, where the replica deck breaks the loop
SENSE_DEVICE = "XNS"
REJECTION_HZ = (5e6, 20e6, 50e6)
AC_SWEEP = (10, 1e9)
AC_PER_DECADE = 40
NOISE_HZ = {"100khz": 100e3, "1mhz": 1e6}
# The break closes the loop at DC through the inductor and opens it at every
# frequency swept; the capacitor injects the test signal at the sense gate.
BREAK_HENRY = 1e9
BREAK_FARAD = 1.0
# power-up: VDD ramps, settle falls as the controller drops it after reset
# (66 reference edges), and the rail is read from 1 us after that
RAMP = 1e-6
SETTLE_AFTER_RAMP = 66 / decks.REFERENCE_HZ
SETTLE_CHECK = 1e-6
POWER_UP_TAIL = 2e-6
POWER_UP_STEP = 1e-9
SETTLE_TOLERANCE = 0.01
# the ring's pushing against its rail, from a bench source this far either side
RAIL_STEP = 20e-3
PUSHING_HEADROOM = 1.5


# the port that the replica brings the sense gate out on, a name no cell uses
BREAK_PORT = "loop_break"


def broken_loop(text):
    """The cells with the ring supply's sense gate brought out as the port BREAK_PORT."""
    header = re.compile(r"(?im)^(\.subckt\s+ring_supply\s+vdd\s+vss\s+settle\s+stby\s+vring)\s*$")
    if re.search(rf"(?i)\b{BREAK_PORT}\b", text):
        raise MeasurementError(f"the cells already use the net name {BREAK_PORT}")
    text, count = header.subn(rf"\1 {BREAK_PORT}", text)
    if count != 1:
        raise MeasurementError(f"the cells hold {count} ring_supply subcircuits, one expected")
    start = text.lower().index(".subckt ring_supply")
    end = text.lower().index(".ends", start)
    body = text[start:end]
    device = re.compile(rf"(?im)^({SENSE_DEVICE}\s+\S+\s+)vring(\s)")
    body, count = device.subn(rf"\1{BREAK_PORT}\2", body)
    if count != 1:
        raise MeasurementError(f"the ring supply holds {count} {SENSE_DEVICE} with its gate on vring")
    return text[:start] + body + text[end:]


def standby_low():
    """stby held low, so the ring supply runs as in lock."""
    return ["Vstby stby_source 0 0", f"Rstby stby_source stby {decks.CODE_OHM}"]


def _replica(corner, load_a, broken):
    """The ring supply on its own sensed supply, with a DC sink on the rail."""
    vdd = corner.vdd
    cells = corner.netlist.read_text()
    if broken:
        cells = broken_loop(cells)
    text = quiet_netlist(corner).replace(f".include {corner.netlist}", cells, 1)
    ports = "vdd_supply 0 settle stby vring ring_supply"
    lines = [text, f"Vdd vdd 0 DC {vdd:g}", "Vsupplysense vdd vdd_supply 0"]
    lines += decks.settle_low() + standby_low()
    if broken:
        lines += [f"Xsupply {ports.replace('ring_supply', 'loop_break ring_supply')}",
                  f"Lbreak vring loop_break {BREAK_HENRY:g}", "Vinject inject 0 DC 0 AC 1",
                  f"Cinject inject loop_break {BREAK_FARAD:g}"]
    else:
        lines.append(f"Xsupply {ports}")
    lines.append(f"Iload vring 0 DC {load_a:.6g}")
    return lines


def ac_deck(corner, load_a, broken=False, save="ac.dat"):
    """The replica's operating point, then VDD's ripple to the rail or the loop gain."""
    lines = [f"* daplaneclock ring supply {'loop gain' if broken else 'rejection'}, "
             f"load {load_a * 1e3:.3f} mA"] + _replica(corner, load_a, broken)
    if not broken:
        lines[lines.index(f"Vdd vdd 0 DC {corner.vdd:g}")] += " AC 1"
    vectors = "v(vring) v(loop_break)" if broken else "v(vring) v(vdd)"
    lines += [".control", "op", "let rail_v = v(vring)", "let supply_a = i(vsupplysense)",
              "print rail_v supply_a", f"ac dec {AC_PER_DECADE} {AC_SWEEP[0]:g} {AC_SWEEP[1]:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {save} {vectors}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, load_a):
    lines = [f"* daplaneclock ring supply noise, load {load_a * 1e3:.3f} mA"]
    lines += _replica(corner, load_a, False)
    lines[lines.index(f"Vdd vdd 0 DC {corner.vdd:g}")] += " AC 1"
    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"noise v(vring) vdd dec 10 {AC_SWEEP[0]:g} {AC_SWEEP[1]:g} 1",
              "setplot noise1", "wrdata noise.dat all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_up_deck(corner, load_ohm, save="power_up.dat"):
    """VDD ramping from zero with settle high, and settle falling as after reset."""
    vdd = corner.vdd
    fall = RAMP + SETTLE_AFTER_RAMP
    stop = fall + SETTLE_CHECK + POWER_UP_TAIL
    lines = [f"* daplaneclock ring supply power-up, load {load_ohm:.0f} ohm", quiet_netlist(corner),
             f"Vdd vdd 0 PWL(0 0 {RAMP:g} {vdd:g})",
             f"Vsettle settle_source 0 PWL(0 0 {RAMP:g} {vdd:g} {fall:g} {vdd:g} "
             f"{fall + decks.EDGE_SECONDS:g} 0)", f"Rsettle settle_source settle {decks.CODE_OHM}"]
    lines += standby_low()
    lines += ["Xsupply vdd 0 settle stby vring ring_supply", f"Rload vring 0 {load_ohm:.6g}"]
    lines += decks._transient(POWER_UP_STEP, stop, save, "v(vring) v(vdd)",
                              max_step=10 * POWER_UP_STEP)
    return "\n".join(lines) + "\n"


def complex_table(path, names):
    """Complex columns of a wrdata file of an AC run, each written as a real and an imaginary column."""
    text = path.read_text().splitlines() if path.is_file() else []
    if len(text) < 3:
        raise MeasurementError(f"{path} holds no AC data")
    header = text[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in text[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or header[0] != "frequency":
        raise MeasurementError(f"{path}: rows do not match its header")
    columns = {"frequency": data[:, 0]}
    for name in names:
        places = [index for index, field in enumerate(header) if field == name]
        if len(places) != 2 or places[1] != places[0] + 1:
            raise MeasurementError(f"{path} has no real and imaginary columns of {name}")
        columns[name] = data[:, places[0]] + 1j * data[:, places[1]]
    return columns


def at_frequency(frequency, values, target):
    """A value at target, interpolated on a log frequency scale."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), values))


def rejection_db(frequency, rail, supply, targets=REJECTION_HZ):
    """Attenuation from VDD to the rail at each target frequency, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.abs(np.asarray(rail) / np.asarray(supply))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(ratio)) \
            or np.any(ratio <= 0):
        raise MeasurementError("a rejection needs a rising sweep of finite, non-zero ratios")
    return [-at_frequency(frequency, 20 * np.log10(ratio), target) for target in targets]


@dataclass(frozen=True)
class LoopMargin:
    """Loop gain at the sweep's start, and the crossover and phase margin where it has one."""
    dc_gain_db: float
    crossover_hz: float | None
    phase_margin_deg: float | None


def loop_margin(frequency, gain):
    """Crossover and phase margin of a loop gain (positive real at low frequency).

    Where the gain crosses 0 dB more than once, the smallest margin is
    taken. A gain that never reaches 0 dB has no crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)) \
            or np.any(gain == 0):
        raise MeasurementError("a loop gain needs a rising sweep of finite, non-zero values")
    if gain[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at the sweep's start; the loop "
                               "feeds back the wrong way")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        return LoopMargin(float(magnitude[0]), None, None)
    crossings, margins = [], []
    for index in falls:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        crossings.append(float(np.exp(log_f)))
        margins.append(float(180 + phase[index] + share * (phase[index + 1] - phase[index])))
    worst = int(np.argmin(margins))
    return LoopMargin(float(magnitude[0]), crossings[worst], margins[worst])


@dataclass(frozen=True)
class ReplicaPoint:
    """The ring supply at one DC load."""
    load_a: float
    rail_v: float
    supply_a: float
    rejection_db: list
    loop: LoopMargin


def replica_point(corner, load_a, tag):
    folder = corner.folder / tag
    log = run(ac_deck(corner, load_a), folder / "rejection", "ac")
    ripple = complex_table(folder / "rejection" / "ac.dat", ["v(vring)", "v(vdd)"])
    rejection = rejection_db(ripple["frequency"], ripple["v(vring)"], ripple["v(vdd)"])
    run(ac_deck(corner, load_a, broken=True), folder / "loop", "ac")
    broken = complex_table(folder / "loop" / "ac.dat", ["v(vring)", "v(loop_break)"])
    loop = loop_margin(broken["frequency"], -broken["v(vring)"] / broken["v(loop_break)"])
    return ReplicaPoint(load_a, measured(log, "rail_v"), abs(measured(log, "supply_a")),
                        rejection, loop)


@dataclass(frozen=True)
class RailNoise:
    """Output noise density of the ring supply (V^2/Hz) and its largest devices at 1 MHz."""
    frequency_hz: np.ndarray
    density: np.ndarray
    leading: list


def _generators(columns):
    """Each device's total density by instance, its partial generators left inside it.

    A partial generator's column extends its device's own (for example
    '.1overf' or '_thermal'), and a device's instance is its path without the
    primitive, which the kit's subcircuits add.
    """
    names = [name for name in columns if name.startswith("onoise")
             and name not in ("onoise_spectrum", "onoise_total")]
    present = set(names)
    devices = {}
    for name in names:
        if any(name[:index] in present for index in range(len(name)) if name[index] in "._"):
            continue
        parts = name[len("onoise"):].lstrip("._").split(".")
        instance = ".".join(parts[1:-1]) if len(parts) >= 3 and len(parts[0]) == 1 else name
        devices[instance] = devices.get(instance, 0) + np.asarray(columns[name], dtype=float)
    return devices


def rail_noise(corner, load_a, tag="rail_noise", leading=5):
    folder = corner.folder / tag
    run(noise_deck(corner, load_a), folder, "noise")
    columns = noise_table(folder / "noise.dat")
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise MeasurementError("the ring supply's noise table has no frequency or spectrum")
    frequency = np.asarray(columns["frequency"], dtype=float)
    density = np.asarray(columns["onoise_spectrum"], dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("the ring supply's noise density is not positive everywhere")
    devices = _generators(columns)
    if not devices or np.any(np.abs(sum(devices.values()) - density) > 0.01 * density):
        raise MeasurementError("the ring supply's devices do not add up to its noise")
    shares = sorted(((at_frequency(frequency, values, 1e6), name)
                     for name, values in devices.items()), reverse=True)
    return RailNoise(frequency, density, shares[:leading])


def rail_spectrum(noise):
    """The rail's density as the model's tabulated spectrum."""
    return model_noise.TableSpectrum(noise.frequency_hz, noise.density)


def settle_error(time_s, rail, fall, check=SETTLE_CHECK, tail=POWER_UP_TAIL / 4):
    """Largest distance of the rail from its final level from check after settle falls, as a share.

    The final level is the mean over the last tail of the run.
    """
    time_s = np.asarray(time_s, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time_s.size < 2 or time_s.shape != rail.shape or not np.all(np.isfinite(rail)):
        raise MeasurementError("a power-up run needs a finite rail trace")
    if not time_s[0] <= fall + check < time_s[-1] - tail:
        raise MeasurementError("the power-up run ends before its check window")
    final = float(np.mean(rail[time_s >= time_s[-1] - tail]))
    if final <= 0:
        raise MeasurementError("the rail never came up")
    window = time_s >= fall + check
    return float(np.max(np.abs(rail[window] - final)) / final)


def power_up(corner, load_ohm, tag="power_up"):
    """Share by which the rail misses its final level 1 us after settle falls."""
    folder = corner.folder / tag
    run(power_up_deck(corner, load_ohm), folder, "power_up")
    wave = read_table(folder / "power_up.dat", ["time", "v(vring)"])
    return settle_error(wave["time"], wave["v(vring)"], RAMP + SETTLE_AFTER_RAMP)


def rail_pushing(corner, band, vctrl, rail_v, frequency_hz, tag="rail_pushing"):
    """The ring's frequency change per volt on its rail (Hz/V) at a band and vctrl.

    The ring runs on a bench source RAIL_STEP either side of the rail's own
    level, with the ring supply taken out, in one run each.
    """
    step = 1 / (STEPS_PER_CYCLE * PUSHING_HEADROOM * frequency_hz)
    found = []
    for name, level in (("low", rail_v - RAIL_STEP), ("high", rail_v + RAIL_STEP)):
        oscillator = TuningRun(corner, vctrl, step, corner.folder / tag / name, rail=level)

        def read(oscillator):
            # the bias settles in the band measured: at this vctrl the start
            # band may run far faster than the step allows
            oscillator.set(band=band)
            oscillator.settle_bias()
            return oscillator.frequency(band, vctrl)

        found.append(at_fine_step(oscillator, read))
    return (found[1] - found[0]) / (2 * RAIL_STEP)
