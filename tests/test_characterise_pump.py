"""Pump measurement tests"""

import numpy as np
import pytest

from daplaneclock.characterise import pump as characterise_pump
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner, SimulationError

from test_measure import square


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 110\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("ss", 1.71, 110.0, header, netlist, tmp_path, "")


# currents

PUMP_LOG = "up_a = 5.1e-05\ndown_a = -4.9e-05\noff_a = 2e-12\n"


def test_pump_currents_from_a_log():
    print("pump currents from printed operating points")
    pump = characterise_pump.pump_currents_from_log(PUMP_LOG)
    assert pump.up_a == pytest.approx(51e-6 - 2e-12)
    assert pump.down_a == pytest.approx(49e-6 + 2e-12)
    assert pump.leakage_a == pytest.approx(2e-12)
    assert pump.mismatch == pytest.approx(0.04, rel=1e-5)


def test_a_reversed_pump_reads_negative():
    pump = characterise_pump.pump_currents_from_log(
        "up_a = -5e-05\ndown_a = 5e-05\noff_a = 0\n")
    assert pump.up_a < 0 and pump.down_a < 0
    with pytest.raises(MeasurementError):
        pump.mismatch


def test_mismatch_keeps_its_sign_in_both_orders():
    assert characterise_pump.pump_mismatch(55e-6, 45e-6) == pytest.approx(0.2)
    assert characterise_pump.pump_mismatch(45e-6, 55e-6) == pytest.approx(-0.2)


def test_pump_log_with_a_missing_or_repeated_state_fails():
    with pytest.raises(SimulationError):
        characterise_pump.pump_currents_from_log("up_a = 5e-05\noff_a = 0\n")
    with pytest.raises(SimulationError):
        characterise_pump.pump_currents_from_log(PUMP_LOG + "down_a = -4e-05\n")


# switching charge

def test_charge_per_cycle_of_a_steady_current():
    print("charge a cycle and pulse width of known traces")
    time = np.linspace(0, 200e-9, 20001)
    charge, spread = characterise_pump.charge_per_cycle(time, np.full(time.size, -1e-6),
                                                        40e-9, 3)
    assert charge == pytest.approx(-40e-15, rel=1e-9)
    assert spread == pytest.approx(0, abs=1e-21)
    with pytest.raises(MeasurementError):
        characterise_pump.charge_per_cycle(time, np.full(time.size, 1e-6), 40e-9, 6)


def test_pulse_width_of_known_pulses():
    time, wave = square(25e6, 5e-9, 200e-9, points_per_period=4000)
    assert characterise_pump.pulse_width(time, wave, 0.9, 0.0) == pytest.approx(20e-9,
                                                                                 rel=1e-3)
    with pytest.raises(MeasurementError):
        characterise_pump.pulse_width(time, wave, 0.9, 170e-9)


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
    monkeypatch.setattr(characterise_pump, "run",
                        lambda deck, where, name: charge_wave(where, 0.0))
    charge = characterise_pump.net_charge(corner, 1.15, 1, tag="charge")
    assert charge.charge_c == pytest.approx(0.5e-15, rel=0.02)
    assert charge.up_width_s == pytest.approx(0.2e-9, rel=0.02)

    # 11.7 uA out of vctrl decaying with R x C1, the ff start on a false operating point
    monkeypatch.setattr(characterise_pump, "run",
                        lambda deck, where, name: charge_wave(where, 11.7e-6))
    with pytest.raises(MeasurementError, match="net charge"):
        characterise_pump.net_charge(corner, 1.15, 1, tag="charge")


def test_charge_deck_turns_bypass_off_after_the_netlist(tmp_path):
    lines = characterise_pump.charge_deck(fake_corner(tmp_path), 1.15, 1).splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".option")]
    assert lines[options[-1]] == ".option bypass=0"


def test_switching_charge_takes_off_the_static_mismatch():
    pump = characterise_pump.PumpCurrents(up_a=51e-6, down_a=49e-6, leakage_a=0.0)
    charge = characterise_pump.NetCharge(charge_c=1.0e-15, up_width_s=0.4e-9,
                                         down_width_s=0.6e-9)
    assert charge.reset_delay_s == pytest.approx(0.5e-9)
    assert charge.switching_c(pump) == pytest.approx(1.0e-15 - 2e-6 * 0.5e-9)


# standby leakage

def test_standby_deck_asserts_stby_and_holds_vctrl(tmp_path):
    print("standby leakage deck")
    deck = characterise_pump.standby_leakage_deck(fake_corner(tmp_path), 1.1, 1)
    lines = deck.splitlines()
    assert "Vstby stby_source 0 DC 1.71" in lines
    assert "Vpreset preset_source 0 DC 0" in lines
    assert "Vsense vctrl 0 1.1" in lines
    assert any(line.startswith("Xvtoi vdd 0 vctrl ") for line in lines)
    assert "Vup up_source 0 DC 0" in lines and "Vdn dn_source 0 DC 0" in lines
    assert "let standby_a = i(vsense)" in lines


def test_standby_leakage_reads_positive_when_it_lowers_vctrl(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    monkeypatch.setattr(characterise_pump, "run",
                        lambda deck, folder, name: "standby_a = -6e-10\n")
    assert characterise_pump.standby_leakage(corner, 1.1, 1) == pytest.approx(6e-10)
    monkeypatch.setattr(characterise_pump, "run",
                        lambda deck, folder, name: "standby_a = 2e-12\n")
    assert characterise_pump.standby_leakage(corner, 1.1, 1) == pytest.approx(-2e-12)
