"""Ring noise transient tests"""

import math

import numpy as np
import pytest

from daplaneclock import noisecheck
from daplaneclock.measure import MeasurementError

PERIOD = 1.6e-9
SLOPE = 1.4e-14


# accumulated jitter

def test_slope_of_a_known_random_walk():
    edges = noisecheck.random_walk_edges(20000, PERIOD, SLOPE, seed=1)
    growth = noisecheck.jitter_growth([edges])
    print(f"slope {growth.slope:.4g} against {SLOPE:.4g}, {growth.edges} edges")
    assert growth.slope == pytest.approx(SLOPE, rel=0.10)
    assert growth.frequency_hz == pytest.approx(1 / PERIOD, rel=1e-4)


def test_slope_holds_over_seeds_and_with_a_small_white_error():
    slopes = [noisecheck.jitter_growth([noisecheck.random_walk_edges(
        20000, PERIOD, SLOPE, seed=seed, white_s=0.3e-12)]).slope for seed in range(5)]
    print("slopes over five seeds", [f"{slope:.4g}" for slope in slopes])
    assert all(abs(slope / SLOPE - 1) < 0.10 for slope in slopes)


def test_a_factor_of_two_is_caught():
    low = noisecheck.jitter_growth([noisecheck.random_walk_edges(20000, PERIOD, SLOPE, 3)])
    high = noisecheck.jitter_growth([noisecheck.random_walk_edges(20000, PERIOD, 2 * SLOPE, 4)])
    ratio = high.slope / low.slope
    print(f"ratio {ratio:.3f}, {high.dbc() - low.dbc():.2f} dB")
    assert 1.7 < ratio < 2.3
    assert high.dbc() - low.dbc() == pytest.approx(3.0, abs=0.6)


def test_classes_of_one_clock_share_its_walk():
    edges = noisecheck.random_walk_edges(8000, PERIOD, SLOPE, seed=5)
    alone = noisecheck.jitter_growth([edges]).slope
    shifted = [edges + offset * PERIOD / 10 for offset in range(10)]
    together = noisecheck.jitter_growth(shifted).slope
    print(f"one class {alone:.4g}, ten shifted classes {together:.4g}")
    assert together == pytest.approx(alone, rel=1e-6)


def test_white_level_from_the_slope():
    # L(1 MHz) = f0^2 c / f^2
    growth = noisecheck.JitterGrowth(SLOPE, np.zeros(2), 625e6, 1000)
    expected = 10 * math.log10(625e6 ** 2 * SLOPE / 1e12)
    print(f"L(1 MHz) {growth.dbc():.2f} dBc/Hz")
    assert growth.dbc() == pytest.approx(expected, abs=1e-9)


def test_model_and_transient_read_one_level_alike():
    # a white coefficient summed over nodes gives c = coefficient / (2 (2 pi f0)^2)
    coefficient = 2 * (2 * math.pi * 625e6) ** 2 * SLOPE
    growth = noisecheck.JitterGrowth(SLOPE, np.zeros(2), 625e6, 1000)
    assert noisecheck.white_dbc(coefficient) == pytest.approx(growth.dbc(), abs=1e-9)


def test_a_clean_clock_has_no_time_error():
    edges = 3e-9 + np.arange(500) * PERIOD
    errors, period = noisecheck.time_errors(edges)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert np.max(np.abs(errors)) < 1e-20


@pytest.mark.parametrize("garble", ["missing", "doubled", "nan", "short", "reversed", "flat"])
def test_garbled_edges_fail(garble):
    edges = noisecheck.random_walk_edges(2000, PERIOD, SLOPE, seed=6)
    if garble == "missing":
        edges = np.delete(edges, 700)
    elif garble == "doubled":
        edges = np.sort(np.append(edges, edges[700] + PERIOD / 3))
    elif garble == "nan":
        edges[100] = np.nan
    elif garble == "short":
        edges = edges[:300]
    elif garble == "reversed":
        edges = edges[::-1]
    elif garble == "flat":
        edges = np.full(2000, 1e-9)
    with pytest.raises(MeasurementError):
        noisecheck.jitter_growth([edges])


def test_lags_must_rise_and_fit_the_run():
    errors = np.zeros(1000)
    for lags in ([10], [20, 10], [0, 10], [10, 300]):
        with pytest.raises(MeasurementError):
            noisecheck.accumulated_jitter(errors, np.array(lags))


def test_scatter_of_the_slope_falls_with_the_run():
    short = noisecheck.slope_scatter(500, trials=60)
    long = noisecheck.slope_scatter(4000, trials=60)
    print(f"slope scatter {short:.1%} over 500 cycles, {long:.1%} over 4000")
    assert long < short < 0.5


# noise sources

def test_written_noise_has_unit_density_while_its_group_is_on(tmp_path):
    period = 1.6e-9
    plan = noisecheck.segment_plan(period, (("off", (), 100, 0), ("bias", ("bias",), 4000, 0)),
                                   settle=0.0)
    sources = [noisecheck.Source(None, "a", "bias", None),
               noisecheck.Source(None, "b", "stage", None)]
    paths = noisecheck.write_noise(tmp_path, sources, plan, period / 50, seed=7)
    data = np.loadtxt(paths[0])
    time, bias, stage = data[:, 0], data[:, 1], data[:, 2]
    off = time < plan[0][-1]
    assert np.all(bias[off] == 0) and np.all(stage == 0)

    # the integral of a two-sided density of 1/2 grows in variance as t/2
    on = bias[~off]
    spans = on[:on.size // 100 * 100].reshape(-1, 100)
    integrals = spans.sum(axis=1) * (period / 50)
    growth = np.var(integrals) / (100 * period / 50)
    print(f"variance growth {growth:.3f} /s per unit density, 0.5 expected")
    assert growth == pytest.approx(0.5, rel=0.1)


def test_files_hold_at_most_their_columns(tmp_path):
    plan = noisecheck.segment_plan(1e-9, (("all", ("bias",), 20, 0),), settle=0.0)
    sources = [noisecheck.Source(None, str(index), "bias", None) for index in range(35)]
    paths = noisecheck.write_noise(tmp_path, sources, plan, 2e-11)
    widths = [np.loadtxt(path).shape[1] - 1 for path in paths]
    longest = max(len(line) for path in paths for line in path.read_text().splitlines())
    assert widths == [16, 16, 3] and longest < 512


def test_segments_follow_one_another():
    plan = noisecheck.segment_plan(1e-9, (("off", (), 10, 0), ("bias", ("bias",), 20, 5)),
                                   settle=50e-9)
    assert plan[0][2:] == pytest.approx((50e-9, 50e-9, 60e-9))
    assert plan[1][2:] == pytest.approx((60e-9, 65e-9, 85e-9))


def _element(path="x1.xm1", model="sky130_fd_pr__nfet_01v8", nodes=("x1.d", "x1.g", "0", "0")):
    return noisecheck.Element(path, model, nodes)


def test_constant_source_line():
    rule = noisecheck.DensityRule(None, np.zeros(1), np.array([4e-24]))
    line = noisecheck.source_line(3, noisecheck.Source(_element(), "x1.xm1", "bias", rule))
    assert line == "Bnoise3 x1.d 0 I = v(nz3)*2.000000e-12"


def test_following_source_line_is_clamped_to_its_knots():
    rule = noisecheck.DensityRule("drain", np.array([0.0, 0.3]), np.array([4e-24, 1e-22]))
    line = noisecheck.source_line(0, noisecheck.Source(_element(), "x1.xm1", "stage", rule))
    print(line)
    assert "pwl(max(0,min(0.3,abs(v(x1.d)-v(0)))),0,2.000000e-12,0.3,1.000000e-11)" in line
    rule = noisecheck.DensityRule("gate", np.array([0.0, 1.0]), np.array([1e-28, 1e-22]))
    pmos = _element(model="sky130_fd_pr__pfet_01v8_lvt", nodes=("x1.d", "x1.g", "x1.s", "x1.s"))
    line = noisecheck.source_line(1, noisecheck.Source(pmos, "x1.xm1", "stage", rule))
    assert "max(v(x1.d),v(x1.s))-v(x1.g)" in line


def _own(density, gate, drain):
    points = len(density)
    terminals = np.column_stack([np.asarray(drain, dtype=float), np.asarray(gate, dtype=float),
                                 np.zeros(points), np.zeros(points)])
    return noisecheck.OwnNoise(_element(), np.asarray(density, dtype=float), np.ones(points),
                               terminals)


def test_density_rules():
    steady = noisecheck.density_rule(_own([1e-23, 1.01e-23, np.nan], [0.7] * 3, [0.1, 0.5, 0.9]))
    assert steady.variable is None and steady.density[0] == pytest.approx(1.005e-23)
    tail = noisecheck.density_rule(_own([4e-23, 1e-22, 7e-23], [0.75] * 3, [0.0, 0.35, 0.2]))
    assert tail.variable == "drain"
    assert list(tail.knots_v) == pytest.approx([0.0, 0.2, 0.35])
    assert list(tail.density) == pytest.approx([4e-23, 7e-23, 1e-22])
    switch = noisecheck.density_rule(_own([1e-28, 5e-23, 5.2e-23, 7e-23], [0.0, 0.9, 0.901, 1.5],
                                          [1.4, 0.5, 0.3, 0.0]))
    assert switch.variable == "gate" and switch.knots_v.size == 3
    assert switch.density[1] == pytest.approx(5.1e-23)


# netlist structure

DECK = """* title
.subckt cell a b n
XM1 a n mid 0 sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 mid n b 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cell
.subckt ring t0 t1 t2 vss
XNI0 s0 t0 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2
XNI1 s1 t1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2
XNI2 s2 t2 t0 vss sky130_fd_pr__nfet_01v8_lvt w=2
XNT0 s0 bias vss vss sky130_fd_pr__nfet_01v8 w=3
XNT1 s1 bias vss vss sky130_fd_pr__nfet_01v8 w=3
XNT2 s2 bias vss vss sky130_fd_pr__nfet_01v8 w=3
XBAD s1 bias vss vss sky130_fd_pr__nfet_01v8 w=3
.ends ring
.subckt top p q
Xcell p q inner cell
Xring t0 t1 t2 0 ring
XR1 p q 0 sky130_fd_pr__res_high_po w=1 l=10
.ends top
Xtop x 0 top
"""
TAPS = ["xtop.t0", "xtop.t1", "xtop.t2"]


def test_devices_take_their_parents_nodes():
    elements = noisecheck.kit_elements(DECK)
    assert elements["xtop.xcell.xm1"].nodes == ("x", "xtop.inner", "xtop.xcell.mid", "0")
    assert elements["xtop.xcell.xm2"].channel == ("xtop.xcell.mid", "0")
    assert elements["xtop.xr1"].kind == "res" and elements["xtop.xr1"].channel == ("x", "0")
    assert elements["xtop.xring.xni2"].nodes[1:3] == ("xtop.t2", "xtop.t0")


def test_stage_copies_follow_the_taps():
    elements = noisecheck.kit_elements(DECK)
    peers = noisecheck.stage_peers(elements, "xtop.xring.xni2", TAPS)
    assert [peer.path for peer in peers] == ["xtop.xring.xni2", "xtop.xring.xni0",
                                             "xtop.xring.xni1"]
    tails = noisecheck.stage_peers(elements, "xtop.xring.xnt0", TAPS)
    assert len(tails) == 3


def test_stage_copies_that_break_the_pattern_fail():
    broken = DECK.replace("XNI1 s1 t1 t2", "XNI1 s1 t2 t1")
    with pytest.raises(MeasurementError):
        noisecheck.stage_peers(noisecheck.kit_elements(broken), "xtop.xring.xni2", TAPS)
    with pytest.raises(MeasurementError):
        noisecheck.stage_peers(noisecheck.kit_elements(DECK), "xtop.xring.xbad", TAPS)
    missing = DECK.replace("XNT1 s1 bias vss vss sky130_fd_pr__nfet_01v8 w=3\n", "")
    with pytest.raises(MeasurementError):
        noisecheck.stage_peers(noisecheck.kit_elements(missing), "xtop.xring.xnt0", TAPS)


# device choice

def test_devices_are_chosen_by_their_share_of_each_group(monkeypatch):
    monkeypatch.setattr(noisecheck.characterise_ring, "STAGE_DEVICES", ("s1", "s2"))
    monkeypatch.setattr(noisecheck, "group_of",
                        lambda name, stage_devices=("s1", "s2"): "stage" if name in stage_devices
                        else "bias")
    white = {"b1": 90.0, "b2": 9.5, "b3": 0.4, "b4": 0.1, "s1": 1.0, "s2": 0.001}
    chosen = noisecheck.choose_devices(white, coverage=0.99)
    assert chosen == ["b1", "b2", "s1"]


# each device's own density

NOISE_DECK = """* ring noise
Vtap0 tap0 0 DC 0.5
.control
op
let p_0_a = 1
let n_0_a = 1
print p_0_a n_0_a
noise v(sense) vctrl dec 10 1000 1e+09 1
op
let p_1_a = 1
let n_1_a = 1
print p_1_a n_1_a
quit
.endc
.end
"""


def test_probe_deck_adds_a_probe_for_each_device_and_prints_its_terminals():
    elements = [_element(), _element("x1.xm2", nodes=("x1.e", "x1.g", "x1.d", "0"))]
    deck, nodes = noisecheck.probe_deck(NOISE_DECK, elements)
    print(deck)
    assert nodes == ["x1.d", "x1.e", "x1.g"]
    assert "Rprobe0 x1.d 0 1e+12\nRprobe1 x1.e x1.d 1e+12\n.control" in deck
    assert "let t_1_2 = v(x1.g)" in deck and "print t_1_0 t_1_1 t_1_2" in deck
    with pytest.raises(MeasurementError):
        noisecheck.probe_deck(NOISE_DECK.replace(".control\n", ""), elements)


def _noise_file(path, own, transfer, temperature_c):
    frequency = np.geomspace(1e3, 1e9, 61)
    probe = 4 * noisecheck.BOLTZMANN * (temperature_c + 273.15) / noisecheck.PROBE_OHM
    device = "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8"
    flicker = 1e-16 / frequency
    whole = own * transfer + flicker
    columns = {"frequency": frequency, "onoise_spectrum": whole + probe * transfer,
               device: whole, device + ".1overf": flicker,
               "onoise_rprobe0": np.full(frequency.size, probe * transfer)}
    lines = [" ".join(columns)] + [" ".join(f"{values[row]:.9e}" for values in columns.values())
                                   for row in range(frequency.size)]
    path.write_text("\n".join(lines) + "\n")


def test_own_density_is_the_device_noise_over_its_transfer(tmp_path):
    for point, transfer in enumerate((2.5, 0.04, 1e-12)):
        _noise_file(tmp_path / f"ring_noise_{point}.dat", 3e-23, transfer, 110.0)
    log = "\n".join(f"t_{point}_{index} = {0.1 * point + index:g}"
                    for point in range(3) for index in range(2))
    (own,) = noisecheck.own_noise(tmp_path, [_element()], ["x1.d", "x1.g"], 3, log, 110.0)
    print(own.density, own.transfer)
    assert own.density[:2] == pytest.approx([3e-23, 3e-23], rel=1e-6)
    assert np.isnan(own.density[2])
    assert own.terminals[1] == pytest.approx([0.1, 1.1, 0.0, 0.0])


def test_transient_deck_reads_the_files_and_keeps_the_step_control(monkeypatch, tmp_path):
    monkeypatch.setattr(noisecheck, "bench_netlist",
                        lambda corner, options: "* netlist\n" + options)
    corner = type("Corner", (), {"vdd": 1.71})()
    rule = noisecheck.DensityRule(None, np.zeros(1), np.array([1e-24]))
    sources = [noisecheck.Source(_element(), "x1.xm1", "bias", rule) for _ in range(20)]
    paths = [tmp_path / "noise_0.txt", tmp_path / "noise_1.txt"]
    deck = noisecheck.transient_deck(corner, 5, 1.05, sources, 1e-6, 1.6e-11, paths)
    print(deck)
    outputs = " ".join(f"%vd(nz{index} 0)" for index in range(16))
    assert f"Anoise0 [{outputs}] noisefile0" in deck
    assert "Anoise1 [%vd(nz16 0) %vd(nz17 0) %vd(nz18 0) %vd(nz19 0)] noisefile1" in deck
    assert 'file="noise_1.txt" amploffset=[0 0 0 0] amplscale=[1 1 1 1]' in deck
    assert "Bnoise19 x1.d 0 I = v(nz19)*" in deck
    assert "\nset xtrtol=7\nrun\n" in deck and ".option klu bypass=0" in deck
    quiet = noisecheck.transient_deck(corner, 5, 1.05, [], 1e-6, 1.6e-11)
    assert "Anoise" not in quiet and "xtrtol" not in quiet


def test_a_short_segment_is_measured_on_the_lags_it_holds():
    print("# 399 edges carry lags up to 99 cycles; 30 edges carry fewer than two lags")
    period = 1 / 625e6
    edges = [noisecheck.random_walk_edges(399, period, 1e-14, 1)]
    fitting = noisecheck.lags_within(edges)
    assert fitting[-1] <= 99 and fitting[-1] == noisecheck.LAGS[noisecheck.LAGS <= 99][-1]
    with pytest.raises(MeasurementError):
        noisecheck.lags_within([edges[0][:30]])
