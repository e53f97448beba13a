"""Bench plumbing tests"""

import numpy as np
import pytest

from daplaneclock import benches, decks
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner, SimulationError, measured, read_table

from test_measure import square


def test_divider_setting_covers_the_range():
    assert decks.divider_setting(20) == (5, 0)
    assert decks.divider_setting(25) == (6, 1)
    assert decks.divider_setting(30) == (7, 2)
    assert decks.divider_setting(23) == (5, 3)
    with pytest.raises(ValueError):
        decks.divider_setting(31)
    with pytest.raises(ValueError):
        decks.divider_setting(19)


def test_bits_are_least_significant_first():
    assert decks.bits(6, 4) == [0, 1, 1, 0]
    assert decks.bits(1, 2) == [1, 0]


def test_behavioural_swap_touches_only_block_instances():
    text = ("Xring vdd vss vbp vbn b0 b1 b2 b3 stby t0 t1 t2 t3 t4 ring\n"
            "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Xbuffer0 vdd vss tap0 ph0 phase_buffer\n")
    swapped = decks._swap_to_behavioural(text, {"ring"})
    assert "t4 ring_behavioural\n" in swapped
    assert "sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" in swapped
    assert swapped.endswith("ph0 phase_buffer\n")


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.dat", ["time"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(SimulationError):
        read_table(garbled, ["time", "v(a)"])
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    assert list(read_table(good, ["v(a)"])["v(a)"]) == [1, 2, 3]
    with pytest.raises(SimulationError):
        read_table(good, ["v(b)"])


def test_measured_value_must_appear_once():
    assert measured("x = 1.5\ny = 2\n", "x") == 1.5
    with pytest.raises(SimulationError):
        measured("y = 2\n", "x")
    with pytest.raises(SimulationError):
        measured("x = 1\nx = 2\n", "x")


def test_corner_needs_signoff_environment(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SimulationError):
        Corner.from_environment()


def loop_wave(delay, stop=1.2e-6, vdd=1.8):
    time, reference = square(25e6, 10e-9, stop, vdd, points_per_period=2000)
    _, divided = square(25e6, 10e-9 + delay, stop, vdd, points_per_period=2000)
    return {"time": time, "v(ref)": reference, "v(fdiv)": divided,
            "v(xpll.vctrl)": np.full(time.size, 0.9), "i(vdd)": np.full(time.size, -5e-3)}


def test_loop_figures_of_a_late_divided_clock():
    figures = benches.loop_figures(loop_wave(60e-12), 1.8, 0.0)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(60, abs=1)
    assert figures["power_mw"] == pytest.approx(9.0)


def test_loop_figures_of_an_early_divided_clock_out_of_lock():
    figures = benches.loop_figures(loop_wave(-400e-12), 1.8, 0.0)
    assert figures["locked"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(400, abs=1)
    assert figures["initial_phase_error_ps"] == pytest.approx(-400, abs=1)


def test_loop_figures_refuse_a_short_run():
    with pytest.raises(MeasurementError):
        benches.loop_figures(loop_wave(0, stop=0.3e-6), 1.8, 0.0)


def test_search_candidates_include_bands_within_one_count():
    target = 625e6
    frequencies = np.array([560e6, 600e6, 640e6, 690e6])
    assert benches.search_candidates(frequencies, target) == [1, 2]
    assert benches.search_candidates(frequencies[::-1], target) == [1, 2]
    assert benches.search_candidates([500e6, 626e6, 760e6], target) == [1]
    with pytest.raises(MeasurementError):
        benches.search_candidates([], target)


def test_band_margin_inside_and_outside():
    assert benches.band_margin_pct(500e6, 750e6, 625e6) == pytest.approx(20.0)
    assert benches.band_margin_pct(600e6, 700e6, 625e6) == pytest.approx(4.0)
    assert benches.band_margin_pct(650e6, 800e6, 625e6) == pytest.approx(-4.0)
    with pytest.raises(MeasurementError):
        benches.band_margin_pct(700e6, 600e6, 625e6)
