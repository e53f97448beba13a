"""ngspice runs"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fingers import joined_copy

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        # join the drawn ring's fingers, which otherwise double every bench's run time
        corner.netlist = joined_copy(corner.netlist, corner.folder)
        return corner

    def header_text(self, vdd=None, temp=None):
        """The corner's header, with its supply or temperature replaced when given."""
        text = self.header.read_text()
        if vdd is not None:
            text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
            if count != 1:
                raise SimulationError("header has no single '.param vdd' line")
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
            if count != 1:
                raise SimulationError("header has no single '.temp' line")
        return text


ERROR_PATTERNS = re.compile(
    r"(?im)^(error|.*fatal|.*timestep too small|.*could not find|"
    r".*unknown subckt|.*no such vector|.*simulation\(s\) aborted)")


# KLU factors the matrix faster, and bypass skips re-evaluating a device whose
# terminals have not moved; together they run the whole loop 1.5 times faster,
# and move a ring's frequency by less than its time step does (0.1 %)
BYPASS_OPTIONS = ".option klu bypass=1"
# Bypass also lets the operating point's true gmin stepping stop where it is
# not a solution: with it the whole PLL at ff and tt came out with every logic
# inverter near mid-rail and the ring supply's reference near VDD. A transient
# deck with bypass therefore takes its operating point from the first point of
# a run of the same deck without bypass (and without KLU, whose .ic breaks on a
# node that a source holds), handed to the transient as .ic on every node that
# no source holds and the deck leaves free.
OPERATING_POINT_OPTIONS = ".option bypass=0"
OPTION_LINE = re.compile(r"(?m)^" + re.escape(BYPASS_OPTIONS) + r"(?: .*)?$")
# the last of ngspice's fallbacks, after gmin stepping, failing
NO_CONVERGENCE = re.compile(r"(?im)^.*source stepping failed.*$")


# The bias block has started once its start-up latch has flipped, which turns
# the injector off, and its core and the V-to-I's floor diode lie inside these
# windows. Started, every corner and crossing gives nbias 0.74 to 0.85 V,
# vdd - pbias 0.74 to 0.92 V and a running floor diode 0.94 to 1.30 V. Each
# window leaves about 0.1 V beyond those, and the nbias and floor windows reject
# a tenth of the started current at every corner. The latch decides a half
# start: at -40 C a latch that holds start near 0.8 V with the injector on is a
# stable DC solution too, and its core and floor lie inside the windows.
LATCH_MARGIN = 0.1
NBIAS_RANGE = (0.65, 0.95)
PBIAS_DROP_RANGE = (0.65, 1.05)
FLOOR_RANGE = (0.85, 1.40)
FLOOR_AGREEMENT = 0.01
BIAS_CELL = "bias"
CORE_NODES = ("start", "startb", "nbias", "pbias")
FLOOR_CELL = "vtoi"
# the floor's diode node, then the filtered node that a filtered floor adds
FLOOR_NODES = ("fm", "fmf")
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class BiasCore:
    """One bias block: its instance path and the net on its supply port."""
    path: str
    supply: str

    def node(self, name):
        return f"{self.path}.{name}"


@dataclass(frozen=True)
class FloorMirror:
    """One V-to-I: its floor nodes that exist, its supply and its standby input."""
    path: str
    supply: str
    standby: str | None
    nodes: tuple


@dataclass(frozen=True)
class StartCheck:
    """The bias blocks of a deck and the V-to-I floor mirrors beside them."""
    cores: tuple
    floors: tuple = ()

    def nodes(self):
        names = []
        for core in self.cores:
            names += [core.supply] + [core.node(name) for name in CORE_NODES]
        for floor in self.floors:
            names += [floor.supply] + ([floor.standby] if floor.standby else []) + list(floor.nodes)
        return [name for name in dict.fromkeys(names) if name not in GROUND]

    def where(self):
        return ", ".join(core.path for core in self.cores)


def start_faults(check, voltages):
    """What keeps the bias blocks of check from counting as started, one line each.

    voltages maps node names to volts; a node missing from it is a fault.
    """
    faults = []

    def level(node):
        if node in GROUND:
            return 0.0
        if node not in voltages:
            faults.append(f"{node} absent")
            return None
        return voltages[node]

    def outside(node, value, window, label=None):
        if value is not None and not window[0] <= value <= window[1]:
            faults.append(f"{label or node} {value:.3f} V, outside {window[0]:g} to "
                          f"{window[1]:g} V")

    for core in check.cores:
        supply = level(core.supply)
        start, startb, nbias, pbias = (level(core.node(name)) for name in CORE_NODES)
        if start is not None and start > LATCH_MARGIN:
            faults.append(f"{core.node('start')} {start:.3f} V, above {LATCH_MARGIN:g} V")
        if startb is not None and supply is not None and startb < supply - LATCH_MARGIN:
            faults.append(f"{core.node('startb')} {startb:.3f} V, more than {LATCH_MARGIN:g} V "
                          f"below {core.supply} at {supply:.3f} V")
        outside(core.node("nbias"), nbias, NBIAS_RANGE)
        if pbias is not None and supply is not None:
            outside(core.node("pbias"), supply - pbias, PBIAS_DROP_RANGE,
                    f"{core.supply} - {core.node('pbias')}")

    for floor in check.floors:
        if not floor.nodes:
            faults.append(f"{floor.path} holds none of the floor nodes {', '.join(FLOOR_NODES)}")
            continue
        supply = level(floor.supply)
        if floor.standby is not None:
            standby = level(floor.standby)
            if standby is None or supply is None or standby > supply / 2:
                continue
        values = [level(node) for node in floor.nodes]
        for node, value in zip(floor.nodes, values):
            outside(node, value, FLOOR_RANGE)
        if len(values) > 1 and None not in values and max(values) - min(values) > FLOOR_AGREEMENT:
            levels = " and ".join(f"{value:.3f}" for value in values)
            faults.append(f"{' and '.join(floor.nodes)} {levels} V, more than "
                          f"{FLOOR_AGREEMENT * 1e3:g} mV apart")
    return faults


def _cards(text):
    """The lines of a netlist text, continuations joined and comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def _instance(fields):
    """Nodes and subcircuit of an X line."""
    names = [item for item in fields[1:] if "=" not in item and item.lower() != "params:"]
    return [name.lower() for name in names[:-1]], names[-1].lower() if names else ""


def _nets(fields):
    if fields[0][0] in "xX":
        return _instance(fields)[0]
    return [name.lower() for name in fields[1:3]]


def _included(deck, folder):
    """Texts of the files the deck includes, but not the kit's own."""
    kit = os.environ.get("PDK_ROOT")
    texts = []
    for card in _cards(deck):
        match = re.match(r"(?i)^\.inc(?:lude)?\s+(\S+)", card)
        if not match:
            continue
        path = Path(match.group(1).strip("'\""))
        if not path.is_absolute():
            path = Path(folder or ".") / path
        if kit and Path(kit).resolve() in path.resolve().parents:
            continue
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    return texts


def _subcircuits(texts):
    """Ports, element lines and nets of every subcircuit that the texts define."""
    found = {}
    for text in texts:
        current = None
        for card in _cards(text):
            fields = card.split()
            head = fields[0].lower()
            if head == ".subckt" and len(fields) > 1:
                ports = [name.lower() for name in fields[2:] if "=" not in name
                         and name.lower() != "params:"]
                current = {"ports": ports, "elements": [], "nets": set()}
                found[fields[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0].isalpha():
                current["elements"].append(fields)
                current["nets"].update(_nets(fields))
    return found


def start_check(deck, folder=None):
    """The bias blocks and floor mirrors of a deck, or None when it holds no bias block.

    A bias block whose subcircuit or start-up nodes can't be found fails, as
    does a V-to-I without a floor node, so that no deck passes unchecked.
    """
    netlist = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", "", deck)
    subcircuits = _subcircuits([netlist] + _included(netlist, folder))
    cores, floors = [], []

    def walk(elements, prefix, ports):
        def net(node):
            return node if node in GROUND else ports.get(node, prefix + node)

        for fields in elements:
            if fields[0][0] not in "xX":
                continue
            nodes, cell = _instance(fields)
            name = prefix + fields[0].lower()
            if cell == BIAS_CELL and cell not in subcircuits:
                raise SimulationError(f"bias block {name} has no subcircuit in the deck "
                                      "or its netlists")
            if cell not in subcircuits:
                continue
            definition = subcircuits[cell]
            inner = dict(zip(definition["ports"], (net(node) for node in nodes)))
            supply = inner.get(definition["ports"][0], "0") if definition["ports"] else "0"
            if cell == BIAS_CELL:
                missing = [node for node in CORE_NODES if node not in definition["nets"]]
                if missing:
                    raise SimulationError(f"bias block {name} has no node {', '.join(missing)}")
                cores.append(BiasCore(name, supply))
            elif cell == FLOOR_CELL:
                present = tuple(f"{name}.{node}" for node in FLOOR_NODES
                                if node in definition["nets"] and node not in definition["ports"])
                floors.append(FloorMirror(name, supply, inner.get("stby"), present))
            walk(definition["elements"], name + ".", inner)

    depth, outside = 0, []
    for card in _cards(netlist):
        fields = card.split()
        head = fields[0].lower()
        depth += (head == ".subckt") - (head == ".ends")
        if depth == 0 and head != ".ends":
            outside.append(fields)
    walk(outside, "", {})
    if not cores:
        return None
    return StartCheck(tuple(cores), tuple(floors))


def check_started(check, voltages, where):
    """Raise a SimulationError naming where, and each fault, unless every bias block has started."""
    faults = start_faults(check, voltages)
    if faults:
        raise SimulationError(f"{where}: bias block {check.where()} not fully started at the "
                              f"operating point: {'; '.join(faults)}")


def _top_level(deck):
    """The deck's lines outside subcircuits, continuations joined."""
    lines, depth = [], 0
    for raw in deck.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        head = raw.split()[0].lower() if raw.split() else ""
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(raw)
    return lines


def _held_nodes(deck):
    """Nodes that a top-level source sets or that the deck's own .ic sets."""
    held = {"0", "gnd"}
    for line in _top_level(deck):
        fields = line.split()
        if fields and fields[0][0] in "vVeE":
            held.update(field.lower() for field in fields[1:3])
        if fields and fields[0].lower() == ".ic":
            held.update(name.lower() for name in re.findall(r"(?i)v\(([^)]+)\)", line))
    return held


def _first_point(path):
    """Node voltages at the first point of an ASCII raw file."""
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        values_at = lines.index("Values:")
    except (ValueError, StopIteration):
        raise SimulationError(f"{path}: no variable or value section") from None
    variables = [lines[start + 1 + index].split() for index in range(count)]
    values = [lines[values_at + 1].split()[1]] + [lines[values_at + 1 + index].strip()
                                                 for index in range(1, count)]
    voltages = {}
    for (_, name, kind), value in zip(variables, values):
        if kind != "voltage":
            continue
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        try:
            voltages[name] = float(value)
        except ValueError:
            raise SimulationError(f"{path}: unparsed value '{value}' of {name}") from None
    return voltages


def takes_operating_point(deck):
    """Whether with_operating_point gives deck an operating point from a run without bypass.

    It does for a deck with the bypass option line and exactly one .tran,
    unless its control section runs an analysis of its own or it has .nodeset.
    """
    if not OPTION_LINE.search(deck) or len(re.findall(r"(?im)^\.tran\s", deck)) != 1:
        return False
    control = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if control and re.search(r"(?im)^\s*(tran|op|ac|dc|noise|alter)\b", control.group(0)):
        return False
    return not re.search(r"(?im)^\.nodeset\s", deck)


def _operating_point(deck, folder, name, check):
    """deck with its operating point set by .ic from a run without bypass, and whether it took one.

    The bias blocks of check must have started at that operating point.
    """
    if not takes_operating_point(deck):
        return deck, False
    option = OPTION_LINE.search(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{name}.op.raw"
    if raw.exists():
        raw.unlink()
    op_deck = deck[:option.start()] + OPERATING_POINT_OPTIONS + deck[option.end():]
    op_deck = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?", "", op_deck)
    op_deck = re.sub(r"(?im)^\.(save|tran|meas|measure)\b.*\n(\+.*\n)*", "", op_deck)
    # the transient's own operating point, with the deck's .ic, is its first point
    op_deck = re.sub(r"(?im)^\.end\s*$", ".control\nset filetype=ascii\ntran 1e-12 1e-12\n"
                     f"write {raw.name}\nquit\n.endc\n.end", op_deck, count=1)
    log = run(op_deck, folder, f"{name}.op", operating_point=False)
    failed = NO_CONVERGENCE.search(log)
    if failed:
        raise SimulationError(f"operating point of {name}: '{failed.group(0).strip()}'; "
                              f"see {folder / (name + '.op.log')}")
    voltages = _first_point(raw)
    if check is not None:
        check_started(check, voltages, f"operating point of {name} ({raw})")
    held = _held_nodes(deck)
    settings = [f".ic v({node})={value:.9g}" for node, value in voltages.items()
                if "#" not in node and node not in held]
    if not settings:
        raise SimulationError(f"{raw} holds no node voltage")
    return deck[:option.end()] + "\n" + "\n".join(settings) + deck[option.end():], True


def with_operating_point(deck, folder, name):
    """deck with its operating point set by .ic, from a run without bypass.

    A deck without the bypass option line or without exactly one .tran, or
    whose control section runs an analysis of its own, is returned as it is.
    A deck that holds the bias block must take the operating point, because
    its start is checked there.
    """
    check = start_check(deck, folder)
    deck, taken = _operating_point(deck, folder, name, check)
    if check is not None and not taken:
        raise SimulationError(f"{name} holds the bias block {check.where()} but takes no "
                              "operating point from a run without bypass, where its start "
                              "is checked")
    return deck


def _printing(deck, check):
    """deck printing the check's nodes after each op and at the first point of each transient.

    None where its control section runs neither, as a deck of .ac or .noise
    alone does: their own operating point is never printed.
    """
    control = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if not control:
        return None
    analyses = {card.lower() for card in re.findall(r"(?im)^\.(tran|op|ac|dc|noise|tf|pz|sens)\b",
                                                     deck)}
    nodes = check.nodes()
    at_point = "print " + " ".join(f"v({node})" for node in nodes)
    at_start = "print " + " ".join(f"v({node})[0]" for node in nodes)
    lines, printed, transient = [], False, False
    for line in control.group(0).splitlines():
        lines.append(line)
        words = line.lower().split()
        if words == ["op"] or (words == ["run"] and analyses == {"op"}):
            lines.append(at_point)
            printed = True
        elif words[:1] == ["tran"] or (words == ["run"] and analyses == {"tran"}):
            lines.append(at_start)
            printed = transient = True
    if not printed:
        return None
    saves = ""
    if transient and re.search(r"(?im)^\.save\s", deck):
        saves = ".save " + " ".join(f"v({node})" for node in nodes) + "\n"
    return deck[:control.start()] + saves + "\n".join(lines) + deck[control.end():]


def _printed_points(log, nodes, where):
    """The node voltages of each operating point that a deck from _printing printed."""
    found = {node: [float(value) for value in re.findall(
        rf"(?im)^v\({re.escape(node)}\)(?:\[0\])?\s*=\s*([-+0-9.eE]+)\s*$", log)]
        for node in nodes}
    counts = {len(values) for values in found.values()}
    if len(counts) != 1 or 0 in counts:
        raise SimulationError(f"{where}: the bias block's nodes were not printed at each "
                              "operating point")
    return [{node: values[index] for node, values in found.items()}
            for index in range(counts.pop())]


def run(deck, folder, name, timeout_steps=None, operating_point=True):
    """Write deck into folder as NAME.sp, run ngspice on it, return the log text.

    A transient deck with bypass takes its operating point from a run without
    it first (with_operating_point). A deck that holds the bias block must
    show it started at every operating point: in that run, or else through
    the node voltages that it is made to print after each op and at the
    first point of each transient.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    check = None
    if operating_point:
        check = start_check(deck, folder)
        deck, taken = _operating_point(deck, folder, name, check)
        if check is not None and not taken:
            printing = _printing(deck, check)
            if printing is None:
                raise SimulationError(f"{deck_path} holds the bias block {check.where()} but runs "
                                      "no op or transient whose operating point can be printed")
            deck = printing
        elif taken:
            check = None
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    bad = ERROR_PATTERNS.search(result.stdout)
    if bad:
        raise SimulationError(f"{deck_path}: '{bad.group(0).strip()}'; see {log_path}")
    if check is not None:
        points = _printed_points(result.stdout, check.nodes(), deck_path)
        for index, voltages in enumerate(points, 1):
            check_started(check, voltages, f"{deck_path}, operating point {index} of "
                                           f"{len(points)} (see {log_path})")
    return result.stdout


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimulationError(f"{path}: unparsed line ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match its header")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def measured(log, name):
    """A 'name = number' value from a log, which must appear exactly once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times, once expected")
    return float(found[0])
