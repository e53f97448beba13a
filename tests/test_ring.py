"""Ring bench tests"""

from pathlib import Path

import pytest

from daplaneclock.benches import ring
from daplaneclock.ngspice import Corner, SimulationError

DRAWN = """* extracted ring
.subckt ring vdd vring vss vbp vbn b0 b1 b2 b3 stby tap0 tap1 tap2 tap3 tap4
.ends ring
"""


def drawn_corner(tmp_path, text):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(text)
    return Corner("ss", 1.71, 110.0, Path(tmp_path / "h.spice"), netlist, tmp_path / "run", "")


def test_drawn_ring_is_joined_by_every_other_schematic(tmp_path):
    print("the ring's netlist gains the other blocks and keeps its own ring")
    joined = ring.with_schematics(drawn_corner(tmp_path, DRAWN))
    text = joined.netlist.read_text()
    assert text.startswith(DRAWN)
    assert text.lower().count(".subckt ring ") == 1
    for cell in ring.SCHEMATIC_CELLS:
        assert f".subckt {cell} " in text.lower()


def test_netlist_without_the_ring_fails(tmp_path):
    print("a netlist with no ring subcircuit is refused")
    with pytest.raises(SimulationError):
        ring.with_schematics(drawn_corner(tmp_path, "* empty\n"))


def test_netlist_that_already_holds_another_block_fails(tmp_path):
    print("a netlist that brings its own bias is refused, so no block is defined twice")
    text = DRAWN + ".subckt bias vdd vss ipump ivco\n.ends bias\n"
    with pytest.raises(SimulationError):
        ring.with_schematics(drawn_corner(tmp_path, text))


def test_netlist_in_the_run_folder_is_left_as_it_was(tmp_path):
    print("signoff's netlist beside the bench's files is not written over")
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(DRAWN)
    corner = Corner("ss", 1.71, 110.0, Path(tmp_path / "h.spice"), netlist, folder, "")
    joined = ring.with_schematics(corner)
    assert netlist.read_text() == DRAWN
    assert joined.netlist != netlist
