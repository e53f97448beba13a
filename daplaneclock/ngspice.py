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


def with_operating_point(deck, folder, name):
    """deck with its operating point set by .ic, from a run without bypass.

    A deck without the bypass option line or without exactly one .tran, or
    whose control section runs an analysis of its own, is returned as it is.
    """
    option = OPTION_LINE.search(deck)
    if not option or len(re.findall(r"(?im)^\.tran\s", deck)) != 1:
        return deck
    control = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if control and re.search(r"(?im)^\s*(tran|op|ac|dc|noise|alter)\b", control.group(0)):
        return deck
    if re.search(r"(?im)^\.nodeset\s", deck):
        return deck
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
    held = _held_nodes(deck)
    settings = [f".ic v({node})={value:.9g}" for node, value in _first_point(raw).items()
                if "#" not in node and node not in held]
    if not settings:
        raise SimulationError(f"{raw} holds no node voltage")
    return deck[:option.end()] + "\n" + "\n".join(settings) + deck[option.end():]


def run(deck, folder, name, timeout_steps=None, operating_point=True):
    """Write deck into folder as NAME.sp, run ngspice on it, return the log text.

    A transient deck with bypass takes its operating point from a run without
    it first (with_operating_point).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if operating_point:
        deck = with_operating_point(deck, folder, name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    bad = ERROR_PATTERNS.search(result.stdout)
    if bad:
        raise SimulationError(f"{deck_path}: '{bad.group(0).strip()}'; see {log_path}")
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
