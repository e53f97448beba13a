"""Pump bench tests"""

import re

import numpy as np
import pytest

from daplaneclock.benches import pump
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner

PERIOD = 40e-9


def pulse_train(width_up, width_down, cycles=4, current=50e-6, step=1e-12, lag=0.0):
    """Pump current with an up pulse and a down pulse at each reference edge."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    edges = PERIOD / 2 + PERIOD * np.arange(cycles)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge + lag) & (time < edge + lag + width_up)] += current
        value[(time >= edge) & (time < edge + width_down)] -= current
    return time, value, edges


def exponential_switch(tau, gate_edge=10e-9, width=2e-9, stop=20e-9, step=1e-12):
    """Gate falling at gate_edge for width, source node rising from 0.6 V to 1.8 V with tau."""
    time = np.arange(0, stop, step)
    gate = np.where((time >= gate_edge) & (time < gate_edge + width), 0.0, 1.8)
    since = np.clip(time - gate_edge, 0, None)
    node = np.where(time < gate_edge, 0.6, 0.6 + 1.2 * (1 - np.exp(-since / tau)))
    node = np.where(time >= gate_edge + width, 0.6, node)
    return time, gate, node


# spur formula

def test_spur_of_one_millivolt_at_200_mhz_per_volt():
    print("spur: 1 mV at 25 MHz with 200 MHz/V")
    assert pump.spur_dbc(200e6, 1e-3, 25e6) == pytest.approx(-47.96, abs=0.01)


def test_spur_catches_a_factor_of_two():
    reference = pump.spur_dbc(200e6, 1e-3)
    assert pump.spur_dbc(200e6, 2e-3) == pytest.approx(reference + 6.02, abs=0.01)
    assert pump.spur_dbc(400e6, 1e-3) == pytest.approx(reference + 6.02, abs=0.01)
    assert pump.spur_dbc(200e6, 1e-3, 50e6) == pytest.approx(reference - 6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [
    (np.nan, 1e-3), (200e6, np.inf), (0.0, 1e-3), (200e6, -1e-3), (None, 1e-3),
    ("200e6 MHz", 1e-3), ([200e6, 1e6], 1e-3)])
def test_spur_refuses_missing_or_garbled_inputs(kvco, amplitude):
    with pytest.raises(MeasurementError):
        pump.spur_dbc(kvco, amplitude)


# net charge and its zero

def test_cycle_charges_of_unequal_pulses_in_both_orders():
    print("net charge: 500 ps up against 460 ps down at 50 uA")
    time, current, edges = pulse_train(500e-12, 460e-12)
    assert pump.cycle_charges(time, current, edges, PERIOD) == pytest.approx(2e-15, rel=0.01)
    time, current, edges = pulse_train(460e-12, 500e-12)
    assert pump.cycle_charges(time, current, edges, PERIOD) == pytest.approx(-2e-15, rel=0.01)


def test_cycle_charges_refuse_windows_outside_the_trace_and_garbled_traces():
    time, current, edges = pulse_train(500e-12, 460e-12)
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, edges + PERIOD, PERIOD)
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, [], PERIOD)
    current[100] = np.nan
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, edges, PERIOD)


def test_zero_charge_offset_of_a_known_line_in_any_order():
    print("zero-charge offset: 45 uA a second of offset, zero at +8 ps")
    offsets = np.array([0.0, 50e-12, -50e-12])
    charges = 45e-6 * (offsets - 8e-12)
    offset, slope = pump.zero_charge_offset(offsets, charges)
    assert offset == pytest.approx(8e-12, abs=1e-15)
    assert slope == pytest.approx(45e-6, rel=1e-6)
    offset, _ = pump.zero_charge_offset(offsets[::-1], charges[::-1])
    assert offset == pytest.approx(8e-12, abs=1e-15)
    offset, _ = pump.zero_charge_offset(offsets, 45e-6 * (offsets + 8e-12))
    assert offset == pytest.approx(-8e-12, abs=1e-15)


def test_zero_charge_offset_refuses_a_reversed_pump_and_garbled_input():
    offsets = np.array([0.0, 50e-12, -50e-12])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, -45e-6 * offsets)
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset([0.0], [1e-15])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [0.0, np.nan, 1e-15])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [0.0, 1e-15])


# ripple

def test_ripple_amplitude_of_a_sine_beside_a_harmonic_and_a_drift():
    print("ripple: 300 uV at 25 MHz with a 1 mV second harmonic and a 2 mV/us drift")
    time = np.linspace(0, 200e-9, 40001)
    base = 0.84 + 2e3 * time + 1e-3 * np.sin(4 * np.pi * time / PERIOD)
    for amplitude in (300e-6, 600e-6):
        value = base + amplitude * np.sin(2 * np.pi * time / PERIOD + 0.7)
        found = pump.ripple_amplitude(time, value, 50e-9, 2, PERIOD)
        assert found == pytest.approx(amplitude, rel=0.01)


def test_ripple_amplitude_of_a_spike_train():
    time = np.linspace(0, 200e-9, 400001)
    spikes = np.zeros_like(time)
    for edge in 20e-9 + PERIOD * np.arange(5):
        spikes += 1e-3 * np.exp(-np.clip(time - edge, 0, None) / 2e-9) * (time >= edge)
    # a 2 ns exponential of 1 mV carries 2 x 1 mV x 2 ns / 40 ns at the fundamental
    expected = 2 * 1e-3 * 2e-9 / PERIOD / np.hypot(1, 2 * np.pi * 2e-9 / PERIOD)
    assert pump.ripple_amplitude(time, spikes, 50e-9, 2, PERIOD) == pytest.approx(expected,
                                                                                 rel=0.01)


def test_ripple_amplitude_refuses_short_or_garbled_traces():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.8 + 1e-4 * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(time, value, 50e-9, 2, PERIOD)
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(time, value, 10e-9, 0, PERIOD)
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(time[:-1], value, 10e-9, 1, PERIOD)


# pulses and switches

def test_pulse_width_of_high_and_low_pulses():
    print("pulses: 498 ps high, 461 ps low")
    time = np.arange(0, 5e-9, 1e-12)
    high = np.where((time >= 1e-9) & (time < 1.498e-9), 1.8, 0.0)
    low = np.where((time >= 1e-9) & (time < 1.461e-9), 0.0, 1.8)
    assert pump.pulse_width(time, high, 0.9, "high", 0, 5e-9) == pytest.approx(498e-12, abs=2e-12)
    assert pump.pulse_width(time, low, 0.9, "low", 0, 5e-9) == pytest.approx(461e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        pump.pulse_width(time, low, 0.9, "high", 0, 5e-9)
    with pytest.raises(MeasurementError):
        pump.pulse_width(time, high, 0.9, "both", 0, 5e-9)


@pytest.mark.parametrize("tau", [40e-12, 80e-12])
def test_switch_turn_on_follows_the_source_node(tau):
    print(f"switch: source node with a {tau * 1e12:.0f} ps time constant")
    time, gate, node = exponential_switch(tau)
    found = pump.switch_turn_on(time, gate, node, 0.9, "low", 5e-9, 15e-9)
    assert found == pytest.approx(tau, abs=2e-12)


def test_switch_turn_on_of_a_falling_node_and_a_dead_switch():
    time, gate, node = exponential_switch(20e-12)
    found = pump.switch_turn_on(time, 1.8 - gate, 2.4 - node, 0.9, "high", 5e-9, 15e-9)
    assert found == pytest.approx(20e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        pump.switch_turn_on(time, gate, np.full_like(time, 0.6), 0.9, "low", 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        pump.switch_turn_on(time, gate, node, 0.9, "high", 5e-9, 9e-9)


# tuning

def test_secant_vctrl_of_a_known_line():
    level, slope = pump.secant_vctrl(0.8, 0.85, 615e6, 627.5e6, 625e6)
    assert slope == pytest.approx(250e6)
    assert level == pytest.approx(0.84)
    with pytest.raises(MeasurementError):
        pump.secant_vctrl(0.8, 0.85, 627.5e6, 615e6, 625e6)
    with pytest.raises(MeasurementError):
        pump.secant_vctrl(0.8, 0.8, 615e6, 627.5e6, 625e6)
    with pytest.raises(MeasurementError):
        pump.secant_vctrl(0.8, np.nan, 615e6, 627.5e6, 625e6)


# decks

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    return Corner("tt", 1.8, 25, header, cells, tmp_path, "")


def instances(deck):
    return [line.split()[0] + " " + line.split()[-1] for line in deck.splitlines()
            if line.startswith("X")]


def rising_edges(deck, source):
    """Mid-rail rising crossings of a PWL source in a deck."""
    found = re.search(rf"(?m)^{source} \S+ 0 PWL\(([^)]*)\)", deck)
    values = [float(word) for word in found.group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0]


def test_both_parts_list_the_shared_blocks_first_in_one_order(corner):
    oscillator = instances(pump.oscillator_part_deck(corner, 0.84, 8, 1e-6, 30e-12))
    detector = instances(pump.detector_deck(corner, 6, 0.84, [0.0, 0.0]))
    assert len(oscillator) > 3
    assert detector[:len(oscillator)] == oscillator
    assert any(line.endswith(" pfd") for line in detector[len(oscillator):])


def test_detector_deck_places_a_late_divided_clock_after_the_reference(corner):
    deck = pump.detector_deck(corner, 6, 0.84, [0.0, 1e-9, -50e-12])
    reference = rising_edges(deck, "Vref")
    divided = rising_edges(deck, "Vfdiv")
    assert np.diff(reference) == pytest.approx([PERIOD, PERIOD])
    assert np.array(divided) - np.array(reference) == pytest.approx([0.0, 1e-9, -50e-12],
                                                                    abs=1e-15)
    assert ".ic v(vctrl)=0.84 v(xfilter.zero)=0.84" in deck
