"""Model bench groups, figure of merit and switching noise"""

import math
from pathlib import Path

import numpy as np
import pytest

from daplaneclock.benches import model as bench
from daplaneclock.characterise import switching
from daplaneclock.measure import MeasurementError
from model import ModelError, noise
from model.plan import plan_parameters

CASES = Path(__file__).resolve().parent / "cases"
SOURCES = ("pump", "resistor", "ring_supply", "divider", "detector", "reference_buffer",
           "phase_buffer")
FILTERED_FLOOR = ("xrf", "xcf", "xnfb", "xpfb", "xnfs", "xpfp")


def recorded_names():
    lines = (CASES / "model_ring_noise_names.txt").read_text().splitlines()
    return [line for line in lines if line and not line.startswith("#")]


def group(name):
    return noise.group_of(name, bench.NOISE_GROUPS)


# group table

def test_every_recorded_row_lands_in_exactly_one_group():
    names = recorded_names() + list(SOURCES) + [f"xoscillator.xvtoi.{name}"
                                                for name in FILTERED_FLOOR]
    found = {}
    for name in names:
        found.setdefault(group(name), []).append(name)
    for name, members in found.items():
        print(f"{name}: {len(members)} rows")
    # the drawn ring of this record ties its outer fingers as dummies, so extraction keeps none
    assert set(found) | {bench.DUMMIES} == {item.name for item in bench.NOISE_GROUPS}


@pytest.mark.parametrize("name, expected", [
    ("xoscillator.xring.xnt4", "nmos_chain"), ("xoscillator.xvtoi.xnd", "nmos_chain"),
    ("xoscillator.xring.xnd", "nmos_chain"), ("xoscillator.xring.xnlb", "nmos_chain"),
    ("xoscillator.xring.xnw3", "nmos_chain"), ("xoscillator.xring.xpd", "pmos_legs"),
    ("xoscillator.xvtoi.xpm", "pmos_legs"), ("xoscillator.xring.xplb", "pmos_legs"),
    ("xoscillator.xring.xpw0", "pmos_legs"), ("xbias.xm12", "floor_path"),
    ("xbias.xr1", "floor_path"), ("xoscillator.xvtoi.xnfd", "floor_path"),
    ("xoscillator.xvtoi.xnfs", "floor_path"), ("xoscillator.xring.xni4", "inverters_input"),
    ("xoscillator.xvtoi.xrv", "inverters_input"), ("xoscillator.xring.xpp3", "inverters_input"),
    ("xoscillator.xvtoi.xpu", "inverters_input"), ("ring_supply", "ring_supply"),
    ("pump", "pump"), ("resistor", "resistor"), ("detector", "divider_buffers"),
    ("xoscillator.xbuffer2.xp4c", "divider_buffers"),
    ("xoscillator.xfeed0.xmn", "divider_buffers"),
    ("xoscillator.xdummy3.xmp", "divider_buffers"), ("xpumpdiode", "bench_loads"),
    ("rband2", "bench_loads"), ("xdclkloadn", "bench_loads"),
    ("xoscillator.xring.x63", "dummies")])
def test_rows_land_in_their_groups(name, expected):
    assert group(name) == expected


@pytest.mark.parametrize("name", ["xoscillator.xvtoi.xnew", "xoscillator.xring.xrn0",
                                  "xfilter.xr1", "noise_floor"])
def test_an_unknown_row_fails(name):
    with pytest.raises(ModelError, match="no group"):
        group(name)


RING_NETLIST = """* drawn ring
.subckt ring vdd vring vss vbp vbn
XND vbn_ring vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
X187 vbn_ring vbn_ring vbn_ring vss sky130_fd_pr__nfet_01v8 w=3.38 l=0.3
X12 sn2 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=3.38 l=0.3
.ends ring
"""


def test_shorted_devices_are_the_ring_devices_on_one_net():
    assert bench.shorted_devices(RING_NETLIST) == {"xoscillator.xring.x187"}
    with pytest.raises(MeasurementError):
        bench.shorted_devices(RING_NETLIST.replace("ring", "rung"))


def test_a_numbered_device_that_carries_current_fails_the_split():
    parameters = plan_parameters()
    kicks = np.arange(20) / 20
    ring = noise.RingNoise(625e6, kicks, np.full(20, 1e-4), [0.0, 0.5],
                           [[1e-22, 1e-22], [1e-22, 1e-22]], [[0.0, 0.0], [0.0, 0.0]])
    phase = noise.phase_noise(parameters, ring=ring)
    shorted = bench.shorted_devices(RING_NETLIST)
    names = ["xoscillator.xring.xnd", "xoscillator.xring.x187"]
    _, shares = bench.group_jitter(parameters, phase, ring, names, shorted)
    assert shares["nmos_chain"] == pytest.approx(shares["dummies"], rel=1e-9)
    assert shares["pump"] == 0
    with pytest.raises(MeasurementError, match="x12"):
        bench.group_jitter(parameters, phase, ring, ["xoscillator.xring.xnd",
                                                     "xoscillator.xring.x12"], shorted)


# figure of merit

def test_figure_of_merit_of_known_jitter_and_power():
    assert bench.figure_of_merit_db(10e-12, 10e-3) == pytest.approx(-210.0, abs=1e-9)
    assert bench.figure_of_merit_db(20e-12, 10e-3) == pytest.approx(-210 + 20 * math.log10(2))
    assert bench.figure_of_merit_db(10e-12, 20e-3) == pytest.approx(-210 + 10 * math.log10(2))
    for jitter, power in ((0.0, 1e-3), (1e-12, -1e-3), (float("nan"), 1e-3)):
        with pytest.raises(MeasurementError):
            bench.figure_of_merit_db(jitter, power)


# switching nodes

CELLS = """* two cells
.subckt nand2 vdd vss a b out
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends nand2
.subckt pair vdd vss in out
Xfirst vdd vss in in inner nand2
Xsecond vdd vss inner
+ in out nand2
C1 inner vss 2f $ estimated wire load
.ends pair
"""


def test_held_nodes_are_ports_and_gates_and_stack_nodes_stay_free():
    cells = switching.subcircuits([CELLS])
    assert cells["pair"][0] == ["vdd", "vss", "in", "out"]
    devices = switching.leaves(cells, "pair", "xp.", ["vdd", "0", "a", "z"])
    assert ("xp.xsecond.xmna", ["z", "xp.inner", "xp.xsecond.mid", "0"],
            "sky130_fd_pr__nfet_01v8") in devices
    held, free = switching.held_nodes(cells, ["Xp vdd 0 a z pair"])
    assert held == ["a", "z", "xp.inner"]
    assert free == ["xp.xfirst.mid", "xp.xsecond.mid"]
    with pytest.raises(MeasurementError):
        switching.held_nodes(cells, ["Xp vdd 0 a pair"])
    with pytest.raises(MeasurementError):
        switching.held_nodes(cells, ["Xp vdd 0 a z pear"])


def test_flicker_and_white_are_split_from_a_total():
    frequency = np.geomspace(1e4, 1e9, 26)
    white, scale, alpha = 4e-24, 3e-20 * 1e4 ** 0.85, 0.85
    found = switching.white_and_flicker(frequency, white + scale * frequency ** -alpha)
    middle = 1e5
    assert found[0] == pytest.approx(white, rel=1e-3)
    assert found[1] == pytest.approx(scale * middle ** (1 - alpha), rel=1e-3)
    wide = switching.white_and_flicker(frequency, white + scale * frequency ** -alpha, (1e4, 1e8))
    assert wide[1] == pytest.approx(scale * 1e6 ** (1 - alpha), rel=1e-3)
    for density in (np.full(26, -1.0), np.full(3, 1.0), np.r_[np.ones(25), np.nan]):
        with pytest.raises(MeasurementError):
            switching.white_and_flicker(frequency[:density.size], density)


def ramp(time, start, slope, vdd, rising=True):
    wave = np.clip((time - start) * slope, 0, vdd)
    return wave if rising else vdd - wave


def test_chain_edges_walk_back_from_the_last_node():
    vdd = 1.8
    time = np.arange(0, 4e-9, 2e-12)
    wave = {"time": time,
            "v(a)": ramp(time, 1.0e-9, 9e9, vdd),
            "v(b)": ramp(time, 1.1e-9, 18e9, vdd, rising=False),
            "v(c)": ramp(time, 1.2e-9, 12e9, vdd)}
    # an earlier edge of a that the walk must pass over
    wave["v(a)"] = np.where(time < 0.3e-9, vdd, wave["v(a)"])
    chain = (("a", "divider"), ("b", "divider"), ("c", "detector"))
    edges = switching.chain_edges(wave, chain, 1.2e-9 + 0.9 / 12e9, vdd, ["a", "b", "c"])
    print("edges at " + ", ".join(f"{edge.time_s * 1e9:.4f} ns" for edge in edges))
    assert [edge.node for edge in edges] == ["a", "b", "c"]
    assert edges[0].time_s == pytest.approx(1.0e-9 + 0.9 / 9e9, abs=1e-15)
    assert edges[1].time_s == pytest.approx(1.1e-9 + 0.9 / 18e9, abs=1e-15)
    assert [edge.slope_v_per_s for edge in edges] == pytest.approx([9e9, 18e9, 12e9], rel=1e-6)
    assert edges[2].levels["a"] == pytest.approx(vdd)
    assert edges[1].levels["b"] == pytest.approx(vdd / 2, abs=1e-6)

    # a stage that switched too long before its output fails
    late = dict(wave, **{"v(c)": ramp(time, 2.5e-9, 12e9, vdd)})
    with pytest.raises(MeasurementError, match="b does not switch"):
        switching.chain_edges(late, chain, 2.5e-9 + 0.9 / 12e9, vdd, ["a", "b", "c"])


def test_tap_points_repeat_one_cycle():
    points = np.array(switching.tap_points([0.0, 1.0, 2.0, 1.0], 4e-9, 2).split(),
                      dtype=float).reshape(-1, 2)
    assert points[:, 0] == pytest.approx(np.arange(9) * 1e-9)
    assert list(points[:, 1]) == [0.0, 1.0, 2.0, 1.0, 0.0, 1.0, 2.0, 1.0, 0.0]
