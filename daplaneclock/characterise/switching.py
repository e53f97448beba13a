"""Switching noise of the divider, detector and buffers"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model import noise as model_noise

from .. import decks, measure
from ..measure import MeasurementError
from ..ngspice import measured, read_table, run
from .common import quiet_netlist

SUPPLIES = {"vdd", "vss", "0", "gnd"}

# the blocks whose edges are timed, as the noise decks place them
INSTANCES = ("Xfeed0 vdd 0 tap0 dclk feed_inverter",
             "Xbuffer0 vdd 0 tap0 ph0 phase_buffer",
             "Xdivider vdd 0 dclk p0 p1 p2 s0 s1 div_rst fdiv divider",
             "Xpfd vdd 0 ref fdiv div_rst up upb dn dnb pflag pfd")

# Each chain runs from the ring's tap to an edge that the loop or a lane
# times, one node a switching stage, and names the source that each node
# counts to. The tap itself is the ring's.
DIVIDED_CHAIN = (
    ("dclk", "divider"),
    ("xdivider.xprescaler.q1b", "divider"),
    ("xdivider.xprescaler.q1", "divider"),
    ("xdivider.xprescaler.qdrive", "divider"),
    ("xdivider.fp", "divider"),
    ("xdivider.qb2", "divider"),
    ("xdivider.q2", "divider"),
    ("xdivider.xprogram.fdivb", "divider"),
    ("fdiv", "divider"),
    ("xpfd.xbuff.mid", "detector"),
    ("xpfd.vclk", "detector"),
    ("xpfd.xflopd.y", "detector"),
    ("xpfd.qd", "detector"),
    ("xpfd.da", "detector"),
    ("dn", "detector"),
)
REFERENCE_CHAIN = (
    ("xpfd.xbufr.mid", "reference_buffer"),
    ("xpfd.rclk", "reference_buffer"),
    ("xpfd.xflopu.y", "detector"),
    ("xpfd.qu", "detector"),
    ("xpfd.ua", "detector"),
    ("up", "detector"),
)
PHASE_CHAIN = (
    ("xbuffer0.stage1", "phase_buffer"),
    ("xbuffer0.stage2", "phase_buffer"),
    ("xbuffer0.stage3", "phase_buffer"),
    ("ph0", "phase_buffer"),
)
# a stage's input crosses within this time before its output
STAGE_DELAY = 1e-9
# the reference edge lands this long after the divided edge that the count predicts
REFERENCE_LAG = 1.5e-9
RELEASE_DELAY = 5e-9
TAP_POINTS = 50
NOISE_SWEEP = "dec 5 1e4 1e9"
# The loop passes the divider's and detector's flicker up to its bandwidth, and
# the phase buffer's reaches the output over the whole band.
FLICKER_SPAN = (1e4, 1e6)
FLICKER_SPANS = {"phase_buffer": (1e4, 1e8)}


# netlist nodes

def subcircuits(texts):
    """Ports and elements of every subcircuit in SPICE texts.

    Each element is (name, nets, cell), where cell names the subcircuit of
    an X line and is None for a primitive (C, R and the like).
    """
    cells, current = {}, None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "xcrlm":
                positional = [word.lower() for word in words[1:] if "=" not in word]
                if head[0] == "x":
                    cells[current][1].append((head, positional[:-1], positional[-1]))
                else:
                    cells[current][1].append((head, positional[:2], None))
    return cells


def leaves(cells, cell, prefix, outer):
    """Every primitive and kit device under an instance of cell, with flattened net names."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlists")
    ports, elements = cells[cell]
    if len(outer) != len(ports):
        raise MeasurementError(f"{prefix}: {len(outer)} nets for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, outer))
    found = []
    for element, nets, child in elements:
        flat = [names.setdefault(net, prefix + net) for net in nets]
        if child in cells:
            found += leaves(cells, child, f"{prefix}{element}.", flat)
        else:
            found.append((prefix + element, flat, child))
    return found


def held_nodes(cells, instances=INSTANCES):
    """Nets to hold in the noise deck: every port and gate, but no node inside a stack.

    A stack's inner node drives no gate, and it stays free, so that the
    lower device's noise reaches the node above it as it does in the circuit.
    """
    held, free = [], []
    for line in instances:
        words = [word.lower() for word in line.split() if "=" not in word]
        held += [net for net in words[1:-1] if net not in SUPPLIES]
        for _, nets, child in leaves(cells, words[-1], f"{words[0]}.", words[1:-1]):
            if child and "fet" in child:
                held.append(nets[1])
            free += nets
    held = list(dict.fromkeys(net for net in held if net not in SUPPLIES))
    return held, [net for net in dict.fromkeys(free) if net not in SUPPLIES and net not in held]


def netlist_cells(corner):
    texts = [corner.netlist.read_text()] + [(decks.ROOT / level).read_text()
                                            for level in decks.LEVELS]
    return subcircuits(texts)


# timed edges

def tap_points(levels, period, cycles):
    """PWL points of a tap repeating one measured cycle, levels taken on an even phase grid."""
    levels = np.asarray(levels, dtype=float)
    times = (np.arange(cycles * levels.size + 1)) * period / levels.size
    values = np.append(np.tile(levels, cycles), levels[0])
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))


def crossing_deck(corner, tap_levels, period, modulus, vectors, save="edges.dat"):
    """Feed, phase buffer, divider and detector, clocked by a replay of the ring's tap.

    The divider counts from its release, and the reference's edge follows
    the divided edge, so that the detector raises dn and then up as in
    lock. The pump and filter load the detector's outputs.
    """
    vdd = corner.vdd
    program, swallow = decks.divider_setting(modulus)
    release = RELEASE_DELAY + period / 4
    reference = release + modulus * period + REFERENCE_LAG
    stop = reference + REFERENCE_LAG
    cycles = int(np.ceil(stop / period)) + 1
    tap = tap_points(tap_levels, period, cycles)
    lines = [f"* daplaneclock switching edges, N {modulus}", decks.netlist(corner, vdd),
             "Vdd vdd 0 {vdd}", f"Vtap tap0_source 0 PWL({tap})",
             f"Rtap tap0_source tap0 {decks.SOURCE_OHM}"]
    lines += list(INSTANCES) + [f"Cspine ph0 0 {decks.SPINE_FARAD:g}"]
    lines += decks._code_sources("p", program, 3, vdd) + decks._code_sources("s", swallow, 2, vdd)
    lines += decks._code_sources("icp", 1, 2, vdd)
    lines += [f"Vrst rst_source 0 PWL(0 {vdd:g} {release:g} {vdd:g} "
              f"{release + decks.EDGE_SECONDS:g} 0)", f"Rrst rst_source div_rst {decks.CODE_OHM}"]
    lines += decks._clock_source("ref", "ref", reference, vdd)
    lines += ["Vstby stby 0 0", "Vpreset preset 0 0"] + decks.settle_source(vdd)

    # the detector's own load, the pump on the filter
    lines += [decks.bias_instance(), decks.diode_load("ivcoload", "ivco"),
              "Xpump vdd 0 ipump up upb dn dnb icp0 icp1 stby pump_out pump",
              "Xfilter vdd 0 pump_out vctrl stby preset filter",
              f"Vhold vctrl_hold 0 {vdd / 2:g}", "Rhold vctrl_hold vctrl 1k"]
    lines += decks._load_inverter("fdivload", "fdiv") + decks._load_inverter("pflagload", "pflag")
    lines += decks._transient(period / 50, stop, save, " ".join(f"v({node})" for node in vectors))
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Edge:
    """A switching node's crossing of mid-supply: its time, slope and every held level then."""
    node: str
    source: str
    time_s: float
    slope_v_per_s: float
    levels: dict


def _last_crossing(time, wave, level, before):
    found = [(crossing, edge) for edge in ("rise", "fall")
             for crossing in measure.crossings(time, wave, level, edge) if crossing < before]
    if not found:
        return None
    return max(found)


def chain_edges(wave, chain, end, vdd, held):
    """The edges of a chain, found backwards from its last node's crossing at end.

    Each node's edge is its last crossing before the next node's, and must
    lie within STAGE_DELAY of it.
    """
    time = wave["time"]
    edges = []
    after = end
    for node, source in reversed(chain):
        found = _last_crossing(time, wave[f"v({node})"], vdd / 2, after + 1e-15)
        if found is None or found[0] < after - STAGE_DELAY:
            raise MeasurementError(f"{node} does not switch within {STAGE_DELAY * 1e9:g} ns "
                                   f"before {after * 1e9:.3f} ns")
        crossing, _ = found
        index = max(1, np.searchsorted(time, crossing))
        step = time[index] - time[index - 1]
        slope = abs(wave[f"v({node})"][index] - wave[f"v({node})"][index - 1]) / step
        levels = {net: float(np.interp(crossing, time, wave[f"v({net})"])) for net in held}
        edges.append(Edge(node, source, float(crossing), float(slope), levels))
        after = crossing
    return edges[::-1]


def timed_edges(wave, vdd, held, release):
    """Edges of the three chains: to dn and up at the first detection, to ph0's last rise."""
    time = wave["time"]
    down = measure.crossings(time, wave["v(dn)"], vdd / 2, "rise")
    up = measure.crossings(time, wave["v(up)"], vdd / 2, "rise")
    phase = measure.crossings(time, wave["v(ph0)"], vdd / 2, "rise")
    down, up = down[down > release], up[up > release]
    if down.size == 0 or up.size == 0 or phase.size == 0:
        raise MeasurementError("the detector did not raise dn and up, or ph0 never rose")
    return (chain_edges(wave, DIVIDED_CHAIN, down[0], vdd, held)
            + chain_edges(wave, REFERENCE_CHAIN, up[0], vdd, held)
            + chain_edges(wave, PHASE_CHAIN, phase[-1], vdd, held))


# noise at each edge

def noise_deck(corner, held, edges):
    """The timed blocks with their held nodes at each edge's levels in turn, and .noise of the
    current that the switching node draws from its holding source."""
    lines = [f"* daplaneclock switching noise, {len(edges)} edges",
             quiet_netlist(corner),
             "Vdd vdd 0 {vdd}", "Vinput input 0 DC 0 AC 1", "Rinput input 0 1k"]
    lines += list(INSTANCES)
    index = {net: number for number, net in enumerate(held)}
    for net, number in index.items():
        lines.append(f"Vh{number} {net} 0 DC {edges[0].levels[net]:g}")
    for number, edge in enumerate(edges):
        lines.append(f"Hs{number} sense{number} 0 Vh{index[edge.node]} 1")

    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for number, edge in enumerate(edges):
        lines += [f"alter vh{index[net]} dc = {level:.6g}" for net, level in edge.levels.items()]
        lines += ["op", f"let i_{number}_a = i(vh{index[edge.node]})", f"print i_{number}_a",
                  f"noise v(sense{number}) vinput {NOISE_SWEEP}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata switching_{number}.dat onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def white_and_flicker(frequency, density, span=FLICKER_SPAN):
    """White level and flicker k of a density, as the model's w + k / f.

    The density is fitted as w + c / f^alpha on a log scale, because the
    kit's flicker falls a little slower than 1/f. k is then c f^(1 - alpha)
    at the middle of span on a log scale, where the loop weighs it most.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 4 or frequency.shape != density.shape:
        raise MeasurementError("a noise fit needs four or more frequencies, each with a density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasurementError("a noise density or frequency is not positive")

    def misfit(values):
        white, flicker, alpha = values
        return np.log(np.exp(white) + np.exp(flicker) * frequency ** -alpha) - np.log(density)

    start = [np.log(density[-1]), np.log(density[0] * frequency[0]), 1.0]
    bounds = ([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 1.5])
    fit = optimize.least_squares(misfit, start, bounds=bounds)
    white, flicker, alpha = fit.x
    middle = np.sqrt(span[0] * span[1])
    return float(np.exp(white)), float(np.exp(flicker) * middle ** (1 - alpha))


@dataclass(frozen=True)
class EdgeNoise:
    """A switching node's edge and the timing noise its devices give it (s^2/Hz)."""
    edge: Edge
    current_a: float
    timing: model_noise.Spectrum


def switching_noise(corner, tap_levels, frequency_hz, modulus, tag="switching"):
    """Timing noise of every timed edge, from a transient of the blocks and .noise at each edge.

    tap_levels holds the ring tap's level on an even grid over one cycle at
    frequency_hz. Returns the EdgeNoise of each node and the summed
    timing spectrum of each source.
    """
    period = 1 / frequency_hz
    cells = netlist_cells(corner)
    held, _ = held_nodes(cells)
    folder = corner.folder / tag
    run(crossing_deck(corner, tap_levels, period, modulus, held), folder, "edges")
    wave = read_table(folder / "edges.dat", ["time"] + [f"v({net})" for net in held])
    release = RELEASE_DELAY + period / 4
    edges = timed_edges(wave, corner.vdd, held, release)

    log = run(noise_deck(corner, held, edges), folder, "switching", operating_point=False)
    rates = {"phase_buffer": frequency_hz}
    found, sources = [], {}
    for number, edge in enumerate(edges):
        current = abs(measured(log, f"i_{number}_a"))
        table = read_table(folder / f"switching_{number}.dat", ["frequency", "onoise_spectrum"])
        white, flicker = white_and_flicker(table["frequency"], table["onoise_spectrum"],
                                           FLICKER_SPANS.get(edge.source, FLICKER_SPAN))
        timing = model_noise.switching_timing(
            model_noise.Spectrum(white, flicker), current, edge.slope_v_per_s, corner.vdd,
            rates.get(edge.source, decks.REFERENCE_HZ))
        found.append(EdgeNoise(edge, current, timing))
        sources[edge.source] = sources.get(edge.source, model_noise.Spectrum(0.0)) + timing
    return found, sources
