"""Bench decks"""

import re
from dataclasses import dataclass

from .ngspice import BYPASS_OPTIONS, ROOT

LEVELS = ["circuits/top/oscillator.spice", "circuits/top/divider.spice",
          "circuits/top/daplaneclock.spice"]
BEHAVIOURAL = ("bias", "vtoi", "ring", "phase_buffer", "feed_inverter", "feed_dummy",
               "divider", "pfd", "pump", "filter")

# see ngspice.BYPASS_OPTIONS for why, and for the operating point it needs
SPICE_OPTIONS = BYPASS_OPTIONS

# 40 fC into a ring tap, about a third of its swing charge
KICK_AMPS = 200e-6
REFERENCE_HZ = 25e6
TARGET_HZ = 625e6
SPINE_FARAD = 200e-15
SOURCE_OHM = 100
CODE_OHM = 1000
EDGE_SECONDS = 100e-12
# settle holds the filter bypasses closed for the operating point and falls
# this long into every transient, as the controller drops it after the bias
# has started; a deck with no transient holds it low, as in lock
SETTLE_FALL = 20e-9

# the ring's current from its rail, in a deck built with sense_rail
RAIL_CURRENT = "i(v.xoscillator.vrailsense)"

# zero-volt sources that the loop deck puts in each block's supply branch, by
# the subcircuit that holds the instances and the vector of each source's current
SUPPLY_GROUPS = {
    "daplaneclock": {"bias": ("Xbias",), "pfd": ("Xpfd",), "pump": ("Xpump",),
                     "filter": ("Xfilter",), "divider": ("Xdivider",)},
    "oscillator": {"vtoi": ("Xvtoi",), "ring": ("Xring",), "ring_supply": ("Xsupply",),
                   "ring_rail": ("Xring",),
                   "buffers": tuple(f"Xbuffer{index}" for index in range(5)),
                   "feed": tuple(f"Xfeed{index}" for index in range(5))
                   + tuple(f"Xdummy{index}" for index in range(1, 5))},
    None: {"bench_loads": ("Xfdivloadp", "Xpflagloadp")},
}
# the supply net that each group's source senses, where it is not vdd: the
# ring's rail, which the ring supply feeds
SENSED_NETS = {"ring_rail": "vring"}
SUPPLY_PATHS = {"daplaneclock": "xpll.", "oscillator": "xpll.xoscillator.", None: ""}
SUPPLY_VECTORS = {block: f"i(v.{SUPPLY_PATHS[level]}vsense_{block})" if level
                  else f"i(vsense_{block})"
                  for level, groups in SUPPLY_GROUPS.items() for block in groups}


def divider_setting(modulus):
    """P and S for N = 4P + S, with S in 0..3 and P in 5..7."""
    if not 20 <= modulus <= 30:
        raise ValueError(f"N = {modulus} is outside 20 to 30")
    program, swallow = divmod(modulus, 4)
    return program, swallow


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def _swap_to_behavioural(text, blocks):
    def replace(match):
        name = match.group(2)
        return match.group(1) + (name + "_behavioural" if name in blocks else name)
    return re.sub(r"(?m)^(X\S*(?:[ \t]+\S+)*?[ \t]+)(\S+)[ \t]*$", replace, text)


def _replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"the oscillator level holds {count} {what}, one expected")
    return text


def rail_on_source(text, level):
    """The oscillator level with the ring supply replaced by a bench source on the rail.

    For measurements of the ring against its rail only: the ring's pushing,
    and its noise without the ring supply's own, which the model adds apart.
    """
    return _replace_once(r"^Xsupply\s+vdd\s+vss\s+settle\s+stby\s+vring\s+ring_supply\s*$",
                         f"Vrail vring vss DC {level:.6g}", text, "ring supply instance")


def rail_sensed(text):
    """The oscillator level with a zero-volt source between the rail and the ring."""
    text = _replace_once(r"^(Xring\s+vdd\s+)vring(\s)", r"\1vring_sensed\2", text,
                         "ring instance on vring")
    return _replace_once(r"^\.ends\s+oscillator\s*$", f"Vrailsense vring vring_sensed 0\n.ends oscillator",
                         text, "end of the oscillator")


def netlist(corner, vdd=None, behavioural=(), temp=None, rail=None, sense_rail=False):
    """Header, cells and the levels above them, with chosen blocks behavioural.

    rail puts the ring on a bench source at that level in place of the ring
    supply, and sense_rail adds the source whose current is RAIL_CURRENT.
    """
    unknown = set(behavioural) - set(BEHAVIOURAL)
    if unknown:
        raise ValueError("no behavioural model for " + ", ".join(sorted(unknown)))
    parts = [corner.header_text(vdd, temp), SPICE_OPTIONS, f".include {corner.netlist}"]
    for level in LEVELS:
        if level.endswith("/divider.spice") and "divider" in behavioural:
            continue
        text = (ROOT / level).read_text()
        if level.endswith("/oscillator.spice"):
            if rail is not None:
                text = rail_on_source(text, rail)
            if sense_rail:
                text = rail_sensed(text)
        parts.append(_swap_to_behavioural(text, set(behavioural)))
    for block in behavioural:
        parts.append((ROOT / "benches" / "behavioural" / f"{block}_behavioural.spice").read_text())
    return "\n".join(parts) + "\n"


def settle_source(vdd, fall=SETTLE_FALL):
    """settle high for the operating point, falling at fall into the transient."""
    return [f"Vsettle settle_source 0 PWL(0 {vdd:g} {fall:g} {vdd:g} "
            f"{fall + EDGE_SECONDS:g} 0)", f"Rsettle settle_source settle {CODE_OHM}"]


def settle_low():
    """settle held low, as in lock, for a deck with no transient."""
    return ["Vsettle settle_source 0 0", f"Rsettle settle_source settle {CODE_OHM}"]


def bias_instance():
    return "Xbias vdd 0 ipump ivco bias"


def oscillator_instance(stby="stby"):
    return (f"Xoscillator vdd 0 vctrl ivco settle {stby} band0 band1 band2 band3 "
            "ph0 ph1 ph2 ph3 ph4 dclk oscillator")


def pll_instance():
    return ("Xpll vdd 0 ref ph0 ph1 ph2 ph3 ph4 band0 band1 band2 band3 "
            "p0 p1 p2 s0 s1 icp0 icp1 stby settle preset div_rst fdiv pflag daplaneclock")


def diode_load(name, node):
    """A PMOS diode that stands in for the block that a bias output feeds."""
    return (f"X{name} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58")


def _code_sources(prefix, value, width, vdd):
    lines = []
    for index, bit in enumerate(bits(value, width)):
        lines.append(f"V{prefix}{index} {prefix}{index}_source 0 {vdd if bit else 0:g}")
        lines.append(f"R{prefix}{index} {prefix}{index}_source {prefix}{index} {CODE_OHM}")
    return lines


def _clock_source(name, node, delay, vdd):
    """A 25 MHz clock with real edges through the bench's source impedance."""
    period = 1 / REFERENCE_HZ
    high = period / 2 - EDGE_SECONDS
    return [f"V{name} {node}_source 0 PULSE(0 {vdd:g} {delay:g} {EDGE_SECONDS:g} "
            f"{EDGE_SECONDS:g} {high:g} {period:g})",
            f"R{name} {node}_source {node} {SOURCE_OHM}"]


def _transient(step, stop, save, vectors, max_step=None):
    """The transient and the table that the bench reads back; only those vectors are kept.

    With save None the deck has no control section, for a bench that runs it
    in stretches through ngspice's shared library and reads the vectors itself.
    """
    max_step = step if max_step is None else max_step
    lines = [f".save {vectors}", f".tran {step:g} {stop:g} 0 {max_step:g}"]
    if save is not None:
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
                  f"wrdata {save} {vectors}", "quit", ".endc"]
    return lines + [".end"]


def _load_inverter(name, node, vdd_node="vdd"):
    """The first stage of the next block's input buffer, as a load."""
    return [
        f"X{name}n {name}_out {node} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"X{name}p {name}_out {node} {vdd_node} {vdd_node} sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]


@dataclass(frozen=True)
class Segment:
    """One stretch of an oscillator sweep: the band and divider codes from start to stop.

    With release set, div_rst falls at that time and rises again at stop;
    otherwise the divider is held in reset through the segment.
    """
    band: int
    start: float
    stop: float
    modulus: int = 25
    release: float | None = None


def _code_steps(prefix, width, values, vdd):
    """Code sources that step to each (time, value) through the bench's source impedance."""
    lines = []
    for index in range(width):
        levels = [(time, vdd if (value >> index) & 1 else 0.0) for time, value in values]
        points = [f"0 {levels[0][1]:g}"]
        for (_, before), (time, level) in zip(levels, levels[1:]):
            if level != before:
                points.append(f"{time:g} {before:g} {time + EDGE_SECONDS:g} {level:g}")
        lines.append(f"V{prefix}{index} {prefix}{index}_source 0 PWL({' '.join(points)})")
        lines.append(f"R{prefix}{index} {prefix}{index}_source {prefix}{index} {CODE_OHM}")
    return lines


def _reset_steps(segments, vdd):
    """div_rst: high, falling at each segment's release and rising at its stop."""
    points = [f"0 {vdd:g}"]
    for segment in segments:
        if segment.release is not None:
            points.append(f"{segment.release:g} {vdd:g} {segment.release + EDGE_SECONDS:g} 0 "
                          f"{segment.stop:g} 0 {segment.stop + EDGE_SECONDS:g} {vdd:g}")
    return [f"Vrst rst_source 0 PWL({' '.join(points)})", f"Rrst rst_source div_rst {CODE_OHM}"]


def oscillator_deck(corner, segments, vctrl, vdd, step, save="osc.dat", behavioural=(),
                    temp=None):
    """Bias, oscillator and divider with their loads, vctrl from a bench source.

    One transient steps the band and divider codes through the segments in
    turn, so the bias settles once and each band after it within a ring cycle.
    """
    if not segments:
        raise ValueError("an oscillator sweep needs at least one segment")
    for before, after in zip(segments, segments[1:]):
        if after.start < before.stop:
            raise ValueError("oscillator segments overlap")
    lines = [f"* daplaneclock oscillator, {len(segments)} segments, vctrl {vctrl:.3f} V, "
             f"vdd {vdd:.3f} V", netlist(corner, vdd, behavioural, temp)]
    lines += ["Vdd vdd 0 {vdd}", f"Vctrl vctrl_source 0 {vctrl:g}",
              f"Rctrl vctrl_source vctrl {SOURCE_OHM}"]

    # codes and controls through their source impedance
    settings = [(segment.start, divider_setting(segment.modulus)) for segment in segments]
    lines += _code_steps("band", 4, [(segment.start, segment.band) for segment in segments], vdd)
    lines += _code_steps("p", 3, [(time, program) for time, (program, _) in settings], vdd)
    lines += _code_steps("s", 2, [(time, swallow) for time, (_, swallow) in settings], vdd)
    lines += _reset_steps(segments, vdd)

    # the bias starts from its operating point and a charge kick into the first
    # tap starts the ring
    lines += ["Vstby stby_source 0 0", f"Rstby stby_source stby {CODE_OHM}",
              f"Ikick xoscillator.tap0 0 PULSE(0 {KICK_AMPS:g} 0.2n 50p 50p 200p 1)"]
    lines += settle_source(vdd)

    # blocks and their loads
    lines += [bias_instance(), diode_load("pumpdiode", "ipump"), oscillator_instance(),
              "Xdivider vdd 0 dclk p0 p1 p2 s0 s1 div_rst fdiv divider"]
    for phase in range(5):
        lines.append(f"Cspine{phase} ph{phase} 0 {SPINE_FARAD:g}")
    lines += _load_inverter("fdivload", "fdiv")

    lines += _transient(step, segments[-1].stop, save, "v(ph0) v(dclk) v(fdiv)")
    return _swap_to_behavioural("\n".join(lines) + "\n", set(behavioural))


def _held_source(name, node, level):
    """A level through the bench's source impedance that the bench steps later with alter."""
    return [f"V{name} {node}_source 0 PULSE({level:g} {level:g} 1 {EDGE_SECONDS:g} "
            f"{EDGE_SECONDS:g} 1 2)",
            f"R{name} {node}_source {node} {CODE_OHM}"]


def loop_deck(corner, vdd, stop, step, band=8, reference_delay=20e-9, modulus=25, pump_code=1,
              behavioural=()):
    """The whole PLL with preset and div_rst asserted, for a bench that steps them itself.

    The band code, preset and div_rst are held levels that the bench moves
    through ngspice's alter as the run goes, so the deck has no control
    section and no release of its own.
    """
    program, swallow = divider_setting(modulus)
    # Sparse, not KLU: with KLU each time point took about 20 Newton iterations at ff once
    # the divider ran, against 4.3 with Sparse on the same deck (doc/failures/loop.rst)
    text = netlist(corner, vdd, behavioural)
    if text.count(SPICE_OPTIONS + "\n") != 1:
        raise ValueError("the netlist does not carry its option line exactly once")
    text = text.replace(SPICE_OPTIONS + "\n", SPICE_OPTIONS + "\n.option sparse\n", 1)
    lines = [f"* daplaneclock closed loop, N {modulus}, band search from {band}",
             f".param div_modulus={modulus}", text]
    lines += ["Vdd vdd 0 {vdd}"] + _clock_source("ref", "ref", reference_delay, vdd)
    for index, bit in enumerate(bits(band, 4)):
        lines += _held_source(f"band{index}", f"band{index}", vdd if bit else 0.0)
    lines += _code_sources("p", program, 3, vdd)
    lines += _code_sources("s", swallow, 2, vdd)
    lines += _code_sources("icp", pump_code, 2, vdd)
    lines += ["Vstby stby_source 0 0", f"Rstby stby_source stby {CODE_OHM}"]
    lines += settle_source(vdd)
    lines += _held_source("preset", "preset", vdd) + _held_source("rst", "div_rst", vdd)

    lines.append(pll_instance())
    for phase in range(5):
        lines.append(f"Cspine{phase} ph{phase} 0 {SPINE_FARAD:g}")
    lines += _load_inverter("fdivload", "fdiv")
    lines += _load_inverter("pflagload", "pflag")

    lines += _transient(step, stop, None, "v(ref) v(fdiv) v(xpll.dclk) v(xpll.vctrl) "
                        "v(xpll.xfilter.zero) i(vdd)")
    return sense_supplies(_swap_to_behavioural("\n".join(lines) + "\n", set(behavioural)))


def sense_supplies(text):
    """A deck with a zero-volt source between a supply net and each block of SUPPLY_GROUPS.

    Every instance listed moves its terminals on the group's net (vdd, or
    the ring's rail for ring_rail) to the group's own node, so the circuit
    is unchanged and the sources' currents add up to the supply's.
    """
    level = None
    moved = set()
    out = []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""

        # sources go in just before the end of their subcircuit, or of the deck
        if head == ".subckt":
            level = words[1]
        elif ((head == ".ends" and level is not None and level in SUPPLY_GROUPS)
              or (head == ".tran" and level is None)):
            for block in SUPPLY_GROUPS[level]:
                net = SENSED_NETS.get(block, "vdd")
                out.append(f"Vsense_{block} {net} {net}_{block} 0")
            if level is None:
                out.append(".save " + " ".join(SUPPLY_VECTORS.values()))
        if head == ".ends":
            level = None

        # move the listed instances' supply terminals
        for block, instances in SUPPLY_GROUPS.get(level, {}).items():
            if words and words[0] in instances:
                net = SENSED_NETS.get(block, "vdd")
                words = line.split()
                if net not in words[1:-1]:
                    raise ValueError(f"{words[0]} has no {net} terminal to sense")
                line = " ".join([words[0]] + [f"{net}_{block}" if word == net else word
                                               for word in words[1:-1]] + [words[-1]])
                moved.add((level, words[0], block))
        out.append(line)

    missing = [name for level, groups in SUPPLY_GROUPS.items()
               for block, instances in groups.items()
               for name in instances if (level, name, block) not in moved]
    if missing:
        raise ValueError("no supply sense for missing instances " + ", ".join(missing))
    return "\n".join(out) + "\n"


def preset_deck(corner, vdd, temp=None):
    """Operating point of the filter with preset asserted."""
    lines = ["* daplaneclock filter preset level", netlist(corner, vdd, temp=temp)]
    lines += ["Vdd vdd 0 {vdd}", f"Vpreset preset 0 {vdd:g}", "Vstby stby 0 0",
              "Xfilter vdd 0 pump_out vctrl stby preset filter",
              ".control", "op", "let preset_v = v(vctrl)", "print preset_v", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pflag_deck(corner, offset, cycles=8, save="pflag.dat"):
    """Detector and pump on the filter, fdiv offset from ref by a fixed time (late is positive)."""
    vdd = corner.vdd
    start = 20e-9
    lines = [f"* daplaneclock pflag, fdiv offset {offset * 1e9:+.2f} ns", netlist(corner, vdd)]
    lines += ["Vdd vdd 0 {vdd}"]
    lines += _clock_source("ref", "ref", start, vdd) + _clock_source("fdiv", "fdiv", start + offset, vdd)
    lines += [f"Vrst rst_source 0 PWL(0 {vdd:g} 10n {vdd:g} {10e-9 + EDGE_SECONDS:g} 0)",
              f"Rrst rst_source div_rst {CODE_OHM}",
              "Vstby stby 0 0", "Vpreset preset 0 0"]
    lines += _code_sources("icp", 1, 2, vdd)
    lines += [bias_instance(), diode_load("ivcoload", "ivco"),
              "Xpfd vdd 0 ref fdiv div_rst up upb dn dnb pflag pfd",
              "Xpump vdd 0 ipump up upb dn dnb icp0 icp1 stby pump_out pump",
              "Xfilter vdd 0 pump_out vctrl stby preset filter",
              f"Vhold vctrl_hold 0 {vdd / 2:g}", "Rhold vctrl_hold vctrl 1k"]
    lines += _load_inverter("pflagload", "pflag")
    stop = start + cycles / REFERENCE_HZ
    lines += _transient(10e-12, stop, save, "v(ref) v(pflag)", max_step=20e-12)
    return "\n".join(lines) + "\n"
