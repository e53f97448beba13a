"""Loop bench tests"""

import numpy as np
import pytest

from daplaneclock import decks
from daplaneclock.benches import common, loop
from daplaneclock.characterise import filter as characterise_filter
from daplaneclock.characterise import pump as characterise_pump
from daplaneclock.characterise import ring as characterise_ring
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner

from model.plan import plan_parameters
from test_measure import square

# ring frequencies of the 16 bands at the preset vctrl, tt, from a band sweep
TT_BANDS = np.array([446.4, 478.0, 507.3, 538.0, 570.4, 599.7, 625.9, 654.6,
                     687.3, 714.8, 738.6, 764.6, 790.1, 815.2, 837.1, 860.2]) * 1e6


def loop_wave(delay, stop=1.2e-6, vdd=1.8):
    time, reference = square(25e6, 10e-9, stop, vdd, points_per_period=2000)
    _, divided = square(25e6, 10e-9 + delay, stop, vdd, points_per_period=2000)
    return {"time": time, "v(ref)": reference, "v(fdiv)": divided,
            "v(xpll.vctrl)": np.full(time.size, 0.9), "v(xpll.xfilter.zero)": np.full(time.size, 0.9),
            "i(vdd)": np.full(time.size, -5e-3)}


def test_loop_figures_of_a_late_divided_clock():
    figures = loop.loop_figures(loop_wave(60e-12), 1.8, 0.0)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(60, abs=1)
    assert figures["power_mw"] == pytest.approx(9.0)


def test_loop_figures_of_an_early_divided_clock_out_of_lock():
    figures = loop.loop_figures(loop_wave(-400e-12), 1.8, 0.0)
    assert figures["locked"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(400, abs=1)
    assert figures["initial_phase_error_ps"] == pytest.approx(-400, abs=1)


def tail(static, gain=1.3e-6, start=-150e-6, cycles=80, time_constant=40, noise=10e-12,
         seed=3):
    """Errors and C1 levels of a loop whose C1 still settles exponentially."""
    k = np.arange(cycles)
    slope = start * np.exp(-k / time_constant)
    levels = 0.8 + np.concatenate(([0.0], np.cumsum(slope)))[:cycles]
    errors = static + gain * slope + np.random.default_rng(seed).normal(0, noise, cycles)
    return errors, levels


def test_static_error_is_found_under_a_tail_of_either_sign():
    for static in (-20e-12, 35e-12):
        for start in (-150e-6, 120e-6):
            errors, levels = tail(static, start=start)
            estimate, spread, windows = loop.static_error(errors, levels)
            # the last 16 cycles alone still carry the tail
            assert abs(errors[-16:].mean() - static) > 10e-12
            assert estimate == pytest.approx(static, abs=2.5 * spread)
            assert spread < 5e-12
            assert windows == 9


def test_static_error_fits_only_the_windows_near_lock():
    errors, levels = tail(10e-12, start=-2000e-6, time_constant=20)
    _, _, windows = loop.static_error(errors, levels)
    first = len(errors) - 1 - 8 * windows
    assert abs(errors[first:first + 8].mean()) <= 0.5e-9
    assert abs(errors[first - 8:first].mean()) > 0.5e-9
    assert loop.static_error(errors[:40], levels[:40]) is None


def test_static_error_of_a_settled_loop_is_its_mean():
    errors = np.full(64, 12e-12) + np.tile([3e-12, -3e-12], 32)
    estimate, spread, windows = loop.static_error(errors, np.full(64, 0.8))
    assert estimate == pytest.approx(12e-12)
    assert windows == 7


def test_static_error_refuses_garbled_input():
    errors, levels = tail(0.0)
    with pytest.raises(MeasurementError):
        loop.static_error(errors, levels[:-1])
    levels[5] = np.nan
    with pytest.raises(MeasurementError):
        loop.static_error(errors, levels)


def test_loop_figures_take_the_static_error_from_the_fit():
    wave = loop_wave(60e-12, stop=3.2e-6)
    # C1 still falls by 50 uV a cycle, so the last cycles read 60 ps and the
    # fitted static error takes the whole 60 ps for the tail it cannot see
    wave["v(xpll.xfilter.zero)"] = 0.9 - 50e-6 * 25e6 * wave["time"]
    figures = loop.loop_figures(wave, 1.8, 0.0)
    assert figures["last_cycles_error_ps"] == pytest.approx(60, abs=1)
    assert figures["static_phase_error_ps"] == pytest.approx(60, abs=1)


def test_has_settled_needs_lock_and_a_tight_fit():
    errors, levels = tail(20e-12, noise=5e-12)
    assert loop.has_settled(errors, levels)
    assert not loop.has_settled(errors[:30], levels[:30])
    noisy, levels = tail(20e-12, noise=60e-12)
    assert not loop.has_settled(noisy, levels)
    late = errors.copy()
    late[-3] = 300e-12
    assert not loop.has_settled(late, levels)


def test_loop_figures_refuse_a_short_run():
    with pytest.raises(MeasurementError):
        loop.loop_figures(loop_wave(0, stop=0.3e-6), 1.8, 0.0)


def reader(table):
    read = []

    def frequency_of(band):
        read.append(band)
        return table[band]
    return frequency_of, read


def test_search_picks_the_band_nearest_the_target_as_the_controller_steps():
    frequency_of, read = reader(TT_BANDS)
    band, found = common.search_band(frequency_of, 625e6)
    assert band == 6
    assert read == [8, 4, 6, 5]
    assert found[6] == TT_BANDS[6]


def test_search_picks_the_nearer_neighbour_in_both_orders():
    # 5 and 6 bracket the target; move it to either side of their midpoint
    midpoint = (TT_BANDS[5] + TT_BANDS[6]) / 2
    assert common.search_band(reader(TT_BANDS)[0], midpoint - 1e6)[0] == 5
    assert common.search_band(reader(TT_BANDS)[0], midpoint + 1e6)[0] == 6
    # 6 and 7 bracket it, and the search ends on 7 from above
    midpoint = (TT_BANDS[6] + TT_BANDS[7]) / 2
    assert common.search_band(reader(TT_BANDS)[0], midpoint - 1e6)[0] == 6
    assert common.search_band(reader(TT_BANDS)[0], midpoint + 1e6)[0] == 7


def test_search_targets_n_times_the_reference_and_the_range_ends():
    for modulus, band in ((20, 2), (25, 6), (30, 10)):
        assert common.search_band(reader(TT_BANDS)[0], modulus * 25e6)[0] == band
    frequency_of, read = reader(TT_BANDS)
    assert common.search_band(frequency_of, 300e6)[0] == 0
    assert read == [8, 4, 2, 1, 0]
    frequency_of, read = reader(TT_BANDS)
    assert common.search_band(frequency_of, 900e6)[0] == 15
    assert read == [8, 12, 14, 15]


def test_search_matches_the_nearest_band_of_random_tables():
    rng = np.random.default_rng(1)
    for _ in range(2000):
        table = np.sort(rng.uniform(300e6, 1200e6, 16))
        target = rng.uniform(250e6, 1300e6)
        frequency_of, read = reader(table)
        assert common.search_band(frequency_of, target)[0] == np.argmin(np.abs(table - target))
        assert len(read) <= 6


def test_search_refuses_a_garbled_reading():
    table = TT_BANDS.copy()
    table[4] = np.nan
    with pytest.raises(MeasurementError):
        common.search_band(reader(table)[0], 625e6)
    table[4] = 0.0
    with pytest.raises(MeasurementError):
        common.search_band(reader(table)[0], 625e6)


def test_release_plan_puts_the_first_edge_two_ns_late():
    ring, latency, reference = 1.6e-9, 39.34e-9, 10e-9
    release, shift = loop.release_plan(0.0, ring, latency, reference, 2e-9, 40e-9)
    assert release == pytest.approx(12.0e-9)
    assert shift == pytest.approx(-0.66e-9)
    # the first divided edge against the moved reference edge a cycle later
    assert release + latency - (reference + shift + 40e-9) == pytest.approx(2e-9)


def test_release_plan_moves_the_reference_by_at_most_half_a_ring_cycle():
    ring = 1.57e-9
    for offset in np.linspace(0, 3e-9, 31):
        release, shift = loop.release_plan(offset, ring, 38.9e-9, 20e-9, 2e-9, 40e-9)
        assert abs(shift) <= ring / 2 + 1e-15
        assert ((release - offset) / ring - 0.5) == pytest.approx(
            round((release - offset) / ring - 0.5), abs=1e-9)
        assert release + 38.9e-9 - (20e-9 + shift + 40e-9) == pytest.approx(2e-9)


def test_release_plan_refuses_a_latency_that_leaves_no_gap():
    with pytest.raises(MeasurementError):
        loop.release_plan(0.0, 1.6e-9, 41.7e-9, 10e-9, 2e-9, 40e-9)
    with pytest.raises(MeasurementError):
        loop.release_plan(0.0, -1.6e-9, 39e-9, 10e-9, 2e-9, 40e-9)
    with pytest.raises(MeasurementError):
        loop.release_plan(20e-9, 1.6e-9, 39e-9, 10e-9, 2e-9, 40e-9)


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("tt", 1.8, 25.0, header, netlist, tmp_path, "1")


def test_loop_deck_holds_its_stepped_levels_and_runs_without_a_control_section(tmp_path):
    text = decks.loop_deck(fake_corner(tmp_path), 1.8, 8e-6, 32e-12, band=8, modulus=23)
    lines = text.splitlines()
    # band 8 = 1000, held through the code impedance until the bench steps it
    assert "Vband3 band3_source 0 PULSE(1.8 1.8 1 1e-10 1e-10 1 2)" in lines
    assert "Vband0 band0_source 0 PULSE(0 0 1 1e-10 1e-10 1 2)" in lines
    assert "Vpreset preset_source 0 PULSE(1.8 1.8 1 1e-10 1e-10 1 2)" in lines
    assert "Vrst div_rst_source 0 PULSE(1.8 1.8 1 1e-10 1e-10 1 2)" in lines
    # N = 23 is P = 5, S = 3
    assert "Vp0 p0_source 0 1.8" in lines and "Vs1 s1_source 0 1.8" in lines
    assert ".save v(ref) v(fdiv) v(xpll.dclk) v(xpll.vctrl) v(xpll.xfilter.zero) i(vdd)" in lines
    assert ".tran 3.2e-11 8e-06 0 3.2e-11" in lines
    assert ".control" not in lines


def release_at(frequency_hz, phase_error_s=2e-9, vctrl_v=1.0):
    return loop.ReleaseState(phase_error_s=phase_error_s, frequency_hz=frequency_hz,
                             vctrl_v=vctrl_v, zero_v=vctrl_v)


def test_model_against_itself_and_a_known_offset():
    parameters = plan_parameters(preset_v=1.0)
    state = release_at(636.5e6)
    errors = loop.model_errors(parameters, state, 80)
    print(f"model response: first {errors[0] * 1e9:.3f} ns, last {errors[-1] * 1e12:.1f} ps")
    assert errors[0] == pytest.approx(2e-9, abs=1e-13)
    assert loop.model_error_pct(parameters, state, errors) == pytest.approx(0, abs=1e-6)

    # one cycle 70 ps off is 3.5 % of the 2 ns start
    shifted = errors.copy()
    shifted[30] += 70e-12
    assert loop.model_error_pct(parameters, state, shifted) == pytest.approx(3.5, abs=1e-6)


def test_model_with_the_wrong_release_frequency_fails_the_row():
    # a run released 1.8 % fast, as band 2 at tt, against models released
    # 0.5 % off either way
    parameters = plan_parameters(preset_v=1.0)
    errors = loop.model_errors(parameters, release_at(636.5e6), 80)
    for factor in (0.995, 1.005):
        gap = loop.model_error_pct(parameters, release_at(636.5e6 * factor), errors)
        print(f"release frequency x {factor}: {gap:.1f} %")
        assert gap > 20
    assert loop.model_error_pct(parameters, release_at(636.5e6 * 1.0002), errors) < 20


def test_release_state_reads_the_ring_before_the_pump_acts():
    vdd, ring = 1.8, 636.5e6
    wave = loop_wave(2e-9, stop=0.4e-6)
    time = wave["time"]
    wave["v(xpll.dclk)"] = vdd / 2 * (1 + np.sin(2 * np.pi * ring * time))
    wave["v(xpll.vctrl)"] = np.where(time < 0.2e-6, 1.01, 1.05)
    state = loop.release_state(wave, vdd, 0.11e-6)
    assert state.phase_error_s == pytest.approx(2e-9, abs=2e-12)
    assert state.frequency_hz == pytest.approx(ring, rel=1e-4)
    assert state.vctrl_v == pytest.approx(1.01)


def test_measured_parameters_take_the_short_runs_at_the_lock_level(monkeypatch, tmp_path):
    asked = []

    def kvco(corner, band, vctrl, tag=None):
        asked.append(("kvco", band, vctrl))
        return 311e6

    def pump(corner, vctrl, pump_code, width):
        asked.append(("pump", vctrl, pump_code, width))
        return 44.4e-6, 49.8e-6

    def filter_values(corner, vctrl=None, tag=None):
        asked.append(("filter", vctrl))
        return characterise_filter.FilterValues(r_ohm=16.45e3, c1_f=44.2e-12, c2_f=2.36e-12,
                                                worst_fit=0.001)

    monkeypatch.setattr(characterise_ring, "kvco_settled", kvco)
    monkeypatch.setattr(loop, "pulsed_currents", pump)
    monkeypatch.setattr(characterise_filter, "filter_values", filter_values)
    parameters = loop.measured_parameters(fake_corner(tmp_path), 2, 1.03, 25, 1, 1.068)
    print(f"asked for {asked}")
    assert asked == [("kvco", 2, 1.03), ("pump", 1.03, 1, 2e-9), ("filter", 1.03)]
    assert parameters.kvco_hz_per_v == 311e6 and parameters.icp_down_a == 49.8e-6
    assert parameters.c1_f == 44.2e-12 and parameters.preset_v == 1.068


def test_charge_ratio_reads_the_charge_that_each_pulse_left():
    parameters = plan_parameters(preset_v=1.0)
    delay, share = 1.5e-9, 0.9
    wave = loop_wave(delay, stop=0.6e-6)
    time = wave["time"]
    # each divided edge ends an up pulse that leaves 90 % of the pump's charge
    step = share * parameters.icp_a * delay / (parameters.c1_f + parameters.c2_f)
    pulses = np.floor((time - 10e-9 - delay) * 25e6) + 1
    level = 0.9 + step * np.clip(pulses, 0, None)
    wave["v(xpll.vctrl)"] = level
    wave["v(xpll.xfilter.zero)"] = level
    ratio = loop.charge_ratio(wave, 1.8, 0.0, parameters)
    print(f"charge ratio {ratio:.4f}")
    assert ratio == pytest.approx(share, rel=1e-3)
    with pytest.raises(MeasurementError):
        loop.charge_ratio(loop_wave(50e-12, stop=0.6e-6), 1.8, 0.0, parameters)


def test_charge_deck_offsets_fdiv_and_holds_vctrl(tmp_path):
    text = characterise_pump.charge_deck(fake_corner(tmp_path), 0.98, 1, 6, offset=2e-9)
    lines = text.splitlines()
    print(lines[0])
    assert "Vref ref_source 0 PULSE(0 1.8 2e-08 1e-10 1e-10 1.99e-08 4e-08)" in lines
    assert "Vfdiv fdiv_source 0 PULSE(0 1.8 2.2e-08 1e-10 1e-10 1.99e-08 4e-08)" in lines
    assert "Vsense vctrl 0 0.98" in lines
    assert "wrdata charge.dat i(vsense) v(up) v(dn)" in lines


def test_pulsed_currents_take_off_the_charge_of_the_reset_pulse(monkeypatch, tmp_path):
    # 3 fC from the reset pulse, 44 uA up and 42 uA down over 2 ns
    charges = {0.0: 3e-15, 2e-9: 3e-15 + 88e-15, -2e-9: 3e-15 - 84e-15}
    offsets = []

    def fake_run(deck, folder, name):
        offset = float(deck.split("fdiv offset ")[1].split(" ns")[0]) * 1e-9
        offsets.append(offset)
        time = np.linspace(0, 260e-9, 26001)
        current = np.zeros(time.size)
        for edge in np.arange(20e-9, 260e-9, 40e-9):
            current[(time >= edge) & (time < edge + 1e-9)] = charges[round(offset, 12)] / 1e-9
        folder.mkdir(parents=True, exist_ok=True)
        common.write_table(folder / "charge.dat", {"time": time, "i(vsense)": current})
        return ""

    monkeypatch.setattr(loop.ngspice, "run", fake_run)
    up, down = loop.pulsed_currents(fake_corner(tmp_path), 0.98, 1, 2e-9)
    print(f"pulsed up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    assert offsets == [0.0, 2e-9, -2e-9]
    assert up == pytest.approx(44e-6, rel=1e-3)
    assert down == pytest.approx(42e-6, rel=1e-3)


def sensed_wave(currents, total=None):
    wave = loop_wave(60e-12)
    size = wave["time"].size
    for block, vector in decks.SUPPLY_VECTORS.items():
        if block in currents:
            wave[vector] = np.full(size, currents[block])
    drawn = sum(value for block, value in currents.items() if block not in loop.RAIL_CARRIERS)
    supply = drawn if total is None else total
    wave["i(vdd)"] = np.full(size, -supply)
    return wave


def test_power_breakdown_gives_each_block_and_adds_up():
    currents = {block: (index + 1) * 0.1e-3 for index, block in enumerate(decks.SUPPLY_VECTORS)}
    currents["ring_rail"] = 0.3e-3
    wave = sensed_wave(currents)
    total = loop.loop_figures(wave, 1.8, 0.0)["power_mw"]
    figures = loop.power_breakdown(wave, 1.8, total)
    assert figures["power_bias_mw"] == pytest.approx(0.18)

    # the rail current moves from the ring supply's share to the ring's
    assert "power_ring_rail_mw" not in figures
    assert figures["power_ring_mw"] == pytest.approx(1.8 * (currents["ring"] + 0.3e-3) * 1e3)
    assert figures["power_ring_supply_mw"] \
        == pytest.approx(1.8 * (currents["ring_supply"] - 0.3e-3) * 1e3)
    assert sum(figures.values()) == pytest.approx(total)


def test_power_breakdown_fails_on_a_missing_current_or_a_gap():
    currents = {block: 0.5e-3 for block in decks.SUPPLY_VECTORS}
    drawn = 0.5e-3 * (len(currents) - len(loop.RAIL_CARRIERS))
    partial = dict(currents)
    del partial["pump"]
    wave = sensed_wave(partial, total=drawn)
    with pytest.raises(MeasurementError, match="pump"):
        loop.power_breakdown(wave, 1.8, 1.8 * drawn * 1e3)

    # a branch that no source senses leaves the blocks short of the supply
    wave = sensed_wave(currents, total=drawn * 1.01)
    total = loop.loop_figures(wave, 1.8, 0.0)["power_mw"]
    with pytest.raises(MeasurementError, match="supply"):
        loop.power_breakdown(wave, 1.8, total)


def test_loop_deck_senses_every_block_supply(tmp_path):
    text = decks.loop_deck(fake_corner(tmp_path), 1.8, 8e-6, 32e-12)
    lines = text.splitlines()
    assert ("Xring vdd_ring vring_ring_rail vss vbp vbn band0 band1 band2 band3 stby "
            "tap0 tap1 tap2 tap3 tap4 ring") in lines
    assert "Vsense_buffers vdd vdd_buffers 0" in lines
    assert "Vsense_ring_rail vring vring_ring_rail 0" in lines
    assert ".save " + " ".join(decks.SUPPLY_VECTORS.values()) in lines
    # every listed instance hangs on its own sensed node
    for groups in decks.SUPPLY_GROUPS.values():
        for block, instances in groups.items():
            net = decks.SENSED_NETS.get(block, "vdd")
            for name in instances:
                words = next(line for line in lines if line.startswith(name + " ")).split()
                assert f"{net}_{block}" in words and net not in words
