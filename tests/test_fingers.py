"""Finger joining tests"""

import shutil
import sys
from pathlib import Path

import pytest

from daplaneclock.fingers import (NetlistError, join_fingers, joined_copy, netlist_source,
                                  schematic_names, spice_number)
from daplaneclock.ngspice import measured, run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from header import header  # noqa: E402

DRAWN = """* ring, extracted by Magic
.subckt ring vdd vring vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=1.2 w=1 l=0.3
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.8 as=0.4 ps=2.0 w=1 l=0.3
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=1.2 w=2 l=0.3
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
C0 a vss 1.5f
.ends ring
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_join_with_their_junctions_on_their_own_nets():
    print("two 1 um fingers, one flipped, join into m=2; the 2 um finger stays apart")
    found = devices(join_fingers(DRAWN))
    assert set(found) == {"X0", "X2"}
    assert "w=1 l=0.3 mult=2 m=2" in found["X0"]
    # drain a gets 0.2 + 0.4 and source vss 0.1 + 0.3, half a copy each
    assert found["X0"].split()[1:4] == ["a", "g", "vss"]
    assert "ad=0.3 pd=1.8 as=0.2 ps=1.5" in found["X0"]
    assert "w=2 l=0.3 mult=1 m=1" in found["X2"]


def test_shorted_dummy_is_dropped_and_other_lines_stay():
    print("a device on one net is dropped; the capacitor and subcircuit lines stay in order")
    text = join_fingers(DRAWN)
    assert "X3" not in text
    lines = text.splitlines()
    assert lines[0] == "* ring, extracted by Magic"
    assert lines[-2:] == ["C0 a vss 1.5f", ".ends ring"]


def test_schematic_blocks_keep_their_repeated_devices():
    print("two parallel devices of a schematic block stay two devices")
    text = DRAWN.replace(".subckt ring vdd vring vss a b", ".subckt phase_buffer vdd vring vss a b").replace(
        ".ends ring", ".ends phase_buffer")
    assert join_fingers(text) == text


def test_device_with_other_parameters_is_kept_as_written():
    print("a schematic device with nf is left alone")
    line = "X9 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=2 ad=0.1 as=0.1 pd=1 ps=1"
    text = f".subckt ring a g vss\n{line}\n.ends ring\n"
    assert join_fingers(text) == text


def test_garbled_parameter_fails(tmp_path):
    print("a parameter with no number is refused")
    with pytest.raises(NetlistError):
        join_fingers(".subckt ring a g vss\n"
                     "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=x as=0.1 ps=1.2 w=1 l=0.3\n")
    with pytest.raises(NetlistError):
        join_fingers(".subckt ring a g vss\n"
                     "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad pd=1 as=0.1 ps=1.2 w=1 l=0.3\n")


def test_scaled_perimeter_joins_with_its_scale():
    print("a perimeter written as 1.06744k reads as 1067.44 and joins the flipped finger's drain")
    text = DRAWN.replace("ad=0.3 pd=1.8 as=0.4 ps=2.0", "ad=0.3 pd=1.8 as=0.4 ps=1.06744k")
    assert "pd=534.52" in devices(join_fingers(text))["X0"]


def test_spice_numbers_take_their_scale():
    print("scale suffixes, case and trailing units")
    assert spice_number("1.5k") == pytest.approx(1500)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("4uA") == pytest.approx(4e-6)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    for garbled in ("k", "1.2.3", "x1", ""):
        assert spice_number(garbled) is None


def test_joined_copy_is_written_beside(tmp_path):
    print("the copy goes into the run folder and the source is untouched")
    source = tmp_path / "ring.spice"
    source.write_text(DRAWN)
    copy = joined_copy(source, tmp_path / "run")
    assert copy.parent == tmp_path / "run"
    assert source.read_text() == DRAWN
    assert "m=2" in copy.read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_kit_device_takes_the_multiplier(tmp_path):
    print("three fingers and their joined device draw the same current in ngspice")
    fingers = "\n".join([".subckt ring d g"] + [
        f"X{index} d g 0 0 sky130_fd_pr__nfet_01v8 ad=0.135 pd=1.2 as=0.135 ps=1.2 w=0.9 l=0.3"
        for index in range(3)] + [".ends ring"])
    joined = join_fingers(fingers + "\n")
    assert "m=3" in joined
    currents = []
    for name, devices_text in (("fingers", fingers), ("joined", joined)):
        deck = "\n".join([f"* {name}", header("tt"), "Vd d 0 1.8", "Vg g 0 0.9",
                          devices_text, "Xring d g ring",
                          ".control", "op", "print -i(vd)", ".endc", ".end"])
        log = run(deck, tmp_path / name, name)
        currents.append(measured(log, "-i(vd)"))
    assert currents[0] > 30e-6
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)


def test_joined_device_takes_its_schematic_name():
    print("the joined fingers are named after the schematic device on the same nets")
    schematic = (".subckt ring vdd vss a b\n"
                 "XNT0 vss g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 $ starving\n"
                 ".ends ring\n")
    names = schematic_names(schematic)
    single = "\n".join(line for line in DRAWN.splitlines() if not line.startswith("X2 "))
    found = devices(join_fingers(single, names=names))
    assert set(found) == {"XNT0"}
    assert "mult=2 m=2" in found["XNT0"]
    # fingers of two widths on the same nets can't both take one name
    with pytest.raises(NetlistError):
        join_fingers(DRAWN, names=names)


def test_parallel_schematic_devices_fail_the_naming():
    print("a schematic with two devices on the same nets can't name fingers")
    schematic = (".subckt ring vdd vss a b\n"
                 "XN1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n"
                 "XN2 vss g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n.ends ring\n")
    with pytest.raises(NetlistError):
        schematic_names(schematic)


def test_netlist_source_names_an_extracted_ring(tmp_path):
    print("a netlist with Magic's ring reads as extracted, another as schematic")
    drawn, schematic = tmp_path / "drawn.spice", tmp_path / "schematic.spice"
    drawn.write_text(DRAWN)
    schematic.write_text(DRAWN.replace(", extracted by Magic", ""))
    assert netlist_source(drawn) == "ring extracted"
    assert netlist_source(schematic) == "schematic"
