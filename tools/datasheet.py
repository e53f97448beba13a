#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""

import argparse
import ast
import csv
import json
import math
import operator
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from daplaneclock.decks import SUPPLY_VECTORS  # noqa: E402
from daplaneclock.benches.loop import POWER_SUM_TOLERANCE, RAIL_CARRIERS  # noqa: E402
from daplaneclock.benches.model import NOISE_GROUPS  # noqa: E402
from results_table import limit_text, rows_of  # noqa: E402

CONFIG = ROOT / "signoff" / "daplaneclock.toml"
DEFAULT_RUN = ROOT / "build" / "signoff" / "daplaneclock"
DEFAULT_GDS = ROOT / "build" / "layout" / "ring.gds"
OUTPUT = ROOT / "doc" / "datasheet"
CORNERS = ("tt", "ss", "ff")
DASH = "\u2014"
NOT_RUN = "not yet run"

# figures the flow bench prints beside its rows
FLOW_AREA = ("design_area_um2", "die_area_um2", "cell_count")

# benches whose figures do not come from transistors around the drawn ring
SOURCES = {"model": "model", "relock": "model", "logic": "RTL in Icarus",
           "flow": "routed controller"}
MODEL_AND_TRANSISTORS = {"loop.model_error_pct"}

# estimated blocks and the cells they hold
AREA_BLOCKS = {
    "V-to-I": ("vtoi",),
    "phase buffers": ("phase_buffer",),
    "divider feed and dummies": ("feed_inverter", "feed_dummy"),
    "divider": ("divider",),
    "PFD": ("pfd",),
    "charge pump": ("pump",),
    "loop filter": ("filter",),
    "bias": ("bias",),
    "ring supply": ("ring_supply",),
}
TOP_CELL = "daplaneclock"
# MIM capacitors are placed on a pitch of their side plus the kit's metal3
# enclosure of capm (capm.3, 0.14 um a side) and bottom-plate spacing (capm.2b, 1.2 um)
MIM_MARGIN_UM = 2 * 0.14 + 1.2
# A MOS gate capacitor is one large gate on its diffusion, so it takes its own area plus
# its contacts and tap, not the ring's layout factor.
GATE_CAPACITOR_FACTOR = 1.2

# blocks of the power table: every sensed supply branch but the rails, whose
# current the loop bench already carries over to the block they feed
POWER_BLOCKS = [block for block in SUPPLY_VECTORS if block not in RAIL_CARRIERS]
POWER_LABELS = {
    "ring": "ring (its rail current as drawn from VDD, and its band legs)",
    "ring_supply": "ring supply (its own share: reference, amplifier and bleed)",
    "vtoi": "V-to-I",
    "buffers": "phase buffers (five, 200 fF each)",
    "feed": "divider feed and dummies",
    "divider": "divider",
    "pfd": "PFD",
    "pump": "charge pump",
    "filter": "loop filter",
    "bias": "bias",
    "bench_loads": "testbench loads on fdiv and pflag",
}


class DatasheetError(RuntimeError):
    """A run, figure or netlist that the datasheet can't use."""


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: '{text}' is not finite")
    return value


def figure_text(value):
    return f"{value:.4g}"


def list_table(header, rows, widths=None):
    """A reST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) else DASH
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return lines


# sign-off run

@dataclass
class Run:
    folder: Path
    report: dict
    values: dict

    def bench_log(self, bench, corner):
        return bench_log(self.folder / "spec" / bench / corner / "command.log")


def bench_log(path):
    """Figures that a bench printed as 'name = value'."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def load_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise DatasheetError(f"no sign-off run in {folder}: {path.name} is missing")
    try:
        report = json.loads(report_path.read_text())
        spec = report["checks"]["spec"]
        if not (isinstance(spec["items"], list) and isinstance(spec["notes"], list)):
            raise TypeError("spec items or notes are not lists")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path} can't be read: {error}") from None
    values = {}
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                row, where, value = entry["row"], entry["where"], entry["value"]
            except KeyError as error:
                raise DatasheetError(f"{values_path} has no column {error}") from None
            values.setdefault(row, {})[where] = number(value, f"{values_path}: {row} at {where}")
    return Run(folder, report, values)


def flow_has_run(run):
    return any(row.startswith("flow_") for row in run.values) or (run.folder / "spec" / "flow").is_dir()


def flow_figures(run):
    """The flow bench's area figures, or None when it has not run."""
    if not flow_has_run(run):
        return None
    logs = sorted((run.folder / "spec" / "flow").glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"the flow bench ran but left no command log in {run.folder}")
    figures = bench_log(logs[0])
    missing = [name for name in FLOW_AREA if name not in figures]
    if missing:
        raise DatasheetError(f"{logs[0]} has no " + ", ".join(missing))
    return figures


# rows

def row_corners(row, corners):
    return list(row.get("corners", corners))


def row_cells(row, found, corners):
    """Figure text at each corner of CORNERS, a dash where the row is not judged."""
    judged = row_corners(row, corners)
    cells, qualifiers = [], set()
    for corner in CORNERS:
        if corner not in judged:
            cells.append(DASH)
            continue
        samples = [value for where, value in found.items() if where.startswith(f"{corner} sample")]
        plain = {where: value for where, value in found.items()
                 if where.split()[0] == corner and "sample" not in where}
        if row.get("samples"):
            if len(samples) != row["samples"]:
                raise DatasheetError(f"{row['name']}: {len(samples)} of {row['samples']} samples "
                                     f"at {corner}")
            worst = max(samples) if "max" in row else min(samples)
            cells.append(f"{figure_text(worst)} (worst of {len(samples)})")
        elif len(plain) == 1:
            where, value = next(iter(plain.items()))
            qualifiers.update(where.split()[1:])
            cells.append(figure_text(value))
        else:
            raise DatasheetError(f"{row['name']}: {len(plain)} figures at {corner}, one expected")
    return cells, sorted(qualifiers)


def row_source(row, drawn):
    bench = row["figure"].split(".")[0]
    transistors = ("extracted " + ", ".join(drawn)) if drawn else "schematic"
    if row["figure"] in MODEL_AND_TRANSISTORS:
        return "model against " + transistors
    return SOURCES.get(bench, transistors)


def row_run(row, corners, qualifiers):
    bench = row["figure"].split(".")[0]
    judged = row_corners(row, corners)
    if row.get("samples"):
        text = f"{bench}, {row['samples']} mismatch samples at {' '.join(judged)}"
    else:
        text = f"{bench}, {' '.join(judged)}"
    for qualifier in qualifiers:
        key, _, value = qualifier.partition("=")
        text += f" at {value} C" if key == "temp" else f" at {qualifier}"
    return text


def verdicts(run):
    """Each row's status and pending reason, from the run's spec check."""
    spec = run.report["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        found[item["name"]] = (item["status"], item.get("pending"))
    for note in spec["notes"]:
        match = re.match(r"^stretch row (\w+), (met|missed)\b", note)
        if match:
            found[match.group(1)] = ("met" if match.group(2) == "met" else "missed", None)
    return found


def status_text(row, status, flow_run):
    if row["figure"].startswith("flow.") and not flow_run:
        return NOT_RUN
    if row.get("stretch"):
        return {"met": "met (stretch)", "missed": "missed (stretch)"}[status]
    return {"pass": "met", "fail": "not met"}.get(status, status)


def results(run, config=CONFIG):
    """The results table and the open rows."""
    data = tomllib.loads(config.read_text())
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    rows = rows_of(config)
    limits = tomllib.loads((ROOT / data["include"]).read_text()) if "include" in data else data
    corners = [corner["name"] for corner in limits.get("corner", [])] or list(CORNERS)
    found = verdicts(run)
    flow_run = flow_has_run(run)

    table, open_rows = [], []
    for row in rows:
        name = row["name"]
        if name not in found:
            raise DatasheetError(f"the run has no verdict for row {name}")
        status, pending = found[name]
        judged = row_corners(row, corners)
        if row["figure"].startswith("flow.") and not flow_run:
            cells = [f"*{NOT_RUN}*" if corner in judged else DASH for corner in CORNERS]
            qualifiers = []
        else:
            if name not in run.values:
                raise DatasheetError(f"the run has no figure for row {name}")
            cells, qualifiers = row_cells(row, run.values[name], corners)
        state = status_text(row, status, flow_run)
        table.append([f"``{name}``", limit_text(row)] + cells
                     + [state, row_source(row, drawn), row_run(row, corners, qualifiers)])
        if status not in ("pass", "met"):
            reason = pending or ("a stretch row, which gates nothing" if row.get("stretch")
                                 else "not on the pending list")
            open_rows.append([f"``{name}``", reason])
    return table, open_rows


def results_lines(run, source):
    table, open_rows = results(run)
    spec = run.report["checks"]["spec"]
    lines = [generated_line(source), "",
             f"Sign-off verdict: {run.report.get('verdict', '')} (signoff {run.report.get('version', '')}, "
             f"spec check {spec.get('status', '')}).", ""]
    lines += list_table(["Row", "Limit", "tt", "ss", "ff", "Status", "Source", "Run"], table,
                        [16, 14, 10, 10, 10, 9, 14, 17])
    lines += ["", "Open rows", "~~~~~~~~~", ""]
    lines += list_table(["Row", "Reason (from signoff/pending)"], open_rows, [22, 78])
    return lines


# area

ALLOWED = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
           ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs}


def evaluate(text, params):
    """A SPICE parameter expression of numbers, names, + - * / ** and sqrt."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in ALLOWED:
            return ALLOWED[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in ALLOWED:
            return ALLOWED[type(node.op)](walk(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and len(node.args) == 1):
            return FUNCTIONS[node.func.id](walk(node.args[0]))
        raise DatasheetError(f"can't evaluate '{text}'")

    try:
        value = walk(ast.parse(text.replace("^", "**"), mode="eval"))
    except (SyntaxError, ZeroDivisionError, ValueError, OverflowError):
        raise DatasheetError(f"can't evaluate '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"'{text}' is not finite")
    return value


@dataclass
class Area:
    """Drawn device areas in um2: transistor gates, MOS gate capacitors, poly resistor bodies,
    MIM plates and their footprint."""
    gate: float = 0.0
    resistor: float = 0.0
    mim: float = 0.0
    mim_footprint: float = 0.0
    gate_capacitor: float = 0.0

    def __add__(self, other):
        return Area(self.gate + other.gate, self.resistor + other.resistor, self.mim + other.mim,
                    self.mim_footprint + other.mim_footprint,
                    self.gate_capacitor + other.gate_capacitor)

    def __mul__(self, count):
        return Area(self.gate * count, self.resistor * count, self.mim * count,
                    self.mim_footprint * count, self.gate_capacitor * count)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise DatasheetError(f"continuation with nothing before it: '{raw}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlists(texts):
    """Subcircuits of SPICE texts: name -> (devices, instances), with global parameters applied.

    devices are (model, parameters) and instances are (cell, multiplicity).
    """
    params, cells, current = {}, {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".param":
                for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)",
                                                   line[len(words[0]):]):
                    params[name.lower()] = evaluate(expression, params)
            elif head == ".subckt":
                current = words[1]
                cells[current] = ([], [])
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                positional = [word for word in words[1:] if "=" not in word]
                settings = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
                settings = {key.lower(): value for key, value in settings.items()}
                models = [word for word in positional if word.startswith("sky130_fd_pr__")]
                if models:
                    values = {key: evaluate(value, params) for key, value in settings.items()
                              if key in ("w", "l", "m", "mult", "nf")}
                    # drain, source and bulk on one net: a gate capacitor
                    nets = positional[:positional.index(models[0])]
                    if "fet" in models[0] and len(nets) == 4 and nets[0] == nets[2] == nets[3]:
                        values["gate_capacitor"] = 1.0
                    cells[current][0].append((models[0], values, words[0]))
                else:
                    multiplicity = evaluate(settings.get("m", "1"), params)
                    cells[current][1].append((positional[-1], multiplicity))
    return cells


def device_area(model, values, name):
    for key in ("w", "l"):
        if key not in values:
            raise DatasheetError(f"{name} ({model}) has no {key}")
    width, length = values["w"], values["l"]
    count = values.get("m", 1.0) * values.get("mult", 1.0)
    if "fet" in model and values.get("gate_capacitor"):
        return Area(gate_capacitor=width * length * count)
    if "fet" in model:
        return Area(gate=width * length * count)
    if "res_" in model:
        return Area(resistor=width * length * count)
    if "cap_mim" in model:
        return Area(mim=width * length * count,
                    mim_footprint=(width + MIM_MARGIN_UM) * (length + MIM_MARGIN_UM) * count)
    raise DatasheetError(f"{name}: no area rule for {model}")


def cell_area(cells, name, seen=()):
    if name not in cells:
        raise DatasheetError(f"no subcircuit {name} in the netlists")
    if name in seen:
        raise DatasheetError(f"subcircuit {name} contains itself")
    devices, instances = cells[name]
    total = Area()
    for model, values, device in devices:
        total = total + device_area(model, values, device)
    for child, multiplicity in instances:
        total = total + cell_area(cells, child, seen + (name,)) * multiplicity
    return total


def instance_counts(cells, top, stops):
    """How many times each cell of stops is placed under top."""
    counts = Counter()

    def walk(name, multiplicity):
        if name not in cells:
            raise DatasheetError(f"no subcircuit {name} in the netlists")
        for child, count in cells[name][1]:
            if child in stops:
                counts[child] += multiplicity * count
            else:
                walk(child, multiplicity * count)
    walk(top, 1)
    return counts


def circuit_texts(folder=ROOT / "circuits"):
    paths = sorted(Path(folder).glob("*.spice")) + sorted(Path(folder).glob("top/*.spice"))
    if not paths:
        raise DatasheetError(f"no netlists in {folder}")
    return [path.read_text() for path in paths]


def drawn_box_um2(gds):
    """Area of the bounding box of the GDS's one top cell."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing; make layout draws it")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{gds} has {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise DatasheetError(f"{gds}: top cell {tops[0].name} is empty")
    return box.width(), box.height(), box.area()


@dataclass
class AreaRow:
    block: str
    how: str
    area_um2: float
    basis: str


def area_rows(cells, gds, flow):
    """Measured, estimated and flow areas of each block, and the layout factor used."""
    width, height, ring_box = drawn_box_um2(gds)
    ring = cell_area(cells, "ring")
    if ring.gate <= 0 or ring.resistor or ring.mim or ring.gate_capacitor:
        raise DatasheetError("the ring's netlist must hold transistors alone")
    factor = ring_box / ring.gate
    counts = instance_counts(cells, TOP_CELL, {cell for group in AREA_BLOCKS.values()
                                               for cell in group} | {"ring"})
    if counts["ring"] != 1:
        raise DatasheetError(f"the top level places the ring {counts['ring']} times, once expected")

    rows = [AreaRow("ring", "measured", ring_box,
                    f"bounding box of the drawn ring, {width:.2f} um x {height:.2f} um")]
    for block, group in AREA_BLOCKS.items():
        area = Area()
        placed = []
        for cell in group:
            if not counts[cell]:
                raise DatasheetError(f"the top level places no {cell}")
            area = area + cell_area(cells, cell) * counts[cell]
            placed.append(f"{counts[cell]:g} {cell}" if counts[cell] > 1 else cell)
        estimate = (factor * (area.gate + area.resistor) + area.mim_footprint
                    + GATE_CAPACITOR_FACTOR * area.gate_capacitor)
        basis = f"{', '.join(placed)}: gates {area.gate:.1f} um2"
        if area.gate_capacitor:
            basis += f", MOS gate capacitors {area.gate_capacitor:.0f} um2"
        if area.resistor:
            basis += f", resistors {area.resistor:.1f} um2"
        if area.mim:
            basis += f", MIM {area.mim:.0f} um2 ({area.mim_footprint:.0f} um2 on its pitch)"
        rows.append(AreaRow(block, "estimated", estimate, basis))
    if flow is None:
        rows.append(AreaRow("controller", NOT_RUN, math.nan, "flow bench not yet run"))
    else:
        rows.append(AreaRow("controller", "measured (flow)", flow["die_area_um2"],
                            f"die of the routed controller, {flow['design_area_um2']:.0f} um2 "
                            f"of {flow['cell_count']:.0f} cells"))
    return rows, factor, ring.gate


def area_lines(rows, factor, ring_gate, source):
    table = []
    for row in rows:
        text = f"*{NOT_RUN}*" if math.isnan(row.area_um2) else f"{row.area_um2:.0f}"
        table.append([row.block, row.how, text, row.basis])
    known = [row.area_um2 for row in rows if not math.isnan(row.area_um2)]
    complete = len(known) == len(rows)
    table.append(["**total**" if complete else "**total without the controller**",
                  "measured and estimated", f"**{sum(known):.0f}**", ""])
    lines = [generated_line(source), "",
             f"Layout factor: {factor:.2f}, the drawn ring's box over its {ring_gate:.1f} um2 of "
             "gate area.", ""]
    lines += list_table(["Block", "How", "Area (um2)", "Basis"], table, [20, 16, 12, 52])
    return lines


# power

def power_breakdown(figures, where):
    """Each block's power at tt from a loop run's figures, checked against the total."""
    if "power_mw" not in figures:
        raise DatasheetError(f"{where} has no power_mw")
    names = [f"power_{block}_mw" for block in POWER_BLOCKS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} has no " + ", ".join(missing))
    blocks = {block: figures[f"power_{block}_mw"] for block in POWER_BLOCKS}
    total = figures["power_mw"]
    if abs(sum(blocks.values()) - total) > POWER_SUM_TOLERANCE * abs(total):
        raise DatasheetError(f"{where}: the blocks add up to {sum(blocks.values()):.4f} mW, "
                             f"the supply gives {total:.4f} mW")
    return blocks, total


def power_lines(blocks, total, source, run_text):
    def shown(value, digits):
        return f"{value:.{digits}f}" if value >= 0.5 * 10 ** -digits else f"< {10 ** -digits:g}"

    table = [[POWER_LABELS.get(block, block), shown(value, 3), shown(100 * value / total, 1)]
             for block, value in sorted(blocks.items(), key=lambda item: -item[1])]
    table.append(["**supply, power_mw**", f"**{total:.3f}**", "100"])
    lines = [generated_line(source), "", f"From {run_text}.", ""]
    lines += list_table(["Block", "Power (mW)", "Share (%)"], table, [50, 25, 25])
    return lines


# ring supply

RING_SUPPLY_FIGURES = (
    ("rejection_5mhz_db", "rejection at 5 MHz, worst running load (dB)"),
    ("rejection_20mhz_db", "rejection at 20 MHz, worst running load (dB)"),
    ("rejection_50mhz_db", "rejection at 50 MHz, worst running load (dB)"),
    ("phase_margin_deg", "phase margin, bleed alone to the top current (deg)"),
    ("ring_low_ma", "ring's rail current, band 0 at the bottom of vctrl (mA)"),
    ("ring_top_ma", "ring's rail current, band 15 at the top of vctrl (mA)"),
    ("rail_top_v", "rail at the top current (V)"),
    ("dropout_v", "dropout, VDD less the rail at the top current (V)"),
    ("bleed_alone_ua", "own supply current with the bleed alone, stby low (uA)"),
    ("own_current_ua", "own supply current at the top current (uA)"),
    ("noise_100khz_nv", "output noise at 100 kHz, middle load (nV/sqrt(Hz))"),
    ("noise_1mhz_nv", "output noise at 1 MHz, middle load (nV/sqrt(Hz))"),
    ("settle_error_pct", "rail's distance from its level 1 us after settle falls (%)"),
)


def ring_supply_lines(run, source):
    """The rail bench's figures at each corner, and the supply bench's rejection in the ring."""
    table = []
    for name, label in RING_SUPPLY_FIGURES:
        cells = []
        for corner in CORNERS:
            figures = run.bench_log("rail", corner)
            if name not in figures:
                raise DatasheetError(f"the rail bench at {corner} printed no {name}")
            cells.append(figure_text(figures[name]))
        table.append([label] + cells)
    cells = []
    for corner in CORNERS:
        figures = run.bench_log("supply", corner)
        if "rejection_db" not in figures:
            raise DatasheetError(f"the supply bench at {corner} printed no rejection_db")
        cells.append(figure_text(figures["rejection_db"]))
    table.append(["rejection at 20 MHz in the ring, worst of N = 20, 25 and 30 (dB)"] + cells)
    lines = [generated_line(source), "",
             "From the rail bench (the ring supply on a replica load, schematic) and the supply "
             "bench (the whole oscillator with the drawn ring) of the sign-off run.", ""]
    lines += list_table(["Figure", "tt", "ss", "ff"], table, [58, 14, 14, 14])
    return lines


# random jitter by group

NOISE_CORNER = "ss"
# the groups' figures are rounded to six digits and integrated apart, so their
# root sum of squares may stray from rj_rms_ps by this share
NOISE_SUM_TOLERANCE = 1e-4


def noise_groups(figures, where):
    """Each group's share of the random jitter from a model run's figures, checked against the
    total, and the figure of merit with its power where the run gives them."""
    names = ["rj_rms_ps"] + [f"rj_group_{group.name}_ps" for group in NOISE_GROUPS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} has no " + ", ".join(missing))
    groups = {group.label: figures[f"rj_group_{group.name}_ps"] for group in NOISE_GROUPS}
    total = figures["rj_rms_ps"]
    summed = math.sqrt(sum(value ** 2 for value in groups.values()))
    if not abs(summed - total) <= NOISE_SUM_TOLERANCE * total:
        raise DatasheetError(f"{where}: the groups add up to {summed:.4f} ps rms, "
                             f"rj_rms_ps is {total:.4f} ps")
    merit = {name: figures[name] for name in ("fom_db", "power_mw") if name in figures}
    return groups, total, merit


def noise_lines(groups, total, merit, source, run_text):
    def shown(value):
        return f"{value:.2f}" if value >= 0.005 else "< 0.01"

    table = [[label, shown(value), f"{100 * value ** 2 / total ** 2:.1f}"]
             for label, value in sorted(groups.items(), key=lambda item: -item[1])]
    table.append(["**total, rj_rms_ps**", f"**{total:.2f}**", "100"])
    lines = [generated_line(source), "",
             f"From {run_text}, a model estimate integrated from 10 kHz to 100 MHz.", ""]
    lines += list_table(["Group", "Random jitter (ps rms)", "Share of the power (%)"], table,
                        [50, 25, 25])
    if len(merit) == 2:
        lines += ["", f"The same run gives a figure of merit of {merit['fom_db']:.1f} dB, "
                  "10 log10((rj / 1 s)^2 x power / 1 mW), with the whole PLL's own power of "
                  f"{merit['power_mw']:.3f} mW measured in that bench."]
    return lines


# output

def generated_line(source):
    return f".. Generated by tools/datasheet.py from {source}; do not edit."


def write(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    print(f"# wrote {path}", flush=True)


def display(path):
    path = Path(path).absolute()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Regenerate the datasheet's tables.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                        help="folder of a whole sign-off run (default build/signoff/daplaneclock)")
    parser.add_argument("--gds", default=str(DEFAULT_GDS), help="the drawn ring")
    parser.add_argument("--power-run", help="a signoff sim folder whose tt loop run gives the "
                        "power by block, when the sign-off run predates it")
    parser.add_argument("--noise-run", help="a signoff sim folder whose ss model run gives the "
                        "random jitter by group, when the sign-off run predates it")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        run = load_run(args.run)
        source = f"the sign-off run in {display(args.run)}"
        print(f"# reading {source}, verdict {run.report.get('verdict')}", flush=True)
        out = Path(args.out)

        write(out, "results.rst", results_lines(run, source))
        write(out, "ring_supply.rst", ring_supply_lines(run, source))

        flow = flow_figures(run)
        rows, factor, ring_gate = area_rows(parse_netlists(circuit_texts()), args.gds, flow)
        write(out, "area.rst", area_lines(rows, factor, ring_gate,
                                          f"{source}, {display(args.gds)} and circuits/"))

        if args.power_run:
            log = Path(args.power_run) / "spec" / "loop" / "tt" / "command.log"
            run_text = f"the loop bench at tt, design run in {display(args.power_run)}"
        else:
            log = run.folder / "spec" / "loop" / "tt" / "command.log"
            run_text = "the loop bench at tt of the sign-off run"
        blocks, total = power_breakdown(bench_log(log), display(log))
        write(out, "power.rst", power_lines(blocks, total, display(log), run_text))

        if args.noise_run:
            log = Path(args.noise_run) / "spec" / "model" / NOISE_CORNER / "command.log"
            run_text = f"the model bench at {NOISE_CORNER}, design run in {display(args.noise_run)}"
        else:
            log = run.folder / "spec" / "model" / NOISE_CORNER / "command.log"
            run_text = f"the model bench at {NOISE_CORNER} of the sign-off run"
        groups, total, merit = noise_groups(bench_log(log), display(log))
        write(out, "noise.rst", noise_lines(groups, total, merit, display(log), run_text))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
