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


def run(deck, folder, name, timeout_steps=None):
    """Write deck into folder as NAME.sp, run ngspice on it, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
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
