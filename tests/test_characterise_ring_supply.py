"""Ring supply characterisation tests"""

import math

import numpy as np
import pytest

from daplaneclock.characterise import ring_supply
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner

CELLS = """* cells
.subckt ring_supply vdd vss settle stby vring
XNS tail vring drain vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNR tail vref other vss sky130_fd_pr__nfet_01v8 w=1 l=1
XPP vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends ring_supply
.subckt ring vdd vring vss
XNS a vring b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ring
"""


def test_broken_loop_moves_only_the_sense_gate_and_adds_the_port():
    print("# loop break at the ring supply's sense gate")
    text = ring_supply.broken_loop(CELLS)
    assert ".subckt ring_supply vdd vss settle stby vring loop_break\n" in text
    assert "XNS tail loop_break drain vss" in text
    # the pass device and the other subcircuit keep their rail
    assert "XPP vring gate vdd vdd" in text
    assert "XNS a vring b vss" in text


@pytest.mark.parametrize("cells", [
    CELLS.replace("XNS tail vring", "XNS tail vref"),
    CELLS.replace(".subckt ring_supply", ".subckt other_supply"),
    CELLS + CELLS,
    CELLS.replace("XNR tail vref other", "XNR tail vref loop_break"),
])
def test_broken_loop_refuses_cells_without_one_sense_gate(cells):
    with pytest.raises(MeasurementError):
        ring_supply.broken_loop(cells)


def replica_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return Corner("tt", 1.8, 25.0, header, netlist, tmp_path, "1")


@pytest.mark.parametrize("deck", ["rejection", "loop", "noise", "power-up"])
def test_replica_decks_hold_stby_low(tmp_path, deck):
    print(f"# stby in the ring supply's {deck} deck")
    corner = replica_corner(tmp_path)
    text = {"rejection": lambda: ring_supply.ac_deck(corner, 0.5e-3),
            "loop": lambda: ring_supply.ac_deck(corner, 0.5e-3, broken=True),
            "noise": lambda: ring_supply.noise_deck(corner, 0.5e-3),
            "power-up": lambda: ring_supply.power_up_deck(corner, 3000)}[deck]()
    lines = text.splitlines()
    # the replica's own instance, on the bench ground (the oscillator level holds another)
    supply = [line.split() for line in lines if line.startswith("Xsupply ") and line.split()[2] == "0"]
    assert len(supply) == 1
    # the port order of the subcircuit: vdd vss settle stby vring
    assert supply[0][3:6] == ["settle", "stby", "vring"]
    assert "Vstby stby_source 0 0" in lines
    assert f"Rstby stby_source stby {ring_supply.decks.CODE_OHM}" in lines


def write_ac(path, frequency, columns):
    names = ["frequency"]
    rows = [frequency]
    for name, values in columns.items():
        names += [name, name]
        rows += [np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(rows), header=" ".join(names), comments="")


def test_complex_table_pairs_real_and_imaginary_columns(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 25)
    values = 0.25 * np.exp(1j * frequency / 1e9)
    write_ac(tmp_path / "ac.dat", frequency, {"v(vring)": values, "v(vdd)": np.ones(25)})
    table = ring_supply.complex_table(tmp_path / "ac.dat", ["v(vring)", "v(vdd)"])
    assert table["v(vring)"] == pytest.approx(values)
    assert table["frequency"] == pytest.approx(frequency)
    with pytest.raises(MeasurementError):
        ring_supply.complex_table(tmp_path / "ac.dat", ["v(sense)"])
    with pytest.raises(MeasurementError):
        ring_supply.complex_table(tmp_path / "missing.dat", ["v(vring)"])
    (tmp_path / "bad.dat").write_text("frequency v(vring) v(vring)\n1 2 x\n3 4 5\n")
    with pytest.raises(MeasurementError):
        ring_supply.complex_table(tmp_path / "bad.dat", ["v(vring)"])


def test_rejection_of_a_first_order_rail_filter():
    frequency = np.geomspace(1e3, 1e9, 241)
    corner = 1e6
    rail = 1 / (1 + 1j * frequency / corner)
    rejection = ring_supply.rejection_db(frequency, rail, np.ones_like(rail))
    expected = [10 * math.log10(1 + (target / corner) ** 2) for target in ring_supply.REJECTION_HZ]
    assert rejection == pytest.approx(expected, abs=0.05)
    # a rail at a quarter of the ripple everywhere is 12 dB down, in either order of inputs
    assert ring_supply.rejection_db(frequency, 0.25 * np.ones(241), np.ones(241)) \
        == pytest.approx([12.04] * 3, abs=0.01)
    assert ring_supply.rejection_db(frequency, np.ones(241), 0.25 * np.ones(241)) \
        == pytest.approx([-12.04] * 3, abs=0.01)
    with pytest.raises(MeasurementError):
        ring_supply.rejection_db(frequency[::-1], rail, np.ones_like(rail))
    with pytest.raises(MeasurementError):
        ring_supply.rejection_db(np.geomspace(1e3, 1e6, 241), rail, np.ones_like(rail))


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_loop_margin_of_a_two_pole_loop_matches_its_closed_form():
    print("# phase margin of 1000 / ((1 + s/1 kHz)(1 + s/2 MHz))")
    frequency = np.geomspace(10, 1e9, 4001)
    margin = ring_supply.loop_margin(frequency, two_pole(frequency, 1000, 1e3, 2e6))
    # |T| = 1 where (1 + (f / 1 kHz)^2)(1 + (f / 2 MHz)^2) = 1000^2, so with
    # u = f^2 a quadratic in u
    a, b = 1 / 1e3 ** 2, 1 / 2e6 ** 2
    u = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (1000 ** 2 - 1))) / (2 * a * b)
    crossover = math.sqrt(u)
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 2e6))
    assert margin.dc_gain_db == pytest.approx(60, abs=0.01)
    assert margin.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.5)

    # a second pole four times lower takes margin away
    lower = ring_supply.loop_margin(frequency, two_pole(frequency, 1000, 1e3, 0.5e6))
    assert lower.phase_margin_deg < margin.phase_margin_deg - 15


def test_loop_margin_reports_no_crossover_and_refuses_the_wrong_sign():
    frequency = np.geomspace(10, 1e9, 401)
    weak = ring_supply.loop_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))
    assert weak.crossover_hz is None and weak.phase_margin_deg is None
    assert weak.dc_gain_db == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        ring_supply.loop_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(MeasurementError):
        ring_supply.loop_margin(frequency[::-1], two_pole(frequency, 1000, 1e3, 1e6))


def test_settle_error_of_an_exponential_rail():
    time = np.linspace(0, 8e-6, 80001)
    fall = 3.64e-6
    tau = 0.2e-6
    rail = 1.5 * (1 - 0.1 * np.exp(-np.clip(time - fall, 0, None) / tau))
    error = ring_supply.settle_error(time, rail, fall)
    assert error == pytest.approx(0.1 * math.exp(-1e-6 / tau), rel=0.01)
    slower = 1.5 * (1 - 0.1 * np.exp(-np.clip(time - fall, 0, None) / (2 * tau)))
    assert ring_supply.settle_error(time, slower, fall) > 10 * error
    with pytest.raises(MeasurementError):
        ring_supply.settle_error(time[:40000], rail[:40000], fall)
    with pytest.raises(MeasurementError):
        ring_supply.settle_error(time, np.zeros_like(time), fall)


def test_noise_generators_keep_device_totals_and_leave_their_parts_inside():
    total = np.array([4e-16, 2e-16])
    columns = {
        "frequency": np.array([1e5, 1e6]),
        "onoise_spectrum": total,
        "onoise.m.xsupply.xm1.msky130_fd_pr__nfet_01v8": np.array([3e-16, 1e-16]),
        "onoise.m.xsupply.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([2e-16, 0.5e-16]),
        "onoise.m.xsupply.xm1.msky130_fd_pr__nfet_01v8.id": np.array([1e-16, 0.5e-16]),
        "onoise_r.xsupply.xrf.rbody": np.array([0.6e-16, 0.6e-16]),
        "onoise_r.xsupply.xrf.rbody_thermal": np.array([0.6e-16, 0.6e-16]),
        "onoise_r.xsupply.xrf.rhead": np.array([0.4e-16, 0.4e-16]),
    }
    devices = ring_supply._generators(columns)
    assert sorted(devices) == ["xsupply.xm1", "xsupply.xrf"]
    assert devices["xsupply.xm1"] == pytest.approx([3e-16, 1e-16], rel=1e-12, abs=0)
    assert devices["xsupply.xrf"] == pytest.approx([1e-16, 1e-16], rel=1e-12, abs=0)
    assert sum(devices.values()) == pytest.approx(total, rel=1e-12, abs=0)
