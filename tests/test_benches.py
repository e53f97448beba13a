"""Bench plumbing tests"""

import numpy as np
import pytest

from daplaneclock import decks
from daplaneclock.benches import common, drift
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
    text = ("Xring vdd vdd vss vbp vbn b0 b1 b2 b3 stby t0 t1 t2 t3 t4 ring\n"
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


def test_search_candidates_include_bands_within_one_count():
    target = 625e6
    frequencies = np.array([560e6, 600e6, 640e6, 690e6])
    assert drift.search_candidates(frequencies, target) == [1, 2]
    assert drift.search_candidates(frequencies[::-1], target) == [1, 2]
    assert drift.search_candidates([500e6, 626e6, 760e6], target) == [1]
    with pytest.raises(MeasurementError):
        drift.search_candidates([], target)


def test_band_margin_inside_and_outside():
    assert drift.band_margin_pct(500e6, 750e6, 625e6) == pytest.approx(20.0)
    assert drift.band_margin_pct(600e6, 700e6, 625e6) == pytest.approx(4.0)
    assert drift.band_margin_pct(650e6, 800e6, 625e6) == pytest.approx(-4.0)
    with pytest.raises(MeasurementError):
        drift.band_margin_pct(700e6, 600e6, 625e6)


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("tt", 1.8, 25.0, header, netlist, tmp_path, "1")


def test_oscillator_deck_steps_codes_and_reset_through_the_segments(tmp_path):
    segments = [decks.Segment(0, 0.0, 50e-9),
                decks.Segment(13, 50e-9, 80e-9),
                decks.Segment(13, 80e-9, 200e-9, modulus=23, release=90e-9)]
    text = decks.oscillator_deck(fake_corner(tmp_path), segments, 0.9, 1.8, 20e-12)
    lines = text.splitlines()
    # band 13 = 1101 from 50 ns: bit 1 stays low, the others rise
    assert "Vband0 band0_source 0 PWL(0 0 5e-08 0 5.01e-08 1.8)" in lines
    assert "Vband1 band1_source 0 PWL(0 0)" in lines
    # N = 25 (P = 6, S = 1) until 80 ns, then N = 23 (P = 5, S = 3)
    assert "Vp0 p0_source 0 PWL(0 0 8e-08 0 8.01e-08 1.8)" in lines
    assert "Vp1 p1_source 0 PWL(0 1.8 8e-08 1.8 8.01e-08 0)" in lines
    assert "Vs1 s1_source 0 PWL(0 0 8e-08 0 8.01e-08 1.8)" in lines
    # div_rst falls at the release and rises again at the stop
    assert "Vrst rst_source 0 PWL(0 1.8 9e-08 1.8 9.01e-08 0 2e-07 0 2.001e-07 1.8)" in lines
    assert "Vctrl vctrl_source 0 0.9" in lines
    assert ".tran 2e-11 2e-07 0 2e-11" in lines
    with pytest.raises(ValueError):
        decks.oscillator_deck(fake_corner(tmp_path), [], 0.9, 1.8, 20e-12)
    with pytest.raises(ValueError):
        decks.oscillator_deck(fake_corner(tmp_path), segments[::-1], 0.9, 1.8, 20e-12)


def test_step_guess_gives_fifty_steps_above_the_tuning_curves():
    assert common.step_guess(0, 1.35, 1.8) == pytest.approx(1 / (50 * 650e6))
    assert common.step_guess(15, 0.45, 1.8) == pytest.approx(1 / (50 * 0.75 * 1250e6))
    # below the compliance range the guess is held; above it, it climbs twice as fast
    assert common.step_guess(3, 0.2, 1.8) == common.step_guess(3, 0.45, 1.8)
    assert common.step_guess(15, 1.8, 1.8) == pytest.approx(1 / (50 * 1.25 * 1250e6))


def test_sweep_plan_waits_for_the_bias_once():
    segments, windows = common.sweep_plan([4, 9, 2])
    assert [segment.band for segment in segments] == [4, 9, 2]
    settle, band, window = common.BIAS_SETTLE, common.BAND_SETTLE, common.WINDOW
    assert windows[0] == pytest.approx((settle, settle + window))
    assert windows[1] == pytest.approx((settle + window + band, settle + 2 * window + band))
    assert segments[2].stop == pytest.approx(settle + 2 * band + 3 * window)
    assert all(segment.release is None for segment in segments)


def fake_sweeps(monkeypatch, answers):
    steps = []

    def sweep(corner, bands, vctrl, vdd, temp, step, tag, behavioural):
        steps.append(step)
        return list(answers[len(steps) - 1])
    monkeypatch.setattr(common, "_sweep", sweep)
    return steps


def test_band_frequencies_run_again_when_a_band_beats_its_step(monkeypatch):
    first = common.step_guess(0, 0.9, 1.8)
    steps = fake_sweeps(monkeypatch, [[0.9 / (50 * first)], [0.9 / (50 * first)]])
    assert common.band_frequencies(fake_corner_stub(), [0], 0.9, "t") == pytest.approx(
        [0.9 / (50 * first)])
    assert steps == [first]
    steps = fake_sweeps(monkeypatch, [[1.2 / (50 * first)], [1.2 / (50 * first)]])
    common.band_frequencies(fake_corner_stub(), [0], 0.9, "t")
    assert steps == [first, pytest.approx(1 / (1.1 * 1.2 / first))]
    fake_sweeps(monkeypatch, [[1.2 / (50 * first)], [2.0 / (50 * first)]])
    with pytest.raises(MeasurementError):
        common.band_frequencies(fake_corner_stub(), [0], 0.9, "t")


def test_band_frequencies_give_a_slow_band_longer_windows(tmp_path, monkeypatch):
    print("a band with too few edges in its window is swept again in windows four times as long")
    runs = []

    def run(deck, folder, name):
        transient = next(line for line in deck.splitlines() if line.startswith(".tran "))
        runs.append((folder.name, float(transient.split()[2])))
        return ""

    def ring_at(frequency):
        def read(path, names):
            time, wave = square(frequency, 0.1e-9, runs[-1][1])
            return {"time": time, "v(ph0)": wave}
        return read

    # 200 MHz leaves 4 edges in a 20 ns window and 16 in an 80 ns one
    monkeypatch.setattr(common, "run", run)
    monkeypatch.setattr(common, "read_table", ring_at(200e6))
    found = common.band_frequencies(fake_corner(tmp_path), [0], 0.9, "slow")
    assert found == pytest.approx([200e6], rel=1e-6)
    assert [tag for tag, _ in runs] == ["slow", "slow_long"]
    assert [stop for _, stop in runs] == pytest.approx(
        [common.BIAS_SETTLE + common.WINDOW, common.BIAS_SETTLE + 4 * common.WINDOW])

    # 50 MHz leaves 4 edges even in the longer window
    runs.clear()
    monkeypatch.setattr(common, "read_table", ring_at(50e6))
    with pytest.raises(MeasurementError):
        common.band_frequencies(fake_corner(tmp_path), [0], 0.9, "slower")
    assert [tag for tag, _ in runs] == ["slower", "slower_long"]


def fake_corner_stub():
    return Corner("tt", 1.8, 25.0, None, None, None, "1")


def test_sweep_of_every_band_makes_a_deck(tmp_path):
    segments, _ = common.sweep_plan(range(16))
    text = decks.oscillator_deck(fake_corner(tmp_path), segments, 0.9, 1.8, 20e-12)
    assert f".tran 2e-11 {segments[-1].stop:g} 0 2e-11" in text.splitlines()


def test_written_table_reads_back(tmp_path):
    wave = {"time": np.array([0.0, 1e-9, 2e-9]), "v(ref)": np.array([0.0, 1.8, 0.0]),
            "i(vdd)": np.array([-1e-3, -2e-3, -3e-3])}
    common.write_table(tmp_path / "loop.dat", wave)
    back = read_table(tmp_path / "loop.dat", ["time", "v(ref)", "i(vdd)"])
    for name in wave:
        assert back[name] == pytest.approx(wave[name])


def settle_line(text):
    lines = [line for line in text.splitlines() if line.startswith("Vsettle ")]
    assert len(lines) == 1, "a deck with the oscillator drives settle once"
    return lines[0]


def transient_decks(tmp_path):
    """Every transient deck that carries the ring supply, built on a fake corner."""
    from daplaneclock.benches import pump, relock, supply, tuning
    from daplaneclock.characterise import ring as characterise_ring
    corner = fake_corner(tmp_path)
    segments, _ = common.sweep_plan([3])
    plan = characterise_ring.kick_plan(1.6e-9)
    return {
        "oscillator": decks.oscillator_deck(corner, segments, 0.9, 1.8, 20e-12),
        "loop": decks.loop_deck(corner, 1.8, 8e-6, 32e-12),
        "tuning": tuning.tuning_deck(corner, 0.9, 20e-12, ["v(ph0)"]),
        "supply": supply.supply_deck(corner, 5, 0.9, 8e-12),
        "pump oscillator": pump.oscillator_part_deck(corner, 0.9, 5, 100e-9, 20e-12),
        "pump detector": pump.detector_deck(corner, 5, 0.9, [0.0, 1e-9]),
        "relock": relock.restart_deck(corner, 5, 0.9, relock.Timeline(20e-6), 30e-12),
        "ring sensitivity": characterise_ring.ring_isf_deck(corner, 5, 0.9, plan, 16e-12),
    }


def test_every_transient_takes_its_operating_point_with_settle_high(tmp_path):
    print("# settle in every deck that carries the ring supply")
    for name, text in transient_decks(tmp_path).items():
        source = settle_line(text).split("PWL(", 1)
        assert len(source) == 2, f"{name}: settle is not a PWL"
        points = [float(value) for value in source[1].rstrip(")").split()]
        times, levels = points[0::2], points[1::2]
        # high at the operating point, falling no earlier than 20 ns in, low after
        assert times[0] == 0 and levels[0] == 1.8, name
        fall = next(time for time, level in zip(times, levels) if level == 0)
        assert fall >= 20e-9 and levels[-1] == 0, name


def test_a_deck_with_no_transient_holds_settle_low(tmp_path):
    from daplaneclock.characterise import ring as characterise_ring
    text = characterise_ring.ring_noise_deck(fake_corner(tmp_path), 5, 0.9, [[0.0, 1.8, 0.0, 1.8, 0.9]])
    assert settle_line(text) == "Vsettle settle_source 0 0"


def test_rail_source_and_sense_replace_the_ring_supply_and_tap_the_rail(tmp_path):
    corner = fake_corner(tmp_path)
    plain = decks.netlist(corner)
    assert "Xsupply vdd vss settle stby vring ring_supply" in plain.splitlines()
    on_source = decks.netlist(corner, rail=1.525)
    assert "Xsupply " not in on_source and "Vrail vring vss DC 1.525" in on_source.splitlines()
    sensed = decks.netlist(corner, sense_rail=True)
    lines = sensed.splitlines()
    ring = next(line for line in lines if line.startswith("Xring "))
    assert ring.split()[1:3] == ["vdd", "vring_sensed"]
    assert lines[lines.index(".ends oscillator") - 1] == "Vrailsense vring vring_sensed 0"
    with pytest.raises(ValueError):
        decks.rail_on_source("Xring vdd vring vss ring\n.ends oscillator\n", 1.5)


class ClockTransient:
    """A stand-in for the shared transient: a 500 MHz ph0 up to the time run to."""

    def __init__(self):
        self.commands = []
        self.stop = 0.0

    def run_to(self, time):
        self.stop = time

    def command(self, text):
        self.commands.append(text)

    def table(self, names):
        time, value = square(500e6, 0.3e-9, self.stop, points_per_period=100)
        return {"time": time, "v(ph0)": value}


def tuning_run():
    from daplaneclock.benches import tuning
    run = object.__new__(tuning.TuningRun)
    run.corner, run.vdd, run.step = None, 1.8, 1e-12
    run.vectors = ["time", "v(ph0)"]
    run.transient = ClockTransient()
    run.now, run.band, run.vctrl = 0.0, tuning.START_BAND, 0.9
    run.found, run.windows = {}, {}
    return run


def test_a_large_band_step_waits_for_the_rail_and_a_small_one_does_not():
    from daplaneclock.benches import tuning
    run = tuning_run()
    assert run.frequency(9, 0.9) == pytest.approx(500e6, rel=1e-3)
    assert run.windows[(9, 0.9)][0] == pytest.approx(tuning.BAND_SETTLE)
    # eight bands down: the window opens only once the rail has taken up the step
    start = run.now
    run.frequency(1, 0.9)
    assert run.windows[(1, 0.9)][0] - start == pytest.approx(tuning.LARGE_STEP_SETTLE)
    start = run.now
    run.frequency(5, 0.9)
    assert run.windows[(5, 0.9)][0] - start == pytest.approx(tuning.BAND_SETTLE)
    assert "alter vband3 dc=0" in run.transient.commands


def test_a_run_that_the_ring_outruns_starts_again_at_a_finer_step():
    from daplaneclock.benches import tuning
    run = tuning_run()
    run.step = 50e-12
    decks_loaded = []
    run._start = 0.9
    run._deck = lambda step: f"deck at {step:g}"
    run.transient.load = decks_loaded.append
    # the 500 MHz clock outruns 50 steps of 50 ps; the run starts again at a
    # fiftieth of its cycle, less a tenth, with every reading dropped
    assert tuning.at_fine_step(run, lambda again: again.frequency(9, 0.9)) == pytest.approx(
        500e6, rel=1e-3)
    finer = 1 / (tuning.FINER_MARGIN * tuning.MINIMUM_STEPS_PER_CYCLE * 500e6)
    assert run.step == pytest.approx(finer, rel=1e-3)
    assert decks_loaded == [f"deck at {run.step:g}"]
    assert list(run.found) == [(9, 0.9)]


def test_a_ring_that_outruns_every_finer_step_is_an_error():
    from daplaneclock.benches import tuning
    run = tuning_run()
    run._start, run._deck = 0.9, lambda step: ""
    run.transient.load = lambda deck: None
    restarts = []

    def procedure(again):
        restarts.append(again.step)
        raise tuning.FastRing(2e9)

    with pytest.raises(tuning.FastRing):
        tuning.at_fine_step(run, procedure)
    assert len(restarts) == tuning.FINER_TRIES + 1


def _ring_at(frequency):
    """A tuning run whose ring runs at one frequency from the start."""
    from daplaneclock.benches import tuning
    run = tuning.TuningRun.__new__(tuning.TuningRun)
    run.now, run.step, run.vdd = 0.0, 1e-12, 1.8

    def advance(duration):
        run.now += duration

    def edges(begin, end, node="v(ph0)", edge="rise"):
        times = np.arange(1, 1000) / frequency
        return times[(times > begin) & (times <= end)]

    run.advance, run.edges = advance, edges
    return run


def test_a_slow_band_settles_on_longer_stretches():
    print("# 300 MHz leaves three edges in a 10 ns stretch; 50 MHz too few even in 40 ns")
    from daplaneclock.measure import MeasurementError
    assert _ring_at(300e6).settle_bias() == pytest.approx(300e6, rel=1e-6)
    assert _ring_at(700e6).settle_bias() == pytest.approx(700e6, rel=1e-6)
    with pytest.raises(MeasurementError):
        _ring_at(50e6).settle_bias()
