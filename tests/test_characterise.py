"""Block measurement tests"""

import numpy as np
import pytest

from daplaneclock import characterise
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner, SimulationError
from model.parameters import BandTable

from test_measure import square

R_OHM, C1_F, C2_F = 16.4e3, 44.2e-12, 2.36e-12


def filter_admittance(r=R_OHM, c1=C1_F, c2=C2_F, points=41):
    frequency = np.geomspace(10e3, 100e6, points)
    omega = 2 * np.pi * frequency
    return frequency, 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


# pump

PUMP_LOG = "up_a = 5.1e-05\ndown_a = -4.9e-05\noff_a = 2e-12\n"


def test_pump_currents_from_a_log():
    print("pump currents from printed operating points")
    pump = characterise.pump_currents_from_log(PUMP_LOG)
    assert pump.up_a == pytest.approx(51e-6 - 2e-12)
    assert pump.down_a == pytest.approx(49e-6 + 2e-12)
    assert pump.leakage_a == pytest.approx(2e-12)
    assert pump.mismatch == pytest.approx(0.04, rel=1e-5)


def test_a_reversed_pump_reads_negative():
    pump = characterise.pump_currents_from_log("up_a = -5e-05\ndown_a = 5e-05\noff_a = 0\n")
    assert pump.up_a < 0 and pump.down_a < 0
    with pytest.raises(MeasurementError):
        pump.mismatch


def test_mismatch_keeps_its_sign_in_both_orders():
    assert characterise.pump_mismatch(55e-6, 45e-6) == pytest.approx(0.2)
    assert characterise.pump_mismatch(45e-6, 55e-6) == pytest.approx(-0.2)


def test_pump_log_with_a_missing_or_repeated_state_fails():
    with pytest.raises(SimulationError):
        characterise.pump_currents_from_log("up_a = 5e-05\noff_a = 0\n")
    with pytest.raises(SimulationError):
        characterise.pump_currents_from_log(PUMP_LOG + "down_a = -4e-05\n")


# filter

def test_filter_fit_recovers_r_c1_c2():
    print("filter fit of a known admittance")
    values = characterise.fit_filter(*filter_admittance())
    assert values.r_ohm == pytest.approx(R_OHM, rel=1e-4)
    assert values.c1_f == pytest.approx(C1_F, rel=1e-4)
    assert values.c2_f == pytest.approx(C2_F, rel=1e-4)
    assert values.worst_fit < 1e-4


def test_filter_fit_tells_c1_from_c2_and_follows_r():
    values = characterise.fit_filter(*filter_admittance(r=2 * R_OHM, c1=C2_F * 20, c2=C1_F / 20))
    assert values.r_ohm == pytest.approx(2 * R_OHM, rel=1e-4)
    assert values.c1_f == pytest.approx(C2_F * 20, rel=1e-4)
    assert values.c2_f == pytest.approx(C1_F / 20, rel=1e-4)


def test_filter_fit_refuses_a_bare_capacitor_and_garbled_sweeps():
    frequency, _ = filter_admittance()
    with pytest.raises(MeasurementError):
        characterise.fit_filter(frequency, 2j * np.pi * frequency * 40e-12)
    _, admittance = filter_admittance()
    admittance[5] = np.nan
    with pytest.raises(MeasurementError):
        characterise.fit_filter(frequency, admittance)
    with pytest.raises(MeasurementError):
        characterise.fit_filter(frequency[:3], admittance[:3])


def test_filter_fit_reports_a_misfit():
    frequency, admittance = filter_admittance()
    admittance = admittance * (1 + 0.1 * (frequency > 1e6))
    assert characterise.fit_filter(frequency, admittance).worst_fit > characterise.FIT_TOLERANCE


# switching charge

def test_charge_per_cycle_of_a_steady_current():
    print("charge a cycle and pulse width of known traces")
    time = np.linspace(0, 200e-9, 20001)
    charge, spread = characterise.charge_per_cycle(time, np.full(time.size, -1e-6), 40e-9, 3)
    assert charge == pytest.approx(-40e-15, rel=1e-9)
    assert spread == pytest.approx(0, abs=1e-21)
    with pytest.raises(MeasurementError):
        characterise.charge_per_cycle(time, np.full(time.size, 1e-6), 40e-9, 6)


def test_pulse_width_of_known_pulses():
    time, wave = square(25e6, 5e-9, 200e-9, points_per_period=4000)
    assert characterise.pulse_width(time, wave, 0.9, 0.0) == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(MeasurementError):
        characterise.pulse_width(time, wave, 0.9, 170e-9)


def charge_wave(folder, recharge_a):
    """Six cycles with 0.5 fC a cycle in a 0.2 ns pulse, and C1's recharge through R."""
    time = np.linspace(0, 260e-9, 26001)
    edges = 20e-9 + 40e-9 * np.arange(6)
    pulse = np.zeros(time.size, dtype=bool)
    for edge in edges:
        pulse |= (time >= edge) & (time < edge + 0.2e-9)
    current = np.where(pulse, 0.5e-15 / 0.2e-9, 0.0) - recharge_a * np.exp(-time / 0.54e-6)
    level = np.where(pulse, 1.8, 0.0)
    rows = np.column_stack([time, current, level, level])
    np.savetxt(folder / "charge.dat", rows, header="time i(vsense) v(up) v(dn)", comments="")


def test_net_charge_of_a_settled_run(tmp_path, monkeypatch):
    print("net charge of a settled trace and of one with C1 still recharging")
    corner = fake_corner(tmp_path)
    folder = tmp_path / "charge"
    folder.mkdir()
    monkeypatch.setattr(characterise, "run", lambda deck, where, name: charge_wave(where, 0.0))
    charge = characterise.net_charge(corner, 1.15, 1, tag="charge")
    assert charge.charge_c == pytest.approx(0.5e-15, rel=0.02)
    assert charge.up_width_s == pytest.approx(0.2e-9, rel=0.02)

    # 11.7 uA out of vctrl decaying with R x C1, the ff start on a false operating point
    monkeypatch.setattr(characterise, "run", lambda deck, where, name: charge_wave(where, 11.7e-6))
    with pytest.raises(MeasurementError, match="net charge"):
        characterise.net_charge(corner, 1.15, 1, tag="charge")


def test_charge_deck_turns_bypass_off_after_the_netlist(tmp_path):
    lines = characterise.charge_deck(fake_corner(tmp_path), 1.15, 1).splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".option")]
    assert lines[options[-1]] == ".option bypass=0"


def test_switching_charge_takes_off_the_static_mismatch():
    pump = characterise.PumpCurrents(up_a=51e-6, down_a=49e-6, leakage_a=0.0)
    charge = characterise.NetCharge(charge_c=1.0e-15, up_width_s=0.4e-9, down_width_s=0.6e-9)
    assert charge.reset_delay_s == pytest.approx(0.5e-9)
    assert charge.switching_c(pump) == pytest.approx(1.0e-15 - 2e-6 * 0.5e-9)


def test_kvco_local_is_the_slope_of_the_two_points(monkeypatch):
    print("local gain from two stubbed sweeps")
    found = {0.825: 620e6, 0.875: 632e6}
    monkeypatch.setattr(characterise, "band_frequencies",
                        lambda corner, bands, vctrl, tag: np.array([found[round(vctrl, 3)]]))
    assert characterise.kvco_local(None, 6, 0.85) == pytest.approx(240e6)
    found = {0.825: 632e6, 0.875: 620e6}
    assert characterise.kvco_local(None, 6, 0.85) == pytest.approx(-240e6)
    with pytest.raises(MeasurementError):
        characterise.kvco_local(None, 6, 0.85, delta=0)


# ring sensitivity

def ring_edges(shift_per_c, period=1.6e-9, taps=5):
    """Edge classes of an ideal ring kicked as kick_plan places the kicks.

    Returns the classes, the plan, and each kick's true phase and shift.
    """
    plan = characterise.kick_plan(period)
    offsets = [(tap * 0.4) % 1.0 for tap in range(taps)]
    offsets += [(offset + 0.5) % 1.0 for offset in offsets]
    cycles = np.arange(int(plan.stop / period) + 2)
    phases, shifts, applied = [], [], 0.0
    for time, charge in zip(plan.times, plan.charges):
        phase = ((time - applied) / period) % 1.0
        shift = shift_per_c(phase) * charge
        phases.append(phase)
        shifts.append(shift)
        applied += shift
    classes = []
    for offset in offsets:
        times = (cycles + offset) * period
        moved = times.copy()
        for time, shift in zip(plan.times, shifts):
            moved[times > time] += shift
        classes.append(moved[moved < plan.stop])
    return classes, plan, np.array(phases), np.array(shifts)


def circular_gap(first, second):
    return (np.asarray(first) - np.asarray(second) + 0.5) % 1.0 - 0.5


def sample_isf(phase):
    return 3e3 * np.sin(2 * np.pi * phase) + 0.5e3


def test_isf_recovers_a_known_sensitivity():
    print("ISF of an ideal ring with a known sensitivity")
    classes, plan, phases, shifts = ring_edges(sample_isf)
    found = characterise.isf_from_edges(classes, plan.times, plan.charges)
    assert circular_gap(found.phase, phases) == pytest.approx(np.zeros(40), abs=1e-6)
    assert found.shift_s == pytest.approx(shifts, abs=1e-16)
    assert found.s_per_c == pytest.approx(sample_isf(phases), abs=1.0)
    assert found.frequency_hz == pytest.approx(625e6)


def test_isf_phase_is_counted_from_the_rising_edge():
    classes, plan, phases, _ = ring_edges(sample_isf)
    falling_first = classes[5:] + classes[:5]
    found = characterise.isf_from_edges(falling_first, plan.times, plan.charges)
    assert circular_gap(found.phase, phases - 0.5) == pytest.approx(np.zeros(40), abs=1e-6)


def test_isf_refuses_missing_reference_cycles_and_bad_kicks():
    classes, plan, _, _ = ring_edges(sample_isf)
    late = [edges[edges > plan.times[0] - 3e-9] for edges in classes]
    with pytest.raises(MeasurementError):
        characterise.isf_from_edges(late, plan.times, plan.charges)
    with pytest.raises(MeasurementError):
        characterise.isf_from_edges(classes, plan.times[::-1], plan.charges)
    with pytest.raises(MeasurementError):
        characterise.isf_from_edges(classes, plan.times, np.zeros(plan.times.size))


def test_kick_plan_walks_once_round_the_cycle_with_alternate_signs():
    period = 1.6e-9
    plan = characterise.kick_plan(period)
    phases = ((plan.times - plan.times[0]) / period) % 1.0
    assert np.ptp(phases) > 0.95
    assert np.all(plan.charges[::2] > 0) and np.all(plan.charges[1::2] < 0)
    assert plan.stop > plan.times[-1]


def test_bias_phases_crowd_the_switching_edges():
    grid = np.arange(400) / 400
    tap0 = 0.9 + 0.9 * np.clip(4 * np.cos(2 * np.pi * (grid - 0.25)), -1, 1)
    phases = characterise.bias_phases(tap0, 1.8)
    inside = np.count_nonzero((phases > 0.45) & (phases < 0.55))
    assert inside >= 8
    assert np.count_nonzero((phases > 0.1) & (phases < 0.4)) <= 6
    with pytest.raises(MeasurementError):
        characterise.bias_phases(np.full(400, 1.8), 1.8)


def test_tap_levels_of_a_known_wave():
    time = np.linspace(0, 20e-9, 20001)
    taps = [0.9 + 0.9 * np.sin(2 * np.pi * (time / 1e-9 - shift)) for shift in (0, 0.25)]
    levels = characterise.tap_levels(time, taps, 2e-9, 1e-9, [0.0, 0.25], 5)
    assert levels == pytest.approx(np.array([[0.9, 0.0], [1.8, 0.9]]), abs=1e-3)
    with pytest.raises(MeasurementError):
        characterise.tap_levels(time, taps, 2e-9, 1e-9, [0.0], 30)


# device noise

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
    devices = characterise.device_noise(noise_columns(frequency))
    assert sorted(devices.thermal) == ["xbias.xr1", "xring.xpt4"]
    assert devices.thermal["xring.xpt4"] == pytest.approx(np.full(61, 2e-23))
    assert devices.flicker["xring.xpt4"] == pytest.approx(1e-16 / frequency)
    white, k = characterise.white_and_flicker(frequency, devices.thermal["xring.xpt4"],
                                              devices.flicker["xring.xpt4"])
    assert white == pytest.approx(2e-23)
    assert k == pytest.approx(1e-16)


def test_device_noise_refuses_negative_and_unbalanced_tables():
    frequency = np.geomspace(1e3, 1e9, 61)
    columns = noise_columns(frequency)
    columns["onoise.m.xring.xpt4.mpfet"] = -columns["onoise.m.xring.xpt4.mpfet"]
    with pytest.raises(MeasurementError):
        characterise.device_noise(columns)
    columns = noise_columns(frequency)
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        characterise.device_noise(columns)
    with pytest.raises(MeasurementError):
        characterise.device_noise({"frequency": frequency})


def test_device_noise_sets_rounding_below_zero_to_zero():
    print("device noise with a density of -1e-32")
    frequency = np.geomspace(1e3, 1e9, 61)
    columns = noise_columns(frequency)
    columns["onoise.m.xbuffer0.xn2.mnfet"] = np.full(61, -1e-32)
    columns["onoise.m.xbuffer0.xn2.mnfet.1overf"] = np.zeros(61)
    devices = characterise.device_noise(columns)
    assert np.all(devices.thermal["xbuffer0.xn2"] == 0)
    columns["onoise.m.xbuffer0.xn2.mnfet"] = np.full(61, -1e-25)
    with pytest.raises(MeasurementError):
        characterise.device_noise(columns)

def test_flicker_fit_needs_its_span():
    frequency = np.geomspace(1e3, 1e5, 21)
    with pytest.raises(MeasurementError):
        characterise.white_and_flicker(frequency, np.ones(21), np.ones(21))


def test_instance_names():
    assert characterise._instance("onoise.m.xoscillator.xring.xpt4.msky130_fd_pr__pfet_01v8_lvt") \
        == "xoscillator.xring.xpt4"
    assert characterise._instance("onoise_r.xbias.xr1.rbody") == "xbias.xr1"
    assert characterise._instance("onoise_r1") == "r1"


def test_ring_rows_add_bias_noise_coherently_over_nodes_and_halves():
    print("ring rows: own stage noise in power, bias-line noise coherently")
    phases = np.arange(16) / 16
    sensitivity = characterise.Sensitivity(
        frequency_hz=625e6, phase=(np.arange(40) / 40 + 0.0125) % 1.0,
        s_per_c=np.where(((np.arange(40) / 40 + 0.0125) % 1.0) < 0.5, 2e3, -1e3),
        shift_s=np.zeros(40), origin_s=0.0, period_s=1.6e-9)
    p_side = phases >= 0.5
    devices = characterise.RingDeviceNoise(
        bias_phase=phases, p_side=p_side,
        white={"xbias.xm1": np.full(16, 4e-22), "xoscillator.xring.xnt4": np.full(16, 1e-22)},
        flicker={"xbias.xm1": np.full(16, 1e-16), "xoscillator.xring.xnt4": np.full(16, 3e-17)})
    ring, names = characterise.ring_rows(sensitivity, devices)
    assert names.count("xbias.xm1") == 2 and names.count("xoscillator.xring.xnt4") == 1

    # the bias device, in the model's sum, equals the coherent sum over five nodes
    rows = [index for index, name in enumerate(names) if name == "xbias.xm1"]
    alone = characterise.model_noise.RingNoise(
        ring.frequency_hz, ring.isf_phase, ring.isf_s_per_c, phases,
        ring.white_a2_per_hz[rows], ring.flicker_a2[rows], ring.nodes)
    zero = np.zeros(16)
    halves = [np.sqrt(characterise._coefficients(sensitivity, phases, zero,
                                                 np.where(mask, 1e-16, 0.0))[1])
              for mask in (p_side, ~p_side)]
    assert ring.nodes * alone.coefficients()[1] == pytest.approx(25 * sum(halves) ** 2,
                                                                  rel=1e-9)

    # the stage's own device passes unscaled
    row = names.index("xoscillator.xring.xnt4")
    assert ring.flicker_a2[row] == pytest.approx(np.full(16, 3e-17))


def flat_sensitivity(value):
    phase = (np.arange(40) / 40 + 0.0125) % 1.0
    return characterise.Sensitivity(frequency_hz=625e6, phase=phase,
                                    s_per_c=np.full(40, value), shift_s=np.zeros(40),
                                    origin_s=0.0, period_s=1.6e-9)


def test_kvco_through_isf_of_a_flat_sensitivity():
    print("Kvco through the ISF: five nodes, flat sensitivity and gain")
    phases = np.arange(16) / 16
    for value, p_side in ((1e3, np.zeros(16, bool)), (-1e3, np.ones(16, bool))):
        devices = characterise.RingDeviceNoise(phases, p_side, {}, {}, np.full(16, 1e-4))
        kvco = characterise.kvco_through_isf(flat_sensitivity(value), devices)
        assert kvco == pytest.approx(5 * 625e6 * 1e3 * 1e-4, rel=1e-9)
    with pytest.raises(MeasurementError):
        characterise.kvco_through_isf(flat_sensitivity(1e3),
                                      characterise.RingDeviceNoise(phases, p_side, {}, {}))


def test_vctrl_gain_from_input_and_output_spectra():
    columns = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([4e-22, 1e-22]),
               "inoise_spectrum": np.array([1e-13, 1e-13])}
    assert characterise.vctrl_gain(columns) == pytest.approx(np.sqrt(4e-9))
    with pytest.raises(MeasurementError):
        characterise.vctrl_gain({"frequency": columns["frequency"],
                                 "onoise_spectrum": columns["onoise_spectrum"]})
    with pytest.raises(MeasurementError):
        characterise.vctrl_gain(dict(columns, inoise_spectrum=np.zeros(2)))

def test_band_table_follows_the_band_in_use():
    point = characterise.LockPoint(
        preset_v=0.84, band=6, lock_v=0.85, kvco_hz_per_v=250e6,
        preset_hz=600e6 * 1.05 ** (np.arange(16) - 6) * (622.5 / 600),
        points_v=np.array([0.825, 0.85, 0.875]),
        points_hz=np.array([618.75e6, 625e6, 631.25e6]))
    levels, rows = characterise.band_table_points(point, 1.8)
    table = BandTable(levels, rows)
    assert table.frequency(6, 0.85) == pytest.approx(625e6)
    assert table.frequency(6, 0.84) == pytest.approx(622.5e6)
    assert table.frequency(7, 0.84) == pytest.approx(622.5e6 * 1.05)
    assert table.kvco(6, 0.85) == pytest.approx(250e6)
    assert levels[0] == pytest.approx(0.45) and levels[-1] == pytest.approx(1.35)


# standby leakage

def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 110\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("ss", 1.71, 110.0, header, netlist, tmp_path, "")


def test_standby_deck_asserts_stby_and_holds_vctrl(tmp_path):
    print("standby leakage deck")
    deck = characterise.standby_leakage_deck(fake_corner(tmp_path), 1.1, 1)
    lines = deck.splitlines()
    assert "Vstby stby_source 0 DC 1.71" in lines
    assert "Vpreset preset_source 0 DC 0" in lines
    assert "Vsense vctrl 0 1.1" in lines
    assert any(line.startswith("Xvtoi vdd 0 vctrl ") for line in lines)
    assert "Vup up_source 0 DC 0" in lines and "Vdn dn_source 0 DC 0" in lines
    assert "let standby_a = i(vsense)" in lines


def test_standby_leakage_reads_positive_when_it_lowers_vctrl(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run", lambda deck, folder, name: "standby_a = -6e-10\n")
    assert characterise.standby_leakage(fake_corner(tmp_path), 1.1, 1) == pytest.approx(6e-10)
    monkeypatch.setattr(characterise, "run", lambda deck, folder, name: "standby_a = 2e-12\n")
    assert characterise.standby_leakage(fake_corner(tmp_path), 1.1, 1) == pytest.approx(-2e-12)
