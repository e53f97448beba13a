"""Bench netlist and noise tables shared by the blocks"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..measure import MeasurementError
from ..ngspice import SimulationError, read_table

NOISE_SWEEP = (1e3, 1e9)
ROUNDING = 1e-9
NOISE_PER_DECADE = 10
# Each source is fitted as white + k / f where it reaches the output. The
# ring's white noise counts above the loop bandwidth, but its up-converted
# flicker counts most from 0.1 to 2 MHz, where the loop has not yet cut the
# 1/f^3 slope. The kit's flicker falls as 1/f^0.84 to 1/f^0.93 and the bias
# lines roll off above a few MHz, so the fits read high outside their spans.
RING_FIT = (0.5e6, 10e6)
RING_FLICKER_FIT = (0.1e6, 3e6)
PUMP_FIT = (10e3, 2e6)


def bench_netlist(corner, options="", vdd=None, temp=None, rail=None):
    """The bench netlist with its own option line in place of the shared one."""
    text = decks.netlist(corner, vdd, temp=temp, rail=rail)
    line = decks.SPICE_OPTIONS + "\n"
    if text.count(line) != 1:
        raise MeasurementError("the netlist does not carry its option line exactly once")
    return text.replace(line, options + "\n" if options else "", 1)


def quiet_netlist(corner, vdd=None, temp=None, rail=None):
    """The bench netlist without KLU, which breaks .noise and is not needed for AC or DC."""
    return bench_netlist(corner, "", vdd, temp, rail)


def _static(name, node, level, ac=False):
    source = f"V{name} {node}_source 0 DC {level:g}" + (" AC 1" if ac else "")
    return [source, f"R{name} {node}_source {node} {decks.CODE_OHM}"]


def _pump_bias():
    """The bias block with a copy of the V-to-I floor diode on its oscillator output."""
    return [decks.bias_instance(), decks.diode_load("ivcoload", "ivco")]


def _pump_lines(corner, pump_code, up, down, noise_input=False, standby=False):
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}"] + decks._code_sources("icp", pump_code, 2, vdd)
    lines += _static("stby", "stby", vdd if standby else 0, ac=noise_input)
    lines += _static("preset", "preset", 0)
    lines += _static("up", "up", vdd * up) + _static("upb", "upb", vdd * (1 - up))
    lines += _static("dn", "dn", vdd * down) + _static("dnb", "dnb", vdd * (1 - down))
    lines += _pump_bias()
    lines += ["Xpump vdd 0 ipump up upb dn dnb icp0 icp1 stby pump_out pump",
              "Xfilter vdd 0 pump_out vctrl stby preset filter"]
    return lines


def noise_table(path):
    """Every column of a noise table written by wrdata, the first of any repeated name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    header = path.read_text().split("\n", 1)[0].split()
    return read_table(path, list(dict.fromkeys(header)))


# device noise

def _noise_command(output, source):
    return (f"noise {output} {source} dec {NOISE_PER_DECADE} {NOISE_SWEEP[0]:g} "
            f"{NOISE_SWEEP[1]:g} 1")


@dataclass(frozen=True)
class DeviceNoise:
    """Noise of each device at one output, thermal and flicker apart, in the output's unit squared per Hz."""
    frequency_hz: np.ndarray
    thermal: dict
    flicker: dict
    total: np.ndarray


def _instance(name):
    """The bench instance path of a noise generator, without the kit's inner primitive."""
    body = name[len("onoise"):].lstrip("._")
    parts = body.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return body


def device_noise(columns):
    """Split a noise table's generators into devices, each with its thermal and flicker parts.

    Every generator with a flicker part is a device, and its thermal part is
    its total less that flicker. The devices must add up to the total
    within 1 %, and no density may be undefined or clearly negative.
    """
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise MeasurementError("the noise table has no frequency or onoise_spectrum column")
    frequency = np.asarray(columns["frequency"], dtype=float)
    total = np.asarray(columns["onoise_spectrum"], dtype=float)
    thermal, flicker = {}, {}
    for name, values in columns.items():
        if not name.startswith("onoise"):
            continue
        values = np.asarray(values, dtype=float)
        # A device with almost no gm can print a density of about -1e-32,
        # rounding error that is set to zero.
        if not np.all(np.isfinite(values)) or np.any(values < -ROUNDING * np.abs(total)):
            raise MeasurementError(f"{name} holds a negative or undefined density")
        values = np.maximum(values, 0.0)
        for suffix in (".1overf", "_1overf"):
            if name.endswith(suffix):
                device = name[:-len(suffix)]
                if device not in columns:
                    raise MeasurementError(f"{name} has no device total beside it")
                instance = _instance(device)
                whole = np.asarray(columns[device], dtype=float)
                thermal[instance] = thermal.get(instance, 0) + np.maximum(whole - values, 0)
                flicker[instance] = flicker.get(instance, 0) + values
    if not thermal:
        raise MeasurementError("the noise table names no device")
    summed = sum(thermal.values()) + sum(flicker.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise MeasurementError("the devices do not add up to the total noise")
    return DeviceNoise(frequency, thermal, flicker, total)


def white_and_flicker(frequency, thermal, flicker, white_span=RING_FIT, flicker_span=RING_FIT):
    """A density's white level and its flicker as k / f, from its sampled parts.

    The white level is the mean thermal density over white_span, and k the
    geometric mean of flicker x f over flicker_span, which meets the sampled
    flicker there in the least-squares sense on a log scale.
    """
    frequency = np.asarray(frequency, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white_band = (frequency >= white_span[0]) & (frequency <= white_span[1])
    flicker_band = (frequency >= flicker_span[0]) & (frequency <= flicker_span[1])
    if np.count_nonzero(white_band) < 2 or np.count_nonzero(flicker_band) < 2:
        raise MeasurementError("the noise sweep does not cover the fitting spans")
    white = float(np.mean(thermal[white_band]))
    product = flicker[flicker_band] * frequency[flicker_band]
    k = float(np.exp(np.mean(np.log(product)))) if np.all(product > 0) else 0.0
    return white, k
