"""Operating points of the decks, and the bias block's start at each"""

import re
import sys

import pytest

from daplaneclock import decks
from daplaneclock.benches.common import sweep_plan
from daplaneclock.ngspice import (BYPASS_OPTIONS, ROOT, BiasCore, Corner, FloorMirror,
                                  SimulationError, StartCheck, _printing, run, start_check,
                                  start_faults, takes_operating_point, with_operating_point)

DECK = f"""* divider behind a source, with a cap on its tap
{BYPASS_OPTIONS}
V1 a 0 PULSE(1.2 0 5n 1n 1n 5n 20n)
R1 a b 1k
R2 b 0 3k
C1 b 0 1p
.subckt pair in out
R1 in mid 1k
R2 mid 0 1k
R3 mid out 1
.ends pair
X1 b c pair
.save v(b) v(c)
.tran 10p 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(b) v(c)
quit
.endc
.end
"""


def settings(deck):
    return dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", deck))


def test_free_nodes_take_their_operating_point(tmp_path):
    held = settings(with_operating_point(DECK, tmp_path, "divider"))
    # b sees 1.2 V through 1k into 3k parallel with the pair's 2k: 1.2 * 1.2k / 2.2k
    assert abs(float(held["b"]) - 1.2 * 1.2 / 2.2) < 1e-6
    # the pair halves b at its midpoint, inside it and on its unloaded output
    assert abs(float(held["x1.mid"]) - 0.5 * 1.2 * 1.2 / 2.2) < 1e-6
    assert abs(float(held["c"]) - 0.5 * 1.2 * 1.2 / 2.2) < 1e-6
    # the source's own node and ground take none
    assert "a" not in held and "0" not in held


def test_the_transient_starts_from_it(tmp_path):
    log = run(DECK, tmp_path, "divider")
    assert "gmin" not in log.lower()
    lines = (tmp_path / "out.txt").read_text().splitlines()
    first = [float(field) for field in lines[1].split()]
    assert abs(first[1] - 1.2 * 1.2 / 2.2) < 1e-3


def test_decks_that_need_none_are_left_alone(tmp_path):
    plain = DECK.replace(BYPASS_OPTIONS + "\n", "")
    assert with_operating_point(plain, tmp_path, "plain") == plain
    two = DECK.replace("run\n", "run\nalter R1 2k\ntran 10p 20n\n")
    assert with_operating_point(two, tmp_path, "two") == two
    static = DECK.replace(".tran 10p 20n\n", "")
    assert with_operating_point(static, tmp_path, "static") == static


def test_a_deck_keeps_its_own_initial_conditions(tmp_path):
    own = DECK.replace(".save v(b) v(c)\n", "R4 c d 1meg\nC2 d 0 1p\n.ic v(d)=0.3\n.save v(b) v(c)\n")
    deck = with_operating_point(own, tmp_path, "own")
    held = settings(deck)
    assert held["d"] == "0.3" and deck.count(".ic v(d)=") == 1
    assert abs(float(held["b"]) - 1.2 * 1.2 / 2.2) < 1e-3


# bias start-up check

sys.path.insert(0, str(ROOT / "tools"))
from header import header  # noqa: E402

CELLS = ["bias", "vtoi", "ring_supply", "ring", "phase_buffer", "feed_inverter", "feed_dummy",
         "prescaler", "count_cell", "program_logic", "swallow_logic", "pfd", "pump", "filter"]
FLOOR = FloorMirror("xoscillator.xvtoi", "vdd", "stby", ("xoscillator.xvtoi.fm",))
OSCILLATOR = StartCheck((BiasCore("xbias", "vdd"),), (FLOOR,))
# the oscillator level as drawn, whose V-to-I filters its floor
FILTERED_OSCILLATOR = StartCheck((BiasCore("xbias", "vdd"),),
                                 (FloorMirror("xoscillator.xvtoi", "vdd", "stby",
                                              ("xoscillator.xvtoi.fm", "xoscillator.xvtoi.fmf")),))
# started operating points of the oscillator bench's deck: vdd, nbias, vdd - pbias, floor diode
STARTED = {"tt": (1.80, 0.771, 0.818, 1.062), "ss": (1.71, 0.765, 0.784, 1.116),
           "ff": (1.89, 0.779, 0.831, 1.022), "ss_cold": (1.71, 0.771, 0.917, 0.992),
           "ff_hot": (1.71, 0.804, 0.744, 1.172), "ss_rc_low": (1.89, 0.847, 0.895, 1.297),
           "ff_rc_high": (1.71, 0.739, 0.767, 0.936)}


def levels(vdd=1.8, start=6e-8, startb=None, nbias=0.771, drop=0.818, floor=1.062, stby=0.0):
    return {"vdd": vdd, "xbias.start": start, "xbias.startb": vdd if startb is None else startb,
            "xbias.nbias": nbias, "xbias.pbias": vdd - drop, "xoscillator.xvtoi.fm": floor,
            "stby": stby}


def test_every_started_corner_passes():
    print("# started bias at every corner and crossing")
    for corner, (vdd, nbias, drop, floor) in STARTED.items():
        found = start_faults(OSCILLATOR, levels(vdd, nbias=nbias, drop=drop, floor=floor))
        assert found == [], corner


def test_a_latch_that_has_not_flipped_fails():
    print("# half started at ff as it was found once, and the held latch of -40 C")
    faults = start_faults(OSCILLATOR, levels(1.89, start=0.70, startb=1.2, floor=0.93))
    assert [fault.split()[0] for fault in faults] == ["xbias.start", "xbias.startb"]
    faults = start_faults(OSCILLATOR, levels(1.89, start=0.816, startb=0.014, nbias=0.842,
                                             drop=0.926, floor=1.155))
    assert [fault.split()[0] for fault in faults] == ["xbias.start", "xbias.startb"]


def test_a_core_or_floor_without_its_current_fails():
    print("# core near zero current, then a floor diode at a tenth of its current")
    faults = start_faults(OSCILLATOR, levels(start=0.0, nbias=0.30, drop=0.20, floor=0.40))
    assert [fault.split()[0] for fault in faults] == ["xbias.nbias", "vdd", "xoscillator.xvtoi.fm"]
    assert "0.200 V, outside 0.65 to 1.05 V" in faults[1]
    faults = start_faults(OSCILLATOR, levels(floor=0.73))
    assert faults == ["xoscillator.xvtoi.fm 0.730 V, outside 0.85 to 1.4 V"]


def test_a_floor_in_standby_is_not_judged():
    print("# floor diode at 0.2 V passes in standby and fails out of it")
    assert start_faults(OSCILLATOR, levels(floor=0.2, stby=1.8)) == []
    assert len(start_faults(OSCILLATOR, levels(floor=0.2, stby=0.0))) == 1


def test_a_filtered_floor_must_agree_with_its_diode():
    print("# fm and fmf within 10 mV")
    nodes = ("xvtoi.fm", "xvtoi.fmf")
    check = StartCheck((BiasCore("xbias", "vdd"),), (FloorMirror("xvtoi", "vdd", "stby", nodes),))
    held = levels()
    held.update({"xvtoi.fm": 1.07, "xvtoi.fmf": 1.068})
    assert start_faults(check, held) == []
    held["xvtoi.fmf"] = 0.93
    assert start_faults(check, held) == ["xvtoi.fm and xvtoi.fmf 1.070 and 0.930 V, more than "
                                         "10 mV apart"]


def test_absent_nodes_fail():
    print("# a node without a voltage, and a V-to-I without a floor node")
    held = levels()
    del held["xbias.startb"]
    assert start_faults(OSCILLATOR, held) == ["xbias.startb absent"]
    bare = StartCheck(OSCILLATOR.cores, (FloorMirror("xvtoi", "vdd", "stby", ()),))
    assert start_faults(bare, levels()) == ["xvtoi holds none of the floor nodes fm, fmf"]


def cells_corner(tmp_path, extra=""):
    header_path = tmp_path / "header.spice"
    header_path.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
                     + extra)
    return Corner("tt", 1.8, 25.0, header_path, cells, tmp_path, "1")


def test_the_bias_block_is_found_at_the_top_and_in_the_pll(tmp_path):
    print("# node paths of the oscillator deck and the whole PLL")
    corner = cells_corner(tmp_path)
    segments, _ = sweep_plan([3])
    check = start_check(decks.oscillator_deck(corner, segments, 0.9, 1.8, 20e-12), tmp_path)
    assert check == FILTERED_OSCILLATOR
    check = start_check(decks.loop_deck(corner, 1.8, 8e-6, 32e-12), tmp_path)
    assert check.cores == (BiasCore("xpll.xbias", "xpll.vdd_bias"),)
    assert check.floors == (FloorMirror("xpll.xoscillator.xvtoi", "xpll.xoscillator.vdd_vtoi",
                                        "stby", ("xpll.xoscillator.xvtoi.fm",
                                                 "xpll.xoscillator.xvtoi.fmf")),)
    assert start_check(decks.preset_deck(corner, 1.8), tmp_path) is None


FILTERED = """.subckt vtoi vdd vss vctrl ifloor stby vbp vbn
XPFD ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4
XPFM fm ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4
XNFD fm fm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
XRF fm fmf vss sky130_fd_pr__res_xhigh_po w=0.35 l=110
XNFO fo fmf vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
.ends vtoi
"""
BARE = "Xbias vdd 0 ipump ivco bias\nXvtoi vdd 0 vctrl ivco stby vbp vbn vtoi\n"


def test_floor_nodes_follow_the_v_to_i_that_is_there(tmp_path):
    print("# a filtered floor adds fmf; a V-to-I with neither node gives a check that fails")
    bias = (ROOT / "circuits" / "bias.spice").read_text()
    check = start_check(bias + FILTERED + BARE)
    assert check.floors[0].nodes == ("xvtoi.fm", "xvtoi.fmf")
    renamed = FILTERED.replace(" fm", " fg").replace("fmf", "fgf")
    check = start_check(bias + renamed + BARE)
    assert check.floors[0].nodes == () and start_faults(check, levels())


def test_a_bias_block_without_its_nodes_fails(tmp_path):
    print("# bias without its subcircuit or its latch; behavioural bias is no bias block")
    with pytest.raises(SimulationError, match="xbias has no subcircuit"):
        start_check(BARE)
    bias = (ROOT / "circuits" / "bias.spice").read_text().replace("startb", "hold")
    with pytest.raises(SimulationError, match="xbias has no node startb"):
        start_check(bias + BARE)
    behavioural = (ROOT / "benches" / "behavioural" / "bias_behavioural.spice").read_text()
    assert start_check(behavioural + BARE.replace(" bias\n", " bias_behavioural\n")) is None


def bias_decks(corner):
    """Every deck builder that carries the bias block."""
    from daplaneclock.benches import pump, relock, supply, tuning
    from daplaneclock.characterise import filter as characterise_filter
    from daplaneclock.characterise import pump as characterise_pump
    from daplaneclock.characterise import ring as characterise_ring
    segments, _ = sweep_plan([3])
    plan = characterise_ring.kick_plan(1.6e-9)
    return {
        "oscillator": decks.oscillator_deck(corner, segments, 0.9, 1.8, 20e-12),
        "loop": decks.loop_deck(corner, 1.8, 8e-6, 32e-12),
        "pflag": decks.pflag_deck(corner, 1e-9),
        "tuning": tuning.tuning_deck(corner, 0.9, 20e-12, ["v(ph0)"]),
        "supply": supply.supply_deck(corner, 5, 0.9, 8e-12),
        "pump oscillator": pump.oscillator_part_deck(corner, 0.9, 5, 100e-9, 20e-12),
        "pump detector": pump.detector_deck(corner, 5, 0.9, [0.0, 1e-9]),
        "relock": relock.restart_deck(corner, 5, 0.9, relock.Timeline(20e-6), 30e-12),
        "ring sensitivity": characterise_ring.ring_isf_deck(corner, 5, 0.9, plan, 16e-12),
        "ring noise": characterise_ring.ring_noise_deck(corner, 5, 0.9,
                                                        [[0.0, 1.8, 0.0, 1.8, 0.9]] * 2),
        "pump currents": characterise_pump.pump_current_deck(corner, 0.9, 1),
        "standby leakage": characterise_pump.standby_leakage_deck(corner, 0.9, 1),
        "pump noise": characterise_pump.pump_noise_deck(corner, 0.9, 1),
        "net charge": characterise_pump.charge_deck(corner, 0.9, 1),
        "filter": characterise_filter.filter_deck(corner, 0.9),
        "resistor noise": characterise_filter.resistor_noise_deck(corner, 0.9),
    }


def test_every_deck_with_the_bias_block_shows_its_start(tmp_path):
    print("# each deck takes a checked operating point or prints the bias at each of its own")
    from daplaneclock.characterise import ring_supply
    corner = cells_corner(tmp_path)
    for name, deck in bias_decks(corner).items():
        check = start_check(deck, tmp_path)
        assert check is not None and check.cores, name
        if takes_operating_point(deck):
            print(f"{name}: operating point from a run without bypass")
            continue
        printed = _printing(deck, check)
        assert printed is not None, name
        prints = [line for line in printed.splitlines() if line.startswith("print v(vdd)")]
        print(f"{name}: {len(prints)} printed operating points")
        assert prints, name
    for deck in (ring_supply.ac_deck(corner, 1e-3), ring_supply.noise_deck(corner, 1e-3),
                 ring_supply.power_up_deck(corner, 1e3)):
        assert start_check(deck, tmp_path) is None


# a tt deck of the bias block with the V-to-I on its oscillator output and a pump diode
BIAS_DECK = f"""* bias block and its loads
{header("tt")}{BYPASS_OPTIONS}
.include {ROOT / "circuits" / "bias.spice"}
.include {ROOT / "circuits" / "vtoi.spice"}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 0.9
Vstby stby 0 0
Vsettle settle 0 0
Xbias vdd 0 ipump ivco bias
Xpumpdiode ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvtoi vdd 0 vctrl ivco settle stby vbp vbn vtoi
.save v(ivco)
.tran 1n 10n
.control
run
quit
.endc
.end
"""
# where the oscillator bench's ff deck once stopped
HALF_STARTED = ".ic v(xbias.start)=0.7\n.tran"


def test_a_started_bias_passes_and_a_half_started_one_fails(tmp_path):
    print("# transient at tt from a checked operating point: started, then the latch held at 0.7 V")
    run(BIAS_DECK, tmp_path / "started", "bias")
    assert (tmp_path / "started" / "bias.op.raw").is_file()
    with pytest.raises(SimulationError) as failure:
        run(BIAS_DECK.replace(".tran", HALF_STARTED, 1), tmp_path / "half", "bias")
    assert "operating point of bias" in str(failure.value)
    assert "xbias.start 0.700 V, above 0.1 V" in str(failure.value)


def test_printed_operating_points_are_judged(tmp_path):
    print("# op deck at tt: started, then the latch held by a source; a transient without bypass")
    op_deck = re.sub(r"(?s)\.save.*?\.control\nrun\n", ".control\nop\n",
                     BIAS_DECK.replace(BYPASS_OPTIONS, ""))
    log = run(op_deck, tmp_path / "op", "bias")
    assert float(re.search(r"(?m)^v\(xbias\.start\) = (\S+)", log).group(1)) < 0.01
    held = op_deck.replace("Xbias ", "Vhold xbias.start 0 0.7\nXbias ", 1)
    with pytest.raises(SimulationError, match=r"operating point 1 of 1 .*xbias\.start 0\.700 V"):
        run(held, tmp_path / "held", "bias")
    transient = BIAS_DECK.replace(BYPASS_OPTIONS, "").replace(".tran", HALF_STARTED, 1)
    with pytest.raises(SimulationError, match=r"xbias\.start 0\.700 V"):
        run(transient, tmp_path / "transient", "bias")


def test_a_deck_whose_operating_point_can_not_be_read_fails(tmp_path):
    print("# bias deck with an AC sweep alone, and with_operating_point on a deck it leaves alone")
    sweep = BIAS_DECK.replace(BYPASS_OPTIONS, "").replace(".tran 1n 10n", ".ac dec 2 1k 1meg")
    with pytest.raises(SimulationError, match="no op or transient"):
        run(sweep, tmp_path, "sweep")
    assert not (tmp_path / "sweep.log").exists()
    with pytest.raises(SimulationError, match="takes no operating point"):
        with_operating_point(sweep, tmp_path, "sweep")
