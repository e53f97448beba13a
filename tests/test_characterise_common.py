"""Noise table tests"""

import numpy as np
import pytest

from daplaneclock.characterise import common as characterise_common
from daplaneclock.measure import MeasurementError


def noise_columns(frequency):
    columns = {"frequency": frequency}
    thermal = {"m.xring.xpt4.mpfet": 2e-23, "r.xbias.xr1.rbody": 1e-24}
    flicker = {"m.xring.xpt4.mpfet": 1e-16 / frequency, "r.xbias.xr1.rbody": 0 * frequency}
    total = 0
    for name in thermal:
        separator = "_" if name.startswith("r.") else "."
        whole = thermal[name] + flicker[name]
        columns[f"onoise.{name}"] = whole
        columns[f"onoise.{name}{separator}1overf"] = flicker[name]
        total = total + whole
    columns["onoise_spectrum"] = total
    return columns


def test_device_noise_splits_thermal_and_flicker():
    print("device noise from a synthetic table")
    frequency = np.geomspace(1e3, 1e9, 61)
    devices = characterise_common.device_noise(noise_columns(frequency))
    assert sorted(devices.thermal) == ["xbias.xr1", "xring.xpt4"]
    assert devices.thermal["xring.xpt4"] == pytest.approx(np.full(61, 2e-23))
    assert devices.flicker["xring.xpt4"] == pytest.approx(1e-16 / frequency)
    white, k = characterise_common.white_and_flicker(frequency, devices.thermal["xring.xpt4"],
                                                     devices.flicker["xring.xpt4"])
    assert white == pytest.approx(2e-23)
    assert k == pytest.approx(1e-16)


def test_device_noise_refuses_negative_and_unbalanced_tables():
    frequency = np.geomspace(1e3, 1e9, 61)
    columns = noise_columns(frequency)
    columns["onoise.m.xring.xpt4.mpfet"] = -columns["onoise.m.xring.xpt4.mpfet"]
    with pytest.raises(MeasurementError):
        characterise_common.device_noise(columns)
    columns = noise_columns(frequency)
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        characterise_common.device_noise(columns)
    with pytest.raises(MeasurementError):
        characterise_common.device_noise({"frequency": frequency})


def test_device_noise_sets_rounding_below_zero_to_zero():
    print("device noise with a density of -1e-32")
    frequency = np.geomspace(1e3, 1e9, 61)
    columns = noise_columns(frequency)
    columns["onoise.m.xbuffer0.xn2.mnfet"] = np.full(61, -1e-32)
    columns["onoise.m.xbuffer0.xn2.mnfet.1overf"] = np.zeros(61)
    devices = characterise_common.device_noise(columns)
    assert np.all(devices.thermal["xbuffer0.xn2"] == 0)
    columns["onoise.m.xbuffer0.xn2.mnfet"] = np.full(61, -1e-25)
    with pytest.raises(MeasurementError):
        characterise_common.device_noise(columns)


def test_flicker_fit_needs_its_span():
    frequency = np.geomspace(1e3, 1e5, 21)
    with pytest.raises(MeasurementError):
        characterise_common.white_and_flicker(frequency, np.ones(21), np.ones(21))


def test_instance_names():
    assert characterise_common._instance(
        "onoise.m.xoscillator.xring.xpt4.msky130_fd_pr__pfet_01v8_lvt") == "xoscillator.xring.xpt4"
    assert characterise_common._instance("onoise_r.xbias.xr1.rbody") == "xbias.xr1"
    assert characterise_common._instance("onoise_r1") == "r1"
