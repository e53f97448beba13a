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


# timing noise of switching nodes

def second_order_loop(modulus=25):
    """The plan's loop with C2 so small that G = K (1 + s R C1) / s^2, a second-order loop."""
    parameters = plan_parameters(modulus=modulus)
    return parameters.with_changes(c2_f=parameters.c1_f * 1e-9)


def closed_loop_noise_band_hz(parameters, start=1e4, stop=1e8):
    """Integral of abs(G / (1 + G))^2 from start to stop, from its closed form.

    With K = Icp Kvco / (N C1), wn^2 = K and 2 zeta wn = K R C1 the whole
    integral is wn (zeta + 1 / (4 zeta)) / 2 in Hz; the part below start is
    start (the loop passes it whole) and above stop (2 zeta fn)^2 / stop.
    """
    gain = parameters.icp_a * parameters.kvco_hz_per_v / (parameters.modulus * parameters.c1_f)
    omega = math.sqrt(gain)
    zeta = gain * parameters.r_ohm * parameters.c1_f / (2 * omega)
    whole = omega * (zeta + 1 / (4 * zeta)) / 2
    return whole - start - (2 * zeta * omega / (2 * math.pi)) ** 2 / stop


def test_white_timing_noise_at_the_detector_integrates_over_the_loop_bandwidth():
    parameters = second_order_loop()
    timing = 1e-32
    band = closed_loop_noise_band_hz(parameters)
    result = noise.phase_noise(parameters, divider=noise.Spectrum(timing))
    expected = math.sqrt(timing * band)
    print(f"noise band {band / 1e6:.4f} MHz, divider jitter {result.jitter_s() * 1e15:.2f} fs")
    assert result.jitter_s() == pytest.approx(expected, rel=2e-3)

    # N moves the loop and so the band, but a time error at the detector stays a time error
    twenty = second_order_loop(modulus=20)
    result = noise.phase_noise(twenty, detector=noise.Spectrum(timing))
    assert closed_loop_noise_band_hz(twenty) > 1.15 * band
    assert result.jitter_s() == pytest.approx(math.sqrt(timing * closed_loop_noise_band_hz(twenty)),
                                              rel=2e-3)


def test_detector_timing_noise_is_shaped_like_the_reference_in_band():
    parameters = plan_parameters()
    offsets = np.array([1e3, 1e4])
    result = noise.phase_noise(parameters, reference_buffer=noise.Spectrum(1e-32),
                               offsets_hz=offsets)
    in_band = 25 ** 2 * (2 * math.pi * 25e6) ** 2 * 1e-32
    assert result.sources["reference_buffer"][0] == pytest.approx(in_band, rel=1e-3)


def test_switching_timing_of_a_known_node():
    current = noise.Spectrum(1e-23, 1e-17)
    timing = noise.switching_timing(current, 100e-6, 1e10, 1.8, 25e6)

    # 90 ps of charging: 0.212 ps an edge from white noise, spread over 0 to 12.5 MHz
    tau = 0.9 / 1e10
    sigma = math.sqrt(1e-23 * tau / 2) / 100e-6
    assert sigma == pytest.approx(0.2121e-12, rel=1e-3)
    assert timing.white == pytest.approx(2 * sigma ** 2 / 25e6, rel=1e-12)
    assert timing.flicker == pytest.approx(1e-17 * tau ** 2 / 100e-6 ** 2, rel=1e-12)

    # twice the slope halves the white part and quarters the flicker; twice the current quarters both
    steep = noise.switching_timing(current, 100e-6, 2e10, 1.8, 25e6)
    assert steep.white == pytest.approx(timing.white / 2, rel=1e-12)
    assert steep.flicker == pytest.approx(timing.flicker / 4, rel=1e-12)
    strong = noise.switching_timing(current, 200e-6, 1e10, 1.8, 25e6)
    assert strong.white == pytest.approx(timing.white / 4, rel=1e-12)
    assert strong.flicker == pytest.approx(timing.flicker / 4, rel=1e-12)


def test_switching_timing_through_the_loop_follows_the_slope():
    parameters = second_order_loop()
    current = noise.Spectrum(1e-23)
    slow = noise.phase_noise(parameters, detector=noise.switching_timing(current, 100e-6, 1e10,
                                                                         1.8, 25e6))
    fast = noise.phase_noise(parameters, detector=noise.switching_timing(current, 100e-6, 2e10,
                                                                         1.8, 25e6))
    sigma = math.sqrt(1e-23 * 0.9e-10 / 2) / 100e-6
    expected = math.sqrt(2 * sigma ** 2 / 25e6 * closed_loop_noise_band_hz(parameters))
    assert slow.jitter_s() == pytest.approx(expected, rel=2e-3)
    assert fast.jitter_s() == pytest.approx(expected / math.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("arguments", [
    (1e-23, 100e-6, 1e10, 1.8, 25e6), (noise.Spectrum(1e-23), 0.0, 1e10, 1.8, 25e6),
    (noise.Spectrum(1e-23), 100e-6, -1e10, 1.8, 25e6),
    (noise.Spectrum(1e-23), 100e-6, 1e10, float("nan"), 25e6),
    (noise.Spectrum(1e-23), 100e-6, 1e10, 1.8, True)])
def test_switching_timing_refuses_garbled_inputs(arguments):
    with pytest.raises(ModelError):
        noise.switching_timing(*arguments)


def test_spectra_add_part_by_part():
    total = noise.Spectrum(1.0, 2.0) + noise.Spectrum(3.0, 5.0)
    assert (total.white, total.flicker) == (4.0, 7.0)
    with pytest.raises(TypeError):
        noise.Spectrum(1.0) + 1.0


# groups

GROUPS = (noise.Group("tails", "stage tails", ("ring.xnt*",)),
          noise.Group("legs", "legs", ("ring.xpl*", "ring.xpd")),
          noise.Group("rest", "pump and resistor", ("pump", "resistor")))


def three_row_ring():
    return noise.RingNoise(CARRIER, KICKS, np.full(20, 1e-4), np.array([0.0, 0.5]),
                           [[1e-22, 1e-22], [4e-22, 4e-22], [2e-22, 0.0]],
                           [[1e-17, 1e-17], [0.0, 0.0], [0.0, 3e-17]])


def test_groups_take_their_own_rows_and_add_up_to_the_whole():
    parameters = plan_parameters()
    ring = three_row_ring()
    names = ["ring.xnt0", "ring.xpd", "ring.xnt1"]
    phase = noise.phase_noise(parameters, ring=ring, pump=noise.Spectrum(1e-24),
                              resistor=noise.Spectrum(1e-17))
    grouped = noise.by_group(parameters, phase, GROUPS, ring, names)
    assert list(grouped.sources) == ["tails", "legs", "rest"]

    # a group's ring noise is that of a ring with its rows alone
    tails = noise.phase_noise(parameters, ring=ring.select([0, 2]))
    assert grouped.jitter_s("tails") == pytest.approx(tails.jitter_s("ring"), rel=1e-9)
    legs = noise.phase_noise(parameters, ring=ring.select([1]))
    assert grouped.jitter_s("legs") == pytest.approx(legs.jitter_s("ring"), rel=1e-9)
    rest = math.hypot(phase.jitter_s("pump"), phase.jitter_s("resistor"))
    assert grouped.jitter_s("rest") == pytest.approx(rest, rel=1e-6)

    # powers add up
    assert grouped.total == pytest.approx(phase.total, rel=1e-9)
    summed = sum(grouped.jitter_s(name) ** 2 for name in grouped.sources)
    assert summed == pytest.approx(phase.jitter_s() ** 2, rel=1e-4)


@pytest.mark.parametrize("names, message", [
    (["ring.xnt0", "ring.xpd", "ring.xnew"], "no group"),
    (["ring.xnt0", "ring.xpd"], "one name each")])
def test_a_row_outside_every_group_or_without_a_name_fails(names, message):
    parameters = plan_parameters()
    ring = three_row_ring()
    phase = noise.phase_noise(parameters, ring=ring)
    with pytest.raises(ModelError, match=message):
        noise.by_group(parameters, phase, GROUPS, ring, names)


def test_a_row_in_two_groups_or_a_source_outside_them_fails():
    overlapping = GROUPS + (noise.Group("both", "both", ("ring.xp*",)),)
    with pytest.raises(ModelError, match="legs, both"):
        noise.group_of("ring.xpd", overlapping)
    phase = noise.phase_noise(plan_parameters(), phase_buffer=1e-12)
    with pytest.raises(ModelError, match="phase_buffer matches no group"):
        noise.by_group(plan_parameters(), phase, GROUPS)


def test_grouped_table_keeps_its_labels_and_drops_silent_groups(tmp_path):
    parameters = plan_parameters()
    phase = noise.phase_noise(parameters, pump=noise.Spectrum(1e-24))
    grouped = noise.by_group(parameters, phase, GROUPS)
    noise.write_table(tmp_path, grouped, "ss", kind="group",
                      labels={group.name: group.label for group in GROUPS})
    table = noise.read_table(tmp_path)
    assert table.kind == "group"
    assert list(table.dbc) == ["rest", "total"]
    assert table.label("rest") == "pump and resistor"
    assert table.jitter_s("rest") == pytest.approx(phase.jitter_s(), rel=1e-6)
