"""Parallel fingers of a netlist joined into one device each"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*?)\s*$",
                 re.I)
PARAMETERS = {"ad", "as", "pd", "ps", "w", "l"}
SUBCIRCUIT = re.compile(r"^\.(subckt|ends)\b\s*(\S*)", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
# Schematic blocks repeat devices on purpose and stay exactly as written.
DRAWN_CELLS = ("ring",)


def netlist_source(path):
    """How a run's netlist holds the ring, for a plot's title."""
    return "ring extracted" if "extracted by Magic" in Path(path).read_text() else "schematic"


class NetlistError(ValueError):
    """A device line that can't be read."""


def spice_number(text):
    """A SPICE number with its scale suffix (1.5k, 2meg, 3u); None if it is no number."""
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _parameters(text, line):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise NetlistError(f"no value in '{item}' of: {line}")
        number = spice_number(value)
        if number is None:
            raise NetlistError(f"'{item}' is no number in: {line}")
        values[name.lower()] = number
    return values


def _lines_in_cells(text):
    """Each line with the name of the subcircuit it lies in, or None outside every one."""
    cell = None
    for line in text.splitlines():
        bound = SUBCIRCUIT.match(line)
        if bound:
            cell = bound.group(2).lower() if bound.group(1).lower() == "subckt" else None
        yield cell, line


def schematic_names(text):
    """Each kit MOS of a schematic by its cell, model, gate, bulk and pair of channel nets."""
    names = {}
    for cell, line in _lines_in_cells(text):
        match = MOS.match(line)
        if match and cell:
            name, drain, gate, source, bulk, model, _ = match.groups()
            key = (cell, model.lower(), gate.lower(), bulk.lower(),
                   tuple(sorted((drain.lower(), source.lower()))))
            if key in names:
                raise NetlistError(f"{names[key]} and {name} of {cell} are parallel")
            names[key] = name
    return names


def join_fingers(text, cells=DRAWN_CELLS, names=None):
    """The netlist with parallel fingers of a kit MOS joined in the drawn cells, and their
    shorted dummies dropped.

    Fingers join when model, gate, bulk, the pair of channel nets, W and L
    are equal. The joined device keeps the finger's W and L, so the kit's
    models pick the same bin, and takes the finger count as its multiplier m
    and as the kit's mult, which scales its mismatch to the whole area. Each
    copy carries an equal share of the fingers' junction areas and
    perimeters on each net. A device whose four terminals share one net
    carries no current and is dropped. Other lines, and devices with any
    other parameter, stay as they are. A joined device takes the name of its
    schematic device from names (see schematic_names), where there is one,
    so that probes and noise tables name it as in the schematic.
    """
    names = names or {}
    used = set()
    out, groups = [], {}
    for cell, line in _lines_in_cells(text):
        match = MOS.match(line) if cell in cells else None
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = _parameters(rest, line)
        if set(values) != PARAMETERS:
            out.append(line)
            continue
        if drain == gate == source == bulk:
            continue
        nets = tuple(sorted((drain, source)))
        key = (cell, model, gate, bulk, nets, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + values[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + values[perimeter]

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        cell, model, gate, bulk, (drain, source), width, length = item
        group = groups[item]
        name = names.get((cell, model.lower(), gate.lower(), bulk.lower(),
                          tuple(sorted((drain.lower(), source.lower())))), group["name"])
        if name in used:
            raise NetlistError(f"two groups of fingers in {cell} match {name}")
        used.add(name)
        count = group["count"]
        # a device with drain and source on one net keeps both junctions there
        shares = 2 if drain == source else 1
        area, perimeter = group["area"], group["perimeter"]
        each = shares * count
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                     f"ad={area[drain] / each:.6g} pd={perimeter[drain] / each:.6g} "
                     f"as={area[source] / each:.6g} ps={perimeter[source] / each:.6g} "
                     f"w={width:.6g} l={length:.6g} mult={count} m={count}")
    return "\n".join(lines) + "\n"


def joined_copy(path, folder, cells=DRAWN_CELLS):
    """Write the netlist at path, fingers joined and named after the schematics, into folder."""
    names = {}
    for cell in cells:
        names.update(schematic_names((ROOT / "circuits" / f"{cell}.spice").read_text()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{Path(path).stem}.joined.spice"
    copy.write_text(join_fingers(Path(path).read_text(), cells, names))
    return copy
