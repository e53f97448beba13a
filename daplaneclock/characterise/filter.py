"""Loop filter values and resistor noise"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model import noise as model_noise

from ..measure import MeasurementError
from ..ngspice import read_table, run
from .common import (PUMP_FIT, _noise_command, _pump_lines, device_noise, noise_table,
                     quiet_netlist, white_and_flicker)

FILTER_SWEEP = (10e3, 100e6)
# largest misfit of the filter's admittance, as a share of it at each point
FIT_TOLERANCE = 0.02


@dataclass(frozen=True)
class FilterValues:
    r_ohm: float
    c1_f: float
    c2_f: float
    worst_fit: float


def filter_deck(corner, vctrl, sweep=FILTER_SWEEP, points_per_decade=10):
    """The filter between its pump (off) and the V-to-I, driven at vctrl by an AC source.

    The AC sweep's own operating point is never printed, so an op ahead of it
    shows that the bias has started.
    """
    lines = [f"* daplaneclock filter admittance, vctrl {vctrl:.3f} V", quiet_netlist(corner)]
    lines += _pump_lines(corner, 1, 0, 0)
    lines += ["Xvtoi vdd 0 vctrl ivco 0 stby vbp vbn vtoi",
              f"Vtest vctrl 0 DC {vctrl:g} AC 1",
              f".ac dec {points_per_decade} {sweep[0]:g} {sweep[1]:g}",
              ".control", "op", "set wr_singlescale", "set wr_vecnames", "run",
              "let yre = -real(i(vtest))", "let yim = -imag(i(vtest))",
              "let hz = real(frequency)",
              "wrdata filter.dat hz yre yim", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _filter_admittance(omega, r, c1, c2):
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch beside C2 from the admittance they present.

    Y (1 + jw R C1) = jw (C1 + C2) - w^2 R C1 C2 is linear in R C1, C1 + C2
    and R C1 C2, which gives a first solution. A least-squares fit of the
    relative error of Y itself then removes the bias of that equation error.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 4:
        raise MeasurementError("the filter fit needs four or more matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasurementError("the filter sweep holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(admittance == 0):
        raise MeasurementError("the filter sweep holds a zero frequency or admittance")
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(admittance)

    # first solution; columns R C1, C1 + C2, R C1 C2
    columns = np.stack([-1j * omega * admittance, 1j * omega, -omega ** 2 + 0j], axis=1)
    matrix = columns * weight[:, None]
    target = admittance * weight
    real_matrix = np.vstack([matrix.real, matrix.imag])
    scale = np.abs(real_matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(real_matrix / scale, np.concatenate([target.real, target.imag]),
                                   rcond=None)
    time_constant, total, product = solution / scale
    if not (time_constant > 0 and total > 0 and product > 0 and total > product / time_constant):
        raise MeasurementError("the filter admittance does not fit R in series with C1 beside C2")
    c2 = product / time_constant
    c1 = total - c2
    first = np.log([time_constant / c1, c1, c2])

    # refine on the relative error of Y
    def residual(logs):
        error = (_filter_admittance(omega, *np.exp(logs)) - admittance) * weight
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, first, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError(f"the filter fit did not converge: {result.message}")
    r, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(_filter_admittance(omega, r, c1, c2) - admittance) * weight))
    return FilterValues(r_ohm=float(r), c1_f=float(c1), c2_f=float(c2), worst_fit=worst)


def filter_values(corner, vctrl=None, tag="filter"):
    """R, C1 and C2 as the loop sees them, fitted to an AC sweep on the corner's models.

    C2 carries the pump output and V-to-I input beside the filter's own
    capacitor, because they sit on vctrl in the loop.
    """
    vctrl = corner.vdd / 2 if vctrl is None else vctrl
    folder = corner.folder / tag
    run(filter_deck(corner, vctrl), folder, "filter")
    table = read_table(folder / "filter.dat", ["hz", "yre", "yim"])
    values = fit_filter(table["hz"], table["yre"] + 1j * table["yim"])
    if values.worst_fit > FIT_TOLERANCE:
        raise MeasurementError(f"the filter admittance departs {values.worst_fit:.1%} from "
                               "R, C1 and C2")
    return values


def resistor_noise_deck(corner, vctrl):
    """The filter with vctrl and its zero node both held, and .noise of the current between them."""
    lines = [f"* daplaneclock filter resistor noise, vctrl {vctrl:.3f} V", quiet_netlist(corner)]
    lines += _pump_lines(corner, 1, 0, 0, noise_input=True)
    lines += [f"Vsense vctrl 0 {vctrl:g}", f"Vzero xfilter.zero 0 {vctrl:g}",
              "Hsense sense 0 Vsense 1",
              ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
              _noise_command("v(sense)", "vstby"), "setplot noise1",
              "wrdata resistor_noise.dat all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_noise(corner, vctrl, r_ohm, tag="resistor_noise", span=PUMP_FIT):
    """The filter resistor's voltage noise as a Spectrum in V^2/Hz, its current noise times R^2."""
    folder = corner.folder / tag
    run(resistor_noise_deck(corner, vctrl), folder, "resistor_noise")
    devices = device_noise(noise_table(folder / "resistor_noise.dat"))
    if "xfilter.xrz" not in devices.thermal:
        raise MeasurementError("the resistor noise run has no noise from the filter resistor")
    own = devices.thermal["xfilter.xrz"] + devices.flicker["xfilter.xrz"]
    band = (devices.frequency_hz >= span[0]) & (devices.frequency_hz <= span[1])
    if np.any(own[band] < 0.9 * devices.total[band]):
        raise MeasurementError("the filter resistor gives under 90 % of the current noise "
                               "between its ends")
    white, flicker = white_and_flicker(devices.frequency_hz, devices.thermal["xfilter.xrz"],
                                       devices.flicker["xfilter.xrz"], span, span)
    return model_noise.Spectrum(white * r_ohm ** 2, flicker * r_ohm ** 2)
