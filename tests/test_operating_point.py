"""The operating point that a transient deck with bypass takes from a run without it"""

import re

from daplaneclock.ngspice import BYPASS_OPTIONS, run, with_operating_point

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
