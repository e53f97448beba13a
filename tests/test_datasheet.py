"""Datasheet generator tests"""

import csv
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

FLOW = {"setup_slack_slow_ns": 12.5, "hold_slack_slow_ns": 0.31, "setup_slack_fast_ns": 25.0,
        "hold_slack_fast_ns": 0.12, "route_violations": 0, "antenna_violations": 0,
        "design_area_um2": 5321.0, "die_area_um2": 10000.0, "cell_count": 612}
FLOW_ROWS = {"flow_setup_slow": "setup_slack_slow_ns", "flow_hold_slow": "hold_slack_slow_ns",
             "flow_setup_fast": "setup_slack_fast_ns", "flow_hold_fast": "hold_slack_fast_ns",
             "flow_route": "route_violations", "flow_antenna": "antenna_violations"}
LEAF = """\
.param side = {sqrt(100)}
.subckt leaf vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ plain
XM2 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
XR1 a b vss sky130_fd_pr__res_high_po w=1 l=20
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
C2 a vss 10f
.ends leaf
.subckt top vdd vss
X1 vdd vss n1 leaf
X2 vdd vss n2
+ leaf
.ends top
"""


def rows():
    return datasheet.rows_of(datasheet.CONFIG)


def row_value(name, corner):
    """A distinct figure for each row and corner."""
    return 10 + len(name) + datasheet.CORNERS.index(corner) / 10


def make_run(folder, flow=False, power=True):
    """A sign-off run folder with every row met, shaped as signoff leaves it."""
    items, notes, values = [], [], []
    for row in rows():
        name = row["name"]
        is_flow = row["figure"].startswith("flow.")
        corners = row.get("corners", datasheet.CORNERS)
        if row.get("stretch"):
            notes.append(f"stretch row {name}, met on the schematic: 1 (at least 0) at tt")
        elif is_flow and not flow:
            items.append({"name": name, "status": "fail",
                          "text": "there is no [[bench]] named flow yet",
                          "pending": "not built yet: the flow script"})
        else:
            items.append({"name": name, "status": "pass", "text": "met"})
        if is_flow and not flow:
            continue
        for corner in corners:
            if is_flow:
                values.append((name, corner, FLOW[FLOW_ROWS[name]]))
            elif row.get("samples"):
                for sample in range(1, row["samples"] + 1):
                    values.append((name, f"{corner} sample {sample}", sample))
            elif name == "relock":
                values.append((name, f"{corner} temp=110", row_value(name, corner)))
            else:
                values.append((name, corner, row_value(name, corner)))
    report = {"version": "test", "name": "daplaneclock", "verdict": "OPEN",
              "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for name, where, value in values:
            writer.writerow([name, where, value, "", "schematic"])
    if flow:
        log = folder / "spec" / "flow" / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("# flow\n" + "".join(f"{name} = {value}\n" for name, value in FLOW.items()))
    if power:
        write_power(folder, {block: 0.5 for block in datasheet.POWER_BLOCKS})
    write_ring_supply(folder)
    write_noise(folder, {group.name: 1.0 + index for index, group
                         in enumerate(datasheet.NOISE_GROUPS)})
    return folder


def write_noise(folder, groups, total=None, merit=True):
    """The model bench's log at ss with its jitter by group."""
    log = folder / "spec" / "model" / "ss" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    total = math.sqrt(sum(value ** 2 for value in groups.values())) if total is None else total
    text = "# model at ss\n" + "".join(f"rj_group_{name}_ps = {value:g}\n"
                                       for name, value in groups.items())
    text += f"rj_rms_ps = {total:.9g}\n"
    if merit:
        text += "power_mw = 7.25\nfom_db = -193.1\n"
    log.write_text(text)


def write_ring_supply(folder, skip=None):
    """Logs of the rail and supply benches at every corner, a distinct figure each."""
    for corner in datasheet.CORNERS:
        rail = folder / "spec" / "rail" / corner / "command.log"
        rail.parent.mkdir(parents=True, exist_ok=True)
        rail.write_text("".join(f"{name} = {index + datasheet.CORNERS.index(corner) / 10:g}\n"
                                for index, (name, _) in enumerate(datasheet.RING_SUPPLY_FIGURES)
                                if name != skip))
        supply = folder / "spec" / "supply" / corner / "command.log"
        supply.parent.mkdir(parents=True, exist_ok=True)
        supply.write_text(f"jitter_pp_ps = 20\nrejection_db = {18 + len(corner)}\n")


def write_power(folder, blocks, total=None):
    log = folder / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    total = sum(blocks.values()) if total is None else total
    log.write_text("# loop at tt\npower_mw = %g\n" % total
                   + "".join(f"power_{block}_mw = {value:g}\n" for block, value in blocks.items()))


def make_gds(path, width=10.0, height=20.0):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(1.0, -2.0, 1.0 + width, -2.0 + height))
    layout.write(str(path))
    return path


def table_row(lines, name):
    """Cells of one list-table row, from its first cell on."""
    start = lines.index(f"   * - ``{name}``")
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


# area

def test_expressions_evaluate_and_garbled_ones_fail():
    print("# parameter expressions")
    assert datasheet.evaluate("{sqrt(a)*2 + 1}", {"a": 16.0}) == pytest.approx(9.0)
    assert datasheet.evaluate("3^2", {}) == pytest.approx(9.0)
    for text in ("{unknown*2}", "{__import__('os')}", "1/0", "w"):
        with pytest.raises(DatasheetError):
            datasheet.evaluate(text, {})


def test_device_areas_of_a_known_netlist():
    print("# device areas of a two-level netlist")
    cells = datasheet.parse_netlists([LEAF])
    leaf = datasheet.cell_area(cells, "leaf")
    assert leaf.gate == pytest.approx(2 * 0.5 + 2 * 1 * 0.15)
    assert leaf.resistor == pytest.approx(20.0)
    assert leaf.mim == pytest.approx(100.0)
    assert leaf.mim_footprint == pytest.approx((10 + 1.48) ** 2)
    top = datasheet.cell_area(cells, "top")
    assert top.gate == pytest.approx(2 * leaf.gate)
    assert datasheet.instance_counts(cells, "top", {"leaf"})["leaf"] == 2


def test_gate_capacitor_is_told_from_a_transistor():
    print("# drain, source and bulk on one net make a gate capacitor; a diode-connected device does not")
    cells = datasheet.parse_netlists([".subckt caps a g vss\n"
                                      "XC1 vss g vss vss sky130_fd_pr__nfet_01v8 w=30 l=15\n"
                                      "XM1 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
                                      ".ends caps\n"])
    area = datasheet.cell_area(cells, "caps")
    assert area.gate_capacitor == pytest.approx(450.0)
    assert area.gate == pytest.approx(1.0)


def test_netlist_without_a_size_or_with_a_garbled_one_fails():
    print("# unusable device lines")
    def cell(line):
        return f".subckt bad a vss\n{line}\n.ends bad\n"

    with pytest.raises(DatasheetError, match="two"):
        datasheet.parse_netlists([cell("XM1 a a vss vss sky130_fd_pr__nfet_01v8 w=two l=0.5")])
    for line in ("XM1 a a vss vss sky130_fd_pr__nfet_01v8 l=0.5",
                 "XD1 a vss sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1"):
        cells = datasheet.parse_netlists([cell(line)])
        with pytest.raises(DatasheetError):
            datasheet.cell_area(cells, "bad")


def test_drawn_box_of_a_known_gds(tmp_path):
    print("# bounding box of a drawn cell")
    width, height, area = datasheet.drawn_box_um2(make_gds(tmp_path / "ring.gds", 10.0, 20.0))
    assert (width, height, area) == pytest.approx((10.0, 20.0, 200.0))
    with pytest.raises(DatasheetError):
        datasheet.drawn_box_um2(tmp_path / "missing.gds")


def test_area_table_factor_and_controller(tmp_path):
    print("# area rows on the project's netlists")
    gds = make_gds(tmp_path / "ring.gds", 50.0, 40.0)
    cells = datasheet.parse_netlists(datasheet.circuit_texts())
    rows, factor, ring_gate = datasheet.area_rows(cells, gds, None)
    assert rows[0].block == "ring" and rows[0].area_um2 == pytest.approx(2000.0)
    assert factor == pytest.approx(2000.0 / ring_gate)
    filter_area = datasheet.cell_area(cells, "filter")
    estimate = next(row for row in rows if row.block == "loop filter").area_um2
    assert estimate == pytest.approx(factor * (filter_area.gate + filter_area.resistor)
                                     + filter_area.mim_footprint
                                     + datasheet.GATE_CAPACITOR_FACTOR * filter_area.gate_capacitor)
    pump_area = datasheet.cell_area(cells, "pump")
    assert pump_area.gate_capacitor > 0
    estimate = next(row for row in rows if row.block == "charge pump").area_um2
    assert estimate == pytest.approx(factor * (pump_area.gate + pump_area.resistor)
                                     + pump_area.mim_footprint
                                     + datasheet.GATE_CAPACITOR_FACTOR * pump_area.gate_capacitor)
    assert math.isnan(rows[-1].area_um2)
    lines = datasheet.area_lines(rows, factor, ring_gate, "a test")
    assert "**total without the controller**" in "\n".join(lines)

    rows, _, _ = datasheet.area_rows(cells, gds, FLOW)
    assert rows[-1].area_um2 == pytest.approx(10000.0)
    total = sum(row.area_um2 for row in rows)
    assert f"**{total:.0f}**" in "\n".join(datasheet.area_lines(rows, factor, ring_gate, "a test"))


# results

def test_results_of_a_run_without_the_flow(tmp_path):
    print("# results with the flow bench not yet run")
    run = datasheet.load_run(make_run(tmp_path / "run"))
    lines = datasheet.results_lines(run, "a test")
    assert lines[0].startswith(".. Generated by tools/datasheet.py")
    power = table_row(lines, "power")
    assert power[2:6] == [datasheet.figure_text(row_value("power", "tt")), "\u2014", "\u2014", "met"]
    assert power[-1] == "loop, tt"
    # the worst of 20 samples against a max bound is the largest
    assert table_row(lines, "phase_spacing_mismatch")[2] == "20 (worst of 20)"
    assert table_row(lines, "relock")[-1] == "relock, tt ss ff at 110 C"
    assert table_row(lines, "phase_margin")[5] == "met (stretch)"
    flow = table_row(lines, "flow_route")
    assert flow[2] == "*not yet run*" and flow[5] == "not yet run"
    assert not any(cell.replace(".", "").isdigit() for cell in flow[2:5])
    assert "not built yet: the flow script" in "\n".join(lines)


def test_results_of_a_run_with_the_flow(tmp_path):
    print("# results with the flow bench's figures")
    run = datasheet.load_run(make_run(tmp_path / "run", flow=True))
    lines = datasheet.results_lines(run, "a test")
    assert table_row(lines, "flow_setup_slow")[2:6] == ["12.5", "\u2014", "\u2014", "met"]
    assert table_row(lines, "flow_hold_fast")[2] == "0.12"
    assert datasheet.flow_figures(run)["die_area_um2"] == pytest.approx(10000.0)


def test_worst_sample_in_both_orders():
    print("# worst mismatch sample")
    row = {"name": "spread", "max": 4, "samples": 3, "corners": ["tt"]}
    for found in ({"tt sample 1": 6.5, "tt sample 2": 1.0, "tt sample 3": 2.0},
                  {"tt sample 1": 1.0, "tt sample 2": 2.0, "tt sample 3": 6.5}):
        assert datasheet.row_cells(row, found, ["tt", "ss", "ff"])[0][0] == "6.5 (worst of 3)"
    row = {"name": "floor", "min": 1, "samples": 2, "corners": ["tt"]}
    for found in ({"tt sample 1": 0.5, "tt sample 2": 3.0}, {"tt sample 1": 3.0, "tt sample 2": 0.5}):
        assert datasheet.row_cells(row, found, ["tt", "ss", "ff"])[0][0] == "0.5 (worst of 2)"


def test_flow_run_without_its_area_figures_fails(tmp_path):
    print("# flow figures missing")
    folder = make_run(tmp_path / "run", flow=True)
    log = folder / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("die_area_um2", "die_size"))
    with pytest.raises(DatasheetError, match="die_area_um2"):
        datasheet.flow_figures(datasheet.load_run(folder))


def test_missing_run_fails(tmp_path):
    print("# no run")
    with pytest.raises(DatasheetError, match="no sign-off run"):
        datasheet.load_run(tmp_path / "nothing")
    assert datasheet.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_missing_or_garbled_figure_fails(tmp_path):
    print("# missing and garbled figures")
    folder = make_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    text = values.read_text()
    line = next(line for line in text.splitlines() if line.startswith("range_low,ss,"))

    values.write_text(text.replace(line + "\n", ""))
    with pytest.raises(DatasheetError, match="range_low"):
        datasheet.results(datasheet.load_run(folder))

    values.write_text(text.replace(line, "range_low,ss,abc,MHz,schematic"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.load_run(folder)

    values.write_text(text)
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "power"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="verdict for row power"):
        datasheet.results(datasheet.load_run(folder))


# power

def test_power_breakdown_known_answer_and_failures(tmp_path):
    print("# power by block")
    blocks = {block: 0.25 * (index + 1) for index, block in enumerate(datasheet.POWER_BLOCKS)}
    write_power(tmp_path, blocks)
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    found, total = datasheet.power_breakdown(datasheet.bench_log(log), "a test")
    assert found == pytest.approx(blocks) and total == pytest.approx(sum(blocks.values()))
    lines = datasheet.power_lines(found, total, "a test", "a test run")
    assert lines[0].startswith(".. Generated by tools/datasheet.py")

    write_power(tmp_path, blocks, total=sum(blocks.values()) * 1.05)
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.power_breakdown(datasheet.bench_log(log), "a test")

    del blocks["ring"]
    write_power(tmp_path, blocks)
    with pytest.raises(DatasheetError, match="power_ring_mw"):
        datasheet.power_breakdown(datasheet.bench_log(log), "a test")


def test_noise_groups_known_answer_and_failures(tmp_path):
    print("# random jitter by group")
    groups = {group.name: 0.0 for group in datasheet.NOISE_GROUPS}
    groups.update(nmos_chain=3.0, pmos_legs=4.0)
    write_noise(tmp_path, groups)
    log = tmp_path / "spec" / "model" / "ss" / "command.log"
    found, total, merit = datasheet.noise_groups(datasheet.bench_log(log), "a test")
    assert total == pytest.approx(5.0)
    assert merit == {"fom_db": -193.1, "power_mw": 7.25}
    lines = datasheet.noise_lines(found, total, merit, "a test", "a test run")
    assert lines[0].startswith(".. Generated by tools/datasheet.py")
    start = lines.index("   * - PMOS legs and diodes")
    assert lines[start + 1:start + 3] == ["     - 4.00", "     - 64.0"]
    assert lines[start + 4:start + 6] == ["     - 3.00", "     - 36.0"]
    assert "     - < 0.01" in lines
    assert "-193.1 dB" in lines[-1] and "7.250 mW" in lines[-1]

    # a figure of merit without its power is left out
    write_noise(tmp_path, groups, merit=False)
    found, total, merit = datasheet.noise_groups(datasheet.bench_log(log), "a test")
    assert not any("figure of merit" in line
                   for line in datasheet.noise_lines(found, total, merit, "a", "b"))

    write_noise(tmp_path, groups, total=5.01)
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.noise_groups(datasheet.bench_log(log), "a test")
    del groups["floor_path"]
    write_noise(tmp_path, groups)
    with pytest.raises(DatasheetError, match="rj_group_floor_path_ps"):
        datasheet.noise_groups(datasheet.bench_log(log), "a test")


def test_ring_supply_table_reads_each_corner_and_fails_on_a_missing_figure(tmp_path):
    folder = make_run(tmp_path / "run")
    run = datasheet.load_run(folder)
    lines = datasheet.ring_supply_lines(run, "a test")
    start = lines.index("   * - phase margin, bleed alone to the top current (deg)")
    assert lines[start + 1:start + 4] == ["     - 3", "     - 3.1", "     - 3.2"]
    assert "     - 20" in lines
    write_ring_supply(folder, skip="dropout_v")
    with pytest.raises(DatasheetError, match="dropout_v"):
        datasheet.ring_supply_lines(datasheet.load_run(folder), "a test")


def test_whole_generator_on_a_run(tmp_path):
    print("# generator end to end")
    folder = make_run(tmp_path / "run", flow=True)
    gds = make_gds(tmp_path / "ring.gds")
    out = tmp_path / "out"
    assert datasheet.main([str(folder), "--gds", str(gds), "--out", str(out)]) == 0
    for name in ("results.rst", "area.rst", "power.rst", "ring_supply.rst", "noise.rst"):
        assert (out / name).read_text().startswith(".. Generated by tools/datasheet.py")

    # a run without the jitter by group fails unless another model run gives it
    (folder / "spec" / "model" / "ss" / "command.log").write_text("rj_rms_ps = 67.5\n")
    assert datasheet.main([str(folder), "--gds", str(gds), "--out", str(out)]) == 1
    noise_run = tmp_path / "model_run"
    write_noise(noise_run, {group.name: 2.0 for group in datasheet.NOISE_GROUPS})
    assert datasheet.main([str(folder), "--gds", str(gds), "--out", str(out),
                           "--noise-run", str(noise_run)]) == 0
    assert "design run in" in (out / "noise.rst").read_text()
    write_noise(folder, {group.name: 2.0 for group in datasheet.NOISE_GROUPS})

    # a run without the power by block fails unless another loop run gives it
    (folder / "spec" / "loop" / "tt" / "command.log").write_text("power_mw = 6.4\n")
    assert datasheet.main([str(folder), "--gds", str(gds), "--out", str(out)]) == 1
    other = tmp_path / "loop_run"
    write_power(other, {block: 0.5 for block in datasheet.POWER_BLOCKS})
    assert datasheet.main([str(folder), "--gds", str(gds), "--out", str(out),
                           "--power-run", str(other)]) == 0
