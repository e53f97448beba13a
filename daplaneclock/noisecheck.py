"""Ring noise in a transient against the model"""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import noise as model_noise

from . import decks
from .benches import tuning
from .benches.common import cpu_seconds, finish, preset_level, progress, report
from .characterise import ring as characterise_ring
from .characterise.common import RING_FIT, _static, bench_netlist, device_noise, noise_table
from .measure import MeasurementError
from .ngspice import measured, read_table, run

GROUND = ("0", "gnd")
BOLTZMANN = 1.380649e-23
TAP_NODES = [vector[2:-1] for vector in characterise_ring.TAP_VECTORS]

# the model's white level of each group that the chosen devices must carry
COVERAGE = 0.99
# A 1 TOhm resistor across a device's channel reads the transfer from that
# channel to tap0 through its own thermal noise, and loads no node by more
# than a picoampere.
PROBE_OHM = 1e12
# bias points whose transfer is this far under the device's largest give no
# usable density of the device itself
TRANSFER_FLOOR = 1e-6
# a gate or drain that moves less than this over the cycle sets no density
STATIC_VOLTS = 0.02
KNOT_VOLTS = 2e-3
# a density that changes by less than this share over the cycle is held constant
CONSTANT_SHARE = 0.05

# Noise samples every fiftieth of a cycle, joined by straight lines, carry
# 98.5 % of the tail NMOS's white phase noise through the ISF's harmonics,
# and the run's step is half of that. The samples come from files that
# XSPICE's filesource reads, because ngspice's trrandom and trnoise set a
# breakpoint at every sample, and with a sample every step the restarts
# after them tripled a trial run.
SAMPLES_PER_CYCLE = 50
STEPS_PER_CYCLE = 100
SEED = 20250611
# filesource reads lines of at most 511 characters
FILE_COLUMNS = 16
TRTOL = 7
TRANSIENT_OPTIONS = ".option klu bypass=0"

# The ring supply and the bias settle after settle falls, then the segments
# follow one another in the same run: name, groups on, cycles measured and
# cycles left out first. The bias block's pbias line takes about 50 ns to
# fill with noise, so the bias segment leaves out its first 160 ns; the stage
# devices' noise comes and goes within a cycle.
SETTLE_S = 250e-9
SEGMENTS = (("off", (), 400, 0), ("stage", ("stage",), 1200, 20),
            ("bias", ("bias",), 1200, 100), ("all", ("bias", "stage"), 1200, 20))
# The sources run at their own density, which lies far above the run's own
# jitter. A larger scale raises every density and the result is scaled back,
# which holds only while the ring stays linear in the noise.
NOISE_SCALE = 1.0

# Delays of 10 to 100 cycles see the phase noise from about 1 to 10 MHz, the
# model's white fit band above the loop bandwidth.
LAGS = np.unique(np.round(np.geomspace(10, 100, 16)).astype(int))
OFFSET_HZ = 1e6


# netlist structure

@dataclass(frozen=True)
class Element:
    """A kit device at its flattened path, with the flattened nodes of its ports."""
    path: str
    model: str
    nodes: tuple

    @property
    def kind(self):
        if "fet" in self.model:
            return "fet"
        if "__res_" in self.model:
            return "res"
        return "other"

    @property
    def channel(self):
        """The two nodes between which its own noise current flows."""
        if self.kind == "fet":
            return self.nodes[0], self.nodes[2]
        if self.kind == "res":
            return self.nodes[0], self.nodes[1]
        raise MeasurementError(f"{self.path} ({self.model}) has no noise channel")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def circuit_structure(text):
    """Subcircuits (ports and instance lines) and the top-level instance lines of a deck."""
    subcircuits, top, current = {}, [], None
    for line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
            subcircuits[current[0]] = current[1:]
        elif head == ".ends":
            current = None
        elif head[0] == "x":
            (current[2] if current else top).append(fields)
    return subcircuits, top


def _instance(fields):
    names = [field.lower() for field in fields if "=" not in field]
    return names[0], names[1:-1], names[-1]


def kit_elements(text, kit_prefix="sky130_fd_pr__"):
    """Every kit device reachable from the deck's top level, by flattened path."""
    subcircuits, top = circuit_structure(text)
    found = {}

    def walk(lines, prefix, mapping):
        for fields in lines:
            name, nodes, model = _instance(fields)
            path = prefix + name
            flat = tuple(mapping.get(node, node if node in GROUND else prefix + node)
                         for node in nodes)
            if model.startswith(kit_prefix):
                found[path] = Element(path, model, flat)
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise MeasurementError(f"{path} has {len(flat)} nodes, {model} "
                                           f"{len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, flat)))

    walk(top, "", {})
    return found


def expand_includes(text, paths):
    """The deck with each .include of the given files replaced by the file's text."""
    wanted = {str(Path(path)) for path in paths}

    def replace(match):
        path = match.group(1).strip().strip('"')
        return Path(path).read_text() if path in wanted else match.group(0)

    return re.sub(r"(?im)^\.include\s+(.+)$", replace, text)


def deck_elements(corner, deck):
    return kit_elements(expand_includes(deck, [corner.netlist]))


def stage_peers(elements, path, taps=TAP_NODES):
    """The copies of a stage device in every stage, its own first.

    A copy has the stage's number in place of the device's and the same
    model, and its taps are the device's taps moved on by the stages between.
    """
    element = elements[path]
    parent, leaf = path.rsplit(".", 1)
    found = list(re.finditer(r"\d+", leaf))
    if not found:
        raise MeasurementError(f"{path} carries no stage number")
    last = found[-1]
    own = int(last.group(0))
    peers = [element]
    for stage in range(len(taps)):
        if stage == own:
            continue
        name = f"{parent}.{leaf[:last.start()]}{stage}{leaf[last.end():]}"
        peer = elements.get(name)
        if peer is None or peer.model != element.model:
            raise MeasurementError(f"{path} has no copy {name} of the same model")
        for node, other in zip(element.nodes, peer.nodes):
            if node in taps:
                moved = taps[(taps.index(node) + stage - own) % len(taps)]
                if other != moved:
                    raise MeasurementError(f"{name} has {other} where {moved} was expected")
            elif (other in taps) or (node in GROUND) != (other in GROUND):
                raise MeasurementError(f"{name} does not follow the nodes of {path}")
        peers.append(peer)
    return peers


# devices and the model's share of each

def device_white(ring, names):
    """Each device's white coefficient in the model, summed over its rows and the nodes."""
    shares = {}
    for name in sorted(set(names)):
        rows = [index for index, row in enumerate(names) if row == name]
        single = model_noise.RingNoise(ring.frequency_hz, ring.isf_phase, ring.isf_s_per_c,
                                       ring.bias_phase, ring.white_a2_per_hz[rows],
                                       ring.flicker_a2[rows], ring.nodes)
        shares[name] = ring.nodes * single.coefficients()[0]
    return shares


def group_of(name, stage_devices=characterise_ring.STAGE_DEVICES):
    return "stage" if name in stage_devices else "bias"


def choose_devices(white, coverage=COVERAGE):
    """Largest devices of each group first, until they carry coverage of the group's white level."""
    chosen = []
    for group in ("bias", "stage"):
        members = sorted(((value, name) for name, value in white.items()
                          if group_of(name) == group), reverse=True)
        total = sum(value for value, _ in members)
        carried = 0.0
        for value, name in members:
            if total > 0 and carried >= coverage * total:
                break
            chosen.append(name)
            carried += value
    return chosen


def white_coefficient(white, names):
    return sum(white[name] for name in names)


def white_dbc(coefficient, offset_hz=OFFSET_HZ):
    """L(f) in dBc/Hz of a white coefficient summed over nodes, as the model gives it."""
    return 10 * math.log10(coefficient / (2 * (2 * math.pi * offset_hz) ** 2))


# each device's own density at the bias points

def probe_deck(text, elements):
    """A ring noise deck with a probe across each device's channel and its terminals printed.

    Each bias point's operating point prints every terminal as t_POINT_NODE.
    """
    nodes = sorted({node for element in elements for node in element.nodes
                    if node not in GROUND})
    probes = [f"Rprobe{index} {element.channel[0]} {element.channel[1]} {PROBE_OHM:g}"
              for index, element in enumerate(elements)]
    if text.count(".control\n") != 1:
        raise MeasurementError("the ring noise deck has no single control section")
    text = text.replace(".control\n", "\n".join(probes) + "\n.control\n", 1)
    lines = []
    for line in text.splitlines():
        lines.append(line)
        point = re.match(r"print p_(\d+)_a n_\1_a$", line)
        if point:
            names = [f"t_{point.group(1)}_{index}" for index in range(len(nodes))]
            lines += [f"let {name} = v({node})" for name, node in zip(names, nodes)]
            lines.append("print " + " ".join(names))
    return "\n".join(lines) + "\n", nodes


@dataclass(frozen=True)
class OwnNoise:
    """A device's own white density (A^2/Hz) at each bias point, and its terminal levels there."""
    element: Element
    density: np.ndarray
    transfer: np.ndarray
    terminals: np.ndarray


def own_noise(folder, elements, nodes, points, log, temperature_c, band=RING_FIT):
    """Density of each device's channel noise, its thermal noise at tap0 over its transfer there.

    The transfer is the probe resistor's noise at tap0 over its own 4kT/R,
    both taken as means over the model's white fit band.
    """
    probe_density = 4 * BOLTZMANN * (temperature_c + 273.15) / PROBE_OHM
    density = np.zeros((len(elements), points))
    transfer = np.zeros((len(elements), points))
    for point in range(points):
        columns = noise_table(Path(folder) / f"ring_noise_{point}.dat")
        frequency = np.asarray(columns["frequency"], dtype=float)
        inside = (frequency >= band[0]) & (frequency <= band[1])
        devices = device_noise(columns)
        for index, element in enumerate(elements):
            name = f"onoise_rprobe{index}"
            if name not in columns or element.path not in devices.thermal:
                raise MeasurementError(f"the probe run has no noise of {element.path}")
            transfer[index, point] = np.mean(np.asarray(columns[name])[inside]) / probe_density
            thermal = np.mean(devices.thermal[element.path][inside])
            density[index, point] = thermal / transfer[index, point] \
                if transfer[index, point] > 0 else np.nan
    levels = np.array([[measured(log, f"t_{point}_{index}") for index in range(len(nodes))]
                       for point in range(points)])
    result = []
    for index, element in enumerate(elements):
        usable = transfer[index] > TRANSFER_FLOOR * np.max(transfer[index])
        if not np.any(usable):
            raise MeasurementError(f"{element.path} never reaches tap0")
        terminals = np.array([[levels[point, nodes.index(node)] if node in nodes else 0.0
                               for node in element.nodes] for point in range(points)])
        result.append(OwnNoise(element, np.where(usable, density[index], np.nan),
                               transfer[index], terminals))
    return result


def _terminal_expressions(element):
    drain, gate, source = (f"v({node})" for node in element.nodes[:3])
    if element.model.startswith("sky130_fd_pr__pfet"):
        overdrive = f"max({drain},{source})-{gate}"
    else:
        overdrive = f"{gate}-min({drain},{source})"
    return overdrive, f"abs({drain}-{source})"


def _terminal_values(noise):
    drain, gate, source = noise.terminals[:, 0], noise.terminals[:, 1], noise.terminals[:, 2]
    if noise.element.model.startswith("sky130_fd_pr__pfet"):
        overdrive = np.maximum(drain, source) - gate
    else:
        overdrive = gate - np.minimum(drain, source)
    return overdrive, np.abs(drain - source)


@dataclass(frozen=True)
class DensityRule:
    """A device's own density as a function of one terminal voltage, or constant.

    variable is None, "gate" (its gate drive) or "drain" (its drain-source
    voltage), and knots_v and density hold the function's points.
    """
    variable: str
    knots_v: np.ndarray
    density: np.ndarray


def density_rule(noise, static=STATIC_VOLTS, spacing=KNOT_VOLTS, constant=CONSTANT_SHARE):
    """How a device's own density follows its state over the cycle.

    A device whose gate moves (a stage's inverter) follows its gate drive, and
    one whose gate sits on a bias line follows its drain. A density that
    moves less than constant is held at its mean.
    """
    usable = np.isfinite(noise.density)
    density = noise.density[usable]
    if noise.element.kind != "fet" or np.max(density) <= (1 + constant) * np.min(density):
        return DensityRule(None, np.zeros(1), np.array([float(np.mean(density))]))
    overdrive, drain = (values[usable] for values in _terminal_values(noise))
    if np.ptp(overdrive) > static:
        variable, levels = "gate", overdrive
    elif np.ptp(drain) > static:
        variable, levels = "drain", drain
    else:
        return DensityRule(None, np.zeros(1), np.array([float(np.mean(density))]))
    order = np.argsort(levels)
    knots, values, group = [], [], [order[0]]
    for index in order[1:]:
        if levels[index] - levels[group[0]] < spacing:
            group.append(index)
            continue
        knots.append(np.mean(levels[group]))
        values.append(np.mean(density[group]))
        group = [index]
    knots.append(np.mean(levels[group]))
    values.append(np.mean(density[group]))
    return DensityRule(variable, np.array(knots), np.array(values))


# noise sources in the transient

@dataclass(frozen=True)
class Source:
    """One noise current across a device's channel, and the model's name and group for it."""
    element: Element
    name: str
    group: str
    rule: DensityRule


def source_line(index, source):
    """A current across the channel, the unit noise on nz<index> times the density's root."""
    first, second = source.element.channel
    rule = source.rule
    level = f"{math.sqrt(rule.density[0]):.6e}"
    if rule.variable is not None and rule.knots_v.size > 1:
        overdrive, drain = _terminal_expressions(source.element)
        expression = overdrive if rule.variable == "gate" else drain
        points = ",".join(f"{knot:.6g},{math.sqrt(value):.6e}"
                          for knot, value in zip(rule.knots_v, rule.density))
        low, high = rule.knots_v[0], rule.knots_v[-1]
        level = f"pwl(max({low:.6g},min({high:.6g},{expression})),{points})"
    return f"Bnoise{index} {first} {second} I = v(nz{index})*{level}"


def segment_plan(period, segments=SEGMENTS, settle=SETTLE_S):
    """Name, groups on, start, start of the measured cycles and end of each segment."""
    plan, start = [], settle
    for name, groups, cycles, guard in segments:
        end = start + (guard + cycles) * period
        plan.append((name, groups, start, start + guard * period, end))
        start = end
    return plan


def write_noise(folder, sources, plan, sample_s, seed=SEED, scale=NOISE_SCALE):
    """Seeded unit white noise for each source, single-sided 1 /Hz while its group is on.

    Samples spaced sample_s apart and joined by straight lines hold a
    two-sided density of sigma^2 x sample_s at low offsets, so sigma is
    1 / sqrt(2 sample_s); scale multiplies the density. The columns are split
    over files of FILE_COLUMNS each and the files' paths returned.
    """
    stop = plan[-1][-1]
    time = np.arange(int(math.ceil(stop / sample_s)) + 2) * sample_s
    sigma = math.sqrt(scale / (2 * sample_s))
    generator = np.random.default_rng(seed)
    values = generator.standard_normal((time.size, len(sources))) * sigma
    on = np.zeros((time.size, len(sources)), dtype=bool)
    for _, groups, start, _, end in plan:
        inside = (time >= start) & (time < end)
        for column, source in enumerate(sources):
            if source.group in groups:
                on[inside, column] = True
    values = np.where(on, values, 0.0)
    paths = []
    for first in range(0, len(sources), FILE_COLUMNS):
        path = Path(folder) / f"noise_{first // FILE_COLUMNS}.txt"
        columns = values[:, first:first + FILE_COLUMNS]
        np.savetxt(path, np.column_stack([time, columns]), fmt="%.5g")
        paths.append(path)
    return paths


def transient_deck(corner, band, vctrl, sources, stop, step, noise_files=()):
    """The free-running oscillator, vctrl on a bench source, a noise current across each device."""
    vdd = corner.vdd
    lines = [f"* daplaneclock ring noise transient, band {band}, vctrl {vctrl:.4f} V, "
             f"{len(sources)} noise sources", bench_netlist(corner, TRANSIENT_OPTIONS),
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl_source 0 {vctrl:g}",
             f"Rctrl vctrl_source vctrl {decks.SOURCE_OHM}"]
    lines += decks._code_sources("band", band, 4, vdd) + _static("stby", "stby", 0)
    lines += tuning.oscillator_lines(vdd)

    # unit noise from the seeded files, then each device's current
    for number, path in enumerate(noise_files):
        indices = range(number * FILE_COLUMNS, min(len(sources), (number + 1) * FILE_COLUMNS))
        outputs = " ".join(f"%vd(nz{index} 0)" for index in indices)
        ones = " ".join("1" for _ in indices)
        zeros = " ".join("0" for _ in indices)
        lines += [f"Anoise{number} [{outputs}] noisefile{number}",
                  f".model noisefile{number} filesource (file=\"{Path(path).name}\" "
                  f"amploffset=[{zeros}] amplscale=[{ones}] timeoffset=0 timescale=1 "
                  "timerelative=false amplstep=false)"]
    lines += [source_line(index, source) for index, source in enumerate(sources)]
    lines += decks._transient(step, stop, "taps.dat", " ".join(characterise_ring.TAP_VECTORS))
    deck = "\n".join(lines) + "\n"

    # An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole run,
    # which takes 45 % more steps; the ring keeps the step control of every
    # other bench instead.
    if noise_files:
        if deck.count("\nrun\n") != 1:
            raise MeasurementError("the transient deck has no single run command")
        deck = deck.replace("\nrun\n", f"\nset xtrtol={TRTOL:g}\nrun\n")
    return deck


# accumulated jitter

def time_errors(edges, minimum=8):
    """Each edge's time error from a straight line through a run of edges, and the line's period.

    Every spacing must lie within half a period of the mean, so that a
    missing or doubled edge cannot pass.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasurementError(f"{edges.size if edges.ndim == 1 else 'no'} edges, "
                               f"{minimum} or more needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not finite")
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if not typical > 0 or np.any(np.abs(spacing - typical) > typical / 2):
        raise MeasurementError("the edges skip or repeat a cycle")
    count = np.arange(edges.size)
    period, offset = np.polyfit(count, edges, 1)
    return edges - (period * count + offset), float(period)


def accumulated_jitter(errors, lags):
    """Mean square of the time error's change over each lag, in cycles."""
    errors = np.asarray(errors, dtype=float)
    lags = np.asarray(lags, dtype=int)
    if lags.ndim != 1 or lags.size < 2 or np.any(lags < 1) or np.any(np.diff(lags) <= 0):
        raise MeasurementError("lags must be two or more rising cycle counts")
    if errors.size < 4 * lags[-1]:
        raise MeasurementError(f"{errors.size} edges for lags up to {lags[-1]} cycles, "
                               f"{4 * lags[-1]} needed")
    return np.array([np.mean((errors[lag:] - errors[:-lag]) ** 2) for lag in lags])


@dataclass(frozen=True)
class JitterGrowth:
    """Slope c of the accumulated jitter (s^2 a second), its mean squares and the mean frequency."""
    slope: float
    mean_square: np.ndarray
    frequency_hz: float
    edges: int

    def dbc(self, offset_hz=OFFSET_HZ):
        """L(f) = f0^2 c / f^2, the white phase noise that the slope gives."""
        if not self.slope > 0:
            return -math.inf
        return 10 * math.log10(self.frequency_hz ** 2 * self.slope / offset_hz ** 2)


def _fit_growth(classes, lags):
    squares, periods = [], []
    for edges in classes:
        errors, period = time_errors(edges)
        squares.append(accumulated_jitter(errors, lags))
        periods.append(period)
    period = float(np.mean(periods))
    # The scatter of each mean square grows as lag^1.5 for a random walk. The
    # line passes through the origin: a white error on each edge would add a
    # constant, and the run with the sources off shows it is negligible.
    delay = lags * period
    weight = 1.0 / lags.astype(float) ** 3
    mean_square = np.mean(squares, axis=0)
    slope = np.sum(weight * mean_square * delay) / np.sum(weight * delay ** 2)
    return float(slope), mean_square, period


def jitter_growth(classes, lags=LAGS):
    """The accumulated jitter's slope against delay over edge classes that share one cycle count.

    Each class (a tap and direction) gives its own time errors, and their
    mean squares are averaged before a line through the origin is fitted to
    them.
    """
    classes = [np.asarray(edges, dtype=float) for edges in classes]
    if not classes:
        raise MeasurementError("no edges to measure")
    slope, mean_square, period = _fit_growth(classes, np.asarray(lags))
    return JitterGrowth(slope, mean_square, 1 / period, int(min(edges.size for edges in classes)))


def lags_within(classes, lags=LAGS):
    """The lags that edge classes this long can carry, four lags' worth of edges to each.

    The segment without sources only bounds the simulator's own jitter, so it
    is measured on the lags that it holds when its ring ran a little slow.
    """
    count = min(np.asarray(edges).size for edges in classes)
    fitting = np.asarray(lags)[4 * np.asarray(lags) <= count]
    if fitting.size < 2:
        raise MeasurementError(f"{count} edges carry fewer than two lags")
    return fitting


def random_walk_edges(cycles, period, slope, seed, white_s=0.0):
    """Edges of a clock whose time error is a random walk of slope c, plus white error per edge."""
    generator = np.random.default_rng(seed)
    steps = generator.standard_normal(cycles) * math.sqrt(slope * period)
    return (np.arange(cycles) * period + np.cumsum(steps)
            + generator.standard_normal(cycles) * white_s)


def slope_scatter(cycles, lags=LAGS, trials=200, seed=SEED):
    """Relative standard deviation of the slope over random walks of this many cycles."""
    period = 1 / decks.TARGET_HZ
    slopes = [jitter_growth([random_walk_edges(cycles, period, 1e-14, seed + trial)], lags).slope
              for trial in range(trials)]
    return float(np.std(slopes) / 1e-14)


# the run

def device_sources(corner, point, ring_run, devices, chosen, tag="noise_probe"):
    """The chosen devices' noise currents, a stage device's copied into every stage.

    A probe run of the model's ring noise deck at the same bias points gives
    each device's own density, and the transient deck's netlist gives the
    devices' nodes with the ring supply in place.
    """
    levels = ring_run.levels(devices.bias_phase)
    text = characterise_ring.ring_noise_deck(corner, point.band, point.lock_v, levels,
                                             point.rail_v)
    elements = deck_elements(corner, text)
    missing = [name for name in chosen if name not in elements]
    if missing:
        raise MeasurementError("no device " + ", ".join(missing) + " in the ring noise deck")
    probed = [elements[name] for name in chosen]
    deck, nodes = probe_deck(text, probed)
    folder = corner.folder / tag
    log = run(deck, folder, "probe")
    owns = own_noise(folder, probed, nodes, devices.bias_phase.size, log, corner.temp)

    period = 1 / decks.TARGET_HZ
    placed = deck_elements(corner, transient_deck(corner, point.band, point.lock_v, [], period,
                                                  period))
    sources = []
    for name, own in zip(chosen, owns):
        rule = density_rule(own)
        group = group_of(name)
        if name not in placed:
            raise MeasurementError(f"no device {name} in the transient deck")
        copies = stage_peers(placed, name) if group == "stage" else [placed[name]]
        sources += [Source(element, name, group, rule) for element in copies]
    return sources


def noise_transient(corner, point, sources, segments=SEGMENTS, seed=SEED, scale=NOISE_SCALE,
                    tag="noise_transient"):
    """The free-running ring with its noise sources on by segment; the tap edges of each segment."""
    period = 1 / decks.TARGET_HZ
    plan = segment_plan(period, segments)
    folder = Path(corner.folder) / tag
    folder.mkdir(parents=True, exist_ok=True)
    noise_files = write_noise(folder, sources, plan, period / SAMPLES_PER_CYCLE, seed, scale)
    deck = transient_deck(corner, point.band, point.lock_v, sources, plan[-1][-1],
                          period / STEPS_PER_CYCLE, noise_files)
    run(deck, folder, "transient")

    # drop the samples, which are large and which the seed gives again
    for path in noise_files:
        path.unlink()

    # split each tap's edges by segment
    wave = read_table(folder / "taps.dat", ["time"] + characterise_ring.TAP_VECTORS)
    taps = [wave[vector] for vector in characterise_ring.TAP_VECTORS]
    classes = characterise_ring.tap_edges(wave["time"], taps, corner.vdd)
    return {name: [edges[(edges >= begin) & (edges < end)] for edges in classes]
            for name, _, _, begin, end in plan}


def run_check(corner):
    """Lock point, ISF and device noise as the model bench takes them, and the transient."""
    started = time.time()
    target = decks.TARGET_HZ

    # find the lock point, ISF and the model's ring noise
    progress(f"noise check at {corner.name}: band search, lock level and gain of the ring")
    point = characterise_ring.lock_point(corner, preset_level(corner), target)
    report("band", point.band)
    report("lock_v", point.lock_v)
    report("kvco_mhz_per_v", point.kvco_hz_per_v / 1e6)
    report("rail_v", point.rail_v)
    progress(f"noise check: ISF and .noise of the ring at {point.lock_v:.4f} V "
             f"({cpu_seconds():.0f} s CPU)")
    ring_run = characterise_ring.ring_sensitivity(corner, point.band, point.lock_v, target)
    devices = characterise_ring.ring_device_noise(corner, point.band, point.lock_v, ring_run,
                                                  rail=point.rail_v)
    predicted = characterise_ring.kvco_through_isf(ring_run.sensitivity, devices)
    report("kvco_isf_gap_pct", (predicted / point.kvco_hz_per_v - 1) * 100)
    path_gain = characterise_ring.bias_path_gain(point.kvco_hz_per_v, predicted)
    report("bias_path_correction_db", 10 * math.log10(path_gain))
    ring, names = characterise_ring.ring_rows(ring_run.sensitivity, devices, path_gain=path_gain)
    white = device_white(ring, names)
    report("model_white_dbc_1mhz", white_dbc(sum(white.values())))

    # choose the devices and read each one's own density
    chosen = choose_devices(white)
    for group in ("bias", "stage"):
        members = [name for name in white if group_of(name) == group]
        carried = [name for name in chosen if group_of(name) == group]
        report(f"{group}_devices", len(carried))
        report(f"{group}_coverage_pct", 100 * white_coefficient(white, carried)
               / white_coefficient(white, members))
    progress(f"noise check: each device's own density from a probe run ({cpu_seconds():.0f} s CPU)")
    sources = device_sources(corner, point, ring_run, devices, chosen)
    report("noise_sources", len(sources))
    for name in chosen:
        rule = next(source.rule for source in sources if source.name == name)
        kind = "constant" if rule.variable is None else f"following its {rule.variable}"
        progress(f"noise check: {name} ({group_of(name)}, {white[name] / sum(white.values()):.2%} "
                 f"of the model's white level) {np.min(rule.density):.3g} to "
                 f"{np.max(rule.density):.3g} A^2/Hz, {kind}")

    # run the transient, one segment for each group of sources
    cycles = ", ".join(f"{name} {count}" for name, _, count, _ in SEGMENTS)
    progress(f"noise check: transient of the free-running ring, cycles measured: {cycles}; "
             f"seed {SEED}, noise scale {NOISE_SCALE:g} ({cpu_seconds():.0f} s CPU)")
    segments = noise_transient(corner, point, sources)
    floor = jitter_growth(segments["off"], lags_within(segments["off"]))
    report("off_dbc_1mhz", floor.dbc())

    # compare each group with the model's white level of the same devices
    scale_db = 10 * math.log10(NOISE_SCALE)
    for name, groups, count, _ in SEGMENTS:
        if not groups:
            continue
        growth = jitter_growth(segments[name])
        model = white_dbc(white_coefficient(white, [device for device in chosen
                                                    if group_of(device) in groups]))
        report(f"frequency_{name}_mhz", growth.frequency_hz / 1e6)
        report(f"model_{name}_dbc_1mhz", model)
        report(f"transient_{name}_dbc_1mhz", growth.dbc() - scale_db)
        report(f"gap_{name}_db", growth.dbc() - scale_db - model)
        report(f"off_below_{name}_db", growth.dbc() - floor.dbc())
        report(f"scatter_{name}_pct", 100 * slope_scatter(count))
        for half, lags in zip(("short", "long"), np.array_split(LAGS, 2)):
            report(f"transient_{name}_{half}_dbc_1mhz",
                   jitter_growth(segments[name], lags).dbc() - scale_db)
    progress("noise check: a gap is the transient's white level less the model's, at 1 MHz; "
             "short and long fit delays of 10 to 29 and 34 to 100 cycles alone")
    finish("noisecheck", started)
