"""Phase-noise model tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import noise
from model.plan import plan_parameters

CARRIER = 625e6
KICKS = np.arange(20) / 20


def flat_ring(white=1e-22, flicker=0.0, sensitivity=1e-4):
    """A ring whose every node has a constant sensitivity (s/C) and stationary noise."""
    return noise.RingNoise(CARRIER, KICKS, np.full(20, sensitivity), np.array([0.0, 0.5]),
                           [white, white], [flicker, flicker])


def test_flat_phase_noise_integrates_to_its_closed_form():
    grid = noise.offset_grid()
    flat = np.full(grid.size, -100.0)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(36.01e-12, abs=0.01e-12)
    assert noise.rms_jitter_s(grid, flat, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter_s(grid, flat, 500e6) == pytest.approx(expected * 1.25, rel=1e-9)


def test_a_20_db_per_decade_slope_integrates_exactly_on_a_coarse_grid():
    grid = noise.offset_grid(per_decade=2)
    slope = -100 - 20 * np.log10(grid / 1e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter_s(grid, slope, CARRIER) == pytest.approx(expected, rel=1e-9)
    narrow = noise.rms_jitter_s(grid, slope, CARRIER, 1e6, 100e6)
    assert narrow == pytest.approx(expected * math.sqrt((1e-6 - 1e-8) / (1e-4 - 1e-8)), rel=1e-9)


@pytest.mark.parametrize("frequency, density, start, stop", [
    ([1e4, 1e6], [1.0, 1.0], 1e4, 1e8), ([1e4, 1e8], [1.0, np.nan], 1e4, 1e8),
    ([1e8, 1e4], [1.0, 1.0], 1e4, 1e8), ([1e4, 1e8], [1.0, -1.0], 1e4, 1e8),
    ([1e4, 1e8], [1.0], 1e4, 1e8), ([1e4], [1.0], 1e4, 1e4), ([1e4, 1e8], [1.0, 1.0], 1e6, 1e5)])
def test_integration_refuses_garbled_or_short_grids(frequency, density, start, stop):
    with pytest.raises(ModelError):
        noise.integrate(frequency, density, start, stop)


def test_ring_with_a_constant_isf_and_white_noise_follows_its_closed_form():
    ring = flat_ring(white=1e-22, sensitivity=1e-4)
    g = 2 * math.pi * CARRIER * 1e-4
    offsets = np.array([1e4, 1e6])
    expected = 5 * g ** 2 * 1e-22 / (2 * math.pi * offsets) ** 2
    assert ring.free_running(offsets) == pytest.approx(expected, rel=1e-9)
    with_flicker = flat_ring(white=1e-22, flicker=1e-22 * 1e5)
    assert with_flicker.flicker_corner_hz() == pytest.approx(1e5, rel=1e-9)
    assert with_flicker.free_running(1e4) == pytest.approx(expected[0] * 11, rel=1e-9)


def test_ring_with_a_symmetric_isf_rejects_flicker():
    sensitivity = 1e-4 * np.sin(2 * np.pi * KICKS)
    ring = noise.RingNoise(CARRIER, KICKS, sensitivity, [0.0], [1e-22], [1e-17])
    white_part, flicker_part = ring.coefficients()
    g = 2 * math.pi * CARRIER * 1e-4
    assert white_part == pytest.approx(g ** 2 / 2 * 1e-22, rel=0.02)
    assert flicker_part < 1e-9 * g ** 2 * 1e-17
    lopsided = noise.RingNoise(CARRIER, KICKS, sensitivity + 0.5e-4, [0.0], [1e-22], [1e-17])
    assert lopsided.coefficients()[1] == pytest.approx((g / 2) ** 2 * 1e-17, rel=1e-6)


def test_ring_sources_add_and_follow_the_bias_points():
    # noise only where the sensitivity is zero gives no phase noise
    sensitivity = np.where((KICKS >= 0.2) & (KICKS <= 0.4), 1e-4, 0.0)
    bias = [0.1, 0.3, 0.5, 0.7, 0.9]
    silent = [0.0] * 5
    quiet = noise.RingNoise(CARRIER, KICKS, sensitivity, bias, [[0, 0, 0, 1e-22, 0]], [silent])
    loud = noise.RingNoise(CARRIER, KICKS, sensitivity, bias, [[0, 1e-22, 0, 0, 0]], [silent])
    both = noise.RingNoise(CARRIER, KICKS, sensitivity, bias,
                           [[0, 0, 0, 1e-22, 0], [0, 1e-22, 0, 0, 0]], [silent, silent])
    assert quiet.coefficients()[0] == 0
    assert loud.coefficients()[0] > 0
    assert both.coefficients()[0] == pytest.approx(loud.coefficients()[0])


@pytest.mark.parametrize("changes", [
    {"isf_phase": KICKS[:6], "isf_s_per_c": np.ones(6)}, {"isf_s_per_c": np.ones(19)},
    {"isf_phase": KICKS + 0.5}, {"isf_phase": np.r_[KICKS[:19], 0.0]},
    {"isf_s_per_c": np.r_[np.ones(19), np.nan]}, {"white_a2_per_hz": [-1e-22, 1e-22]},
    {"flicker_a2": [0.0]}, {"bias_phase": [0.0, 1.0]}, {"frequency_hz": 0.0}, {"nodes": 0}])
def test_garbled_ring_inputs_are_refused(changes):
    values = dict(frequency_hz=CARRIER, isf_phase=KICKS, isf_s_per_c=np.ones(20) * 1e-4,
                  bias_phase=[0.0, 0.5], white_a2_per_hz=[1e-22, 1e-22], flicker_a2=[0.0, 0.0])
    values.update(changes)
    with pytest.raises(ModelError):
        noise.RingNoise(**values)


def test_loop_shapes_each_source_as_its_transfer_says():
    parameters = plan_parameters()
    offsets = np.array([1e3, 1e4, 3e8])
    pump = noise.Spectrum(1e-24)
    result = noise.phase_noise(parameters, ring=flat_ring(), pump=pump, pump_duty=0.5,
                               resistor=noise.resistor_spectrum(parameters.r_ohm, 27),
                               phase_buffer=0.5e-12, offsets_hz=offsets)

    # ring passes above the loop and is suppressed below it
    free = flat_ring().free_running(offsets)
    assert result.sources["ring"][-1] == pytest.approx(free[-1], rel=0.01)
    assert result.sources["ring"][0] < 1e-4 * free[0]

    # pump current is a phase error of 2 pi / Icp at the detector, times N, in band
    in_band = 0.5 * 1e-24 * (2 * math.pi * 25 / 50e-6) ** 2
    assert result.sources["pump"][0] == pytest.approx(in_band, rel=1e-3)
    assert result.sources["pump"][-1] < 1e-3 * in_band

    # buffers are not shaped
    buffer = (2 * math.pi * CARRIER) ** 2 * 2 * 0.5e-12 ** 2 / CARRIER
    assert result.sources["phase_buffer"] == pytest.approx(np.full(3, buffer))
    assert result.total == pytest.approx(sum(result.sources.values()))


def test_ring_supply_noise_reaches_the_output_through_the_pushing_and_the_loop():
    parameters = plan_parameters()
    offsets = np.array([1e3, 1e5, 1e6, 3e8])
    rail = noise.Spectrum(1e-16)
    result = noise.phase_noise(parameters, ring_supply=(rail, 300e6), offsets_hz=offsets)

    # far above the loop, free running: (pushing / f)^2 of the rail's density
    free = 1e-16 * (300e6 / offsets) ** 2
    supply = result.sources["ring_supply"]
    assert supply[-1] / free[-1] == pytest.approx(1.0, rel=0.01)
    assert supply[0] < 1e-3 * free[0]

    # a resistor's noise takes the same path but through the filter's divider and pole
    resistor = noise.phase_noise(parameters, resistor=rail, offsets_hz=offsets)
    c1, c2 = parameters.c1_f, parameters.c2_f
    pole = parameters.r_ohm * c1 * c2 / (c1 + c2)
    to_vctrl = (c1 / (c1 + c2)) ** 2 / (1 + (2 * math.pi * offsets * pole) ** 2)
    expected = (300e6 / parameters.kvco_hz_per_v) ** 2 / to_vctrl
    assert supply / resistor.sources["resistor"] == pytest.approx(expected, rel=1e-6)

    # twice the pushing, four times the noise; a table gives the same as its spectrum
    doubled = noise.phase_noise(parameters, ring_supply=(rail, 600e6), offsets_hz=offsets)
    assert doubled.sources["ring_supply"] / supply == pytest.approx(np.full(4, 4.0), rel=1e-9)
    table = noise.TableSpectrum([1e2, 1e9], [1e-16, 1e-16])
    tabled = noise.phase_noise(parameters, ring_supply=(table, 300e6), offsets_hz=offsets)
    assert tabled.sources["ring_supply"] / supply == pytest.approx(np.ones(4), rel=1e-9)


def test_table_spectrum_interpolates_on_log_axes_and_refuses_garbled_tables():
    table = noise.TableSpectrum([1e3, 1e5], [1e-14, 1e-18])
    assert table.density([1e4])[0] / 1e-16 == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ModelError):
        table.density([1e6])
    for frequency, values in (([1e3], [1e-14]), ([1e5, 1e3], [1e-14, 1e-18]),
                              ([1e3, 1e5], [1e-14, 0.0]), ([1e3, 1e5], [1e-14, float("nan")])):
        with pytest.raises(ModelError):
            noise.TableSpectrum(frequency, values)
    with pytest.raises(ModelError):
        noise.phase_noise(plan_parameters(), ring_supply=(1e-16, 300e6))
    with pytest.raises(ModelError):
        noise.phase_noise(plan_parameters(), ring_supply=(table, "300e6"))


def test_buffer_jitter_integrates_to_its_share_of_the_band():
    result = noise.phase_noise(plan_parameters(), phase_buffer=1e-12)
    expected = 1e-12 * math.sqrt(2 * (100e6 - 10e3) / CARRIER)
    assert result.jitter_s() == pytest.approx(expected, rel=1e-6)


def test_phase_noise_refuses_missing_or_garbled_sources():
    parameters = plan_parameters()
    with pytest.raises(ModelError):
        noise.phase_noise(parameters)
    with pytest.raises(ModelError):
        noise.phase_noise(parameters, divider=-1e-12)
    with pytest.raises(ModelError):
        noise.phase_noise(parameters, pump=1e-24)
    with pytest.raises(ModelError):
        noise.phase_noise(parameters, pump=noise.Spectrum(1e-24), pump_duty=0.0)
    with pytest.raises(ModelError):
        noise.Spectrum(float("nan"))
    with pytest.raises(ModelError):
        noise.phase_noise(parameters, detector=1e-12, offsets_hz=[1e6, 1e4])


def write_example(folder):
    parameters = plan_parameters()
    result = noise.phase_noise(parameters, ring=flat_ring(1e-22, 1e-17),
                               pump=noise.Spectrum(1e-24), pump_duty=0.01,
                               resistor=noise.resistor_spectrum(parameters.r_ohm, 110),
                               divider=0.5e-12, detector=0.5e-12, phase_buffer=0.3e-12)
    return result, noise.write_table(folder, result, "ss")


def test_table_round_trip(tmp_path):
    result, path = write_example(tmp_path)
    table = noise.read_table(tmp_path)
    assert path.name == noise.TABLE_NAME
    assert table.corner == "ss"
    assert table.carrier_hz == CARRIER
    assert list(table.dbc) == list(result.sources) + ["total"]
    assert table.dbc["ring"] == pytest.approx(result.dbc("ring"), abs=1e-6)
    assert table.jitter_s() == pytest.approx(result.jitter_s(), rel=1e-6)
    assert "model estimate" in path.read_text().splitlines()[0]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("total", "sum"),
    lambda text: text.replace("# corner = ss\n", ""),
    lambda text: text.replace("e+04 ", "e+04 nan ", 1),
    lambda text: "\n".join(text.splitlines()[:7]) + "\n" + text.splitlines()[6] + "\n",
    lambda text: _shift_total(text),
    lambda text: "\n".join(text.splitlines()[:8]) + "\n1.0 2.0\n"])
def test_garbled_tables_are_refused(tmp_path, garble):
    _, path = write_example(tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ModelError):
        noise.read_table(path)


def _shift_total(text):
    lines = text.splitlines()
    values = lines[7].split()
    values[-1] = f"{float(values[-1]) + 1:.9e}"
    lines[7] = " ".join(values)
    return "\n".join(lines) + "\n"


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ModelError):
        noise.read_table(tmp_path)


def test_plot_tool_draws_a_written_table_and_refuses_a_missing_one(tmp_path, capsys):
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_noise.py"
    specification = importlib.util.spec_from_file_location("plot_noise", path)
    tool = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(tool)
    write_example(tmp_path)
    tool.main(tmp_path, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"
    assert "wrote" in capsys.readouterr().out
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ModelError):
        tool.main(empty, empty / "noise.png")
    assert not (empty / "noise.png").exists()
