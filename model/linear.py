"""Linear loop equations"""

import math

import numpy as np
from scipy import linalg, optimize, signal

from .parameters import ModelError


def filter_impedance(parameters, s):
    """Z(s) of R in series with C1, with C2 across both (ohm)."""
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    s = np.asarray(s, dtype=complex)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop_gain(parameters, frequency_hz):
    """G(j 2 pi f) = Icp / (2 pi) x Z x 2 pi Kvco / s / N, with Icp the mean pump current."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return (parameters.icp_a / (2 * np.pi) * filter_impedance(parameters, s)
            * 2 * np.pi * parameters.kvco_hz_per_v / s / parameters.modulus)


def closed_loop(parameters, frequency_hz):
    """Output phase over reference phase, N G / (1 + G)."""
    gain = open_loop_gain(parameters, frequency_hz)
    return parameters.modulus * gain / (1 + gain)


def error_transfer(parameters, frequency_hz):
    """1 / (1 + G), the high-pass that the loop applies to the oscillator's own noise."""
    return 1 / (1 + open_loop_gain(parameters, frequency_hz))


def crossover_hz(parameters):
    """Frequency at which |G| = 1."""
    def excess(log_frequency):
        return math.log(abs(open_loop_gain(parameters, math.exp(log_frequency))))
    try:
        return math.exp(optimize.brentq(excess, math.log(1.0), math.log(1e11), xtol=1e-12))
    except ValueError:
        raise ModelError("the open-loop gain does not cross 1 between 1 Hz and 100 GHz") from None


def phase_margin_deg(parameters):
    """180 degrees plus the phase of G at the crossover."""
    return 180 + math.degrees(np.angle(open_loop_gain(parameters, crossover_hz(parameters))))


def bandwidth_hz(parameters):
    """Closed-loop -3 dB frequency, the highest at which |G / (1 + G)| is 1 / sqrt(2)."""
    crossover = crossover_hz(parameters)
    grid = np.geomspace(crossover, 1e3 * crossover, 3001)
    gain = open_loop_gain(parameters, grid)
    excess = np.abs(gain / (1 + gain)) ** 2 - 0.5
    below = np.nonzero(excess < 0)[0]
    if below.size == 0 or excess[0] < 0:
        raise ModelError("no closed-loop -3 dB point above the crossover")
    index = below[0]

    def at(frequency):
        value = open_loop_gain(parameters, frequency)
        return abs(value / (1 + value)) ** 2 - 0.5
    return optimize.brentq(at, grid[index - 1], grid[index], xtol=1e-6)


def peaking_db(parameters):
    """Largest gain of G / (1 + G) above its DC value."""
    crossover = crossover_hz(parameters)
    grid = np.geomspace(crossover / 100, crossover * 100, 4001)
    gain = open_loop_gain(parameters, grid)
    return float(20 * np.log10(np.max(np.abs(gain / (1 + gain)))))


def filter_for_crossover(kvco_hz_per_v, icp_a, modulus, crossover_hz, ratio=21):
    """R, C1 and C2 that place the phase-margin peak at a crossover.

    ratio is 1 + C1/C2. The zero lies sqrt(ratio) below the crossover and the
    pole sqrt(ratio) above it, so the margin there is
    atan((ratio - 1) / (2 sqrt(ratio))), 65.4 degrees for ratio = 21.
    """
    omega = 2 * math.pi * crossover_hz
    total = icp_a * kvco_hz_per_v * math.sqrt(ratio) / (modulus * omega ** 2)
    c1 = total * (ratio - 1) / ratio
    c2 = total / ratio
    r = math.sqrt(ratio) / (omega * c1)
    return r, c1, c2


def _error_system(parameters):
    """Numerator and denominator of 1 / (1 + G) in s.

    G = K (1 + s tz) / (s^2 (1 + s tp)) with K = Icp Kvco / (N (C1 + C2)),
    tz = R C1 and tp = R C1 C2 / (C1 + C2).
    """
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    gain = parameters.icp_a * parameters.kvco_hz_per_v / (parameters.modulus * (c1 + c2))
    zero = r * c1
    pole = r * c1 * c2 / (c1 + c2)
    return [pole, 1.0, 0.0, 0.0], [pole, 1.0, gain * zero, gain]


def _inverse_laplace(numerator, denominator, times, unit=1e-6):
    """Time function of a strictly proper transfer function, from its state-space form.

    s is scaled to 1 / unit first, because the coefficients in seconds span
    too many decades for the eigenvectors. The state matrix is diagonalised
    when its eigenvectors are well apart, and exponentiated at each time
    otherwise.
    """
    def scaled(polynomial):
        order = len(polynomial) - 1
        return [value * unit ** (k - order) for k, value in enumerate(polynomial)]
    a, b, c, _ = signal.tf2ss(scaled(numerator), scaled(denominator))
    times = np.asarray(times) / unit
    values, vectors = linalg.eig(a)
    if np.linalg.cond(vectors) < 1e8:
        weights = (c @ vectors).ravel() * linalg.solve(vectors, b).ravel()
        response = np.real(np.exp(np.outer(times, values)) @ weights)
    else:
        response = np.array([(c @ linalg.expm(a * t) @ b).item() for t in times])
    return response / unit


def error_response(parameters, times_s, phase_error_s=0.0, frequency_error=0.0):
    """Phase error at the detector (s, positive late) after a start with an error.

    phase_error_s is the error at time zero, and frequency_error the share by
    which the oscillator runs fast at time zero, so that the divided edge
    comes earlier each cycle. The first gives the step response of
    1 / (1 + G), the second its ramp response.
    """
    times = np.asarray(times_s, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ModelError("error_response needs finite times from zero")
    numerator, denominator = _error_system(parameters)
    response = np.zeros_like(times)
    if phase_error_s:
        response += phase_error_s * _inverse_laplace(numerator[:-1], denominator, times)
    if frequency_error:
        response -= frequency_error * _inverse_laplace(numerator[:-2], denominator, times)
    return response
